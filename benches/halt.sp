Stop stepped across the halt edge
.include $ROOT/spice/tdc_bank.spice
.include $ROOT/benches/bank_load.spice
.include $ROOT/spice/tdc_lapcnt.spice
.include $ROOT/spice/tdc_core.spice
.include $ROOT/benches/core_bank0.spice
.csparam supply = {vdd}
* The halt comes once both lap copies have ticked, about 46 codes after the ring
* starts, with about 20 codes to spare: 6 ns after the start at 1.62 V (54 codes at
* ss_cold), 5 ns at 1.8 V (67 codes at tt) and 4 ns at 1.98 V (74 codes at ff_cold).
.param tstart=1n
.param thalt={tstart + (vdd < 1.7 ? 6n : (vdd < 1.9 ? 5n : 4n))}
.csparam thalt = {thalt}

* supply through 1 ohm
vsup vsrc 0 {vdd}
rsup vsrc vdd 1

* pads through 50 ohm with 100 ps edges; the control block moves the stop and the halt
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+0.1n} {vdd})
vstop stop_src 0 pulse(0 {vdd} {thalt} 0.1n 0.1n 0.9n 1u)
vclk clk_src 0 0
rstart start_src start 50
rstop stop_src stop 50
rclk clk_src clk_ref 50

* logic levels: clear, both gates armed, then halt
vclear clear_src 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
vens ens_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
vcal cal_src 0 0
vhalt halt_src 0 pulse(0 {vdd} {thalt} 0.1n 0.1n 1u 2u)
rclear clear_src clear_i 50
rens ens_src en_i 50
rcal cal_src cal_i 50
rhalt halt_src halt_i 50

* core with bank 0 on transistors and the other three as loads
xdut start stop clk_ref cal_i en_i clear_i halt_i clk_o start_o busy_o s_o0 s_o1 s_o2 s_o3
+ b0_0 b0_1 b0_2 b0_3 b0_4 b0_5 b0_6 b0_7 b0_8 b0_9 b0_10 b0_11 b0_12 b0_13 b0_14 b0_15 b0_16 b0_17 b0_18 b0_19 b0_20 b0_21 b0_22 b0_23 b0_24 b0_25 b0_26
+ b0_27 b0_28 b0_29 b0_30 b0_31 b0_32 b0_33 b0_34 b0_35 b0_36 b0_37 b0_38 b0_39 b0_40 b0_41 b0_42 b0_43 b0_44 b0_45 b0_46 b0_47 b0_48 b0_49 b0_50 b0_51 b0_52
+ vdd 0 core_bank0

.save v(s_o0) v(xdut.t0) v(xdut.xengine.en) v(xdut.xengine.xsteer.stopc)
+ v(xdut.xengine.xsteer.xac0.m) v(xdut.xengine.xsteer.xac0.ck)
+ v(xdut.xbank0.clk0) v(xdut.xbank0.clk1) v(xdut.xbank0.clk2) v(xdut.xbank0.clk3) v(xdut.xbank0.clka) v(xdut.xbank0.clkb)
+ v(b0_0) v(b0_1) v(b0_2) v(b0_3) v(b0_4) v(b0_5) v(b0_6) v(b0_7) v(b0_8) v(b0_9) v(b0_10)
+ v(b0_11) v(b0_12) v(b0_13) v(b0_14) v(b0_15) v(b0_16) v(b0_17) v(b0_18) v(b0_19) v(b0_20)
+ v(b0_21) v(b0_22) v(b0_23) v(b0_24) v(b0_25) v(b0_26) v(b0_27) v(b0_28) v(b0_29) v(b0_30)
+ v(b0_31) v(b0_32) v(b0_33) v(b0_34) v(b0_35) v(b0_36) v(b0_37) v(b0_38) v(b0_39) v(b0_40)
+ v(b0_41) v(b0_42) v(b0_43) v(b0_44) v(b0_45) v(b0_46) v(b0_47) v(b0_48) v(b0_49) v(b0_50)
+ v(b0_51) v(b0_52)
.tran 10p 20n 0 50p

.control
set num_threads=1
* each run solves the operating point again; direct Newton fails on it, so go
* straight to gmin stepping
option klu noopiter
let vhalf = supply / 2
echo "supply $&supply"

* Every run is a new transient of the same netlist, with the stop and the halt moved
* by alter, so that no run pays for a reset. Vectors that outlive a run are made here,
* before the first one.
let grid = 5p
let span = 16
let half_sweep = 10
let offset = 40
let decide = 1n
let leaves = 0.5n
let settle = 0.6n
let run_end = thalt + 6n
let ran = vector(81) * 0
let taken = vector(81) * 0
let m = 0
let ix = 0
let tpad = 0
let test_pad = 0
let lead_ps = 0
let accepted = 0
let tread = 0
let tclose = 0
let lo = -span
let hi = span
let lo_seen = 0
let hi_seen = 0
let stage = 1
let sweep_m = 0
let last_m = 0
let finished = 0
let halt_run = 1
let stop_code = 0
let margin_ps = 0

* estimate the last accepted stop from a stop at the halt edge
* Acceptance latch 0 keeps its set input while its clock rises ahead of the fall of
* the master's output, so the estimate moves the stop by the clock's lateness on it.
alter vstop pulse = [ 0 $&supply $&thalt 0.1n 0.1n 0.9n 1u ]
delete all
stop when v(xdut.xengine.xsteer.xac0.ck) > $&vhalf
tran 10p $&run_end 0 50p
meas tran t_clock when v(xdut.xengine.xsteer.xac0.ck)=$&vhalf rise=1
meas tran t_master when v(xdut.xengine.xsteer.xac0.m)=$&vhalf fall=1
let test_pad = thalt - (t_clock - t_master)
let lead_ps = (thalt - test_pad) * 1e12
echo "estimate $&lead_ps"

