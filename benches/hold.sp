Held state of the steering and the lap counters over 2 us
.include $ROOT/spice/tdc_bank.spice
.include $ROOT/benches/bank_load.spice
.include $ROOT/spice/tdc_lapcnt.spice
.include $ROOT/spice/tdc_core.spice
.include $ROOT/benches/core_bank0.spice
.csparam supply = {vdd}
.param tref=100n tend=2100n
.csparam tref = {tref}
.csparam tend = {tend}

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* pads through 50 ohm with 100 ps edges: start, then four stops, the last of which stops the ring
vstart start_src 0 pwl(0 0 4n 0 4.1n {vdd} 9n {vdd} 9.1n 0)
vstop stop_src 0 pwl(0 0 8n 0 8.1n {vdd} 9n {vdd} 9.1n 0 24n 0 24.1n {vdd} 25n {vdd} 25.1n 0
+ 40n 0 40.1n {vdd} 41n {vdd} 41.1n 0 56n 0 56.1n {vdd} 57n {vdd} 57.1n 0)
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

* A stopped ring holds the core's counters in clear, so a second pair of counters
* counts 13 laps and then keeps its count with lapa high and lapb low, as the upper
* bits do between their rare clock edges during a long burst.
vlapa lapa_src 0 pulse({vdd} 0 8n 0.1n 0.1n 1.9n 4n 13)
vlapb lapb_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 1.9n 4n 13)
vclr clr_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rlapa lapa_src lapa_pad 50
rlapb lapb_src lapb_pad 50
rclr clr_src clr_pad 50
xlapa1 lapa_n lapa_pad vdd 0 hold_inv
xlapa2 lapa lapa_n vdd 0 hold_inv
xlapb1 lapb_n lapb_pad vdd 0 hold_inv
xlapb2 lapb lapb_n vdd 0 hold_inv
xclr1 clr_n clr_pad vdd 0 hold_inv
xclr2 clr clr_n vdd 0 hold_inv
cwlapa lapa 0 10f
cwlapb lapb 0 10f
cwclr clr 0 10f
xcount lapa lapb clr
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd 0 tdc_lapcnt

.subckt hold_inv y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the ring's lap driver
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for equal edges
.ends hold_inv

.save v(xdut.t0) v(busy_o) v(s_o0) v(s_o1) v(s_o2) v(s_o3)
+ v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3)
+ v(xdut.xengine.xsteer.sl0) v(xdut.xengine.xsteer.sl1) v(xdut.xengine.xsteer.sl2) v(xdut.xengine.xsteer.sl3)
+ v(xdut.xengine.xsteer.runq) v(xdut.xengine.xsteer.busyq) v(xdut.xengine.xsteer.hf)
+ v(xdut.xengine.xsteer.x1) v(xdut.xengine.xsteer.x2) v(xdut.xengine.xsteer.x3) v(xdut.xengine.xsteer.x4)
+ v(xdut.xengine.xsteer.y1) v(xdut.xengine.xsteer.y2) v(xdut.xengine.xsteer.y3) v(xdut.xengine.xsteer.y4)
+ v(xdut.qa0) v(xdut.qa1) v(xdut.qa2) v(xdut.qa3) v(xdut.qa4) v(xdut.qa5) v(xdut.qa6) v(xdut.qa7) v(xdut.qa8) v(xdut.qa9) v(xdut.qa10)
+ v(xdut.qb0) v(xdut.qb1) v(xdut.qb2) v(xdut.qb3) v(xdut.qb4) v(xdut.qb5) v(xdut.qb6) v(xdut.qb7) v(xdut.qb8) v(xdut.qb9) v(xdut.qb10)
+ v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10)
+ v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10)
+ v(xcount.ca0) v(xcount.ca1) v(xcount.ca2) v(xcount.ca3)
+ v(xcount.ca4) v(xcount.ca5) v(xcount.ca6) v(xcount.ca7)
+ v(xcount.ca8) v(xcount.ca9) v(xcount.ca10)
+ v(xcount.cb0) v(xcount.cb1) v(xcount.cb2) v(xcount.cb3)
+ v(xcount.cb4) v(xcount.cb5) v(xcount.cb6) v(xcount.cb7)
+ v(xcount.cb8) v(xcount.cb9) v(xcount.cb10)
+ v(b0_0) v(b0_1) v(b0_2) v(b0_3) v(b0_4) v(b0_5) v(b0_6) v(b0_7) v(b0_8) v(b0_9) v(b0_10)
+ v(b0_11) v(b0_12) v(b0_13) v(b0_14) v(b0_15) v(b0_16) v(b0_17) v(b0_18) v(b0_19) v(b0_20)
+ v(b0_21) v(b0_22) v(b0_23) v(b0_24) v(b0_25) v(b0_26) v(b0_27) v(b0_28) v(b0_29) v(b0_30)
+ v(b0_31) v(b0_32) v(b0_33) v(b0_34) v(b0_35) v(b0_36) v(b0_37) v(b0_38) v(b0_39) v(b0_40)
+ v(b0_41) v(b0_42) v(b0_43) v(b0_44) v(b0_45) v(b0_46) v(b0_47) v(b0_48) v(b0_49) v(b0_50)
+ v(b0_51) v(b0_52)

