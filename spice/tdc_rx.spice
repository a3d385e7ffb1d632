* Hit receiver
* Schmitt trigger and output inverter, one each for start, stop and clk_ref
.subckt tdc_rx pad out vdd vss
* schmitt pull-down
xmn1 nx pad vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min, sets the upper trip with xmn3
xmn2 y pad nx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xmn1
xmn3 vdd y nx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, half of the stack for about 0.25 V of hysteresis
* schmitt pull-up
xmp1 px pad vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the n stack for a centred trip
xmp2 y pad px vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xmp1
xmp3 vss y px vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback, half of the stack
* output inverter
xmn4 out y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a gate, a wire and the logic input
xmp4 out y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for equal edges
.ends tdc_rx
