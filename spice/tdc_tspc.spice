* TSPC divide-by-two stage

.subckt tdc_tspc clk clr q qb vdd vss

* input stage, n1 follows the inverse of qb while clk is low
xin1p a1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two, n1 has all of clk low to settle
xin2p n1 clk a1 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ stack of two, light clock load
xin1n n1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* precharged stage, n2 falls at the rising clk when n1 is high
* The clear pulls n2 down only while clk is high, through the clocked foot, so it
* never fights the precharge. With clk low it forces qb high through the keeper.
xpre n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half a lap, light clock load
xev1n n2 n1 a3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ carry path, fast fall of n2 into the large pull-up
xev2n a3 clk vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ carry path, fast fall of n2 into the large pull-up
xclrn n2 clr a3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clear with clk high, n2 low keeps qb high

* output latch
* The latch node is the qb output itself, so that the next stage is clocked two
* gates after this one. qb is held only by its keeper while clk is low, so give
* it gate loads only (the next clock and a buffer).
xlat1p qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ carry path, drives the next stage clock
xlat1n qb clk a4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, off the carry path
xlat2n a4 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, off the carry path

* static output
xqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one buffer
xqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives one buffer

* keepers
* Each keeper has its own sense inverter. The pull-downs on n1 and n2 are clocked,
* so that they never fight the input stage or the precharge while clk is low.
* n1 floats only low and only while clk is high, n2 floats either way while clk
* is high, qb floats either way while clk is low.
xsqn qbs qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum sense inverter
xsqp qbs qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum sense inverter
xkqn qb qbs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the latch pull-up
xkqp qb qbs vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the latch pull-down, clears qb while clk is low
xclrq qbs clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear with clk low, overrides the sense inverter
xs1n n1b n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum sense inverter
xs1p n1b n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum sense inverter
xk1n n1 n1b a5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, long channel
xk1c a5 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clock gate of the keeper
xs2n n2b n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum sense inverter
xs2p n2b n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum sense inverter
xk2p n2 n2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the evaluation stack
xk2n n2 n2b a6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, long channel
xk2c a6 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clock gate of the keeper

.ends
