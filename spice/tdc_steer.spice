* Hit steering
.subckt tdc_steer go stop lapa lapb clear halt cal busy run s0 s1 s2 s3 vdd vss
xclearn clearn clear vdd vss steer_inv

* start latch, cleared at once by clear, and by halt, the fourth strobe or the
* calibration strobe only after the ring-stop lag
xstart vdd go rstart runq runqn vdd vss steer_dff
xhaltn haltn halt vdd vss steer_inv
xcals calsn cal sl0 vdd vss steer_nand2
xhalting halting haltn sl3n calsn vdd vss steer_nand3
xrstart rstart clearn lagn vdd vss steer_nand2
xrun run runqn vdd vss steer_invx4

* The lag is longer than a stop accepted at the last instant takes from its acceptance
* latch clock, through the strobe latch clock seven stages later, to close its bank's
* units and lap latches, so that the ring and the counters run on through every
* capture. Halt closes acceptance at the ready gate first.
xlag1 halting lag1 vdd vss steer_lag
xlag2 lag1 lag2 vdd vss steer_lag
xlag3 lag2 lag3 vdd vss steer_lag
xlag4 lag3 lag4 vdd vss steer_lag
xlag5 lag4 lag5 vdd vss steer_lag
xlag6 lag5 lag6 vdd vss steer_lag
xlag7 lag6 lag7 vdd vss steer_lag
xlag8 lag7 lag8 vdd vss steer_lag
xlag9 lag8 lag9 vdd vss steer_lag
xlag10 lag9 lag10 vdd vss steer_lag
xlag11 lag10 lag11 vdd vss steer_lag
xlag12 lag11 lag12 vdd vss steer_lag
xlag13 lag12 lagn vdd vss steer_lag

* busy latch, set with the start latch and cleared only by clear
xbusy vdd go clear busyq busyn vdd vss steer_dff
xbusyo busy busyn vdd vss steer_inv

* Delay the stop by twelve ring stages, so that a stop just after the start still
* finds the steering armed, and its acceptance latch has seven stages to settle before
* the strobe latch samples it. The stages are the ring's, so the delay keeps its length
* in codes over the corners. The dummy tap-buffer input of the fifth stage clocks the
* acceptance latches.
xdelay1 stop sd1 vdd vss steer_delay
xdelay2 sd1 sd2 vdd vss steer_delay
xdelay3 sd2 sd3 vdd vss steer_delay
xdelay4 sd3 sd4 vdd vss steer_delay
xdelay5 sd4 sd5 early vdd vss steer_delay_tap
xdelay6 sd5 sd6 vdd vss steer_delay
xdelay7 sd6 sd7 vdd vss steer_delay
xdelay8 sd7 sd8 vdd vss steer_delay
xdelay9 sd8 sd9 vdd vss steer_delay
xdelay10 sd9 sd10 vdd vss steer_delay
xdelay11 sd10 sd11 vdd vss steer_delay
xdelay12 sd11 sd12 vdd vss steer_delay
xstopd stopd sd12 vdd vss steer_inv
xstopc stopc stopd vdd vss steer_invx2
xearlyd earlyd early vdd vss steer_inv
xearlyc earlyc earlyd vdd vss steer_invx2

* Arm the acceptance latches as the start latch sets. They are clocked five stages
* into the stop delay, so the acceptance threshold lies near the start, between
* 0.5 ns before and 0.2 ns after it: a stop that reached its pin before the start is
* ignored and starts no hold-off, and a stop 0.2 ns after the start is accepted.
xdisarm disarm runq vdd vss steer_inv
xarmed armed disarm vdd vss steer_inv
* The start latch keeps the load of the arming stage that it drove before, so that the
* start path stays as characterised.
xrunload runq runload vdd vss steer_delay

* accept while armed, out of hold-off and before the halt
xreadyn readyn armed hfn haltn vdd vss steer_nand3
xready ready readyn vdd vss steer_inv

* The acceptance latch of the bank holding the token decides alone; the token is the
* first acceptance latch still clear. A stop that meets the halt or the end of a
* hold-off can leave an acceptance latch undecided for a while. Its strobe latch
* samples it seven stages later, so the strobe comes at its usual time, or not at
* all, unless the acceptance latch settles within that latch's own aperture.
xd0 d0 ac0n readyn vdd vss steer_nand2
xa1 a1 ac0 ready vdd vss steer_nand2
xd1 d1 ac1n a1 vdd vss steer_nand2
xa2 a2 ac1 ready vdd vss steer_nand2
xd2 d2 ac2n a2 vdd vss steer_nand2
xa3 a3 ac2 ready vdd vss steer_nand2
xd3 d3 ac3n a3 vdd vss steer_nand2
xac0 d0 earlyc clear ac0 ac0n vdd vss steer_accept
xac1 d1 earlyc clear ac1 ac1n vdd vss steer_accept
xac2 d2 earlyc clear ac2 ac2n vdd vss steer_accept
xac3 d3 earlyc clear ac3 ac3n vdd vss steer_accept
xsl0 ac0 stopc clear sl0 sl0n vdd vss steer_dff
xsl1 ac1 stopc clear sl1 sl1n vdd vss steer_dff
xsl2 ac2 stopc clear sl2 sl2n vdd vss steer_dff
xsl3 ac3 stopc clear sl3 sl3n vdd vss steer_dff
xs0 s0 sl0n vdd vss steer_invx4
xs1 s1 sl1n vdd vss steer_invx4
xs2 s2 sl2n vdd vss steer_invx4
xs3 s3 sl3n vdd vss steer_invx4

