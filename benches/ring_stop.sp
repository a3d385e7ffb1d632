Ring stop after the last capture
.include $ROOT/spice/tdc_bank.spice
.include $ROOT/benches/bank_load.spice
.include $ROOT/spice/tdc_lapcnt.spice
.include $ROOT/spice/tdc_core.spice
.include $ROOT/benches/core_bank03.spice
.csparam supply = {vdd}
.param tstart=1n
.param thalt=12n
.csparam thalt = {thalt}

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* pads through 50 ohm with 100 ps edges; the control block sets up each case
* In the burst, each stop follows the rise of ready at the end of the previous
* hold-off, so that the fourth comes as early as the steering allows at every corner.
vstart start_src 0 pulse(0 {vdd} {tstart} 0.1n 0.1n 1u 2u)
vburst burst_on 0 1
bburst stop_burst 0 v = v(burst_on) * {vdd/2} * (1 + tanh(20 * (v(xdut.xengine.xsteer.ready) - {vdd/2})))
vstop stop_src stop_burst pulse(0 0 {thalt} 0.1n 0.1n 0.9n 1u)
vclk clk_src 0 pulse(0 0 2n 0.1n 0.1n 0.9n 3n)
rstart start_src start 50
rstop stop_src stop 50
rclk clk_src clk_ref 50

* logic levels: clear, gates armed, calibration and halt
vclear clear_src 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
vens ens_src 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 1u 2u)
vensp ensp_src 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 1u 2u)
vcal cal_src 0 pulse(0 0 0.2n 0.1n 0.1n 1u 2u)
vhalt halt_src 0 pulse(0 0 {thalt} 0.1n 0.1n 1u 2u)
rclear clear_src clear_i 50
rens ens_src en_start_i 50
rensp ensp_src en_stop_i 50
rcal cal_src cal_i 50
rhalt halt_src halt_i 50

* core with banks 0 and 3 on transistors and the other two as loads
xdut start stop clk_ref cal_i en_start_i en_stop_i clear_i halt_i clk_o start_o busy_o s_o0 s_o1 s_o2 s_o3
+ b0_0 b0_1 b0_2 b0_3 b0_4 b0_5 b0_6 b0_7 b0_8 b0_9 b0_10 b0_11 b0_12 b0_13 b0_14 b0_15 b0_16 b0_17 b0_18 b0_19 b0_20 b0_21 b0_22 b0_23 b0_24 b0_25 b0_26
+ b0_27 b0_28 b0_29 b0_30 b0_31 b0_32 b0_33 b0_34 b0_35 b0_36 b0_37 b0_38 b0_39 b0_40 b0_41 b0_42 b0_43 b0_44 b0_45 b0_46 b0_47 b0_48 b0_49 b0_50 b0_51 b0_52
+ vdd 0 core_bank03

.save v(halt_i) v(s_o0) v(s_o3) v(xdut.s0) v(xdut.s3) v(xdut.xengine.en) v(xdut.xengine.xsteer.ready)
+ v(xdut.xengine.xsteer.stopc) v(xdut.xengine.xsteer.xsl0.m) v(xdut.xengine.xsteer.xsl0.ck)
+ v(xdut.xbank0.clk0) v(xdut.xbank0.clk1) v(xdut.xbank0.clk2) v(xdut.xbank0.clk3) v(xdut.xbank0.clka) v(xdut.xbank0.clkb)
+ v(xdut.xbank3.clk0) v(xdut.xbank3.clk1) v(xdut.xbank3.clk2) v(xdut.xbank3.clk3) v(xdut.xbank3.clka) v(xdut.xbank3.clkb)
.tran 10p 80n 0 50p

.control
set num_threads=1
option klu
let vhalf = supply / 2
let run_end = 80n
let grid = 5p
let span = 16
let decide = 1n
let lo = -span
let hi = span
let lo_seen = 0
let hi_seen = 0
let m = 0
let tpad = 0
let test_pad = 0
let lead_ps = 0
let accepted = 0
let tread = 0
let tclose = 0
let bank3_margin_ps = 0
let cal_margin_ps = 0
let halt_margin_ps = 0
let last_lead_ps = 0

