* Ring oscillator with tap buffers
* Every width is repeated at the top of layout/ring.py, which draws this cell: change both.

.subckt tdc_ring en
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ lapa lapb vdd vdd_tap vss

* stage 0, the NAND2 of en and n30
* n30 drives the transistor next to the output and en the bottom one, because en
* is static while the ring runs.
xs0n1 n0 n30 s0mid vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 $ stack of two, delay matched to an inverter
xs0n2 s0mid en vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 ad=0.2407 as=0.2407 pd=2.24 ps=2.24 $ stack of two, delay matched to an inverter
xs0p1 n0 n30 vdd vdd sky130_fd_pr__pfet_01v8 w=1.31 l=0.15 ad=0.3799 as=0.3799 pd=3.2 ps=3.2 $ drives the extra drain load of n0
xs0p2 n0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds n0 high at rest

* stage 1
xs1n n1 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the drawn ring wire, as ring_inv
xs1p n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ offsets the slower fall of n0

* stages 2 to 29
xs2 n1 n2 vdd vss ring_inv
xs3 n2 n3 vdd vss ring_inv
xs4 n3 n4 vdd vss ring_inv
xs5 n4 n5 vdd vss ring_inv
xs6 n5 n6 vdd vss ring_inv
xs7 n6 n7 vdd vss ring_inv
xs8 n7 n8 vdd vss ring_inv
xs9 n8 n9 vdd vss ring_inv
xs10 n9 n10 vdd vss ring_inv
xs11 n10 n11 vdd vss ring_inv
xs12 n11 n12 vdd vss ring_inv
xs13 n12 n13 vdd vss ring_inv
xs14 n13 n14 vdd vss ring_inv
xs15 n14 n15 vdd vss ring_inv
xs16 n15 n16 vdd vss ring_inv
xs17 n16 n17 vdd vss ring_inv
xs18 n17 n18 vdd vss ring_inv
xs19 n18 n19 vdd vss ring_inv
xs20 n19 n20 vdd vss ring_inv
xs21 n20 n21 vdd vss ring_inv
xs22 n21 n22 vdd vss ring_inv
xs23 n22 n23 vdd vss ring_inv
xs24 n23 n24 vdd vss ring_inv
xs25 n24 n25 vdd vss ring_inv
xs26 n25 n26 vdd vss ring_inv
xs27 n26 n27 vdd vss ring_inv
xs28 n27 n28 vdd vss ring_inv
xs29 n28 n29 vdd vss ring_inv

* stage 30
xs30n n30 n29 vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66 $ drives the NAND input load on n30
xs30p n30 n29 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the NAND input load on n30

* tap buffers, sourced from vdd_tap with their bodies on vdd
xb0 n0 t0 c0 y0 vdd_tap vdd vss ring_tap
xb1 n1 t1 c1 y1 vdd_tap vdd vss ring_tap
xb2 n2 t2 c2 y2 vdd_tap vdd vss ring_tap
xb3 n3 t3 c3 y3 vdd_tap vdd vss ring_tap
xb4 n4 t4 c4 y4 vdd_tap vdd vss ring_tap
xb5 n5 t5 c5 y5 vdd_tap vdd vss ring_tap
xb6 n6 t6 c6 y6 vdd_tap vdd vss ring_tap
xb7 n7 t7 c7 y7 vdd_tap vdd vss ring_tap
xb8 n8 t8 c8 y8 vdd_tap vdd vss ring_tap
xb9 n9 t9 c9 y9 vdd_tap vdd vss ring_tap
xb10 n10 t10 c10 y10 vdd_tap vdd vss ring_tap
xb11 n11 t11 c11 y11 vdd_tap vdd vss ring_tap
xb12 n12 t12 c12 y12 vdd_tap vdd vss ring_tap
xb13 n13 t13 c13 y13 vdd_tap vdd vss ring_tap
xb14 n14 t14 c14 y14 vdd_tap vdd vss ring_tap
xb15 n15 t15 c15 y15 vdd_tap vdd vss ring_tap
xb16 n16 t16 c16 y16 vdd_tap vdd vss ring_tap
xb17 n17 t17 c17 y17 vdd_tap vdd vss ring_tap
xb18 n18 t18 c18 y18 vdd_tap vdd vss ring_tap
xb19 n19 t19 c19 y19 vdd_tap vdd vss ring_tap
xb20 n20 t20 c20 y20 vdd_tap vdd vss ring_tap
xb21 n21 t21 c21 y21 vdd_tap vdd vss ring_tap
xb22 n22 t22 c22 y22 vdd_tap vdd vss ring_tap
xb23 n23 t23 c23 y23 vdd_tap vdd vss ring_tap
xb24 n24 t24 c24 y24 vdd_tap vdd vss ring_tap
xb25 n25 t25 c25 y25 vdd_tap vdd vss ring_tap
xb26 n26 t26 c26 y26 vdd_tap vdd vss ring_tap
xb27 n27 t27 c27 y27 vdd_tap vdd vss ring_tap
xb28 n28 t28 c28 y28 vdd_tap vdd vss ring_tap
xb29 n29 t29 c29 y29 vdd_tap vdd vss ring_tap
xb30 n30 t30 c30 y30 vdd_tap vdd vss ring_tap

* lap clocks from taps 14 and 15, sourced from vdd_tap
xlapa y14 lapa vdd_tap vdd vss ring_lap_driver
xlapb y15 lapb vdd_tap vdd vss ring_lap_driver
.ends tdc_ring

.subckt ring_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the drawn ring wire and the tap buffer, LSB 74 ps extracted at tt
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ rise matched to fall at tt
.ends ring_inv

* t through an inverter and c through a transmission gate from the same node x,
* so that the two lines switch together and cross near mid-supply
.subckt ring_tap n t c y vdd_tap vdd vss
xbn x n vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ drives x and the c line, sets the LSB
xbp x n vdd_tap vdd sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ rise matched to fall at the crossing
xtn t x vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ t line edge near 70 ps
xtp t x vdd_tap vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ t line edge near 90 ps
xgn c vdd x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, c line delay matched to the t line
xgp c vss x vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ c line delay matched to the t line
xyn y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same lap pick-off load on every tap
xyp y x vdd_tap vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, same lap pick-off load on every tap
.ends ring_tap

.subckt ring_lap_driver y lap vdd_tap vdd vss
xzn z y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xzp z y vdd_tap vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges
xln lap z vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the counter clock and steering
xlp lap z vdd_tap vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the counter clock and steering
.ends ring_lap_driver