* Set the hold-off flag from the acceptance latches, so that only an accepted stop
* starts a hold-off, and early enough that a stop 2 ns behind is merged. A stop clocked
* in while ready is still rising after the last hold-off sets no latch, and must not
* start another one. Every acceptance raises one of odd (one or three latches set) and
* even (two or four), each clocking its own flip-flop.
xodda odda ac0 ac1n vdd vss steer_nand2
xoddb oddb ac2 ac3n vdd vss steer_nand2
xodd odd odda oddb vdd vss steer_nand2
xevena evena ac1 ac2n vdd vss steer_nand2
xeven even evena ac3n vdd vss steer_nand2
xhodd vdd odd rhf hodd hoddn vdd vss steer_dff
xheven vdd even rhf heven hevenn vdd vss steer_dff
xhfn hfn hodd heven vdd vss steer_nor2
xhf hf hfn vdd vss steer_inv
xrhf rhf clearn x4n y4n vdd vss steer_nand3
xrc rc hf vdd vss steer_invx4

* four half-lap ticks, counted from whichever lap clock comes first
xx1 vdd lapa rc x1 x1n vdd vss steer_dff
xx2 x1 lapb rc x2 x2n vdd vss steer_dff
xx3 x2 lapa rc x3 x3n vdd vss steer_dff
xx4 x3 lapb rc x4 x4n vdd vss steer_dff
xy1 vdd lapb rc y1 y1n vdd vss steer_dff
xy2 y1 lapa rc y2 y2n vdd vss steer_dff
xy3 y2 lapb rc y3 y3n vdd vss steer_dff
xy4 y3 lapa rc y4 y4n vdd vss steer_dff
.ends tdc_steer

* Static C2MOS flip-flop, rising edge, asynchronous reset r
.subckt steer_dff d clk r q qn vdd vss
xckn ckn clk vdd vss steer_inv
xck ck ckn vdd vss steer_inv

* master, transparent while clk is low
xmp1 mp1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
xmp2 mb ck mp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
xmn2 mb ckn mn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmn1 mn1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm m mb r vdd vss steer_nor2
xfp1 fp1 m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xfp2 mb ckn fp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xfn2 mb ck fn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xfn1 fn1 m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* slave, transparent while clk is high
xsp1 sp1 m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
xsp2 sb ckn sp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
xsn2 sb ck sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsn1 sn1 m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xq q sb r vdd vss steer_nor2
xgp1 gp1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xgp2 sb ck gp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xgn2 sb ckn gn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xgn1 gn1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xqn qn q vdd vss steer_inv
.ends steer_dff

* Acceptance latch: the static C2MOS flip-flop with its slave three times as wide, so
* that its output settles in the strobe latch's master well ahead of that latch's clock
.subckt steer_accept d clk r q qn vdd vss
xckn ckn clk vdd vss steer_inv
xck ck ckn vdd vss steer_inv

* master, transparent while clk is low
xmp1 mp1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
xmp2 mb ck mp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
xmn2 mb ckn mn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmn1 mn1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm m mb r vdd vss steer_nor2
xfp1 fp1 m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xfp2 mb ckn fp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xfn2 mb ck fn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xfn1 fn1 m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* slave, transparent while clk is high
xsp1 sp1 m vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 3x, fast to the strobe latch
xsp2 sb ckn sp1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 3x, fast to the strobe latch
xsn2 sb ck sn1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x, fast to the strobe latch
xsn1 sn1 m vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x, fast to the strobe latch
xqpa qm sb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ 3x the NOR of steer_dff
xqpb q r qm vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ 3x the NOR of steer_dff
xqna q sb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x the NOR of steer_dff
xqnb q r vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x the NOR of steer_dff
xgp1 gp1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xgp2 sb ck gp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xgn2 sb ckn gn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xgn1 gn1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xqn qn q vdd vss steer_inv
.ends steer_accept

.subckt steer_inv y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
.ends steer_inv

.subckt steer_invx2 y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocks the four strobe or the four acceptance latches
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for equal edges
.ends steer_invx2

* Ring-like delay stage: ring_inv of tdc_ring, and on its output the load of a ring node
* besides the next stage (a tap buffer's input and the extracted wire). Change it with the ring.
.subckt steer_delay a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as ring_inv
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as ring_inv
xtn x y vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ as the tap buffer's input device
xtp x y vdd vdd sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ as the tap buffer's input device
cw y vss 2.7f $ the extracted ring's mean wire load on n2 to n29
.ends steer_delay

* The same stage with the output of its tap-buffer input device as a port
.subckt steer_delay_tap a y x vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as ring_inv
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as ring_inv
xtn x y vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ as the tap buffer's input device
xtp x y vdd vdd sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ as the tap buffer's input device
cw y vss 2.7f $ the extracted ring's mean wire load on n2 to n29
.ends steer_delay_tap

* Ring-stop lag stage: a small inverter into a fixed load, so that the lag
* scales with the strobe tree over the corners
.subckt steer_lag a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
cw y vss 8f $ node load, about 140 ps a stage at tt
.ends steer_lag

.subckt steer_invx4 y a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives a bank strobe tree or the ring enable
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 2x for equal edges
.ends steer_invx4

.subckt steer_nand2 y a b vdd vss
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series pair
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pull-up
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pull-up
.ends steer_nand2

.subckt steer_nand3 y a b c vdd vss
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x for the series triple
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x for the series triple
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x for the series triple
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pull-up
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pull-up
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter pull-up
.ends steer_nand3

.subckt steer_nor2 y a b vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x for the series pair
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x for the series pair
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends steer_nor2