* burst of four: bank 3's strobe stops the ring
delete all
stop when v(s_o3) > $&vhalf
tran 10p $&run_end 0 50p
delete all
stop when v(xdut.xengine.en) < $&vhalf
resume
meas tran t_stop when v(xdut.xengine.en)=$&vhalf fall=1
meas tran t_strobe when v(xdut.s3)=$&vhalf rise=1
meas tran t_clk0 when v(xdut.xbank3.clk0)=$&vhalf rise=1
meas tran t_clk1 when v(xdut.xbank3.clk1)=$&vhalf rise=1
meas tran t_clk2 when v(xdut.xbank3.clk2)=$&vhalf rise=1
meas tran t_clk3 when v(xdut.xbank3.clk3)=$&vhalf rise=1
meas tran t_clka when v(xdut.xbank3.clka)=$&vhalf rise=1
meas tran t_clkb when v(xdut.xbank3.clkb)=$&vhalf rise=1
let tclose = t_clk0
foreach leaf t_clk1 t_clk2 t_clk3 t_clka t_clkb
  if $leaf gt tclose
    let tclose = $leaf
  end
end
let bank3_margin_ps = (t_stop - tclose) * 1e12
let strobe_to_stop_ps = (t_stop - t_strobe) * 1e12
echo "bank3_margin_ps = $&bank3_margin_ps"
echo "bank3_strobe_to_stop_ps = $&strobe_to_stop_ps"

* calibration: clk_ref starts and stops, bank 0 captures
* The gates take the rises at 2 and 5 ns, each enable changing while clk_ref is low.
alter vburst dc = 0
alter vstart pulse = [ 0 0 1n 0.1n 0.1n 1u 2u ]
alter vcal pulse = [ 0 $&supply 0.2n 0.1n 0.1n 1u 2u ]
alter vclk pulse = [ 0 $&supply 2n 0.1n 0.1n 0.9n 3n ]
alter vens pulse = [ 0 $&supply 0.5n 0.1n 0.1n 3n 1u ]
alter vensp pulse = [ 0 $&supply 3.5n 0.1n 0.1n 1u 2u ]
delete all
stop when v(s_o0) > $&vhalf
tran 10p $&run_end 0 50p
delete all
stop when v(xdut.xengine.en) < $&vhalf
resume
meas tran t_stop when v(xdut.xengine.en)=$&vhalf fall=1
meas tran t_strobe when v(xdut.s0)=$&vhalf rise=1
meas tran t_clk0 when v(xdut.xbank0.clk0)=$&vhalf rise=1
meas tran t_clk1 when v(xdut.xbank0.clk1)=$&vhalf rise=1
meas tran t_clk2 when v(xdut.xbank0.clk2)=$&vhalf rise=1
meas tran t_clk3 when v(xdut.xbank0.clk3)=$&vhalf rise=1
meas tran t_clka when v(xdut.xbank0.clka)=$&vhalf rise=1
meas tran t_clkb when v(xdut.xbank0.clkb)=$&vhalf rise=1
let tclose = t_clk0
foreach leaf t_clk1 t_clk2 t_clk3 t_clka t_clkb
  if $leaf gt tclose
    let tclose = $leaf
  end
end
let cal_margin_ps = (t_stop - tclose) * 1e12
let strobe_to_stop_ps = (t_stop - t_strobe) * 1e12
echo "cal_margin_ps = $&cal_margin_ps"
echo "cal_strobe_to_stop_ps = $&strobe_to_stop_ps"

