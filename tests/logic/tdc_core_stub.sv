// Behavioural stand-in for the analog core

`timescale 1ns / 1ps

module tdc_core_stub #(
    parameter real LSB_PS     = 47.3,
    parameter int  OFFSET     = 0,
    parameter int  TICK_A     = 45,
    parameter int  TICK_B     = 15,
    parameter int  SETTLE     = 24,
    parameter int  HOLD_CODES = 100
) (
    input  logic        clk_ref,
    input  logic        start_pin,
    input  logic        stop_pin,
    input  logic        cal,
    input  logic        en_start,
    input  logic        en_stop,
    input  logic        clear,
    output logic        run,
    output logic [3:0]  strobe,
    output logic [52:0] bank0,
    output logic [52:0] bank1,
    output logic [52:0] bank2,
    output logic [52:0] bank3
);

    localparam int LAP = 62;

    // Knobs and records for the testbench
    int      code_adjust [4];
    int      bubble [4];
    int      cal_adjust;
    int      captured_code [4];
    int      starts;
    int      pin_starts;
    int      stops;
    int      seed;
    int      token;
    realtime ring_start;
    realtime hold_until;

    logic [52:0] bank [4];
    logic        start_low_seen, stop_low_seen;
    wire         start_source = cal ? clk_ref : start_pin;
    wire         stop_source  = cal ? clk_ref : stop_pin;

    assign bank0 = bank[0];
    assign bank1 = bank[1];
    assign bank2 = bank[2];
    assign bank3 = bank[3];

    initial begin
        for (int i = 0; i < 4; i++) begin
            code_adjust[i]   = 0;
            bubble[i]        = 0;
            captured_code[i] = 0;
            bank[i]          = make_word(0, 0);
        end
        cal_adjust     = 0;
        starts         = 0;
        pin_starts     = 0;
        stops          = 0;
        seed           = 20240611;
        token          = 0;
        run            = 1'b0;
        strobe         = 4'b0;
        ring_start     = 0.0;
        hold_until     = 0.0;
        start_low_seen = 1'b0;
        stop_low_seen  = 1'b0;
    end

    // Tell whether a lap copy is still rippling at this phase
    function automatic bit unsettled(input int phase, input int tick);
        return (phase - (tick - 1) + LAP) % LAP <= SETTLE + 2;
    endfunction

    // Build a bank snapshot for a code
    // A bubble of 1 swaps the pair at the defect, 2 flips the bit just past it.
    function automatic logic [52:0] make_word(input int code, input int bubble_kind);
        int          phase, count_a, count_b, defect;
        logic [30:0] thermo;
        logic        swap;

        phase = code % LAP;
        for (int k = 0; k < 31; k++)
            thermo[k] = phase <= 31 ? k >= phase : k <= phase - 32;

        defect = phase <= 31 ? phase : phase - 31;
        if (defect >= 1 && defect <= 30) begin
            if (bubble_kind == 1) begin
                swap             = thermo[defect - 1];
                thermo[defect - 1] = thermo[defect];
                thermo[defect]   = swap;
            end else if (bubble_kind == 2) begin
                thermo[defect] = !thermo[defect];
            end
        end

        count_a = code >= TICK_A ? (code - TICK_A) / LAP + 1 : 0;
        count_b = code >= TICK_B ? (code - TICK_B) / LAP + 1 : 0;
        if (unsettled(phase, TICK_A))
            count_a = $random(seed);
        if (unsettled(phase, TICK_B))
            count_b = $random(seed);

        return {count_b[10:0], count_a[10:0], thermo ^ 31'h2AAA_AAAA};
    endfunction

    // Edge-armed gates
    always @(en_start or start_source)
        if (!en_start) start_low_seen = 1'b0;
        else if (!start_source) start_low_seen = 1'b1;

    always @(en_stop or stop_source)
        if (!en_stop) stop_low_seen = 1'b0;
        else if (!stop_source) stop_low_seen = 1'b1;

    // Start latch
    always @(posedge start_source)
        if (en_start && start_low_seen) begin
            starts = starts + 1;
            if (!cal)
                pin_starts = pin_starts + 1;
            if (!run && !clear) begin
                run = 1'b1;
                ring_start = $realtime;
            end
        end

    // Steering and capture
    always @(posedge stop_source)
        if (en_stop && stop_low_seen) begin
            stops = stops + 1;
            if (run && !clear && token < 4 && $realtime >= hold_until) capture();
        end

    task automatic capture;
        int code;
        code = $rtoi(($realtime - ring_start) * 1000.0 / LSB_PS) + OFFSET + code_adjust[token];
        if (cal)
            code = code + cal_adjust;
        captured_code[token] = code;
        bank[token] = make_word(code < 0 ? 0 : code, bubble[token]);
        strobe[token] = 1'b1;
        hold_until = $realtime + HOLD_CODES * LSB_PS / 1000.0;
        token = token + 1;
        if (token == 4 || cal)
            run = 1'b0;
    endtask

    // Clear
    always @(posedge clear) begin
        run        = 1'b0;
        strobe     = 4'b0;
        token      = 0;
        hold_until = 0.0;
    end

endmodule
