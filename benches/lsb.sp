* Ring LSB, start-up and supply current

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
+ lapa lapb vdd vdd 0 tdc_ring

* hold the strobe of bank 0 low
Xhold0n strobe0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhold0p strobe0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off, completes the inverter
Xbank0 strobe0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd 0 tdc_bank_load

* hold the strobe of bank 1 low
Xhold1n strobe1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhold1p strobe1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off, completes the inverter
Xbank1 strobe1
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd 0 tdc_bank_load

* hold the strobe of bank 2 low
Xhold2n strobe2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhold2p strobe2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off, completes the inverter
Xbank2 strobe2
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd 0 tdc_bank_load

* hold the strobe of bank 3 low
Xhold3n strobe3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhold3p strobe3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off, completes the inverter
Xbank3 strobe3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd 0 tdc_bank_load

* clear the lap counter until the start
Xcount lapa lapb clear
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd 0 tdc_lapcnt

* add the lap clock steering load
Csteer_a lapa 0 10f
Csteer_b lapb 0 10f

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
rusage all
.endc

.end
