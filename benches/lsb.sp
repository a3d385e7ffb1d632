* Ring LSB, start-up and supply current

.include $ROOT/benches/bank_load.spice
.include $ROOT/spice/tdc_lapcnt.spice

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

* start at 110 ns through 50 ohm and an inverter pair
Vstart start_source 0 pwl(0 0 110n 0 110.1n {vdd})
Rstart start_source start 50
Xstart1n clear start 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ also drives the counter clear
Xstart1p clear start vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ also drives the counter clear
Xstart2n en clear 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the NAND input only
Xstart2p en clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the NAND input only

* run the ring
Xring en
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ lapa lapb vdd 0 tdc_ring

* hold the strobe of bank 0 low
Xhold0n strobe0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhold0p strobe0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off, completes the inverter
Xbank0 strobe0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qan0 qan1 qan2 qan3 qan4 qan5 qan6 qan7 qan8 qan9 qan10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qbn0 qbn1 qbn2 qbn3 qbn4 qbn5 qbn6 qbn7 qbn8 qbn9 qbn10
+ d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 d0_8 d0_9 d0_10 d0_11 d0_12 d0_13 d0_14 d0_15 d0_16 d0_17 d0_18 d0_19 d0_20 d0_21 d0_22 d0_23 d0_24 d0_25 d0_26
+ d0_27 d0_28 d0_29 d0_30 d0_31 d0_32 d0_33 d0_34 d0_35 d0_36 d0_37 d0_38 d0_39 d0_40 d0_41 d0_42 d0_43 d0_44 d0_45 d0_46 d0_47 d0_48 d0_49 d0_50 d0_51 d0_52
+ vdd 0 tdc_bank_load

* hold the strobe of bank 1 low
Xhold1n strobe1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhold1p strobe1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off, completes the inverter
Xbank1 strobe1
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qan0 qan1 qan2 qan3 qan4 qan5 qan6 qan7 qan8 qan9 qan10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qbn0 qbn1 qbn2 qbn3 qbn4 qbn5 qbn6 qbn7 qbn8 qbn9 qbn10
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1_8 d1_9 d1_10 d1_11 d1_12 d1_13 d1_14 d1_15 d1_16 d1_17 d1_18 d1_19 d1_20 d1_21 d1_22 d1_23 d1_24 d1_25 d1_26
+ d1_27 d1_28 d1_29 d1_30 d1_31 d1_32 d1_33 d1_34 d1_35 d1_36 d1_37 d1_38 d1_39 d1_40 d1_41 d1_42 d1_43 d1_44 d1_45 d1_46 d1_47 d1_48 d1_49 d1_50 d1_51 d1_52
+ vdd 0 tdc_bank_load

* hold the strobe of bank 2 low
Xhold2n strobe2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhold2p strobe2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off, completes the inverter
Xbank2 strobe2
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qan0 qan1 qan2 qan3 qan4 qan5 qan6 qan7 qan8 qan9 qan10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qbn0 qbn1 qbn2 qbn3 qbn4 qbn5 qbn6 qbn7 qbn8 qbn9 qbn10
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2_8 d2_9 d2_10 d2_11 d2_12 d2_13 d2_14 d2_15 d2_16 d2_17 d2_18 d2_19 d2_20 d2_21 d2_22 d2_23 d2_24 d2_25 d2_26
+ d2_27 d2_28 d2_29 d2_30 d2_31 d2_32 d2_33 d2_34 d2_35 d2_36 d2_37 d2_38 d2_39 d2_40 d2_41 d2_42 d2_43 d2_44 d2_45 d2_46 d2_47 d2_48 d2_49 d2_50 d2_51 d2_52
+ vdd 0 tdc_bank_load

* hold the strobe of bank 3 low
Xhold3n strobe3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhold3p strobe3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off, completes the inverter
Xbank3 strobe3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qan0 qan1 qan2 qan3 qan4 qan5 qan6 qan7 qan8 qan9 qan10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qbn0 qbn1 qbn2 qbn3 qbn4 qbn5 qbn6 qbn7 qbn8 qbn9 qbn10
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 d3_8 d3_9 d3_10 d3_11 d3_12 d3_13 d3_14 d3_15 d3_16 d3_17 d3_18 d3_19 d3_20 d3_21 d3_22 d3_23 d3_24 d3_25 d3_26
+ d3_27 d3_28 d3_29 d3_30 d3_31 d3_32 d3_33 d3_34 d3_35 d3_36 d3_37 d3_38 d3_39 d3_40 d3_41 d3_42 d3_43 d3_44 d3_45 d3_46 d3_47 d3_48 d3_49 d3_50 d3_51 d3_52
+ vdd 0 tdc_bank_load

* clear the lap counter until the start
Xcount lapa lapb clear
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qan0 qan1 qan2 qan3 qan4 qan5 qan6 qan7 qan8 qan9 qan10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qbn0 qbn1 qbn2 qbn3 qbn4 qbn5 qbn6 qbn7 qbn8 qbn9 qbn10
+ vdd 0 tdc_lapcnt

