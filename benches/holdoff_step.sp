Second stop stepped across the end of the hold-off
.include $ROOT/spice/tdc_bank.spice
.include $ROOT/benches/bank_load.spice
.include $ROOT/spice/tdc_lapcnt.spice
.include $ROOT/spice/tdc_core.spice
.include $ROOT/benches/core_bank0.spice
.csparam supply = {vdd}
.param tsecond=100n

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* pads through 50 ohm with 100 ps edges
vstart start_src 0 pwl(0 0 4n 0 4.1n {vdd} 9n {vdd} 9.1n 0)
vstop stop_src 0 pwl(0 0 5n 0 5.1n {vdd} 6n {vdd} 6.1n 0
+ {tsecond} 0 {tsecond+0.1n} {vdd} {tsecond+1n} {vdd} {tsecond+1.1n} 0)
vclk clk_src 0 0
rstart start_src start 50
rstop stop_src stop 50
rclk clk_src clk_ref 50

* logic levels: clear, then both gates armed
vclear clear_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vens ens_src 0 pwl(0 0 3n 0 3.1n {vdd})
vcal cal_src 0 0
vhalt halt_src 0 0
rclear clear_src clear_i 50
rens ens_src en_i 50
rcal cal_src cal_i 50
rhalt halt_src halt_i 50

* core with bank 0 on transistors and the other three as loads
xdut start stop clk_ref cal_i en_i clear_i halt_i clk_o start_o busy_o s_o0 s_o1 s_o2 s_o3
+ b0_0 b0_1 b0_2 b0_3 b0_4 b0_5 b0_6 b0_7 b0_8 b0_9 b0_10 b0_11 b0_12 b0_13 b0_14 b0_15 b0_16 b0_17 b0_18 b0_19 b0_20 b0_21 b0_22 b0_23 b0_24 b0_25 b0_26
+ b0_27 b0_28 b0_29 b0_30 b0_31 b0_32 b0_33 b0_34 b0_35 b0_36 b0_37 b0_38 b0_39 b0_40 b0_41 b0_42 b0_43 b0_44 b0_45 b0_46 b0_47 b0_48 b0_49 b0_50 b0_51 b0_52
+ vdd 0 core_bank0

.save v(stop_src) v(xdut.xengine.xsteer.stopc) v(xdut.xengine.xsteer.hf)
+ v(xdut.xengine.xsteer.sl0) v(xdut.xengine.xsteer.sl1) v(xdut.xengine.xsteer.sl2) v(xdut.xengine.xsteer.sl3)
+ v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(s_o0) v(s_o1) v(s_o2) v(s_o3)
.tran 10p 40n 0 50p

.control
set num_threads=1
option klu
let vhalf = supply / 2
let steps = 11
let step_size = 2p
let bisections = 10

* Vectors made after a run belong to that run's plot and are gone after the next
* reset, so every value kept across runs is made here first.
let index = 0
let lo = 0
let hi = 0
let mid = 0
let path = 0
let hf_end = 0
let tend = 0
let tcheck = 0
let tfrom = 0
let tto = 0
let tnext = 0
let boundary = 0
let boundary_ps = 0
let lo_level = 0
let hi_level = 0
let bracket_ok = 0
let accepted_steps = 0
let mismatches = 0
let holdoff_missing = 0
let holdoff_restarted = 0

* find the stop path and the end of the hold-off with the first stop alone
tran 10p 40n 0 50p
meas tran tpad when v(stop_src)=$&vhalf rise=1
meas tran tsteer when v(xdut.xengine.xsteer.stopc)=$&vhalf rise=1
meas tran thf when v(xdut.xengine.xsteer.hf)=$&vhalf fall=1
let path = tsteer - tpad
let hf_end = thf
echo "stop path ns $&path, hold-off ends at the steering at ns $&hf_end"

