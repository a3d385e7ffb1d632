Stops around the start: path offset, acceptance threshold and a stop ahead of the start
.include $ROOT/spice/tdc_bank.spice
.include $ROOT/benches/bank_load.spice
.include $ROOT/spice/tdc_lapcnt.spice
.include $ROOT/spice/tdc_core.spice
.include $ROOT/benches/core_bank0.spice
.csparam supply = {vdd}
.param tstart=2n
.param tstop=2.2n
.param tsecond=100n
.csparam start_at = {tstart}

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* pads through 50 ohm with 100 ps edges
* The stop pad carries a second pulse at tsecond, which the case of a stop ahead of
* the start brings in after the start; the other cases leave it beyond the run.
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+0.1n} {vdd} {tstart+5n} {vdd} {tstart+5.1n} 0)
vstop stop_src 0 pwl(0 0 {tstop} 0 {tstop+0.1n} {vdd} {tstop+1n} {vdd} {tstop+1.1n} 0
+ {tsecond} 0 {tsecond+0.1n} {vdd} {tsecond+1n} {vdd} {tsecond+1.1n} 0)
vclk clk_src 0 0
rstart start_src start 50
rstop stop_src stop 50
rclk clk_src clk_ref 50

* logic levels: clear, then both gates armed
vclear clear_src 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
vens ens_src 0 pwl(0 0 0.4n 0 0.5n {vdd})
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

.save v(xdut.t0) v(xdut.xengine.xsteer.stopc) v(xdut.xengine.xsteer.sl0) v(xdut.xengine.xsteer.hf)
+ v(xdut.xengine.xsteer.ready)
+ v(b0_0) v(b0_1) v(b0_2) v(b0_3) v(b0_4) v(b0_5) v(b0_6) v(b0_7) v(b0_8) v(b0_9) v(b0_10)
+ v(b0_11) v(b0_12) v(b0_13) v(b0_14) v(b0_15) v(b0_16) v(b0_17) v(b0_18) v(b0_19) v(b0_20)
+ v(b0_21) v(b0_22) v(b0_23) v(b0_24) v(b0_25) v(b0_26) v(b0_27) v(b0_28) v(b0_29) v(b0_30)
+ v(b0_31) v(b0_32) v(b0_33) v(b0_34) v(b0_35) v(b0_36) v(b0_37) v(b0_38) v(b0_39) v(b0_40)
+ v(b0_41) v(b0_42) v(b0_43) v(b0_44) v(b0_45) v(b0_46) v(b0_47) v(b0_48) v(b0_49) v(b0_50)
+ v(b0_51) v(b0_52)
.tran 10p 30n 0 50p

.control
set num_threads=1
* direct Newton fails on the operating point of the whole core, so go straight to
* gmin stepping
option klu noopiter

* Every vector that outlives a run is made here, before the first one, so that it
* stays in the constant plot.
let vhalf = supply / 2
let start_pad = start_at + 0.05n
let lsb = 0
let stop_to_latch = 0
let start_to_armed = 0
let settle = 0
let decide = 0.5n
let stop_pad = 0
let read_at = 0
let last = 0
let level = 0
let lead_level = 0
let holdoff_level = 0
let searches = 0
let low = -0.5n
let high = 0.2n
let middle = 0
let widen = 0
let step = 0
let offset = 0
let quarter = 1
echo "early ring supply $&supply"

* stop 0.2 ns after the start, run on to the third fall of tap 0 for the lap
* Run to code 1, then to code 32, and size the rest of the run from that half lap.
let stop_pad = start_pad + 0.2n
stop when time > $&start_pad when v(xdut.t0) < $&vhalf
run
meas tran code1 when v(xdut.t0)=$&vhalf fall=1
delete all
stop when v(xdut.t0) > $&vhalf
resume
let read_at = code1 + 4 * (time[length(time) - 1] - code1) * (1 + 4/124)
delete all
stop when time > $&read_at
resume
meas tran lap_start when v(xdut.t0)=$&vhalf fall=2
meas tran lap_end when v(xdut.t0)=$&vhalf fall=3
meas tran latch_clock when v(xdut.xengine.xsteer.stopc)=$&vhalf rise=1
let lsb = (lap_end - lap_start) / 62
meas tran armed when v(xdut.xengine.xsteer.ready)=$&vhalf rise=1
let stop_to_latch = latch_clock - stop_pad
let start_to_armed = armed - start_pad
let settle = 12 * lsb
let last = length(time) - 1
let level = v(xdut.xengine.xsteer.sl0)[last]
echo "early ring lsb $&lsb"
echo "early ring stop_to_latch $&stop_to_latch"
echo "early ring start_to_armed $&start_to_armed"
echo "early offset0 start $&start_pad"
echo "early offset0 stop $&stop_pad"
echo "early offset0 latch $&level"
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52
  let level = v(b0_$bit)[last]
  echo "word offset0 $bit $&level"
