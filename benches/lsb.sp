* Ring LSB, start-up and supply current of each part

.include $ROOT/benches/bank_load.spice
.include $ROOT/spice/tdc_lapcnt.spice
.include $ROOT/spice/tdc_core.spice

* pass the supply to the control block
.csparam supply = {vdd}

* ramp the supply through 1 ohm
Vsupply source 0 pwl(0 0 100n {vdd})
Rsupply source vdd 1

* decouple with 11 MIM capacitors of 30 um by 30 um (20 pF)
XCdecouple0 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdecouple1 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdecouple2 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdecouple3 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdecouple4 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdecouple5 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdecouple6 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdecouple7 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdecouple8 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdecouple9 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdecouple10 vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* split the feed into one 0 V source for each part
* The parts share the 1 ohm feed and the decoupled node, so each sees the supply of the
* whole macro, and each source reads the current of its own part alone.
Vring vdd vdd_ring 0
Vtaps vdd vdd_taps 0
Vcount vdd vdd_count 0
Vsteer vdd vdd_steer 0
Vbanks vdd vdd_banks 0

* pads through 50 ohm with 100 ps edges, the start at 110 ns
Vstart start_source 0 pwl(0 0 110n 0 110.1n {vdd})
Vstop stop_source 0 0
Vclock clock_source 0 0
Rstart start_source start 50
Rstop stop_source stop 50
Rclock clock_source clk_ref 50

* logic levels: clear the steering and the counters until 104 ns, then arm both gates
Vclear clear_source 0 pwl(0 0 100n {vdd} 104n {vdd} 104.1n 0)
Venable enable_source 0 pwl(0 0 105n 0 105.1n {vdd})
Vcal cal_source 0 0
Vhalt halt_source 0 0
Rclear clear_source clear_i 50
Renable enable_source en_i 50
Rcal cal_source cal_i 50
Rhalt halt_source halt_i 50

* receivers and logic inputs as in tdc_engine
Xrx_start start start_rx vdd_steer 0 tdc_rx
Xrx_stop stop stop_rx vdd_steer 0 tdc_rx
Xrx_clock clk_ref clk_rx vdd_steer 0 tdc_rx
Xcal1 cal_n cal_i vdd_steer 0 core_inv
Xcal2 cal cal_n vdd_steer 0 core_inv
Xen_start1 en_start_n en_i vdd_steer 0 core_inv
Xen_start2 en_start en_start_n busy vdd_steer 0 core_nor2
Xen_stop1 en_stop_n en_i vdd_steer 0 core_inv
Xen_stop2 en_stop en_stop_n vdd_steer 0 core_inv
Xclear1 clear_n clear_i vdd_steer 0 core_inv
Xclear2 clear clear_n vdd_steer 0 core_inv
Xhalt1 halt_n halt_i vdd_steer 0 core_inv
Xhalt2 halt halt_n vdd_steer 0 core_inv

* path gates, steering and ring enable as in tdc_engine
Xgate_start start_rx clk_rx cal en_start go vdd_steer 0 tdc_gate
Xgate_stop stop_rx clk_rx cal en_stop stopg vdd_steer 0 tdc_gate
Xsteer go stopg lapa lapb clear halt cal busy run s0 s1 s2 s3 vdd_steer 0 tdc_steer
Xen1 en_n run vdd_steer 0 core_inv
Xen2 en en_n vdd_steer 0 core_invx4

* run the ring stages from vdd_ring, and the tap buffers and lap drivers from vdd_taps
Xring en
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ lapa lapb vdd_ring vdd_taps 0 tdc_ring

* load the lines with four banks at rest, their strobes held low by the steering
Xbank0 s0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd_banks 0 tdc_bank_load
Xbank1 s1
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd_banks 0 tdc_bank_load
Xbank2 s2
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd_banks 0 tdc_bank_load
Xbank3 s3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd_banks 0 tdc_bank_load

* count laps from the release of the clear
Xcount lapa lapb clear
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd_count 0 tdc_lapcnt

