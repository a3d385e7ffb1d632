Merge of a close stop and rearm after the hold-off
.include $ROOT/spice/tdc_bank.spice
.include $ROOT/benches/bank_load.spice
.include $ROOT/spice/tdc_lapcnt.spice
.include $ROOT/spice/tdc_core.spice
.include $ROOT/benches/core_bank0.spice
.csparam supply = {vdd}
.param tfirst=16n

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* pads through 50 ohm with 100 ps edges
vstart start_src 0 pwl(0 0 6n 0 6.1n {vdd} 26n {vdd} 26.1n 0)
vstop stop_src 0 pwl(0 0 {tfirst} 0 {tfirst+0.1n} {vdd} {tfirst+1n} {vdd} {tfirst+1.1n} 0
+ {tfirst+2n} 0 {tfirst+2.1n} {vdd} {tfirst+3n} {vdd} {tfirst+3.1n} 0
+ 44n 0 44.1n {vdd} 45n {vdd} 45.1n 0)
vclk clk_src 0 0
rstart start_src start 50
rstop stop_src stop 50
rclk clk_src clk_ref 50

* logic levels: clear, then both gates armed
vclear clear_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
vens ens_src 0 pwl(0 0 5n 0 5.1n {vdd})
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

.save v(vsrc) v(stop_src) v(s_o0) v(s_o1) v(s_o2) v(s_o3) v(xdut.xengine.stopg) v(xdut.xengine.xsteer.stopc) v(xdut.xengine.lapb) v(xdut.xengine.xsteer.hf)
+ v(b0_0) v(b0_1) v(b0_2) v(b0_3) v(b0_4) v(b0_5) v(b0_6) v(b0_7) v(b0_8) v(b0_9) v(b0_10)
+ v(b0_11) v(b0_12) v(b0_13) v(b0_14) v(b0_15) v(b0_16) v(b0_17) v(b0_18) v(b0_19) v(b0_20)
+ v(b0_21) v(b0_22) v(b0_23) v(b0_24) v(b0_25) v(b0_26) v(b0_27) v(b0_28) v(b0_29) v(b0_30)
+ v(b0_31) v(b0_32) v(b0_33) v(b0_34) v(b0_35) v(b0_36) v(b0_37) v(b0_38) v(b0_39) v(b0_40)
+ v(b0_41) v(b0_42) v(b0_43) v(b0_44) v(b0_45) v(b0_46) v(b0_47) v(b0_48) v(b0_49) v(b0_50)
+ v(b0_51) v(b0_52)
.tran 10p 48n 0 50p

.control
set num_threads=1
* direct Newton fails on the operating point of the whole core, so go straight to
* gmin stepping
option klu noopiter
let vhalf = supply / 2
let placement = 0
while placement lt 2
  if placement eq 1
    * place the first stop 5 ps after a tick of lapb at the steering
    meas tran tick when v(xdut.xengine.lapb)=$&vhalf rise=2
    meas tran tpad when v(stop_src)=$&vhalf rise=1
    meas tran tsteer when v(xdut.xengine.xsteer.stopc)=$&vhalf rise=1
    let tnext = tick - (tsteer - tpad) + 5p - 0.05n
    alterparam tfirst = $&tnext
    reset
    * reset brings back the default solver
    option klu noopiter
  end
  run

  * accepted stop, strobe of bank 0 and end of the hold-off
  meas tran tstop when v(xdut.xengine.stopg)=$&vhalf rise=1
  meas tran ts0 when v(s_o0)=$&vhalf rise=1
  meas tran thf when v(xdut.xengine.xsteer.hf)=$&vhalf fall=1
  let ta = ts0 + 1n
  let tb = 43.5n
  meas tran s1_early max v(s_o1) from=$&ta to=$&tb
  meas tran s0_low min v(s_o0) from=$&ta to=$&tb
  meas tran s2_max max v(s_o2) from=0 to=48n
  meas tran s3_max max v(s_o3) from=0 to=48n
  meas tran s1_end find v(s_o1) at=48n

  * bank 0 holds its first capture
  let changed = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52
    meas tran bit_a find v(b0_$bit) at=$&ta
    meas tran bit_b find v(b0_$bit) at=$&tb
    if abs(bit_a - bit_b) gt vhalf
      let changed = changed + 1
    end
  end

  let merged = (s1_early lt vhalf) * (s0_low gt vhalf) * (s2_max lt vhalf) * (s3_max lt vhalf) * (s1_end gt vhalf) * (changed eq 0)
  let rearm = (thf - tstop) * 1e9
  echo "merged = $&merged"
  echo "rearm_ns = $&rearm"
  let first_stop = tstop * 1e9
  echo "first_stop_ns = $&first_stop"
  echo "bank0_bits_changed = $&changed"
  let placement = placement + 1
end
rusage all
.endc
.end
