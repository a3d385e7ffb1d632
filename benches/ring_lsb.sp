* Extracted ring LSB under the loads of the lsb bench

.include $ROOT/benches/bank_load.spice
.include $ROOT/spice/tdc_tspc.spice
.include $ROOT/spice/tdc_lapcnt.spice
.include $ROOT/spice/tdc_core.spice

* pass the supply to the control block
.csparam supply = {vdd}

* feed the supply through 1 ohm, on from the start
Vsupply source 0 {vdd}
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

* start at 1 ns through 50 ohm and an inverter pair
Vstart start_source 0 pwl(0 0 1n 0 1.1n {vdd})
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
option klu reltol=1e-4
save v(lapb) v(t0) i(Vsupply)
let half = supply/2

* size the run from the first lapb tick (code 15), then stop after six laps
stop when time > 1n when v(lapb) > $&half
tran 10p 80n 0 20p
meas tran code_zero when v(t0)=$&half fall=1 td=1n
meas tran first_tick when v(lapb)=$&half rise=1 td=1n
let run_end = code_zero + 6.5*62*(first_tick - code_zero)/15
delete all
stop when time > $&run_end
resume

* time four laps on t0 after the first lap
meas tran lap_start when v(t0)=$&half fall=2 td=1n
meas tran lap_end when v(t0)=$&half fall=6 td=1n
let lsb_ps = (lap_end - lap_start)/4/62*1e12
meas tran supply_current avg i(Vsupply) from=$&lap_start to=$&lap_end
let idd_ua = -supply_current*1e6

echo "lsb_ps = $&lsb_ps"
echo "idd_ua = $&idd_ua"
rusage all
.endc

.end
