* Capture bank

.subckt tdc_bank strobe
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26
+ d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49 d50 d51 d52
+ vdd vss

* strobe tree, equal depth and load on every unit path
* Each level is skewed toward the rising clock edge that starts a capture, since
* the precharge edge has a whole clear cycle to settle.
xfirstn strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong pull-down for the capture edge
xfirstp strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small strobe pin
xtrunkn trunk strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge edge only
xtrunkp trunk strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three branches and the trunk wire
xbranch0 trunk branch0 vdd vss bank_branch
xbranch1 trunk branch1 vdd vss bank_branch
xbranch2 trunk branch2 vdd vss bank_branch
xleaf0 branch0 clk0 vdd vss bank_leaf
xleaf1 branch0 clk1 vdd vss bank_leaf
xleaf2 branch1 clk2 vdd vss bank_leaf
xleaf3 branch1 clk3 vdd vss bank_leaf
xleafa branch2 clka vdd vss bank_leaf
xleafb branch2 clkb vdd vss bank_leaf

* estimated wire loads, replaced by extraction
cwfirst strobe_b vss 1f
cwtrunk trunk vss 12f
cwbranch0 branch0 vss 6f
cwbranch1 branch1 vss 6f
cwbranch2 branch2 vss 6f
cwleaf0 clk0 vss 3f
cwleaf1 clk1 vss 3f
cwleaf2 clk2 vss 3f
cwleaf3 clk3 vss 3f
cwleafa clka vss 3f
cwleafb clkb vss 3f

* phase units, t_k against c_k, eight on a leaf
xu0 t0 c0 clk0 d0 vdd vss tdc_unit
xu1 t1 c1 clk0 d1 vdd vss tdc_unit
xu2 t2 c2 clk0 d2 vdd vss tdc_unit
xu3 t3 c3 clk0 d3 vdd vss tdc_unit
xu4 t4 c4 clk0 d4 vdd vss tdc_unit
xu5 t5 c5 clk0 d5 vdd vss tdc_unit
xu6 t6 c6 clk0 d6 vdd vss tdc_unit
xu7 t7 c7 clk0 d7 vdd vss tdc_unit
xu8 t8 c8 clk1 d8 vdd vss tdc_unit
xu9 t9 c9 clk1 d9 vdd vss tdc_unit
xu10 t10 c10 clk1 d10 vdd vss tdc_unit
xu11 t11 c11 clk1 d11 vdd vss tdc_unit
xu12 t12 c12 clk1 d12 vdd vss tdc_unit
xu13 t13 c13 clk1 d13 vdd vss tdc_unit
xu14 t14 c14 clk1 d14 vdd vss tdc_unit
xu15 t15 c15 clk1 d15 vdd vss tdc_unit
xu16 t16 c16 clk2 d16 vdd vss tdc_unit
xu17 t17 c17 clk2 d17 vdd vss tdc_unit
xu18 t18 c18 clk2 d18 vdd vss tdc_unit
xu19 t19 c19 clk2 d19 vdd vss tdc_unit
xu20 t20 c20 clk2 d20 vdd vss tdc_unit
xu21 t21 c21 clk2 d21 vdd vss tdc_unit
xu22 t22 c22 clk2 d22 vdd vss tdc_unit
xu23 t23 c23 clk2 d23 vdd vss tdc_unit
xu24 t24 c24 clk3 d24 vdd vss tdc_unit
xu25 t25 c25 clk3 d25 vdd vss tdc_unit
xu26 t26 c26 clk3 d26 vdd vss tdc_unit
xu27 t27 c27 clk3 d27 vdd vss tdc_unit
xu28 t28 c28 clk3 d28 vdd vss tdc_unit
xu29 t29 c29 clk3 d29 vdd vss tdc_unit
xu30 t30 c30 clk3 d30 vdd vss tdc_unit

* dummy unit, gives the last leaf the same load as the others
xudummy vss vdd clk3 dummy vdd vss tdc_unit

* lap bits of copy A and copy B
xla0 qa0 clka d31 vdd vss tdc_lapbit
xla1 qa1 clka d32 vdd vss tdc_lapbit
xla2 qa2 clka d33 vdd vss tdc_lapbit
xla3 qa3 clka d34 vdd vss tdc_lapbit
xla4 qa4 clka d35 vdd vss tdc_lapbit
xla5 qa5 clka d36 vdd vss tdc_lapbit
xla6 qa6 clka d37 vdd vss tdc_lapbit
xla7 qa7 clka d38 vdd vss tdc_lapbit
xla8 qa8 clka d39 vdd vss tdc_lapbit
xla9 qa9 clka d40 vdd vss tdc_lapbit
xla10 qa10 clka d41 vdd vss tdc_lapbit
xlb0 qb0 clkb d42 vdd vss tdc_lapbit
xlb1 qb1 clkb d43 vdd vss tdc_lapbit
xlb2 qb2 clkb d44 vdd vss tdc_lapbit
xlb3 qb3 clkb d45 vdd vss tdc_lapbit
xlb4 qb4 clkb d46 vdd vss tdc_lapbit
xlb5 qb5 clkb d47 vdd vss tdc_lapbit
xlb6 qb6 clkb d48 vdd vss tdc_lapbit
xlb7 qb7 clkb d49 vdd vss tdc_lapbit
xlb8 qb8 clkb d50 vdd vss tdc_lapbit
xlb9 qb9 clkb d51 vdd vss tdc_lapbit
xlb10 qb10 clkb d52 vdd vss tdc_lapbit
.ends tdc_bank

.subckt bank_branch a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two leaves and the branch wire, capture edge
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge edge only
.ends bank_branch

.subckt bank_leaf a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge edge only
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ eight unit clocks, capture edge
.ends bank_leaf
