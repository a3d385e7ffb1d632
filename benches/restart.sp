Second start after a finished burst, before the next clk_ref edge
.include $ROOT/spice/tdc_bank.spice
.include $ROOT/benches/bank_load.spice
.include $ROOT/spice/tdc_lapcnt.spice
.include $ROOT/spice/tdc_core.spice
.include $ROOT/benches/core_bank0.spice
.csparam supply = {vdd}
.param tagain=100n tend=120n
.csparam tagain = {tagain}
.csparam tend = {tend}

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* Start at 4 ns and four stops 20 ns apart, so the fourth strobe ends the burst at
* about 70 ns. The second start comes while the logic, which sees busy only at its
* next clk_ref edge, still holds both gates enabled.
vstart start_src 0 pwl(0 0 4n 0 4.1n {vdd} 9n {vdd} 9.1n 0
+ {tagain} 0 {tagain+0.1n} {vdd} {tagain+5n} {vdd} {tagain+5.1n} 0)
vstop stop_src 0 pwl(0 0 8n 0 8.1n {vdd} 9n {vdd} 9.1n 0 28n 0 28.1n {vdd} 29n {vdd} 29.1n 0
+ 48n 0 48.1n {vdd} 49n {vdd} 49.1n 0 68n 0 68.1n {vdd} 69n {vdd} 69.1n 0)
vclk clk_src 0 0
rstart start_src start 50
rstop stop_src stop 50
rclk clk_src clk_ref 50

* logic levels: clear, then both gates armed for the whole run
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

.save v(start_src) v(xdut.t0) v(busy_o) v(s_o0) v(s_o1) v(s_o2) v(s_o3)
+ v(xdut.xengine.go) v(xdut.xengine.xsteer.runq) v(xdut.xengine.xsteer.busyq)
.tran 10p {tend} 0 50p

.control
set num_threads=1
option klu
let vhalf = supply / 2
run

* the first burst has ended before the second start
let tbefore = tagain - 1n
let strobes_before = 0
foreach bank 0 1 2 3
  meas tran strobe_level find v(s_o$bank) at=$&tbefore
  let strobes_before = strobes_before + (strobe_level gt vhalf)
end
meas tran run_before find v(xdut.xengine.xsteer.runq) at=$&tbefore
meas tran busy_before find v(busy_o) at=$&tbefore
let ended = (strobes_before eq 4) * (run_before lt vhalf) * (busy_before gt vhalf)
echo "before the second start: strobes $&strobes_before, start latch $&run_before V, busy $&busy_before V"

* nothing moves after the second start
meas tran tpad when v(start_src)=$&vhalf rise=2
meas tran go_max max v(xdut.xengine.go) from=$&tbefore to=$&tend
meas tran run_max max v(xdut.xengine.xsteer.runq) from=$&tbefore to=$&tend
meas tran busy_min min v(busy_o) from=$&tbefore to=$&tend
meas tran ring_max max v(xdut.t0) from=$&tbefore to=$&tend
meas tran ring_min min v(xdut.t0) from=$&tbefore to=$&tend
let strobes_after = 0
foreach bank 0 1 2 3
  meas tran strobe_level find v(s_o$bank) at=$&tend
  let strobes_after = strobes_after + (strobe_level gt vhalf)
end
let go_v = go_max
let run_v = run_max
let swing_v = ring_max - ring_min
echo "after the second start: gate output peak $&go_v V, start latch peak $&run_v V, busy low point $&busy_min V, ring swing $&swing_v V, strobes $&strobes_after"
let blocked = ended * (go_max lt vhalf) * (run_max lt vhalf) * (busy_min gt vhalf) * (swing_v lt 0.1 * supply) * (strobes_after eq 4)
echo "restart_go_peak_v = $&go_v"
echo "restart_latch_peak_v = $&run_v"
echo "restart_ring_swing_v = $&swing_v"
echo "restart_blocked = $&blocked"
rusage all
.endc
.end
