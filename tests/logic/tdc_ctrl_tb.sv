// Testbench for tdc_ctrl

`timescale 1ns / 1ps

module tdc_ctrl_tb;

    localparam int  T_REF_PS = 1000000;
    localparam real PERIOD   = T_REF_PS / 1000.0;
    localparam real LSB_PS   = 47.3;
    localparam real LSB_NS   = LSB_PS / 1000.0;
    localparam int  LAP      = 62;

    // Path offset of about 1 ns, the widest window for a stop before the start
    localparam int  N_OFFSET = 21;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        start_pin = 1'b0;
    logic        stop_pin = 1'b0;
    logic        busy;
    logic [3:0]  strobe;
    logic [52:0] bank0, bank1, bank2, bank3;
    logic        cal, en_start, en_stop, clear, halt;
    logic [19:0] result0, result1, result2, result3;
    logic [3:0]  valid;
    logic        done, ready;
    logic [15:0] dc;
    logic [4:0]  status;

    always #(PERIOD / 2) clk_ref = !clk_ref;

    tdc_ctrl #(
        .T_REF_PS(T_REF_PS),
        .N_OFFSET(N_OFFSET)
    ) dut (.*);

    // The model reads the uniform ring of tests/cases/logic/uniform.params (+tdc_params), whose
    // path offset matches N_OFFSET
    tdc_core_harness core (.*);

    // Case bookkeeping
    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string name, input string detail);
        if (ok) passed++;
        else failed++;
        $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    function automatic int unknown_bits(input logic [111:0] value);
        int count = 0;
        for (int i = 0; i < 112; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    function automatic longint rounded(input longint db, input longint reference);
        return (2 * db * T_REF_PS + reference) / (2 * reference);
    endfunction

    // Output and gate monitors
    logic [111:0] outputs;
    int           unknown_samples = 0;
    int           gate_violations = 0;
    bit           running = 1'b0;

    assign outputs = {cal, en_start, en_stop, clear, halt, valid, done, ready, dc, status,
                      result0, result1, result2, result3};

    always @(negedge clk_ref)
        if (running && $isunknown(outputs)) unknown_samples++;

    always @(cal or en_start or en_stop)
        if (running && clk_ref !== 1'b0) gate_violations++;

    // Decoder records
    int      decoded_db [4];
    logic    strobe_at_read [4];
    int      banks_unheld = 0;
    int      decode_reads = 0;
    realtime last_read_time = 0.0;

    always @(posedge clk_ref)
        if (dut.decoding) begin
            decoded_db[dut.index]     = $signed(dut.db);
            strobe_at_read[dut.index] = core.strobe[dut.index];
            if (dut.hits[dut.index] && core.strobe[dut.index] !== 1'b1) banks_unheld++;
            decode_reads++;
            last_read_time = $realtime;
        end

    // Clear, busy and ready records
    // Clear is sampled on the falling edge, where it is stable.
    bit      clear_since_busy = 1'b0;
    int      early_clears = 0;
    int      calibrations_without_clear = 0;
    int      ready_rises = 0;
    int      ready_violations = 0;
    int      reads_at_clear = 0;
    realtime clear_time = 0.0;

    always @(negedge clk_ref)
        if (clear === 1'b1) clear_since_busy = 1'b1;

    always @(posedge busy) begin
        clear_since_busy = 1'b0;
        decode_reads = 0;
    end

    always @(posedge clear) begin
        clear_time = $realtime;
        reads_at_clear = decode_reads;
        if (rst_n && !cal && core.strobe != 4'b0 && decode_reads < 4) early_clears++;
    end

    always @(posedge cal)
        if (!clear_since_busy) calibrations_without_clear++;

    always @(posedge ready) begin
        ready_rises++;
        if (!clear_since_busy || busy !== 1'b0 || dut.busy_sync !== 1'b0) ready_violations++;
    end

    // Halt records
    int         halt_rises = 0;
    int         halts_in_calibration = 0;
    realtime    halt_time = 0.0;
    realtime    halt_fall_time = 0.0;
    logic       run_before_halt, run_after_halt;
    logic [3:0] strobe_after_halt;

    always @(posedge halt) begin
        halt_rises++;
        halt_time = $realtime;
        run_before_halt = core.run;
        if (cal) halts_in_calibration++;
        // The ring stops a few gate delays after halt
        #2;
        run_after_halt    = core.run;
        strobe_after_halt = core.strobe;
    end

    always @(negedge halt)
        halt_fall_time = $realtime;

    // Burst stimulus and expectations
    int          stop_code [4];
    realtime     stop_at [4];
    int          expect_db [4];
    int          hits_expected;
    int          dc_used;
    int          starts_before;
    realtime     burst_start;
    logic [19:0] results [4];

    // Stops are given in ns from the start and may lead it
    task automatic fire_burst(input int stop_count, input realtime start_delay,
                              input realtime second_start,
                              input realtime second_width = 1.5 * PERIOD);
        realtime t0, lead;
        lead = 0.0;
        for (int i = 0; i < stop_count; i++)
            if (-stop_at[i] > lead) lead = -stop_at[i];

        wait (ready === 1'b1);
        @(posedge clk_ref);
        t0 = $realtime + start_delay + lead;
        burst_start = t0;
        fork
            begin
                #(t0 - $realtime) start_pin = 1'b1;
                #20 start_pin = 1'b0;
            end
            begin
                for (int i = 0; i < stop_count; i++) begin
                    #(t0 + stop_at[i] - $realtime);
                    stop_pin = 1'b1;
                    #0.5 stop_pin = 1'b0;
                end
            end
            begin
                if (second_start > 0) begin
                    #(t0 + second_start - $realtime) start_pin = 1'b1;
                    #(second_width) start_pin = 1'b0;
                end
            end
        join
        wait (done === 1'b0);
        wait (done === 1'b1);
        dc_used = dc;
        results[0] = result0;
        results[1] = result1;
        results[2] = result2;
        results[3] = result3;
    endtask

    // Check every hit of the last burst against the stand-in
    task automatic check_hits(input string name);
        for (int i = 0; i < 4; i++) begin
            bit     hit, in_range, ok;
            longint want, got;
            hit      = i < hits_expected;
            in_range = hit && expect_db[i] >= 0 && expect_db[i] < dc_used;
            want     = in_range ? rounded(expect_db[i], dc_used) : 0;
            got      = results[i];
            ok = valid[i] === in_range && got >= want - 1 && got <= want + 1;
            if (hit)
                ok = ok && decoded_db[i] == expect_db[i];
            check(ok, $sformatf("%s hit %0d", name, i),
                  $sformatf("db %0d (want %0d) valid %b (want %b) result %0d ps (want %0d)",
                            decoded_db[i], expect_db[i], valid[i], in_range, results[i], want));
        end
    endtask

    // Load four stops given as DB and a shared bubble kind
    task automatic set_stops(input int db0, input int db1, input int db2, input int db3,
                             input int bubble_kind);
        stop_code[0] = db0 + N_OFFSET;
        stop_code[1] = db1 + N_OFFSET;
        stop_code[2] = db2 + N_OFFSET;
        stop_code[3] = db3 + N_OFFSET;
        for (int i = 0; i < 4; i++) begin
            stop_at[i]          = (stop_code[i] - N_OFFSET + 0.5) * LSB_NS;
            expect_db[i]        = stop_code[i] - N_OFFSET;
            core.bubble[i]      = bubble_kind;
            core.code_adjust[i] = 0;
        end
        hits_expected = 4;
    endtask

    function automatic int ns_to_db(input real delay_ns);
        return $rtoi(delay_ns / LSB_NS);
    endfunction

    // Hold rst_n low and sample clear meanwhile
    task automatic hold_reset(input realtime length, output int low_samples);
        low_samples = 0;
        rst_n = 1'b0;
        for (int i = 0; i < 20; i++) begin
            #(length / 20);
            if (clear !== 1'b1) low_samples++;
        end
    endtask

    int dc_true;
    int window_codes [18];
    int bubble_phases [6];

    initial begin
        realtime done_time, cal_time, start_high, reset_time;
        int      ready_while_high, clear_low, refused_before, halts_before;
        logic    ready_after_start, ready_at_second, busy_at_second;

        // Apply the reset as an edge, so every asynchronous reset sees it
        #0 rst_n = 1'b0;

        dc_true = $rtoi(T_REF_PS / LSB_PS);
        $display("tdc_ctrl testbench: T_REF_PS %0d, LSB %0.1f ps, N_OFFSET %0d, expected DC %0d",
                 T_REF_PS, LSB_PS, N_OFFSET, dc_true);

        // Reset state
        #(PERIOD * 0.1);
        running = 1'b1;
        hold_reset(PERIOD * 2.2, clear_low);
        check(unknown_bits(outputs) == 0 && clear === 1'b1 && halt === 1'b0
              && {cal, en_start, en_stop} === 3'b0
              && {valid, done, ready, dc, status} === '0
              && {result0, result1, result2, result3} === '0,
              "reset_state", $sformatf("%0d unknown output bits, clear %b, halt %b",
                                       unknown_bits(outputs), clear, halt));
        check(clear_low == 0, "r19_clear_in_reset",
              $sformatf("clear low in %0d of 20 samples while rst_n is low", clear_low));
        rst_n = 1'b1;

        // Wake calibration
        $display("wake calibration");
        wait (ready === 1'b1);
        check(dc == dc_true && status == 5'b0 && core.starts == 1 && core.stops == 1
              && core.captured_code[0] == dc_true + N_OFFSET,
              "wake_calibration", $sformatf("dc %0d, status %b, gate edges %0d start %0d stop",
                                            dc, status, core.starts, core.stops));
        check(en_start && en_stop && !cal && !clear && !halt && !start_pin && core.strobe == 4'b0
              && !core.run && !core.busy, "wake_armed",
              $sformatf("en_start %b en_stop %b cal %b clear %b halt %b busy %b",
                        en_start, en_stop, cal, clear, halt, core.busy));

        // Four normal hits
        $display("normal burst");
        set_stops(ns_to_db(100), ns_to_db(380), ns_to_db(660), ns_to_db(950), 0);
        fire_burst(4, 5, 0);
        done_time = $realtime;
        check(status == 5'b0, "normal status", $sformatf("status %b", status));
        check_hits("normal");

        // Next reference count only after done
        wait (cal === 1'b1);
        cal_time = $realtime;
        wait (ready === 1'b1);
        check(cal_time > done_time && dc == dc_true, "recalibration_after_done",
              $sformatf("cal rose %0.0f ns after done, dc %0d", cal_time - done_time, dc));

        // Range before division
        $display("range");
        set_stops(ns_to_db(500), ns_to_db(1050), ns_to_db(1100), ns_to_db(1990), 0);
        fire_burst(4, 5, 0);
        check(status == 5'b00010 && core.captured_code[3] == stop_code[3], "r3_range status",
              $sformatf("status %b, stop at 1990 ns captured as code %0d",
                        status, core.captured_code[3]));
        check_hits("r3_range");

        set_stops(0, ns_to_db(200), ns_to_db(400), ns_to_db(600), 0);
        core.code_adjust[0] = -1;
        expect_db[0] = -1;
        fire_burst(4, 5, 0);
        core.code_adjust[0] = 0;
        check(status == 5'b10000, "r3_negative status", $sformatf("status %b", status));
        check_hits("r3_negative");

        // Stop before the start
        $display("stop before start");
        set_stops(0, ns_to_db(200), ns_to_db(400), ns_to_db(600), 0);
        stop_at[0] = -0.5;
        fire_burst(4, 5, 0);
        expect_db[0] = core.captured_code[0] - N_OFFSET;
        check(expect_db[0] < 0 && status == 5'b10000 && !valid[0] && results[0] == 0,
              "r18_stop_before_start status",
              $sformatf("stop 0.5 ns ahead captured as db %0d, status %b, valid %b",
                        expect_db[0], status, valid));
        check_hits("r18_stop_before_start");

        // Lap copy windows
        $display("lap copy windows");
        window_codes = '{10, 11, 12, 41, 42, 43, 8, 9, 13, 14, 15, 16, 39, 40, 44, 45, 46, 61};
        for (int group = 0; group < 18; group += 3) begin
            set_stops(LAP * (2 + group) + window_codes[group] - N_OFFSET,
                      LAP * (5 + group) + window_codes[group + 1] - N_OFFSET,
                      LAP * (8 + group) + window_codes[group + 2] - N_OFFSET,
                      LAP * (11 + group) - N_OFFSET, 0);
            fire_burst(4, 5, 0);
            check_hits($sformatf("r11_window codes %0d %0d %0d 0", window_codes[group],
                                 window_codes[group + 1], window_codes[group + 2]));
        end

        // Bubbles at the defect
        $display("bubbles");
        bubble_phases = '{1, 16, 30, 32, 47, 61};
        for (int group = 0; group < 6; group += 3) begin
            set_stops(LAP * 3 + bubble_phases[group] - N_OFFSET,
                      LAP * 6 + bubble_phases[group + 1] - N_OFFSET,
                      LAP * 9 + bubble_phases[group + 2] - N_OFFSET,
                      LAP * 12 + 20 - N_OFFSET, 1);
            fire_burst(4, 5, 0);
            check_hits($sformatf("bubble_swap phases %0d %0d %0d 20", bubble_phases[group],
                                 bubble_phases[group + 1], bubble_phases[group + 2]));
        end

        set_stops(LAP * 3 + 5 - N_OFFSET, LAP * 6 + 16 - N_OFFSET, LAP * 9 + 36 - N_OFFSET,
                  LAP * 12 + 58 - N_OFFSET, 2);
        fire_burst(4, 5, 0);
        for (int i = 0; i < 4; i++)
            check(decoded_db[i] - expect_db[i] >= -1 && decoded_db[i] - expect_db[i] <= 1
                  && valid[i], $sformatf("bubble_flip hit %0d", i),
                  $sformatf("db %0d, code %0d", decoded_db[i], expect_db[i]));

        // Fewer than four hits
        $display("fewer hits");
        set_stops(ns_to_db(150), ns_to_db(700), 0, 0, 0);
        hits_expected = 2;
        fire_burst(2, 5, 0);
        check(status == 5'b00100 && !core.run && core.strobe == 4'b0, "fewer_hits status",
              $sformatf("status %b, ring stopped %b", status, !core.run));
        check_hits("fewer_hits");

        // Two stops and the range timeout
        $display("range timeout after two stops");
        set_stops(ns_to_db(10), ns_to_db(38), 0, 0, 0);
        hits_expected = 2;
        fire_burst(2, 5, 0);
        check(halt_time - burst_start > PERIOD && halt_time - burst_start <= 2 * PERIOD
              && run_before_halt === 1'b1 && run_after_halt === 1'b0
              && strobe_after_halt === 4'b0011,
              "r17_timeout halt",
              $sformatf("halt %0.0f ns after the start, ring %b before and %b after, strobes %b",
                        halt_time - burst_start, run_before_halt, run_after_halt,
                        strobe_after_halt));
        check({strobe_at_read[3], strobe_at_read[2], strobe_at_read[1], strobe_at_read[0]}
              === 4'b0011 && reads_at_clear == 4 && clear_time == last_read_time
              && halt_fall_time > clear_time && !halt, "r17_timeout banks held",
              $sformatf("strobes at read %b%b%b%b, clear after %0d reads, halt fell %0.0f ns after clear",
                        strobe_at_read[3], strobe_at_read[2], strobe_at_read[1], strobe_at_read[0],
                        reads_at_clear, halt_fall_time - clear_time));
        check(status == 5'b00100, "r17_timeout status", $sformatf("status %b", status));
        check_hits("r17_timeout");

        // Start while busy
        $display("start while busy");
        set_stops(ns_to_db(100), ns_to_db(300), ns_to_db(500), ns_to_db(700), 0);
        fire_burst(4, 5, 8000);
        check(status == 5'b00001, "start_while_busy", $sformatf("status %b", status));
        check_hits("start_while_busy");
        fire_burst(4, 5, 0);
        check(status == 5'b00000, "start_while_busy cleared", $sformatf("status %b", status));

        // Second start before the next clk_ref edge
        $display("second start within one period");
        set_stops(ns_to_db(20), ns_to_db(70), ns_to_db(130), ns_to_db(190), 0);
        starts_before  = core.pin_starts;
        refused_before = core.refused_starts;
        fork
            fire_burst(4, 10, 500, 20);
            begin
                wait (start_pin === 1'b1);
                #1 ready_after_start = ready;
                @(posedge start_pin);
                ready_at_second = ready;
                busy_at_second  = core.busy;
            end
        join
        check(ready_after_start === 1'b0 && ready_at_second === 1'b0 && busy_at_second === 1'b1
              && core.pin_starts == starts_before + 1 && core.refused_starts == refused_before + 1
              && status == 5'b00001, "r15_second_start refused",
              $sformatf("ready %b 1 ns after the start and %b at the second, busy %b, starts taken %0d refused %0d, status %b",
                        ready_after_start, ready_at_second, busy_at_second,
                        core.pin_starts - starts_before, core.refused_starts - refused_before,
                        status));
        check_hits("r15_second_start");

        // Start held high across the ready rise
        $display("start held high");
        starts_before = core.pin_starts;
        start_pin = 1'b1;
        start_high = $realtime;
        ready_while_high = 0;
        while ($realtime - start_high < 30 * PERIOD) begin
            @(posedge clk_ref);
            if (ready) ready_while_high++;
        end
        start_pin = 1'b0;
        check(ready_while_high == 0 && core.pin_starts == starts_before && !core.run,
              "start_held_high", $sformatf("ready cycles while high %0d, starts taken %0d",
                                           ready_while_high, core.pin_starts - starts_before));
        set_stops(ns_to_db(120), ns_to_db(340), ns_to_db(560), ns_to_db(780), 0);
        fire_burst(4, 5, 0);
        check_hits("after_held_start");

        // Divide guard
        $display("divide guard");
        core.cal_adjust = -dc_true;
        set_stops(ns_to_db(100), ns_to_db(300), ns_to_db(500), ns_to_db(700), 0);
        fire_burst(4, 5, 0);
        wait (ready === 1'b1);
        check(dc == 0 && status[3], "divide_guard calibration", $sformatf("dc %0d, status %b",
                                                                           dc, status));
        core.cal_adjust = 0;
        fire_burst(4, 5, 0);
        check(status[3] && valid == 4'b0 && results[0] == 0 && results[3] == 0,
              "divide_guard burst", $sformatf("status %b, valid %b", status, valid));
        wait (ready === 1'b1);
        fire_burst(4, 5, 0);
        check(status == 5'b0 && dc_used == dc_true, "divide_guard recovered",
              $sformatf("status %b, dc %0d", status, dc_used));
        check_hits("divide_guard recovered");

        // Busy released late after the calibration clear
        $display("busy held after the clear");
        set_stops(ns_to_db(130), ns_to_db(350), ns_to_db(570), ns_to_db(790), 0);
        fire_burst(4, 5, 0);
        core.busy_hold = 3.5 * PERIOD;
        halts_before = halt_rises;
        wait (cal === 1'b0);
        wait (ready === 1'b1);
        check(core.busy_release > 0 && $realtime - core.busy_release >= 2 * PERIOD
              && halt_rises == halts_before && dc == dc_true, "r19_busy_held",
              $sformatf("ready %0.0f ns after busy fell, %0d halts meanwhile, dc %0d",
                        $realtime - core.busy_release, halt_rises - halts_before, dc));
        fire_burst(4, 5, 0);
        check(status == 5'b0, "r19_busy_held status", $sformatf("status %b", status));
        check_hits("r19_busy_held");

        // Reset in the middle of a burst
        $display("reset during a burst");
        set_stops(ns_to_db(100), ns_to_db(300), 0, 0, 0);
        wait (ready === 1'b1);
        @(posedge clk_ref);
        #5 start_pin = 1'b1;
        #20 start_pin = 1'b0;
        #(stop_at[0] - 20) stop_pin = 1'b1;
        #0.5 stop_pin = 1'b0;
        #(stop_at[1] - stop_at[0] - 0.5) stop_pin = 1'b1;
        #0.5 stop_pin = 1'b0;
        wait (halt === 1'b1);
        @(negedge clk_ref);
        #10;
        reset_time = $realtime;
        hold_reset(PERIOD * 2.2, clear_low);
        rst_n = 1'b1;
        check(clear_low == 0 && !core.busy && core.strobe == 4'b0 && !core.run,
              "r19_reset_mid_burst clear",
              $sformatf("clear low in %0d of 20 samples, busy %b, strobes %b after the reset",
                        clear_low, core.busy, core.strobe));
        wait (ready === 1'b1);
        check(dc == dc_true && status == 5'b0 && clear_since_busy && !dut.busy_sync,
              "r19_reset_mid_burst rearmed",
              $sformatf("ready %0.0f ns after the reset, dc %0d, status %b",
                        $realtime - reset_time, dc, status));
        set_stops(ns_to_db(110), ns_to_db(320), ns_to_db(530), ns_to_db(740), 0);
        fire_burst(4, 5, 0);
        check_hits("r19_reset_mid_burst");

        // Whole run
        check(ready_violations == 0 && ready_rises > 20, "r19_ready_after_clear",
              $sformatf("%0d of %0d ready rises without a clear since busy or with busy high",
                        ready_violations, ready_rises));
        check(early_clears == 0 && calibrations_without_clear == 0, "clear_after_decode",
              $sformatf("%0d clears before the decode, %0d calibrations without a clear",
                        early_clears, calibrations_without_clear));
        check(banks_unheld == 0, "banks_held_until_read",
              $sformatf("%0d banks read after their strobe fell", banks_unheld));
        check(halts_in_calibration == 0 && halt_rises > 20, "halt_outside_calibration",
              $sformatf("%0d of %0d halts during a calibration", halts_in_calibration,
                        halt_rises));
        check(unknown_samples == 0, "no_unknown_outputs",
              $sformatf("%0d samples with an unknown output", unknown_samples));
        check(gate_violations == 0, "gate_controls_on_falling_edge",
              $sformatf("%0d changes off the falling edge", gate_violations));

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    // Watchdog
    initial begin
        #(PERIOD * 5000);
        check(1'b0, "watchdog", "the run did not finish");
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
