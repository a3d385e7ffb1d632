* Lap counter

.subckt tdc_lapcnt lapa lapb clr
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 vdd vss

* clear buffer
xclr1n clr_b clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small clear pin
xclr1p clr_b clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast rise on release
xclr2n clr_stage clr_b vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clears 22 stages, fast fall on release
xclr2p clr_stage clr_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clears 22 stages

* copy A, ripple clocked from lapa
xa0 lapa clr_stage ca0 qa0 vdd vss lapcnt_bit
xa1 ca0 clr_stage ca1 qa1 vdd vss lapcnt_bit
xa2 ca1 clr_stage ca2 qa2 vdd vss lapcnt_bit
xa3 ca2 clr_stage ca3 qa3 vdd vss lapcnt_bit
xa4 ca3 clr_stage ca4 qa4 vdd vss lapcnt_bit
xa5 ca4 clr_stage ca5 qa5 vdd vss lapcnt_bit
xa6 ca5 clr_stage ca6 qa6 vdd vss lapcnt_bit
xa7 ca6 clr_stage ca7 qa7 vdd vss lapcnt_bit
xa8 ca7 clr_stage ca8 qa8 vdd vss lapcnt_bit
xa9 ca8 clr_stage ca9 qa9 vdd vss lapcnt_bit
xa10 ca9 clr_stage ca10 qa10 vdd vss lapcnt_bit

* copy B, ripple clocked from lapb
xb0 lapb clr_stage cb0 qb0 vdd vss lapcnt_bit
xb1 cb0 clr_stage cb1 qb1 vdd vss lapcnt_bit
xb2 cb1 clr_stage cb2 qb2 vdd vss lapcnt_bit
xb3 cb2 clr_stage cb3 qb3 vdd vss lapcnt_bit
xb4 cb3 clr_stage cb4 qb4 vdd vss lapcnt_bit
xb5 cb4 clr_stage cb5 qb5 vdd vss lapcnt_bit
xb6 cb5 clr_stage cb6 qb6 vdd vss lapcnt_bit
xb7 cb6 clr_stage cb7 qb7 vdd vss lapcnt_bit
xb8 cb7 clr_stage cb8 qb8 vdd vss lapcnt_bit
xb9 cb8 clr_stage cb9 qb9 vdd vss lapcnt_bit
xb10 cb9 clr_stage cb10 qb10 vdd vss lapcnt_bit
.ends tdc_lapcnt

* One counter bit: the TSPC stage and its output buffer. The carry node is the
* stage's dynamic qb, so it carries only the next clock and the stage's own
* inverter, and the banks are driven from the static output through two inverters.
.subckt lapcnt_bit clk clr carry q vdd vss
xstage clk clr stage_q carry vdd vss tdc_tspc
xsplitn split stage_q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small, one buffer
xsplitp split stage_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ small, one buffer
xbufn q split vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four lap latches and the line
xbufp q split vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four lap latches and the line

* estimated line to the four banks
cw q vss 5f
.ends lapcnt_bit
