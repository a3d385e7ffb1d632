Edge arming of the start and stop paths
.include $ROOT/spice/tdc_bank.spice
.include $ROOT/benches/bank_load.spice
.include $ROOT/spice/tdc_lapcnt.spice
.include $ROOT/spice/tdc_core.spice
.include $ROOT/benches/core_bank0.spice
.csparam supply = {vdd}
* start pulse: rise, fall; stop pulse: rise, fall; second stop: rise
.param start_rise=2n start_fall=8n start_again=12n
.param stop_rise=30n stop_fall=31n stop_again=40n

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* pads through 50 ohm with 100 ps edges
vstart start_src 0 pwl(0 0 {start_rise} 0 {start_rise+0.1n} {vdd} {start_fall} {vdd} {start_fall+0.1n} 0
+ {start_again} 0 {start_again+0.1n} {vdd} {start_again+3n} {vdd} {start_again+3.1n} 0)
vstop stop_src 0 pwl(0 0 {stop_rise} 0 {stop_rise+0.1n} {vdd} {stop_fall} {vdd} {stop_fall+0.1n} 0
+ {stop_again} 0 {stop_again+0.1n} {vdd} {stop_again+1n} {vdd} {stop_again+1.1n} 0)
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

.save v(busy_o) v(s_o0) v(s_o1) v(s_o2)
.tran 10p 45n 0 100p

.control
set num_threads=1
* direct Newton fails on the operating point of the whole core, so go straight to
* gmin stepping
option klu noopiter
let vhalf = supply / 2

* start held high across the arming at 3 ns
* Only the second start edge, at 12 ns, may start the ring.
tran 10p 33n 0 100p
meas tran tbusy when v(busy_o)=$&vhalf rise=1
meas tran ts0 when v(s_o0)=$&vhalf rise=1
let held_ok = (tbusy gt 12n) and (tbusy lt 15n) and (ts0 gt 30n)
echo "held_start_ok = $&held_ok"
set held = "$&held_ok"

* stop high from 1 ns before to 3 ns after the start at 12 ns
* That edge leads the start by more than the capture window, so the first strobe
* must come from the stop at 20 ns.
alterparam stop_rise = 11n
alterparam stop_fall = 15n
alterparam stop_again = 20n
reset
* reset brings back the default solver
option klu noopiter
tran 10p 25n 0 100p
meas tran ts0 when v(s_o0)=$&vhalf rise=1
let around_ok = (ts0 gt 20n) and (ts0 lt 25n)
echo "stop_around_start_ok = $&around_ok"
set around = "$&around_ok"

* stop 15 ns wide at 10 ns after the start, then a stop at 28 ns
* Hits at 10 and 28 ns only: the hold-off ends while the wide stop is still high.
alterparam stop_rise = 22n
alterparam stop_fall = 37n
alterparam stop_again = 40n
reset
* reset brings back the default solver
option klu noopiter
tran 10p 45n 0 100p
meas tran ts0 when v(s_o0)=$&vhalf rise=1
meas tran ts1 when v(s_o1)=$&vhalf rise=1
meas tran s2_max max v(s_o2) from=0 to=45n
let wide_ok = (ts0 gt 22n) and (ts0 lt 26n) and (ts1 gt 40n) and (ts1 lt 44n) and (s2_max lt vhalf)
echo "wide_stop_ok = $&wide_ok"

let edges_ok = $held * $around * wide_ok
echo "edges_ok = $&edges_ok"
rusage all
.endc
.end