* halt: a stop at the halt edge times the halt paths and gives the estimate
* Strobe latch 0 keeps its set input while its clock rises ahead of the fall of the
* master's output, so the estimate moves the stop by the clock's lateness on it.
alter vstart pulse = [ 0 $&supply 1n 0.1n 0.1n 1u 2u ]
alter vcal pulse = [ 0 0 0.2n 0.1n 0.1n 1u 2u ]
alter vclk pulse = [ 0 0 2n 0.1n 0.1n 0.9n 3n ]
alter vens pulse = [ 0 $&supply 0.5n 0.1n 0.1n 1u 2u ]
alter vensp pulse = [ 0 $&supply 0.5n 0.1n 0.1n 1u 2u ]
alter vhalt pulse = [ 0 $&supply $&thalt 0.1n 0.1n 1u 2u ]
alter vstop pulse = [ 0 $&supply $&thalt 0.1n 0.1n 0.9n 1u ]
delete all
stop when time > $&thalt when v(xdut.xengine.en) < $&vhalf
tran 10p $&run_end 0 50p
meas tran t_stop when v(xdut.xengine.en)=$&vhalf fall=1
meas tran t_halt when v(halt_i)=$&vhalf rise=1
meas tran t_closed when v(xdut.xengine.xsteer.ready)=$&vhalf fall=1
meas tran t_clock when v(xdut.xengine.xsteer.xsl0.ck)=$&vhalf rise=1
meas tran t_master when v(xdut.xengine.xsteer.xsl0.m)=$&vhalf fall=1
let halt_to_ready_ps = (t_closed - t_halt) * 1e12
let halt_to_stop_ps = (t_stop - t_halt) * 1e12
echo "halt_to_ready_ps = $&halt_to_ready_ps"
echo "halt_to_stop_ps = $&halt_to_stop_ps"
let test_pad = thalt - (t_clock - t_master)

* bisect for the last stop accepted before the halt edge
while hi - lo gt 1
  let m = floor((lo + hi) / 2)
  let tpad = test_pad + m * grid
  alter vstop pulse = [ 0 $&supply $&tpad 0.1n 0.1n 0.9n 1u ]
  delete all
  stop when v(xdut.xengine.xsteer.stopc) > $&vhalf
  tran 10p $&run_end 0 50p
  let tread = time[length(time) - 1] + decide
  delete all
  stop when v(s_o0) > $&vhalf
  stop when time > $&tread when v(xdut.xengine.en) < $&vhalf
  resume
  let accepted = v(s_o0)[length(time) - 1] gt vhalf
  if accepted eq 1
    delete all
    stop when v(xdut.xengine.en) < $&vhalf
    resume
    let tread = time[length(time) - 1] + 0.1n
    delete all
    stop when time > $&tread
    resume
    meas tran t_stop when v(xdut.xengine.en)=$&vhalf fall=1
    meas tran t_clk0 when v(xdut.xbank0.clk0)=$&vhalf rise=1
    meas tran t_clk1 when v(xdut.xbank0.clk1)=$&vhalf rise=1
    meas tran t_clk2 when v(xdut.xbank0.clk2)=$&vhalf rise=1
    meas tran t_clk3 when v(xdut.xbank0.clk3)=$&vhalf rise=1
    meas tran t_clka when v(xdut.xbank0.clka)=$&vhalf rise=1
    meas tran t_clkb when v(xdut.xbank0.clkb)=$&vhalf rise=1
    let tclose = t_clk0
    foreach leaf t_clk1 t_clk2 t_clk3 t_clka t_clkb
      if $leaf gt tclose
        let tclose = $leaf
      end
    end
    let halt_margin_ps = (t_stop - tclose) * 1e12
    let last_lead_ps = (thalt - tpad) * 1e12
    let lo = m
    let lo_seen = 1
  else
    let hi = m
    let hi_seen = 1
  end
  echo "step $&m $&accepted"
end
let bracketed = lo_seen * hi_seen
echo "halt_bracketed = $&bracketed"
echo "halt_last_lead_ps = $&last_lead_ps"
echo "halt_margin_ps = $&halt_margin_ps"

* least of the three
let margin_ps = bank3_margin_ps
if cal_margin_ps lt margin_ps
  let margin_ps = cal_margin_ps
end
if halt_margin_ps lt margin_ps
  let margin_ps = halt_margin_ps
end
if bracketed eq 0
  echo "the bisection did not bracket the last accepted stop, so the halt case has no margin"
else
  echo "margin_ps = $&margin_ps"
end
rusage all
.endc
.end