* add the lap clock steering load and the other estimated wire loads of tdc_engine
Csteer_a lapa 0 10f
Csteer_b lapb 0 10f
Cwire_en en 0 10f
Cwire_go go 0 10f
Cwire_stopg stopg 0 10f
Cwire_clock clk_rx 0 10f
Cwire_cal cal 0 10f
Cwire_clear clear 0 10f
Cwire_halt halt 0 10f
Cwire_run run 0 10f
Cwire_s0 s0 0 10f
Cwire_s1 s1 0 10f
Cwire_s2 s2 0 10f
Cwire_s3 s3 0 10f

.control
set num_threads=1
* Tighten reltol rather than the maximum step, because a 10 ps step over the 110 ns of
* supply ramp and rest would cost more than the whole ring run.
option klu reltol=1e-4
save v(lapb) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) i(Vsupply) i(Vring) i(Vtaps) i(Vcount) i(Vsteer) i(Vbanks)
let half = supply/2

* size the run from the first lapb tick (code 15)
* The run pauses at the tick and ends 340 codes after the start, because a fixed stop
* long enough for a 200 ps LSB would run a fast ring for three times the laps needed.
stop when time > 110n when v(lapb) > $&half
tran 10p 180n 0 100p
meas tran code_zero when v(t0)=$&half fall=1 td=110n
meas tran first_tick when v(lapb)=$&half rise=1 td=110n
let run_end = code_zero + 340*(first_tick - code_zero)/15
delete all
stop when time > $&run_end
resume

* time four laps on t0 after the first lap
meas tran lap_start when v(t0)=$&half fall=2 td=110n
meas tran lap_end when v(t0)=$&half fall=6 td=110n
let lap = (lap_end - lap_start)/4
let lsb_ps = lap/62*1e12

* average the supply current over the same laps
meas tran supply_current avg i(Vsupply) from=$&lap_start to=$&lap_end
let idd_ua = -supply_current*1e6
meas tran ring_current avg i(Vring) from=$&lap_start to=$&lap_end
meas tran taps_current avg i(Vtaps) from=$&lap_start to=$&lap_end
meas tran count_current avg i(Vcount) from=$&lap_start to=$&lap_end
meas tran steer_current avg i(Vsteer) from=$&lap_start to=$&lap_end
meas tran banks_current avg i(Vbanks) from=$&lap_start to=$&lap_end
let idd_ring_ua = ring_current*1e6
let idd_taps_ua = taps_current*1e6
let idd_count_ua = count_current*1e6
let idd_steer_ua = steer_current*1e6
let idd_banks_ua = banks_current*1e6

* check for one circulating edge
* Each tap must toggle eight times in four laps, and the mean delay from one tap to the
* next must match the lap over 62. Three circulating edges would fail both.
let window_start = lap_start + lap/124
let window_end = window_start + 4*lap
let points = length(time)
let inside = (time ge window_start) and (time lt window_end)
let inside = inside[1,points-1]
let wrong_toggles = 0
let adjacent = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let following = $k + 1 - 31*($k eq 30)
  set next = "$&following"
  let high = v(t$k) gt half
  let toggles = mean(abs(high[1,points-1] - high[0,points-2])*inside)*(points - 1)
  let wrong_toggles = wrong_toggles + (abs(toggles - 8) gt 0.5)
  meas tran edge_here when v(t$k)=$&half cross=1 td=$&window_start
  meas tran edge_next when v(t$next)=$&half cross=1 td=$&edge_here
  let adjacent = adjacent + edge_next - edge_here
  meas tran edge_here when v(t$k)=$&half cross=2 td=$&window_start
  meas tran edge_next when v(t$next)=$&half cross=1 td=$&edge_here
  let adjacent = adjacent + edge_next - edge_here
end
let start_ok = (wrong_toggles eq 0) and (abs(adjacent/lap - 1) lt 0.1)

echo "lsb_ps = $&lsb_ps"
echo "start_ok = $&start_ok"
echo "idd_ua = $&idd_ua"
echo "idd_ring_ua = $&idd_ring_ua"
echo "idd_taps_ua = $&idd_taps_ua"
echo "idd_count_ua = $&idd_count_ua"
echo "idd_steer_ua = $&idd_steer_ua"
echo "idd_banks_ua = $&idd_banks_ua"
rusage all
.endc

.end
