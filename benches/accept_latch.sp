Strobe lateness of a stop that meets the halt, steering alone
* tdc_steer alone: the start at 1 ns, the halt at 5 ns, and a stop whose acceptance
* latch 0 is clocked just as the halt takes its data low. A bisection finds the stop
* time at which bank 0's strobe just rises; stops that lead it by 50 ps down to
* 0.001 ps then give the delay from the strobe latch's clock to the strobe. The
* lateness is counted in stop-delay stages, which track the ring's code.
.csparam supply = {vdd}

vsup vdd 0 {vdd}
vgo go 0 pwl(0 0 1n 0 1.05n {vdd})
vclear clear 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
vstop stop 0 pulse(0 {vdd} 4n 50p 50p 2n 10u)
vhalt halt 0 pulse(0 {vdd} 5n 50p 50p 10u 20u)
vlapa lapa 0 0
vlapb lapb 0 0
vcal cal 0 0
xdut go stop lapa lapb clear halt cal busy run s0 s1 s2 s3 vdd 0 tdc_steer
* each strobe drives a bank's strobe tree and the logic's receiver, about 20 fF
cs0 s0 0 20f
cs1 s1 0 20f

.control
set num_threads=1
option klu noopiter
let vhalf = supply / 2
* vectors that outlive a run are made before the first one
let lo = 3.8n
let hi = 5.6n
let k = 0
let mid = 0
let taken = 0
let tstop = 0
let delay_ps = 0
let lead_ps = 0
let nominal_ps = 0
let late_ps = 0
let stage_ps = 0
let late_codes = 0
let leads = vector(5)
let leads[0] = 50e-12
let leads[1] = 1e-12
let leads[2] = 0.1e-12
let leads[3] = 0.01e-12
let leads[4] = 0.001e-12
let j = 0
let lo_seen = 0
let hi_seen = 0
let bracketed = 0
let boundary_ns = 0

* the stop time at which bank 0's strobe just rises, to below 1e-16 s
while k lt 25
  let mid = (lo + hi) / 2
  alter vstop pulse = [ 0 $&supply $&mid 50p 50p 2n 10u ]
  tran 2p 7n 0 20p
  let taken = v(s0)[length(time) - 1] gt vhalf
  if taken eq 1
    let lo = mid
    let lo_seen = 1
  else
    let hi = mid
    let hi_seen = 1
  end
  let k = k + 1
end
let bracketed = lo_seen * hi_seen
let boundary_ns = lo * 1e9
echo "bracketed $&bracketed"
echo "boundary $&boundary_ns"

* strobe latch clock to strobe, for stops leading the boundary
while j lt 5
  let tstop = lo - leads[j]
  alter vstop pulse = [ 0 $&supply $&tstop 50p 50p 2n 10u ]
  tran 2p 7n 0 20p
  meas tran t_clock when v(xdut.xsl0.ck)=$&vhalf rise=1
  meas tran t_strobe when v(s0)=$&vhalf rise=1
  let delay_ps = (t_strobe - t_clock) * 1e12
  let lead_ps = leads[j] * 1e12
  echo "lead $&lead_ps delay $&delay_ps"
  if j eq 0
    * ten stages of the stop delay, first to eleventh, both falling
    meas tran t_first when v(xdut.sd1)=$&vhalf fall=1
    meas tran t_eleventh when v(xdut.sd11)=$&vhalf fall=1
    let stage_ps = (t_eleventh - t_first) * 1e12 / 10
    let nominal_ps = delay_ps
  end
  if j eq 3
    let late_ps = delay_ps - nominal_ps
  end
  let j = j + 1
end
let late_codes = late_ps / stage_ps
* a search that found no boundary gives no figures, so its row fails
if bracketed eq 1
  echo "stage_ps = $&stage_ps"
  echo "nominal_ps = $&nominal_ps"
  echo "late_ps = $&late_ps"
  echo "late_codes = $&late_codes"
end
rusage all
.endc
.end