* Long steps once the ring and the lap clocks have stopped
.tran 10p {tend} 0 2n

.control
set num_threads=1
option klu
let vhalf = supply / 2
run

* the burst: four strobes set, busy set, ring stopped
let strobes_set = 0
foreach bank 0 1 2 3
  meas tran latch_level find v(xdut.xengine.xsteer.sl$bank) at=$&tref
  let strobes_set = strobes_set + (latch_level gt vhalf)
end
meas tran busy_level find v(busy_o) at=$&tref
meas tran ring_max max v(xdut.t0) from=$&tref to=$&tend
meas tran ring_min min v(xdut.t0) from=$&tref to=$&tend
let stopped = (ring_max - ring_min lt 0.1 * supply)
echo "strobes set $&strobes_set, busy $&busy_level V, ring swing in the hold $&ring_max to $&ring_min V"

* the second counters' count before the hold, 13 on both copies
let count_a = 0
let count_b = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  meas tran bit_a find v(qa$bit) at=$&tref
  meas tran bit_b find v(qb$bit) at=$&tref
  let count_a = count_a + (bit_a gt vhalf) * 2^$bit
  let count_b = count_b + (bit_b gt vhalf) * 2^$bit
end
echo "lap counts before the hold: A $&count_a, B $&count_b"
let count_ok = (count_a eq 13) * (count_b eq 13)

* compare every held node at the start and the end of the hold
let flips = 0
let unsettled = 0
let drift = 0
let held = 0
foreach node busy_o s_o0 s_o1 s_o2 s_o3 xdut.s0 xdut.s1 xdut.s2 xdut.s3 xdut.xengine.xsteer.sl0
+ xdut.xengine.xsteer.sl1 xdut.xengine.xsteer.sl2 xdut.xengine.xsteer.sl3 xdut.xengine.xsteer.runq
+ xdut.xengine.xsteer.busyq xdut.xengine.xsteer.hf xdut.xengine.xsteer.x1 xdut.xengine.xsteer.x2
+ xdut.xengine.xsteer.x3 xdut.xengine.xsteer.x4 xdut.xengine.xsteer.y1 xdut.xengine.xsteer.y2
+ xdut.xengine.xsteer.y3 xdut.xengine.xsteer.y4 xdut.qa0 xdut.qa1 xdut.qa2 xdut.qa3 xdut.qa4
+ xdut.qa5 xdut.qa6 xdut.qa7 xdut.qa8 xdut.qa9 xdut.qa10 xdut.qb0 xdut.qb1 xdut.qb2 xdut.qb3
+ xdut.qb4 xdut.qb5 xdut.qb6 xdut.qb7 xdut.qb8 xdut.qb9 xdut.qb10 qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7
+ qa8 qa9 qa10 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 xcount.ca0
+ xcount.ca1 xcount.ca2 xcount.ca3 xcount.ca4
+ xcount.ca5 xcount.ca6 xcount.ca7 xcount.ca8
+ xcount.ca9 xcount.ca10 xcount.cb0 xcount.cb1
+ xcount.cb2 xcount.cb3 xcount.cb4 xcount.cb5
+ xcount.cb6 xcount.cb7 xcount.cb8 xcount.cb9
+ xcount.cb10 b0_0 b0_1 b0_2 b0_3 b0_4 b0_5 b0_6 b0_7 b0_8 b0_9 b0_10 b0_11 b0_12 b0_13
+ b0_14 b0_15 b0_16 b0_17 b0_18 b0_19 b0_20 b0_21 b0_22 b0_23 b0_24 b0_25 b0_26 b0_27 b0_28 b0_29
+ b0_30 b0_31 b0_32 b0_33 b0_34 b0_35 b0_36 b0_37 b0_38 b0_39 b0_40 b0_41 b0_42 b0_43 b0_44 b0_45
+ b0_46 b0_47 b0_48 b0_49 b0_50 b0_51 b0_52
  meas tran level_start find v($node) at=$&tref
  meas tran level_end find v($node) at=$&tend
  let flips = flips + ((level_start gt vhalf) ne (level_end gt vhalf))
  let unsettled = unsettled + (abs(level_end - vhalf) lt 0.3 * supply)
  let change = abs(level_end - level_start)
  if change gt drift
    let drift = change
  end
  let held = held + 1
end
let drift_mv = drift * 1e3
let hold_ok = (flips eq 0) * (unsettled eq 0) * count_ok * (strobes_set eq 4) * (busy_level gt vhalf) * stopped
echo "held_nodes = $&held"
echo "hold_flips = $&flips"
echo "hold_unsettled = $&unsettled"
echo "hold_worst_drift_mv = $&drift_mv"
echo "hold_count_ok = $&count_ok"
echo "hold_ok = $&hold_ok"
rusage all
.endc
.end
