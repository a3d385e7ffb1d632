* StrongARM capture unit

.subckt tdc_unit inp inn clk q vdd vss

* tail and input pair
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ twice the pair, quick tail discharge
xinp  dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ low-Vt matches better, 0.75 for gain over the bleeds at low common mode
xinn  dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as xinp

* Always-on paths to the tail keep the low side pulled down while the strobe stays
* high, since t and c go on switching after the decision. Their current does not
* depend on the input common mode, so they also even out the decision time of a
* rising and a falling tap (the lines cross lower on one than on the other). Wider
* bleeds cut that skew further but add their own mismatch to the rise decisions.
xbleedp dp vdd tail vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ skew traded against its own mismatch
xbleedn dn vdd tail vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as xbleedp

* regenerative pair
xlatnp op on dp vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ low-Vt, half the offset of the standard device
xlatnn on op dn vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as xlatnp
xlatpp op on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores the high side
xlatpn on op vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores the high side

* precharge
xpreop op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clock load
xpreon on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clock load
xpredp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clock load
xpredn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clock load

* Buffer both sides alike so that the latch sees equal loads. q is low while
* precharged and follows inp > inn while the strobe is high.
xbufpn q op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one logic input
xbufpp q op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
xbufnn qn on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the q side
xbufnp qn on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the q side

.ends
