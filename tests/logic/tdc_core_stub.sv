// Behavioural stand-in for the analog core

`timescale 1ns / 1ps

module tdc_core_stub #(
    parameter real LSB_PS     = 47.3,
    parameter int  OFFSET     = 0,
    parameter int  TICK_A     = 45,
    parameter int  TICK_B     = 15,
    parameter int  SETTLE     = 24,
    parameter int  HOLD_CODES = 100,
    parameter real ARM_NS     = 0.2
) (
    input  logic        clk_ref,
    input  logic        start_pin,
    input  logic        stop_pin,
    input  logic        cal,
    input  logic        en_start,
    input  logic        en_stop,
    input  logic        clear,
    input  logic        halt,
    output logic        busy,
    output logic [3:0]  strobe,
    output logic [52:0] bank0,
    output logic [52:0] bank1,
    output logic [52:0] bank2,
    output logic [52:0] bank3
);

    localparam int  LAP           = 62;
    localparam real STOP_DELAY_NS = OFFSET * LSB_PS / 1000.0;

    // Knobs and records for the testbench
    int      code_adjust [4];
    int      bubble [4];
    int      cal_adjust;
    realtime busy_hold;
    realtime busy_release;
    int      captured_code [4];
    int      starts;
    int      pin_starts;
    int      refused_starts;
    int      stops;
    int      seed;
    int      token;
    realtime ring_start;
    realtime hold_until;

    logic [52:0] bank [4];
    logic        run;
    logic        start_low_seen, stop_low_seen;
    wire         start_source = cal ? clk_ref : start_pin;
    wire         stop_source  = cal ? clk_ref : stop_pin;

    // Read each bank as zeros while its strobe is low, as the precharged units do
    assign bank0 = strobe[0] ? bank[0] : '0;
    assign bank1 = strobe[1] ? bank[1] : '0;
    assign bank2 = strobe[2] ? bank[2] : '0;
    assign bank3 = strobe[3] ? bank[3] : '0;

    initial begin
        for (int i = 0; i < 4; i++) begin
            code_adjust[i]   = 0;
            bubble[i]        = 0;
            captured_code[i] = 0;
            bank[i]          = '0;
        end
        cal_adjust     = 0;
        busy_hold      = 0.0;
        busy_release   = 0.0;
        starts         = 0;
        pin_starts     = 0;
        refused_starts = 0;
        stops          = 0;
        seed           = 20240611;
        token          = 0;
        run            = 1'b0;
        busy           = 1'b0;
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

    // Start gate, start latch and busy latch
    // Both latches set ARM_NS after the edge, so the logic samples busy low at
    // the edge of an accepted start.
    always @(posedge start_source)
        if (en_start && start_low_seen && !busy && !clear) begin
            starts = starts + 1;
            if (!cal)
                pin_starts = pin_starts + 1;
            ring_start = $realtime;
            #(ARM_NS);
            if (!clear) begin
                busy = 1'b1;
                run  = !halt;
            end
        end else if (!cal) begin
            refused_starts = refused_starts + 1;
        end

    // Stop gate and stop delay
    // The stop delay is OFFSET codes long, so a stop that leads the start by
    // less than the stop delay less ARM_NS still finds the steering armed.
    always @(posedge stop_source)
        if (en_stop && stop_low_seen) begin
            stops = stops + 1;
            fork
                steer();
            join_none
        end

    task automatic steer;
        #(STOP_DELAY_NS);
        if (run && !clear && token < 4 && $realtime >= hold_until) capture();
    endtask

    task automatic capture;
        int code;
        code = $rtoi(($realtime - ring_start) * 1000.0 / LSB_PS) + code_adjust[token];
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

    // Halt stops the ring and leaves the strobes set
    always @(posedge halt)
        run = 1'b0;

    // Clear
    // A busy_hold set by the testbench keeps busy set for that long after the
    // next clear, as a busy latch that releases late.
    always @(posedge clear) begin
        run        = 1'b0;
        strobe     = 4'b0;
        token      = 0;
        hold_until = 0.0;
        if (busy_hold > 0.0) begin
            fork
                release_busy();
            join_none
        end else begin
            busy = 1'b0;
        end
    end

    task automatic release_busy;
        realtime delay;
        delay = busy_hold;
        busy_hold = 0.0;
        #(delay);
        busy = 1'b0;
        busy_release = $realtime;
    endtask

endmodule
