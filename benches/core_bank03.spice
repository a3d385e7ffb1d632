* Core with banks 0 and 3 on transistors
* tdc_core with banks 1 and 2 replaced by their load on the lines and the start and stop
* gates enabled apart, for benches that time the fourth strobe or the calibration

.subckt core_bank03 start stop clk_ref cal_i en_start_i en_stop_i clear_i halt_i clk_o start_o busy_o s_o0 s_o1 s_o2 s_o3
+ b0_0 b0_1 b0_2 b0_3 b0_4 b0_5 b0_6 b0_7 b0_8 b0_9 b0_10 b0_11 b0_12 b0_13 b0_14 b0_15 b0_16 b0_17 b0_18 b0_19 b0_20 b0_21 b0_22 b0_23 b0_24 b0_25 b0_26
+ b0_27 b0_28 b0_29 b0_30 b0_31 b0_32 b0_33 b0_34 b0_35 b0_36 b0_37 b0_38 b0_39 b0_40 b0_41 b0_42 b0_43 b0_44 b0_45 b0_46 b0_47 b0_48 b0_49 b0_50 b0_51 b0_52
+ vdd vss
xengine start stop clk_ref cal_i en_start_i en_stop_i clear_i halt_i clk_o start_o busy_o s_o0 s_o1 s_o2 s_o3 s0 s1 s2 s3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd vss tdc_engine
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
+ vdd vss tdc_bank_load
xbank2 s2
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ vdd vss tdc_bank_load
xbank3 s3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 b3_7 b3_8 b3_9 b3_10 b3_11 b3_12 b3_13 b3_14 b3_15 b3_16 b3_17 b3_18 b3_19 b3_20 b3_21 b3_22 b3_23 b3_24 b3_25 b3_26
+ b3_27 b3_28 b3_29 b3_30 b3_31 b3_32 b3_33 b3_34 b3_35 b3_36 b3_37 b3_38 b3_39 b3_40 b3_41 b3_42 b3_43 b3_44 b3_45 b3_46 b3_47 b3_48 b3_49 b3_50 b3_51 b3_52
+ vdd vss tdc_bank

* supply decoupling as in tdc_core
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
.ends core_bank03
