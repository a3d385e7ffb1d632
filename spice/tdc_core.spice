* Converter core

.subckt tdc_core start stop clk_ref cal_i en_start_i en_stop_i clear_i halt_i
+ clk_o start_o busy_o s_o0 s_o1 s_o2 s_o3
+ b0_0 b0_1 b0_2 b0_3 b0_4 b0_5 b0_6 b0_7 b0_8 b0_9 b0_10 b0_11 b0_12 b0_13 b0_14 b0_15 b0_16 b0_17 b0_18 b0_19 b0_20 b0_21 b0_22 b0_23 b0_24 b0_25 b0_26
+ b0_27 b0_28 b0_29 b0_30 b0_31 b0_32 b0_33 b0_34 b0_35 b0_36 b0_37 b0_38 b0_39 b0_40 b0_41 b0_42 b0_43 b0_44 b0_45 b0_46 b0_47 b0_48 b0_49 b0_50 b0_51 b0_52
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 b1_9 b1_10 b1_11 b1_12 b1_13 b1_14 b1_15 b1_16 b1_17 b1_18 b1_19 b1_20 b1_21 b1_22 b1_23 b1_24 b1_25 b1_26
+ b1_27 b1_28 b1_29 b1_30 b1_31 b1_32 b1_33 b1_34 b1_35 b1_36 b1_37 b1_38 b1_39 b1_40 b1_41 b1_42 b1_43 b1_44 b1_45 b1_46 b1_47 b1_48 b1_49 b1_50 b1_51 b1_52
+ b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 b2_7 b2_8 b2_9 b2_10 b2_11 b2_12 b2_13 b2_14 b2_15 b2_16 b2_17 b2_18 b2_19 b2_20 b2_21 b2_22 b2_23 b2_24 b2_25 b2_26
+ b2_27 b2_28 b2_29 b2_30 b2_31 b2_32 b2_33 b2_34 b2_35 b2_36 b2_37 b2_38 b2_39 b2_40 b2_41 b2_42 b2_43 b2_44 b2_45 b2_46 b2_47 b2_48 b2_49 b2_50 b2_51 b2_52
+ b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 b3_7 b3_8 b3_9 b3_10 b3_11 b3_12 b3_13 b3_14 b3_15 b3_16 b3_17 b3_18 b3_19 b3_20 b3_21 b3_22 b3_23 b3_24 b3_25 b3_26
+ b3_27 b3_28 b3_29 b3_30 b3_31 b3_32 b3_33 b3_34 b3_35 b3_36 b3_37 b3_38 b3_39 b3_40 b3_41 b3_42 b3_43 b3_44 b3_45 b3_46 b3_47 b3_48 b3_49 b3_50 b3_51 b3_52
+ vdd vss

* front end, steering, ring and lap counters
xengine start stop clk_ref cal_i en_start_i en_stop_i clear_i halt_i
+ clk_o start_o busy_o s_o0 s_o1 s_o2 s_o3 s0 s1 s2 s3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd vss tdc_engine

* capture banks
xbank0 s0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ b0_0 b0_1 b0_2 b0_3 b0_4 b0_5 b0_6 b0_7 b0_8 b0_9 b0_10 b0_11 b0_12 b0_13 b0_14 b0_15 b0_16 b0_17 b0_18 b0_19 b0_20 b0_21 b0_22 b0_23 b0_24 b0_25 b0_26
+ b0_27 b0_28 b0_29 b0_30 b0_31 b0_32 b0_33 b0_34 b0_35 b0_36 b0_37 b0_38 b0_39 b0_40 b0_41 b0_42 b0_43 b0_44 b0_45 b0_46 b0_47 b0_48 b0_49 b0_50 b0_51 b0_52
+ vdd vss tdc_bank
xbank1 s1
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 b1_9 b1_10 b1_11 b1_12 b1_13 b1_14 b1_15 b1_16 b1_17 b1_18 b1_19 b1_20 b1_21 b1_22 b1_23 b1_24 b1_25 b1_26
+ b1_27 b1_28 b1_29 b1_30 b1_31 b1_32 b1_33 b1_34 b1_35 b1_36 b1_37 b1_38 b1_39 b1_40 b1_41 b1_42 b1_43 b1_44 b1_45 b1_46 b1_47 b1_48 b1_49 b1_50 b1_51 b1_52
+ vdd vss tdc_bank
xbank2 s2
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 b2_7 b2_8 b2_9 b2_10 b2_11 b2_12 b2_13 b2_14 b2_15 b2_16 b2_17 b2_18 b2_19 b2_20 b2_21 b2_22 b2_23 b2_24 b2_25 b2_26
+ b2_27 b2_28 b2_29 b2_30 b2_31 b2_32 b2_33 b2_34 b2_35 b2_36 b2_37 b2_38 b2_39 b2_40 b2_41 b2_42 b2_43 b2_44 b2_45 b2_46 b2_47 b2_48 b2_49 b2_50 b2_51 b2_52
+ vdd vss tdc_bank
xbank3 s3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 b3_7 b3_8 b3_9 b3_10 b3_11 b3_12 b3_13 b3_14 b3_15 b3_16 b3_17 b3_18 b3_19 b3_20 b3_21 b3_22 b3_23 b3_24 b3_25 b3_26
+ b3_27 b3_28 b3_29 b3_30 b3_31 b3_32 b3_33 b3_34 b3_35 b3_36 b3_37 b3_38 b3_39 b3_40 b3_41 b3_42 b3_43 b3_44 b3_45 b3_46 b3_47 b3_48 b3_49 b3_50 b3_51 b3_52
+ vdd vss tdc_bank

