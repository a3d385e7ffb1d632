* Bank load
* A bank at rest as its lines see it: the strobe inverter, the input pair, bleeds and
* tail of every unit with the strobe low, and the input of every lap latch.

.subckt tdc_bank_load strobe
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd vss
xfirstn strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as tdc_bank
xfirstp strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as tdc_bank
xu0 t0 c0 vdd vss unit_load
xu1 t1 c1 vdd vss unit_load
xu2 t2 c2 vdd vss unit_load
xu3 t3 c3 vdd vss unit_load
xu4 t4 c4 vdd vss unit_load
xu5 t5 c5 vdd vss unit_load
xu6 t6 c6 vdd vss unit_load
xu7 t7 c7 vdd vss unit_load
xu8 t8 c8 vdd vss unit_load
xu9 t9 c9 vdd vss unit_load
xu10 t10 c10 vdd vss unit_load
xu11 t11 c11 vdd vss unit_load
xu12 t12 c12 vdd vss unit_load
xu13 t13 c13 vdd vss unit_load
xu14 t14 c14 vdd vss unit_load
xu15 t15 c15 vdd vss unit_load
xu16 t16 c16 vdd vss unit_load
xu17 t17 c17 vdd vss unit_load
xu18 t18 c18 vdd vss unit_load
xu19 t19 c19 vdd vss unit_load
xu20 t20 c20 vdd vss unit_load
xu21 t21 c21 vdd vss unit_load
xu22 t22 c22 vdd vss unit_load
xu23 t23 c23 vdd vss unit_load
xu24 t24 c24 vdd vss unit_load
xu25 t25 c25 vdd vss unit_load
xu26 t26 c26 vdd vss unit_load
xu27 t27 c27 vdd vss unit_load
xu28 t28 c28 vdd vss unit_load
xu29 t29 c29 vdd vss unit_load
xu30 t30 c30 vdd vss unit_load
xudummy vss vdd vdd vss unit_load
xla0 qa0 vdd vss lapbit_load
xla1 qa1 vdd vss lapbit_load
xla2 qa2 vdd vss lapbit_load
xla3 qa3 vdd vss lapbit_load
xla4 qa4 vdd vss lapbit_load
xla5 qa5 vdd vss lapbit_load
xla6 qa6 vdd vss lapbit_load
xla7 qa7 vdd vss lapbit_load
xla8 qa8 vdd vss lapbit_load
xla9 qa9 vdd vss lapbit_load
xla10 qa10 vdd vss lapbit_load
xlb0 qb0 vdd vss lapbit_load
xlb1 qb1 vdd vss lapbit_load
xlb2 qb2 vdd vss lapbit_load
xlb3 qb3 vdd vss lapbit_load
xlb4 qb4 vdd vss lapbit_load
xlb5 qb5 vdd vss lapbit_load
xlb6 qb6 vdd vss lapbit_load
xlb7 qb7 vdd vss lapbit_load
xlb8 qb8 vdd vss lapbit_load
xlb9 qb9 vdd vss lapbit_load
xlb10 qb10 vdd vss lapbit_load
.ends tdc_bank_load

* A unit with its strobe low: tail off, pair drains precharged to vdd
.subckt unit_load inp inn vdd vss
xtail tail vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as tdc_unit
xinp vdd inp tail vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as tdc_unit
xinn vdd inn tail vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as tdc_unit
xbleedp vdd vdd tail vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as tdc_unit
xbleedn vdd vdd tail vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as tdc_unit
.ends unit_load

* The input pair of an open lap latch
.subckt lapbit_load d vdd vss
xinp1 vdd d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as tdc_lapbit
xinn1 vss d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as tdc_lapbit
.ends lapbit_load
