// Converter model with the testbench's disturbances and records

`timescale 1ns / 1ps

module tdc_core_harness #(
    parameter int TICK_A = 45,
    parameter int TICK_B = 15,
    parameter int SETTLE = 24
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

    localparam int LAP = 62;

    logic        model_busy;
    logic [52:0] model_bank [4];

    tdc_core_model model (
        .clk_ref(clk_ref),
        .start_pin(start_pin),
        .stop_pin(stop_pin),
        .cal(cal),
        .en_start(en_start),
        .en_stop(en_stop),
        .clear(clear),
        .halt(halt),
        .busy(model_busy),
        .strobe(strobe),
        .bank0(model_bank[0]),
        .bank1(model_bank[1]),
        .bank2(model_bank[2]),
        .bank3(model_bank[3])
    );

    // Disturbances set by the testbench
    // code_adjust and bubble replace a bank's word with one for the adjusted
    // code, cal_adjust does so for the calibration capture, and busy_hold keeps
    // busy set for that long after the next clear.
    int      code_adjust [4];
    int      bubble [4];
    int      cal_adjust;
    realtime busy_hold;

    // Records for the testbench
    int      captured_code [4];
    int      starts;
    int      pin_starts;
    int      refused_starts;
    int      stops;
    realtime busy_release;
    logic    run;
    logic    held;
    int      seed;

    logic [52:0] word [4];
    logic [3:0]  disturbed;
    logic        start_low_seen, stop_low_seen;
    wire         start_source = cal ? clk_ref : start_pin;
    wire         stop_source  = cal ? clk_ref : stop_pin;

    assign run   = model.running;
    assign busy  = model_busy || held;
    assign bank0 = !strobe[0] ? '0 : disturbed[0] ? word[0] : model_bank[0];
    assign bank1 = !strobe[1] ? '0 : disturbed[1] ? word[1] : model_bank[1];
    assign bank2 = !strobe[2] ? '0 : disturbed[2] ? word[2] : model_bank[2];
    assign bank3 = !strobe[3] ? '0 : disturbed[3] ? word[3] : model_bank[3];

    initial begin
        for (int i = 0; i < 4; i++) begin
            code_adjust[i]   = 0;
            bubble[i]        = 0;
            captured_code[i] = 0;
            word[i]          = '0;
        end
        cal_adjust     = 0;
        busy_hold      = 0.0;
        busy_release   = 0.0;
        starts         = 0;
        pin_starts     = 0;
        refused_starts = 0;
        stops          = 0;
        held           = 1'b0;
        disturbed      = '0;
        seed           = 20240611;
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
                swap               = thermo[defect - 1];
                thermo[defect - 1] = thermo[defect];
                thermo[defect]     = swap;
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

    // Take each capture, disturbed where asked
    for (genvar bank = 0; bank < 4; bank++) begin : capture
        always @(posedge strobe[bank]) begin
            int adjust;
            adjust = code_adjust[bank] + (cal ? cal_adjust : 0);
            captured_code[bank] = model.code[bank] + adjust;
            disturbed[bank] = adjust != 0 || bubble[bank] != 0;
            if (disturbed[bank])
                word[bank] = make_word(captured_code[bank] < 0 ? 0 : captured_code[bank], bubble[bank]);
        end
    end

    // Count the gate edges as the core's gates take them
    always @(en_start or start_source)
        if (!en_start) start_low_seen = 1'b0;
        else if (!start_source) start_low_seen = 1'b1;

    always @(en_stop or stop_source)
        if (!en_stop) stop_low_seen = 1'b0;
        else if (!stop_source) stop_low_seen = 1'b1;

    always @(posedge start_source)
        if (en_start && start_low_seen && !busy && !clear) begin
            starts++;
            if (!cal) pin_starts++;
        end else if (!cal) begin
            refused_starts++;
        end

    always @(posedge stop_source)
        if (en_stop && stop_low_seen) stops++;

    // Hold busy after a clear
    always @(posedge clear)
        if (busy_hold > 0.0) begin
            held = 1'b1;
            fork
                release_busy();
            join_none
        end

    task automatic release_busy;
        realtime delay;
        delay = busy_hold;
        busy_hold = 0.0;
        #(delay);
        held = 1'b0;
        busy_release = $realtime;
    endtask

endmodule