* bisect on the grid around the estimate, then step across the last accepted stop
while finished eq 0
  let halt_run = 1
  if stage eq 1
    let m = floor((lo + hi) / 2)
  else
    let m = sweep_m
  end
  let ix = m + offset
  if ran[ix] eq 1
    let halt_run = 0
  end

  if halt_run eq 1
    * halt run: rejected if s_o0 stays low past the latch clock until the ring has stopped
    let tpad = test_pad + m * grid
    let lead_ps = (thalt - tpad) * 1e12
    alter vstop pulse = [ 0 $&supply $&tpad 0.1n 0.1n 0.9n 1u ]
    alter vhalt pulse = [ 0 $&supply $&thalt 0.1n 0.1n 1u 2u ]
    delete all
    stop when v(xdut.xengine.xsteer.stopc) > $&vhalf
    tran 10p $&run_end 0 50p
    let tread = time[length(time) - 1] + decide
    delete all
    stop when v(s_o0) > $&vhalf
    stop when time > $&tread when v(xdut.xengine.en) < $&vhalf
    resume
    let accepted = v(s_o0)[length(time) - 1] gt vhalf
    let ran[ix] = 1
    let taken[ix] = accepted
    echo "step $&m $&lead_ps $&accepted"

    if accepted eq 1
      * wait for the ring to stop and the leaf clocks to rise, then read the settled word
      delete all
      stop when v(xdut.xengine.en) < $&vhalf
      resume
      let tread = time[length(time) - 1] + leaves
      delete all
      stop when time > $&tread
      resume
      meas tran t_stop when v(xdut.xengine.en)=$&vhalf fall=1
      meas tran t_clk0 when v(xdut.xbank0.clk0)=$&vhalf rise=1
      meas tran t_clk1 when v(xdut.xbank0.clk1)=$&vhalf rise=1
      meas tran t_clk2 when v(xdut.xbank0.clk2)=$&vhalf rise=1
      meas tran t_clk3 when v(xdut.xbank0.clk3)=$&vhalf rise=1
      meas tran t_clka when v(xdut.xbank0.clka)=$&vhalf rise=1
      meas tran t_clkb when v(xdut.xbank0.clkb)=$&vhalf rise=1
      let tclose = t_clk0
      foreach leaf t_clk1 t_clk2 t_clk3 t_clka t_clkb
        if $leaf gt tclose
          let tclose = $leaf
        end
      end
      let tread = tclose + settle
      if time[length(time) - 1] gt tread
        let tread = time[length(time) - 1]
      end
      delete all
      stop when time > $&tread
      resume

      * code of the ring-stop instant, counted from the first t0 crossing over the first lap
      meas tran t_code1 when v(xdut.t0)=$&vhalf fall=1
      meas tran t_code63 when v(xdut.t0)=$&vhalf fall=2
      let stop_code = floor((t_stop - t_code1) / ((t_code63 - t_code1) / 62)) + 1
      let margin_ps = (t_stop - tclose) * 1e12
      echo "ring_stop $&m $&stop_code"
      echo "margin $&m $&margin_ps"
      foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52
        meas tran level find v(b0_$bit) at=$&tread
        echo "word h$&m $bit $&level"
      end
    end
  end

  if stage eq 1
    if taken[ix] eq 1
      let lo = m
      let lo_seen = 1
    else
      let hi = m
      let hi_seen = 1
    end
    if hi - lo le 1
      let bracketed = lo_seen * hi_seen
      let last_m = lo
      echo "bisection $&bracketed $&last_m"
      let stage = 2
      let sweep_m = last_m - half_sweep
      if bracketed eq 0
        let finished = 1
      end
    end
  else
    if taken[ix] eq 1
      * free-running reference: the same stop with halt held low
      let tpad = test_pad + m * grid
      alter vstop pulse = [ 0 $&supply $&tpad 0.1n 0.1n 0.9n 1u ]
      alter vhalt pulse = [ 0 0 $&thalt 0.1n 0.1n 1u 2u ]
      delete all
      stop when v(s_o0) > $&vhalf
      tran 10p $&run_end 0 50p
      let accepted = v(s_o0)[length(time) - 1] gt vhalf
      echo "reference $&m $&accepted"
      if accepted eq 1
        let tread = time[length(time) - 1] + leaves
        delete all
        stop when time > $&tread
        resume
        meas tran t_clk0 when v(xdut.xbank0.clk0)=$&vhalf rise=1
        meas tran t_clk1 when v(xdut.xbank0.clk1)=$&vhalf rise=1
        meas tran t_clk2 when v(xdut.xbank0.clk2)=$&vhalf rise=1
        meas tran t_clk3 when v(xdut.xbank0.clk3)=$&vhalf rise=1
        meas tran t_clka when v(xdut.xbank0.clka)=$&vhalf rise=1
        meas tran t_clkb when v(xdut.xbank0.clkb)=$&vhalf rise=1
        let tclose = t_clk0
        foreach leaf t_clk1 t_clk2 t_clk3 t_clka t_clkb
          if $leaf gt tclose
            let tclose = $leaf
          end
        end
        let tread = tclose + settle
        if time[length(time) - 1] gt tread
          let tread = time[length(time) - 1]
        end
        delete all
        stop when time > $&tread
        resume
        foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52
          meas tran level find v(b0_$bit) at=$&tread
          echo "word f$&m $bit $&level"
        end
      end
    end
    let sweep_m = sweep_m + 1
    if sweep_m gt last_m + half_sweep
      let finished = 1
    end
  end
end
rusage all
.endc
.end