* Bisect the second stop's pad time between a rejected and an accepted stop, so
* that the 2 ps steps straddle the end of the hold-off whatever the gate delays.
let lo = hf_end - path - 0.5n
let hi = hf_end - path + 1.5n
let tend = lo + path + 2n
let tcheck = tend - 0.1n
alterparam tsecond = $&lo
reset
tran 10p $&tend 0 50p
meas tran lo_accepted find v(xdut.xengine.xsteer.sl1) at=$&tcheck
let lo_level = lo_accepted
let tend = hi + path + 2n
let tcheck = tend - 0.1n
alterparam tsecond = $&hi
reset
tran 10p $&tend 0 50p
meas tran hi_accepted find v(xdut.xengine.xsteer.sl1) at=$&tcheck
let hi_level = hi_accepted
let bracket_ok = (lo_level lt vhalf) * (hi_level gt vhalf)
echo "bracket rejected at the early end and accepted at the late end: $&bracket_ok"

let index = 0
while index lt bisections
  let mid = (lo + hi) / 2
  let tend = mid + path + 2n
  let tcheck = tend - 0.1n
  alterparam tsecond = $&mid
  reset
  tran 10p $&tend 0 50p
  meas tran mid_level find v(xdut.xengine.xsteer.sl1) at=$&tcheck
  if mid_level gt vhalf
    let hi = mid
  else
    let lo = mid
  end
  let index = index + 1
end
let boundary = hi
let boundary_ps = (boundary + path - hf_end) * 1e12
echo "first accepted second stop found, its steering edge at ps after the end of the hold-off: $&boundary_ps"

* Step the second stop across that boundary. The token is the first strobe latch
* still clear, so the set latches count its moves.
let index = 0
while index lt steps
  let tnext = boundary + (index - (steps - 1) / 2) * step_size
  let tend = tnext + path + 2n
  let tcheck = tend - 0.1n
  let tfrom = tnext + path
  let tto = tend
  alterparam tsecond = $&tnext
  reset
  tran 10p $&tend 0 50p

  * count the set strobe latches, the bank strobes and the strobes the logic reads
  let latches = 0
  let strobes = 0
  let valids = 0
  let pattern = 0
  let unsettled = 0
  foreach bank 0 1 2 3
    meas tran latch_level find v(xdut.xengine.xsteer.sl$bank) at=$&tcheck
    meas tran strobe_level find v(xdut.s$bank) at=$&tcheck
    meas tran valid_level find v(s_o$bank) at=$&tcheck
    let latches = latches + (latch_level gt vhalf)
    let pattern = pattern + (latch_level gt vhalf) * 2^$bank
    let strobes = strobes + (strobe_level gt vhalf)
    let valids = valids + (valid_level gt vhalf)
    let unsettled = unsettled + (abs(latch_level - vhalf) lt 0.3 * supply) + (abs(strobe_level - vhalf) lt 0.3 * supply) + (abs(valid_level - vhalf) lt 0.3 * supply)
  end

  * an accepted second stop must start a hold-off of its own
  meas tran hf_after max v(xdut.xengine.xsteer.hf) from=$&tfrom to=$&tto
  let second = (latches eq 2)
  let accepted_steps = accepted_steps + second
  let holdoff_missing = holdoff_missing + second * (hf_after lt vhalf)
  * a rejected stop, which reaches the steering after the flag fell, must not set it again
  let holdoff_restarted = holdoff_restarted + (latches eq 1) * (hf_after gt vhalf)
  let contiguous = (pattern eq 2^latches - 1)
  let equal = (latches eq strobes) * (strobes eq valids) * contiguous * (unsettled eq 0) * ((latches eq 1) + (latches eq 2))
  let mismatches = mismatches + (equal eq 0)
  let offset_ps = (tnext - boundary) * 1e12
  echo "step $&offset_ps ps: strobe latches $&latches, bank strobes $&strobes, logic strobes $&valids, latch pattern $&pattern, unsettled $&unsettled, hold-off peak $&hf_after V"
  let index = index + 1
end

let holdoff_equal = (mismatches eq 0) * (holdoff_missing eq 0) * (holdoff_restarted eq 0) * bracket_ok * (accepted_steps gt 0) * (accepted_steps lt steps)
echo "holdoff_boundary_ps = $&boundary_ps"
echo "holdoff_steps = $&steps"
echo "holdoff_accepted_steps = $&accepted_steps"
echo "holdoff_mismatches = $&mismatches"
echo "holdoff_missing = $&holdoff_missing"
echo "holdoff_restarted = $&holdoff_restarted"
echo "holdoff_equal = $&holdoff_equal"
rusage all
.endc
.end
