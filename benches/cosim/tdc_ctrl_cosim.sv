// Co-simulation wrapper of tdc_ctrl for d_cosim

`timescale 1ns / 1ps

`ifndef TDC_N_OFFSET
`define TDC_N_OFFSET 0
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

// The Icarus shim of d_cosim holds each port in one 32-bit word, so din is
// split into slices of at most 32 bits. The slices are declared from the top
// down and each maps its most significant bit first, so the instance in the
// deck lists din[219] first and din[0] last, exactly as for one 220-bit port.
module tdc_ctrl_cosim (
    input  logic [219:192] din6,
    input  logic [191:160] din5,
    input  logic [159:128] din4,
    input  logic [127:96]  din3,
    input  logic [95:64]   din2,
    input  logic [63:32]   din1,
    input  logic [31:0]    din0,
    output logic [10:0]    dout
);

    logic [219:0] din;
    logic [19:0]  result0, result1, result2, result3;
    logic [3:0]   valid;
    logic [4:0]   status;
    logic [15:0]  dc;
    logic         cal, en_start, en_stop, clear, halt, done, ready;

    assign din = {din6, din5, din4, din3, din2, din1, din0};
    assign dout = {valid, done, ready, halt, clear, en_stop, en_start, cal};

    tdc_ctrl #(
        .T_REF_PS(100000),
        .N_OFFSET(`TDC_N_OFFSET),
        .TICK_A(`TDC_TICK_A),
        .TICK_B(`TDC_TICK_B),
        .SETTLE(`TDC_SETTLE)
    ) dut (
        .clk_ref(din[0]),
        .rst_n(din[1]),
        .start_pin(din[2]),
        .busy(din[3]),
        .strobe(din[7:4]),
        .bank0(din[60:8]),
        .bank1(din[113:61]),
        .bank2(din[166:114]),
        .bank3(din[219:167]),
        .cal(cal),
        .en_start(en_start),
        .en_stop(en_stop),
        .clear(clear),
        .halt(halt),
        .result0(result0),
        .result1(result1),
        .result2(result2),
        .result3(result3),
        .valid(valid),
        .done(done),
        .ready(ready),
        .dc(dc),
        .status(status)
    );

    // Report each state change
    always @(dut.state) begin
        $display("cosim: %0.1f ns state %s", $realtime, dut.state.name());
        $fflush;
    end

    // Record each decode
    int   phase [4];
    int   lap [4];
    int   db [4];
    logic hit [4];

    always @(posedge din[0])
        if (dut.decoding) begin
            phase[dut.index] = dut.phase;
            lap[dut.index]   = $signed(dut.lap);
            db[dut.index]    = $signed(dut.db);
            hit[dut.index]   = dut.hits[dut.index];
        end

    // Report the reference count and the results
    logic cal_last = 1'b0;
    logic [19:0] result [4];

    assign result[0] = result0;
    assign result[1] = result1;
    assign result[2] = result2;
    assign result[3] = result3;

    // Print the results in the time step where done rises, because the bench
    // ends its transient on done and would never reach the next clock edge.
    // The #0 lets the quotient updates of the same edge land first.
    always @(posedge done) begin
        #0;
        $display("cosim: dc %0d", dc);
        $display("cosim: status %b", status);
        for (int i = 0; i < 4; i++)
            $display("cosim: hit %0d strobe %0d valid %0d phase %0d lap %0d db %0d result_ps %0d",
                     i, hit[i], valid[i], phase[i], lap[i], db[i], result[i]);
        $fflush;
    end

    always @(posedge din[0]) begin
        if (cal_last && !cal) begin
            $display("cosim: cal dc %0d", dc);
            $fflush;
        end
        cal_last = cal;
    end

endmodule
