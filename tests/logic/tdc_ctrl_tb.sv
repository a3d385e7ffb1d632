// Testbench for tdc_ctrl

`timescale 1ns / 1ps

module tdc_ctrl_tb;

    localparam int  T_REF_PS = 1000000;
    localparam real PERIOD   = T_REF_PS / 1000.0;
    localparam int  N_OFFSET = 3;
    localparam real LSB_PS   = 47.3;
    localparam real LSB_NS   = LSB_PS / 1000.0;
    localparam int  LAP      = 62;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic        start_pin = 1'b0;
    logic        stop_pin = 1'b0;
    logic        run;
    logic [3:0]  strobe;
    logic [52:0] bank0, bank1, bank2, bank3;
    logic        cal, en_start, en_stop, clear;
    logic [19:0] result0, result1, result2, result3;
    logic [3:0]  valid;
    logic        done, ready;
    logic [15:0] dc;
    logic [3:0]  status;

    always #(PERIOD / 2) clk_ref = !clk_ref;

    tdc_ctrl #(
        .T_REF_PS(T_REF_PS),
        .N_OFFSET(N_OFFSET)
    ) dut (.*);

    tdc_core_stub #(
        .LSB_PS(LSB_PS),
        .OFFSET(N_OFFSET)
    ) core (.*);

    // Case bookkeeping
    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string name, input string detail);
        if (ok) passed++;
        else failed++;
        $display("%s %s: %s", ok ? "PASS" : "FAIL", name, detail);
    endtask

    function automatic int unknown_bits(input logic [109:0] value);
        int count = 0;
        for (int i = 0; i < 110; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    function automatic longint rounded(input longint db, input longint reference);
        return (2 * db * T_REF_PS + reference) / (2 * reference);
    endfunction

    // Monitors
    logic [109:0] outputs;
    int          unknown_samples = 0;
    int          gate_violations = 0;
    bit          running = 1'b0;

    assign outputs = {cal, en_start, en_stop, clear, valid, done, ready, dc, status,
                      result0, result1, result2, result3};

    always @(negedge clk_ref)
        if (running && $isunknown(outputs)) unknown_samples++;

    always @(cal or en_start or en_stop)
        if (running && clk_ref !== 1'b0) gate_violations++;

    // Decoder records
    int decoded_db [4];

    always @(posedge clk_ref)
        if (dut.decoding) begin
            decoded_db[dut.index] = $signed(dut.db);
        end

    // Burst stimulus and expectations
    int  stop_code [4];
    int  expect_db [4];
    int  hits_expected;
    int  dc_used;
    int  starts_before;
    logic [19:0] results [4];

    task automatic fire_burst(input int stop_count, input realtime start_delay,
                              input realtime busy_start);
        realtime t0;
        wait (ready === 1'b1);
        @(posedge clk_ref);
        #(start_delay);
        start_pin = 1'b1;
        t0 = $realtime;
        fork
            begin
                #20 start_pin = 1'b0;
            end
            begin
                for (int i = 0; i < stop_count; i++) begin
                    #(t0 + (stop_code[i] - N_OFFSET + 0.5) * LSB_NS - $realtime);
                    stop_pin = 1'b1;
                    #0.5 stop_pin = 1'b0;
                end
            end
            begin
                if (busy_start > 0) begin
                    #(busy_start) start_pin = 1'b1;
                    #(1.5 * PERIOD) start_pin = 1'b0;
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
            expect_db[i]        = stop_code[i] - N_OFFSET;
            core.bubble[i]      = bubble_kind;
            core.code_adjust[i] = 0;
        end
        hits_expected = 4;
    endtask

    function automatic int ns_to_db(input real delay_ns);
        return $rtoi(delay_ns / LSB_NS);
    endfunction

    int dc_true;
    int window_codes [18];
    int bubble_phases [6];

    initial begin
        realtime done_time, cal_time, start_high;
        int      ready_while_high;

        dc_true = $rtoi(T_REF_PS / LSB_PS);
        $display("tdc_ctrl testbench: T_REF_PS %0d, LSB %0.1f ps, expected DC %0d",
                 T_REF_PS, LSB_PS, dc_true);

        // Reset state
        #(PERIOD * 2.3);
        check(unknown_bits(outputs) == 0 && clear === 1'b1 && {cal, en_start, en_stop} === 3'b0
              && {valid, done, ready, dc, status} === '0
              && {result0, result1, result2, result3} === '0,
              "reset_state", $sformatf("%0d unknown output bits, clear %b",
                                       unknown_bits(outputs), clear));
        rst_n = 1'b1;
        running = 1'b1;

        // Wake calibration
        wait (ready === 1'b1);
        check(dc == dc_true && status == 4'b0 && core.starts == 1 && core.stops == 1
              && core.captured_code[0] == dc_true + N_OFFSET,
              "wake_calibration", $sformatf("dc %0d, status %b, gate edges %0d start %0d stop",
                                            dc, status, core.starts, core.stops));
        check(en_start && en_stop && !cal && !clear && !start_pin && core.strobe == 4'b0
              && !core.run, "wake_armed",
              $sformatf("en_start %b en_stop %b cal %b clear %b", en_start, en_stop, cal, clear));

        // Four normal hits
        set_stops(ns_to_db(100), ns_to_db(380), ns_to_db(660), ns_to_db(950), 0);
        fire_burst(4, 5, 0);
        done_time = $realtime;
        check(status == 4'b0, "normal status", $sformatf("status %b", status));
        check_hits("normal");

        // Next reference count only after done
        wait (cal === 1'b1);
        cal_time = $realtime;
        wait (ready === 1'b1);
        check(cal_time > done_time && dc == dc_true, "recalibration_after_done",
              $sformatf("cal rose %0.0f ns after done, dc %0d", cal_time - done_time, dc));

        // Range before division
        set_stops(ns_to_db(500), ns_to_db(1050), ns_to_db(1100), ns_to_db(1990), 0);
        fire_burst(4, 5, 0);
        check(status[1] && core.captured_code[3] == stop_code[3], "r3_range status",
              $sformatf("status %b, stop at 1990 ns captured as code %0d",
                        status, core.captured_code[3]));
        check_hits("r3_range");

        set_stops(0, ns_to_db(200), ns_to_db(400), ns_to_db(600), 0);
        core.code_adjust[0] = -1;
        expect_db[0] = -1;
        fire_burst(4, 5, 0);
        core.code_adjust[0] = 0;
        check(status[1], "r3_negative status", $sformatf("status %b", status));
        check_hits("r3_negative");

        // Lap copy windows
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
        set_stops(ns_to_db(150), ns_to_db(700), 0, 0, 0);
        hits_expected = 2;
        fire_burst(2, 5, 0);
        check(status == 4'b0100 && !core.run && core.strobe == 4'b0, "fewer_hits status",
              $sformatf("status %b, ring stopped %b", status, !core.run));
        check_hits("fewer_hits");

        // Start while busy
        set_stops(ns_to_db(100), ns_to_db(300), ns_to_db(500), ns_to_db(700), 0);
        fire_burst(4, 5, 8000);
        check(status == 4'b0001, "start_while_busy", $sformatf("status %b", status));
        check_hits("start_while_busy");
        fire_burst(4, 5, 0);
        check(status == 4'b0000, "start_while_busy cleared", $sformatf("status %b", status));

        // Start held high across the ready rise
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
        check(status == 4'b0 && dc_used == dc_true, "divide_guard recovered",
              $sformatf("status %b, dc %0d", status, dc_used));
        check_hits("divide_guard recovered");

        // Whole run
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
