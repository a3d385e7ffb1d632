Ring stop after the last capture
.include $ROOT/spice/tdc_bank.spice
.include $ROOT/benches/bank_load.spice
.include $ROOT/spice/tdc_lapcnt.spice
.include $ROOT/spice/tdc_core.spice
.include $ROOT/benches/core_bank03.spice
.csparam supply = {vdd}
.param tstart=1n
.param thalt=12n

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

* logic levels: clear, gates armed, calibration, and the halt held low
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
+ v(xdut.xengine.xsteer.stopc)
+ v(xdut.xbank0.clk0) v(xdut.xbank0.clk1) v(xdut.xbank0.clk2) v(xdut.xbank0.clk3) v(xdut.xbank0.clka) v(xdut.xbank0.clkb)
+ v(xdut.xbank3.clk0) v(xdut.xbank3.clk1) v(xdut.xbank3.clk2) v(xdut.xbank3.clk3) v(xdut.xbank3.clka) v(xdut.xbank3.clkb)
.tran 10p 80n 0 50p

.control
set num_threads=1
* direct Newton fails on the operating point of the whole core, so go straight to
* gmin stepping
option klu noopiter
let vhalf = supply / 2
let run_end = 80n
let tclose = 0
let bank3_margin_ps = 0
let cal_margin_ps = 0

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

* the lesser of the two
let margin_ps = bank3_margin_ps
if cal_margin_ps lt margin_ps
  let margin_ps = cal_margin_ps
end
echo "margin_ps = $&margin_ps"
rusage all
.endc
.end
