// TDC control logic

`timescale 1ns / 1ps

module tdc_ctrl #(
    parameter int T_REF_PS = 1000000,
    parameter int N_OFFSET = 0,
    parameter int TICK_A   = 45,
    parameter int TICK_B   = 15,
    parameter int SETTLE   = 24
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start_pin,
    input  logic        busy,
    input  logic [3:0]  strobe,
    input  logic [52:0] bank0,
    input  logic [52:0] bank1,
    input  logic [52:0] bank2,
    input  logic [52:0] bank3,
    output logic        cal,
    output logic        en_start,
    output logic        en_stop,
    output logic        clear,
    output logic        halt,
    output logic [19:0] result0,
    output logic [19:0] result1,
    output logic [19:0] result2,
    output logic [19:0] result3,
    output logic [3:0]  valid,
    output logic        done,
    output logic        ready,
    output logic [15:0] dc,
    output logic [4:0]  status
);

    localparam int LAP = 62;

    // Lap copy windows
    // Each copy is unsettled from one code before its tick to SETTLE + 1 codes
    // after it. Copy A is read from WINDOW_LOW up to WINDOW_HIGH and copy B
    // elsewhere, each switch point placed in the middle of the settled gap.
    localparam int A_FREE      = (TICK_A + SETTLE + 2) % LAP;
    localparam int B_FREE      = (TICK_B + SETTLE + 2) % LAP;
    localparam int GAP_LOW     = (TICK_B - 1 - A_FREE + LAP) % LAP;
    localparam int GAP_HIGH    = (TICK_A - 1 - B_FREE + LAP) % LAP;
    localparam int WINDOW_LOW  = (A_FREE + GAP_LOW / 2) % LAP;
    localparam int WINDOW_HIGH = (B_FREE + GAP_HIGH / 2) % LAP;

    if (GAP_LOW < 1 || GAP_HIGH < 1 || GAP_LOW + GAP_HIGH + 2 * (SETTLE + 3) != LAP)
        $error("lap copies A and B have no settled gap between their windows");
    if (T_REF_PS < 1 || T_REF_PS >= (1 << 20))
        $error("T_REF_PS must fit the 20-bit quotient");

    typedef enum logic [3:0] {
        WAKE, CAL_SETUP, CAL_START, CAL_STOP, CAL_WAIT, CAL_CLEAR,
        SETTLING, ARM, READY, DRAIN, SAMPLE, DECODE
    } state_t;

    localparam int CAL_TIMEOUT = 7;
    localparam int DRAIN_CYCLES = 3;
    localparam int QUOTIENT_BITS = 20;
    localparam int LAST_CYCLE = 3 + QUOTIENT_BITS;

    state_t      state, next_state;
    logic [4:0]  count;
    logic [1:0]  awake;
    logic [5:0]  sync_first, sync_second;
    logic        start_sync, busy_sync, busy_first;
    logic [3:0]  strobe_sync;
    logic [3:0]  hits;
    logic        ready_armed;
    logic        refused_toggle, refused_first, refused_sync, refused_last, refused_seen;
    logic        armed, timeout, decoding, last_read, dc_ok, accept, cal_strobe, awake_done;

    // Synchronise the asynchronous inputs
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            sync_first  <= '0;
            sync_second <= '0;
            awake       <= '0;
        end else begin
            sync_first  <= {strobe, busy, start_pin};
            sync_second <= sync_first;
            awake       <= {awake[0], 1'b1};
        end

    assign start_sync  = sync_second[0];
    assign busy_first  = sync_first[1];
    assign busy_sync   = sync_second[1];
    assign strobe_sync = sync_second[5:2];
    assign cal_strobe  = strobe_sync[0];
    assign awake_done  = awake[1];

    assign armed = state == ARM || state == READY;

    // Range timeout
    // The timeout is the edge at which the synchronised busy first reads high.
    // Halt is taken from the first synchroniser stage, in parallel with the
    // second, so that it rises at that edge and not one period later.
    assign timeout = armed && busy_first;

    // Ready pin
    // The busy input is not synchronised here, so the pin drops as soon as the
    // core accepts a start.
    assign ready = ready_armed && !busy;

    // Record every start edge that the core refuses
    // A start that comes and goes between two clk_ref edges is invisible to
    // the synchroniser, so the edge itself toggles a flag that is then
    // synchronised. Busy rises only after the edge that sets it, so an
    // accepted start samples it low.
    always_ff @(posedge start_pin or negedge rst_n)
        if (!rst_n)
            refused_toggle <= 1'b0;
        else if (busy || !en_start)
            refused_toggle <= !refused_toggle;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            refused_first <= 1'b0;
            refused_sync  <= 1'b0;
            refused_last  <= 1'b0;
        end else begin
            refused_first <= refused_toggle;
            refused_sync  <= refused_first;
            refused_last  <= refused_sync;
        end

    assign refused_seen = refused_sync != refused_last;

    // Ripple adder
    // Arithmetic is written out as ripple carry because the flow maps operators
    // onto prefix adders several times larger, which the reference clock does
    // not need.
    function automatic logic [39:0] add_ripple(input logic [39:0] a, input logic [39:0] b,
                                               input logic carry_in);
        logic [39:0] sum;
        logic        carry;
        carry = carry_in;
        for (int k = 0; k < 40; k++) begin
            sum[k] = a[k] ^ b[k] ^ carry;
            carry  = (a[k] & b[k]) | (carry & (a[k] ^ b[k]));
        end
        return sum;
    endfunction

    // Select the bank under decode
    logic [1:0]  index;
    logic [52:0] word;

    assign decoding  = state == DECODE && count < 5'd4;
    assign last_read = state == DECODE && count == 5'd3;
    assign index = decoding ? count[1:0] : 2'd0;

    always_comb
        case (index)
            2'd0: word = bank0;
            2'd1: word = bank1;
            2'd2: word = bank2;
            default: word = bank3;
        endcase

    // Phase from the defect position and polarity
    // The count of ones gives the distance of the defect from code 31 and
    // ignores a swapped pair at the defect. The polarity is read from where the
    // minority bits sit, which a bubble at either end cannot move.
    logic [30:0] thermo;
    logic [4:0]  ones;
    logic        majority, minority_low, first_half;
    logic [5:0]  phase;

    assign thermo = word[30:0] ^ 31'h2AAA_AAAA;

    always_comb begin
        ones = '0;
        for (int k = 0; k < 31; k++)
            ones = ones + {4'b0, thermo[k]};
    end

    assign majority     = ones[4];
    assign minority_low = majority ? !(&thermo[14:0]) : (|thermo[14:0]);
    assign first_half   = majority ? minority_low : !minority_low;
    assign phase = first_half ? 6'd31 - {1'b0, ones}
                 : (ones == 5'd31 ? 6'd0 : 6'd31 + {1'b0, ones});

    // Lap from the settled copy
    logic        use_a, ticked;
    logic [10:0] lap_count;
    logic [39:0] lap_sum, code_sum, db_sum, range_sum;
    logic [11:0] lap;
    logic [19:0] db;

    if (WINDOW_LOW < WINDOW_HIGH) begin : window_inside
        assign use_a = phase >= WINDOW_LOW && phase < WINDOW_HIGH;
    end else begin : window_wrapped
        assign use_a = phase >= WINDOW_LOW || phase < WINDOW_HIGH;
    end

    assign ticked    = use_a ? phase >= TICK_A : phase >= TICK_B;
    assign lap_count = use_a ? word[41:31] : word[52:42];

    // DB = 64 lap + phase - 2 lap - N_OFFSET, in 20-bit two's complement
    assign lap_sum  = add_ripple({29'b0, lap_count}, {40{ticked}}, 1'b0);
    assign lap      = lap_sum[11:0];
    assign code_sum = add_ripple({{22{lap[11]}}, lap, phase}, ~{{27{lap[11]}}, lap, 1'b0}, 1'b1);
    assign db_sum   = add_ripple(code_sum, 40'(-N_OFFSET), 1'b0);
    assign db       = db_sum[19:0];

    // Range check before the division
    logic        in_range;
    logic [39:0] numerator;

    assign range_sum = add_ripple({21'b0, db[18:0]}, ~{24'b0, dc}, 1'b1);
    assign in_range  = !db[19] && range_sum[39];
    assign dc_ok     = !db[19] && db[18:16] == 3'b0 && db[15:0] != 16'd0;
    assign accept    = hits[index] && in_range;

    // Multiply by T_REF_PS in canonical signed digits
    function automatic int csd_digit(input int value, input int position);
        int rest, digit;
        rest  = value;
        digit = 0;
        for (int j = 0; j <= position; j++) begin
            if (rest % 2 == 0) digit = 0;
            else if (rest % 4 == 1) digit = 1;
            else digit = -1;
            rest = (rest - digit) / 2;
        end
        return digit;
    endfunction

    logic [39:0] half_dc, multiplicand;

    assign half_dc      = {25'b0, dc[15:1]};
    assign multiplicand = {24'b0, db[15:0]};

    always_comb begin
        numerator = half_dc;
        for (int j = 0; j <= 20; j++)
            if (csd_digit(T_REF_PS, j) == 1)
                numerator = add_ripple(numerator, multiplicand << j, 1'b0);
            else if (csd_digit(T_REF_PS, j) == -1)
                numerator = add_ripple(numerator, ~(multiplicand << j), 1'b1);
    end

    // Sequence
    always_comb begin
        next_state = state;
        case (state)
            WAKE:      if (awake_done) next_state = CAL_SETUP;
            CAL_SETUP: next_state = CAL_START;
            CAL_START: next_state = CAL_STOP;
            CAL_STOP:  next_state = CAL_WAIT;
            CAL_WAIT:  if (cal_strobe || count == CAL_TIMEOUT) next_state = CAL_CLEAR;
            CAL_CLEAR: next_state = SETTLING;
            SETTLING:  if (!start_sync && !busy_sync) next_state = ARM;
            ARM:       if (busy_sync) next_state = DRAIN;
                       else if (!start_sync) next_state = READY;
            READY:     if (busy_sync) next_state = DRAIN;
            DRAIN:     if (count == DRAIN_CYCLES - 1) next_state = SAMPLE;
            SAMPLE:    next_state = DECODE;
            DECODE:    if (count == LAST_CYCLE) next_state = CAL_SETUP;
            default:   next_state = WAKE;
        endcase
    end

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state <= WAKE;
            count <= '0;
            clear <= 1'b1;
            ready_armed <= 1'b0;
        end else begin
            state <= next_state;
            count <= next_state != state ? 5'd0 : count + 5'd1;
            clear <= next_state == WAKE || next_state == CAL_CLEAR || last_read;
            ready_armed <= next_state == READY;
        end

    // Halt from the range timeout to the clear after the decode
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            halt <= 1'b0;
        else if (timeout)
            halt <= 1'b1;
        else if (clear)
            halt <= 1'b0;

    // Gate controls on the falling edge
    // The enables drop on the falling edge after the range timeout, one edge
    // ahead of the state change.
    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            cal      <= 1'b0;
            en_start <= 1'b0;
            en_stop  <= 1'b0;
        end else begin
            cal      <= state == CAL_SETUP || state == CAL_START || state == CAL_STOP
                     || state == CAL_WAIT;
            en_start <= state == CAL_START || (armed && !busy_sync);
            en_stop  <= state == CAL_STOP || (armed && !busy_sync);
        end

    // Reference count, hits, valid bits and status
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            dc     <= '0;
            hits   <= '0;
            valid  <= '0;
            done   <= 1'b0;
            status <= '0;
        end else begin
            if (state == CAL_WAIT && next_state == CAL_CLEAR) begin
                dc        <= cal_strobe && dc_ok ? db[15:0] : 16'd0;
                status[3] <= !(cal_strobe && dc_ok);
            end

            if (armed && next_state == DRAIN) begin
                valid       <= '0;
                done        <= 1'b0;
                status[4]   <= 1'b0;
                status[2:1] <= '0;
            end

            if (state == DRAIN && next_state == SAMPLE)
                hits <= strobe_sync;

            if (state == SAMPLE)
                status[2] <= hits != 4'b1111;

            if (decoding) begin
                valid[index] <= accept;
                if (hits[index] && db[19])
                    status[4] <= 1'b1;
                else if (hits[index] && !in_range && dc != 16'd0)
                    status[1] <= 1'b1;
            end

            if (state == DECODE && next_state == CAL_SETUP)
                done <= 1'b1;

            // Flag a refused start
            // The flag takes priority over the reset at the start of the burst.
            // A start refused during a burst reaches the synchroniser no earlier
            // than the busy of that burst, so that reset never drops it.
            if (refused_seen)
                status[0] <= 1'b1;
            else if (armed && next_state == DRAIN)
                status[0] <= 1'b0;
        end

    // Divider lanes
    // Lane k is loaded with DB * T_REF_PS + DC / 2 in decode cycle k and then
    // shifts out one quotient bit a cycle for QUOTIENT_BITS cycles, so the
    // lanes run in parallel one cycle apart. The quotient register is the
    // result, and a lane without a valid hit keeps its zero. The remainder is
    // held at zero outside its steps, so the lanes stay quiet while the ring
    // runs.
    for (genvar lane = 0; lane < 4; lane++) begin : lanes
        logic [15:0] remainder;
        logic [19:0] quotient;
        logic [16:0] shifted;
        logic [39:0] trial;
        logic        load, step, take;

        assign load    = decoding && index == lane;
        assign step    = state == DECODE && count > lane && count <= lane + QUOTIENT_BITS
                       && valid[lane];
        assign shifted = {remainder, quotient[19]};
        assign trial   = add_ripple({23'b0, shifted}, ~{24'b0, dc}, 1'b1);
        assign take    = !trial[39];

        always_ff @(posedge clk_ref or negedge rst_n)
            if (!rst_n) begin
                remainder <= '0;
                quotient  <= '0;
            end else begin
                if (load)
                    remainder <= accept ? numerator[35:20] : 16'd0;
                else if (step)
                    remainder <= take ? trial[15:0] : shifted[15:0];
                else
                    remainder <= 16'd0;

                if (load)
                    quotient <= accept ? numerator[19:0] : 20'd0;
                else if (step)
                    quotient <= {quotient[18:0], take};
            end
    end

    assign result0 = lanes[0].quotient;
    assign result1 = lanes[1].quotient;
    assign result2 = lanes[2].quotient;
    assign result3 = lanes[3].quotient;

endmodule