* add estimated wire loads on the tap lines and counter bits, and the lap clock steering load
Cwire_t0 t0 0 8f
Cwire_t1 t1 0 8f
Cwire_t2 t2 0 8f
Cwire_t3 t3 0 8f
Cwire_t4 t4 0 8f
Cwire_t5 t5 0 8f
Cwire_t6 t6 0 8f
Cwire_t7 t7 0 8f
Cwire_t8 t8 0 8f
Cwire_t9 t9 0 8f
Cwire_t10 t10 0 8f
Cwire_t11 t11 0 8f
Cwire_t12 t12 0 8f
Cwire_t13 t13 0 8f
Cwire_t14 t14 0 8f
Cwire_t15 t15 0 8f
Cwire_t16 t16 0 8f
Cwire_t17 t17 0 8f
Cwire_t18 t18 0 8f
Cwire_t19 t19 0 8f
Cwire_t20 t20 0 8f
Cwire_t21 t21 0 8f
Cwire_t22 t22 0 8f
Cwire_t23 t23 0 8f
Cwire_t24 t24 0 8f
Cwire_t25 t25 0 8f
Cwire_t26 t26 0 8f
Cwire_t27 t27 0 8f
Cwire_t28 t28 0 8f
Cwire_t29 t29 0 8f
Cwire_t30 t30 0 8f
Cwire_c0 c0 0 8f
Cwire_c1 c1 0 8f
Cwire_c2 c2 0 8f
Cwire_c3 c3 0 8f
Cwire_c4 c4 0 8f
Cwire_c5 c5 0 8f
Cwire_c6 c6 0 8f
Cwire_c7 c7 0 8f
Cwire_c8 c8 0 8f
Cwire_c9 c9 0 8f
Cwire_c10 c10 0 8f
Cwire_c11 c11 0 8f
Cwire_c12 c12 0 8f
Cwire_c13 c13 0 8f
Cwire_c14 c14 0 8f
Cwire_c15 c15 0 8f
Cwire_c16 c16 0 8f
Cwire_c17 c17 0 8f
Cwire_c18 c18 0 8f
Cwire_c19 c19 0 8f
Cwire_c20 c20 0 8f
Cwire_c21 c21 0 8f
Cwire_c22 c22 0 8f
Cwire_c23 c23 0 8f
Cwire_c24 c24 0 8f
Cwire_c25 c25 0 8f
Cwire_c26 c26 0 8f
Cwire_c27 c27 0 8f
Cwire_c28 c28 0 8f
Cwire_c29 c29 0 8f
Cwire_c30 c30 0 8f
Cwire_qa0 qa0 0 5f
Cwire_qa1 qa1 0 5f
Cwire_qa2 qa2 0 5f
Cwire_qa3 qa3 0 5f
Cwire_qa4 qa4 0 5f
Cwire_qa5 qa5 0 5f
Cwire_qa6 qa6 0 5f
Cwire_qa7 qa7 0 5f
Cwire_qa8 qa8 0 5f
Cwire_qa9 qa9 0 5f
Cwire_qa10 qa10 0 5f
Cwire_qan0 qan0 0 5f
Cwire_qan1 qan1 0 5f
Cwire_qan2 qan2 0 5f
Cwire_qan3 qan3 0 5f
Cwire_qan4 qan4 0 5f
Cwire_qan5 qan5 0 5f
Cwire_qan6 qan6 0 5f
Cwire_qan7 qan7 0 5f
Cwire_qan8 qan8 0 5f
Cwire_qan9 qan9 0 5f
Cwire_qan10 qan10 0 5f
Cwire_qb0 qb0 0 5f
Cwire_qb1 qb1 0 5f
Cwire_qb2 qb2 0 5f
Cwire_qb3 qb3 0 5f
Cwire_qb4 qb4 0 5f
Cwire_qb5 qb5 0 5f
Cwire_qb6 qb6 0 5f
Cwire_qb7 qb7 0 5f
Cwire_qb8 qb8 0 5f
Cwire_qb9 qb9 0 5f
Cwire_qb10 qb10 0 5f
Cwire_qbn0 qbn0 0 5f
Cwire_qbn1 qbn1 0 5f
Cwire_qbn2 qbn2 0 5f
Cwire_qbn3 qbn3 0 5f
Cwire_qbn4 qbn4 0 5f
Cwire_qbn5 qbn5 0 5f
Cwire_qbn6 qbn6 0 5f
Cwire_qbn7 qbn7 0 5f
Cwire_qbn8 qbn8 0 5f
Cwire_qbn9 qbn9 0 5f
Cwire_qbn10 qbn10 0 5f
Csteer_a lapa 0 5f
Csteer_b lapb 0 5f

.control
set num_threads=1
* Tighten reltol rather than the maximum step, because a 10 ps step over the 110 ns of
* supply ramp and rest would cost more than the whole ring run.
option klu reltol=1e-4
save v(lapb) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) i(Vsupply)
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
.endc

.end