end

* the same word at the settle time that the shorter runs use
let read_at = latch_clock + settle
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52
  meas tran settled find v(b0_$bit) at=$&read_at
  echo "word settled0 $bit $&settled"
end
let offset = stop_pad - start_pad
let level = v(xdut.xengine.xsteer.sl0)[last]
echo "early search$&searches offset $&offset"
echo "early search$&searches latch $&level"
let searches = searches + 1

* three more stops, a quarter code apart
while quarter lt 4
  let stop_pad = start_pad + 0.2n + quarter * lsb / 4
  let offset = stop_pad - 0.05n
  alterparam tstop = $&offset
  reset
  * reset brings back the default solver
  option klu noopiter
  delete all
  let read_at = stop_pad + stop_to_latch + settle
  stop when time > $&read_at
  run
  let last = length(time) - 1
  let level = v(xdut.xengine.xsteer.sl0)[last]
  echo "early offset$&quarter start $&start_pad"
  echo "early offset$&quarter stop $&stop_pad"
  echo "early offset$&quarter latch $&level"
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52
    let level = v(b0_$bit)[last]
    echo "word offset$&quarter $bit $&level"
  end
  let quarter = quarter + 1
end

* stop 0.5 ns ahead of the start, then one 3 ns after it
* The second stop falls inside the hold-off that the first would start if accepted.
let offset = start_at - 0.5n
alterparam tstop = $&offset
let offset = start_at + 3n
alterparam tsecond = $&offset
reset
option klu noopiter
delete all
let stop_pad = start_pad + 3n
let read_at = stop_pad + stop_to_latch + settle
stop when time > $&read_at
run
let offset = stop_pad + stop_to_latch / 2
meas tran lead_found find v(xdut.xengine.xsteer.sl0) at=$&stop_pad
meas tran holdoff_found max v(xdut.xengine.xsteer.hf) from=0 to=$&offset
let lead_level = lead_found
let holdoff_level = holdoff_found
let last = length(time) - 1
let level = v(xdut.xengine.xsteer.sl0)[last]
let offset = start_pad - 0.5n
echo "early prestart start $&start_pad"
echo "early prestart lead $&offset"
echo "early prestart lead_latch $&lead_level"
echo "early prestart holdoff $&holdoff_level"
echo "early prestart stop $&stop_pad"
echo "early prestart latch $&level"
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52
  let level = v(b0_$bit)[last]
  echo "word prestart $bit $&level"
end
let offset = -0.5n
echo "early search$&searches offset $&offset"
echo "early search$&searches latch $&lead_level"
let searches = searches + 1

* acceptance threshold, from the bracket of the two stops above
* A stop whose strobe latch is set counts as accepted. The low end moves out once by
* 0.5 ns while it is still accepted, since a stop further ahead would meet the arming
* of the stop gate.
let level = lead_level
while (level gt vhalf) * (widen lt 1)
  let low = low - 0.5n
  let widen = widen + 1
  let middle = low
  let stop_pad = start_pad + middle
  let offset = start_at + middle
  alterparam tstop = $&offset
  alterparam tsecond = 100n
  reset
  option klu noopiter
  delete all
  let read_at = stop_pad + stop_to_latch + decide
  stop when time > $&read_at
  run
  let level = v(xdut.xengine.xsteer.sl0)[length(time) - 1]
  echo "early search$&searches offset $&middle"
  echo "early search$&searches latch $&level"
  let searches = searches + 1
end
while step lt 4
  let middle = (low + high) / 2
  let stop_pad = start_pad + middle
  let offset = start_at + middle
  alterparam tstop = $&offset
  alterparam tsecond = 100n
  reset
  option klu noopiter
  delete all
  let read_at = stop_pad + stop_to_latch + decide
  stop when time > $&read_at
  run
  let level = v(xdut.xengine.xsteer.sl0)[length(time) - 1]
  echo "early search$&searches offset $&middle"
  echo "early search$&searches latch $&level"
  let searches = searches + 1
  if level gt vhalf
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
rusage all
.endc
.end
