// Reset test of the control logic with the converter model

`timescale 1ns / 1ps

module tdc_reset_tb;

    localparam int  T_REF_PS = 100000;
    localparam real PERIOD   = T_REF_PS / 1000.0;
    localparam int  N_OFFSET = 21;
    localparam int  CYCLES   = 40;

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
    logic [111:0] outputs;

    always #(PERIOD / 2) clk_ref = !clk_ref;

    tdc_ctrl #(
        .T_REF_PS(T_REF_PS),
        .N_OFFSET(N_OFFSET)
    ) dut (.*);

    tdc_core_model core (.*);

    assign outputs = {cal, en_start, en_stop, clear, halt, valid, done, ready, dc, status,
                      result0, result1, result2, result3};

    function automatic int unknown_bits(input logic [111:0] value);
        int count = 0;
        for (int i = 0; i < 112; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    // Count unknown output bits at every edge after the reset edge
    int unknowns = 0;
    int samples = 0;

    initial begin
        // Assert the reset from an unknown level, as at power-up
        #(PERIOD * 0.3) rst_n = 1'b0;
        $display("reset asserted at %0.1f ns", $realtime);
        repeat (3) begin
            @(negedge clk_ref);
            unknowns += unknown_bits(outputs);
            samples++;
        end

        // Release it and run the wake calibration
        #(PERIOD * 0.2) rst_n = 1'b1;
        $display("reset released at %0.1f ns", $realtime);
        repeat (CYCLES) begin
            @(negedge clk_ref);
            if (unknown_bits(outputs) != 0)
                $display("unknown output bits at %0.1f ns: %0d", $realtime, unknown_bits(outputs));
            unknowns += unknown_bits(outputs);
            samples++;
        end
        $display("dc %0d after the wake calibration", dc);
        $display("reset test: %0d unknown output bits in %0d samples, ready %b", unknowns, samples, ready);
        $finish(0);
    end

endmodule