* supply decoupling, 20 pF of MIM
xdecap0 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends tdc_core

* Everything but the banks, so that a bench can load the lines with bank models
.subckt tdc_engine start stop clk_ref cal_i en_start_i en_stop_i clear_i halt_i
+ clk_o start_o busy_o s_o0 s_o1 s_o2 s_o3 s0 s1 s2 s3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd vss

* hit receivers
xrxs start start_rx vdd vss tdc_rx
xrxp stop stop_rx vdd vss tdc_rx
xrxc clk_ref clk_rx vdd vss tdc_rx

* logic inputs through inverter pairs
xcal1 cal_n cal_i vdd vss core_inv
xcal2 cal cal_n vdd vss core_inv
xen_start1 en_start_n en_start_i vdd vss core_inv
xen_stop1 en_stop_n en_stop_i vdd vss core_inv
xen_stop2 en_stop en_stop_n vdd vss core_inv
xclear1 clear_n clear_i vdd vss core_inv
xclear2 clear clear_n vdd vss core_inv
xhalt1 halt_n halt_i vdd vss core_inv
xhalt2 halt halt_n vdd vss core_inv

* The start gate is enabled only while busy is low, so no start reaches the ring
* until the logic has read the banks and cleared busy.
xen_start2 en_start en_start_n busy vdd vss core_nor2

* logic outputs through inverter pairs
xclk_o1 clk_o_n clk_rx vdd vss core_inv
xclk_o2 clk_o clk_o_n vdd vss core_inv
xstart_o1 start_o_n start_rx vdd vss core_inv
xstart_o2 start_o start_o_n vdd vss core_inv
xbusy_o1 busy_o_n busy vdd vss core_inv
xbusy_o2 busy_o busy_o_n vdd vss core_inv
xs_o01 s_o0_n s0 vdd vss core_inv
xs_o02 s_o0 s_o0_n vdd vss core_inv
xs_o11 s_o1_n s1 vdd vss core_inv
xs_o12 s_o1 s_o1_n vdd vss core_inv
xs_o21 s_o2_n s2 vdd vss core_inv
xs_o22 s_o2 s_o2_n vdd vss core_inv
xs_o31 s_o3_n s3 vdd vss core_inv
xs_o32 s_o3 s_o3_n vdd vss core_inv

* path gates and steering
xgs start_rx clk_rx cal en_start go vdd vss tdc_gate
xgp stop_rx clk_rx cal en_stop stopg vdd vss tdc_gate
xsteer go stopg lapa lapb clear halt cal busy run s0 s1 s2 s3 vdd vss tdc_steer

* ring enable
xen1 en_n run vdd vss core_inv
xen2 en en_n vdd vss core_invx4

* Clear the lap counters while busy is low, from the logic's clear to the start,
* and never with the ring enable, so that a stopped ring keeps a frozen count
* until the banks are read.
xclr clr busy vdd vss core_invx4

* ring and lap counters
xring en
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ lapa lapb vdd vdd vss tdc_ring
xcount lapa lapb clr
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd vss tdc_lapcnt

* estimated wire loads of the local routes
cwlapa lapa vss 10f
cwlapb lapb vss 10f
cwen en vss 10f
cwclr clr vss 10f
cwgo go vss 10f
cwstopg stopg vss 10f
cwclk clk_rx vss 10f
cwcal cal vss 10f
cwclear clear vss 10f
cwhalt halt vss 10f
cwrun run vss 10f
cws0 s0 vss 10f
cws1 s1 vss 10f
cws2 s2 vss 10f
cws3 s3 vss 10f
.ends tdc_engine

.subckt core_inv y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
.ends core_inv

.subckt core_nor2 y a b vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x for the series pair
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x for the series pair
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends core_nor2

.subckt core_invx4 y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the ring enable or the counter clear
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 2x for equal edges
.ends core_invx4
