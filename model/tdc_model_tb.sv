// Converter model driven from a stimulus file

`timescale 1ns / 1ps

`ifndef TDC_T_REF_PS
`define TDC_T_REF_PS 100000
`endif
`ifndef TDC_N_OFFSET
`define TDC_N_OFFSET 12
`endif
`ifndef TDC_TICK_A
`define TDC_TICK_A 45
`endif
`ifndef TDC_TICK_B
`define TDC_TICK_B 15
`endif
`ifndef TDC_SETTLE
`define TDC_SETTLE 24
`endif
`ifndef TDC_RIPPLE_V
`define TDC_RIPPLE_V 0.0
`endif

module tdc_model_tb;

    localparam real PERIOD = `TDC_T_REF_PS / 1000.0;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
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

    tdc_ctrl #(
        .T_REF_PS(`TDC_T_REF_PS),
        .N_OFFSET(`TDC_N_OFFSET),
        .TICK_A(`TDC_TICK_A),
        .TICK_B(`TDC_TICK_B),
        .SETTLE(`TDC_SETTLE)
    ) dut (.*);

    tdc_core_model #(
        .RIPPLE_V(`TDC_RIPPLE_V)
    ) core (.*);

    // Clock from its first rising crossing
    real first_rise = PERIOD / 2.0;
    real reset_release = 120.0;

    initial begin
        void'($value$plusargs("first_rise=%f", first_rise));
        void'($value$plusargs("reset_release=%f", reset_release));
        #(first_rise);
        forever begin
            clk_ref = 1'b1;
            #(PERIOD / 2.0) clk_ref = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    // Decode records, as the logic reads each bank
    int   phase [4];
    int   lap [4];
    int   db [4];
    logic hit [4];

    always @(posedge clk_ref)
        if (dut.decoding) begin
            phase[dut.index] = dut.phase;
            lap[dut.index]   = $signed(dut.lap);
            db[dut.index]    = $signed(dut.db);
            hit[dut.index]   = dut.hits[dut.index];
        end

    // Report the results in the step where done rises
    logic [19:0] result [4];
    int          reports = 0;

    assign result[0] = result0;
    assign result[1] = result1;
    assign result[2] = result2;
    assign result[3] = result3;

    always @(posedge done) begin
        #0;
        $display("model: dc %0d", dc);
        $display("model: status %b", status);
        for (int i = 0; i < 4; i++)
            $display("model: hit %0d strobe %0d valid %0d phase %0d lap %0d db %0d result_ps %0d",
                     i, hit[i], valid[i], phase[i], lap[i], db[i], result[i]);
        reports++;
    end

    // Bursts from the stimulus file
    // A line "burst START STOP..." gives the start in ns, or "next" for 5 ns
    // after the first clk_ref rise once ready, and each stop in ns after it.
    string stimulus, line, word;
    int    file, count, bursts;
    real   start_at, stops [$], value;

    task automatic fire(input real start_ns);
        real t0;
        if (start_ns < 0.0) begin
            wait (ready === 1'b1);
            @(posedge clk_ref);
            t0 = $realtime + 5.0;
        end else begin
            t0 = start_ns;
        end
        $display("model: start %0d %0.4f", bursts, t0);
        for (int i = 0; i < stops.size(); i++)
            $display("model: stop %0d %0d %0.4f", bursts, i, t0 + stops[i]);
        fork
            begin
                #(t0 - $realtime) start_pin = 1'b1;
                #5 start_pin = 1'b0;
            end
            begin
                for (int i = 0; i < stops.size(); i++) begin
                    #(t0 + stops[i] - $realtime) stop_pin = 1'b1;
                    #1 stop_pin = 1'b0;
                end
            end
        join
        wait (done === 1'b0);
        wait (done === 1'b1);
        #1;
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus))
            $fatal(1, "tdc_model_tb: no +stimulus=FILE given");
        file = $fopen(stimulus, "r");
        if (file == 0)
            $fatal(1, "tdc_model_tb: cannot open %s", stimulus);

        // Release the reset at the bench's time
        #(reset_release) rst_n = 1'b1;

        bursts = 0;
        while ($fgets(line, file) > 0) begin
            count = $sscanf(line, "%s", word);
            if (count != 1 || word != "burst") continue;
            stops.delete();
            line = line.substr(6, line.len() - 1);
            count = $sscanf(line, "%s", word);
            start_at = word == "next" ? -1.0 : word.atoreal();
            line = line.substr(word.len() + 1, line.len() - 1);
            while ($sscanf(line, "%f", value) == 1) begin
                stops.push_back(value);
                count = $sscanf(line, "%s", word);
                if (word.len() + 1 >= line.len()) break;
                line = line.substr(word.len() + 1, line.len() - 1);
            end
            fire(start_at);
            bursts++;
        end
        $fclose(file);

        // Tap 0 crossings of the last run, from its first
        for (int i = 0; core.ring_time(i) - core.ring_start < 2.0 * PERIOD; i += 31)
            $display("model: tap0 %0d %0.4f", i / 31,
                     core.ring_time(i) + core.tap_delay[0][core.rising(i)] - core.ring_start
                     - core.tap_delay[0][0]);
        $display("model: bursts %0d reports %0d", bursts, reports);
        $finish(0);
    end

    // Watchdog
    initial begin
        #(PERIOD * 1.0e7);
        $fatal(1, "tdc_model_tb: the run did not finish");
    end

endmodule
