Stop just after the start, and the path offset
.include $ROOT/spice/tdc_bank.spice
.include $ROOT/benches/bank_load.spice
.include $ROOT/spice/tdc_lapcnt.spice
.include $ROOT/spice/tdc_core.spice
.include $ROOT/benches/core_bank0.spice
.csparam supply = {vdd}
.param tstart=6n
.param tstop=6.2n
* designed path offset in codes, as TDC_N_OFFSET in mk/logic.mk
.param n_offset=12
.csparam n_offset = {n_offset}

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* pads through 50 ohm with 100 ps edges
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+0.1n} {vdd} {tstart+5n} {vdd} {tstart+5.1n} 0)
vstop stop_src 0 pwl(0 0 {tstop} 0 {tstop+0.1n} {vdd} {tstop+1n} {vdd} {tstop+1.1n} 0)
vclk clk_src 0 0
rstart start_src start 50
rstop stop_src stop 50
rclk clk_src clk_ref 50

* logic levels: clear, then both gates armed
vclear clear_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vens ens_src 0 pwl(0 0 3n 0 3.1n {vdd})
vcal cal_src 0 0
vhalt halt_src 0 0
rclear clear_src clear_i 50
rens ens_src en_i 50
rcal cal_src cal_i 50
rhalt halt_src halt_i 50

* core with bank 0 on transistors and the other three as loads
xdut start stop clk_ref cal_i en_i clear_i halt_i clk_o start_o busy_o s_o0 s_o1 s_o2 s_o3
+ b0_0 b0_1 b0_2 b0_3 b0_4 b0_5 b0_6 b0_7 b0_8 b0_9 b0_10 b0_11 b0_12 b0_13 b0_14 b0_15 b0_16 b0_17 b0_18 b0_19 b0_20 b0_21 b0_22 b0_23 b0_24 b0_25 b0_26
+ b0_27 b0_28 b0_29 b0_30 b0_31 b0_32 b0_33 b0_34 b0_35 b0_36 b0_37 b0_38 b0_39 b0_40 b0_41 b0_42 b0_43 b0_44 b0_45 b0_46 b0_47 b0_48 b0_49 b0_50 b0_51 b0_52
+ vdd 0 core_bank0

.save v(start_src) v(stop_src) v(s_o0) v(xdut.xbank0.clk0) v(xdut.t0) v(xdut.c0) v(xdut.xengine.xsteer.runq)
.tran 10p 24n 0 50p

.control
set num_threads=1
option klu
let vhalf = supply / 2
run

* accepted, and the path offset in codes
* Code 1 is the first t0/c0 crossing after the start. The units decide at the rise
* of their leaf clock, so the offset is the stop-to-decision time less the
* start-to-code-1 time, in codes, plus one. The LSB is taken over the second lap.
meas tran tstart when v(start_src)=$&vhalf rise=1
meas tran tstop when v(stop_src)=$&vhalf rise=1
meas tran tdecide when v(xdut.xbank0.clk0)=$&vhalf rise=1
meas tran tcode1 when v(xdut.t0)=$&vhalf fall=1
meas tran lap_start when v(xdut.t0)=$&vhalf fall=2
meas tran lap_end when v(xdut.t0)=$&vhalf fall=3
meas tran s0_end find v(s_o0) at=23n
let lsb = (lap_end - lap_start) / 62
let accepted = s0_end gt vhalf
let offset_codes = ((tdecide - tstop) - (tcode1 - tstart)) / lsb + 1
* The count truncates, so a decoded DB averages half a code below the continuous one.
let offset_residual_lsb = offset_codes - 0.5 - n_offset
let stop_to_decision_ns = (tdecide - tstop) * 1e9
let start_to_code1_ns = (tcode1 - tstart) * 1e9
let early_lsb_ps = lsb * 1e12
echo "accepted = $&accepted"
echo "offset_codes = $&offset_codes"
echo "offset_residual_lsb = $&offset_residual_lsb"
echo "early_lsb_ps = $&early_lsb_ps"
echo "stop_to_decision_ns = $&stop_to_decision_ns"
echo "start_to_code1_ns = $&start_to_code1_ns"

* stop 0.5 ns ahead of the start
* It must be ignored, or captured at a code below n_offset so that it decodes below
* zero and is returned invalid with the stop-before-start status bit.
let lead_stop = tstart - 0.05n - 0.5n
set lap_lsb = "$&lsb"
alterparam tstop = $&lead_stop
reset
* reset brings back the default solver
option klu
run
let lsb = $lap_lsb
meas tran s0_lead find v(s_o0) at=23n
let captured = s0_lead gt vhalf
let lead_code = 0
if captured
  meas tran tdecide_lead when v(xdut.xbank0.clk0)=$&vhalf rise=1
  meas tran tcode1_lead when v(xdut.t0)=$&vhalf fall=1
  if tdecide_lead gt tcode1_lead
    let lead_code = floor((tdecide_lead - tcode1_lead) / lsb) + 1
  end
end
let before_ok = (captured eq 0) or (lead_code lt n_offset)
echo "lead_captured = $&captured"
echo "lead_code = $&lead_code"
echo "before_ok = $&before_ok"
rusage all
.endc
.end
