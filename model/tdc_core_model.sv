// Real-number model of the converter core

`timescale 1ns / 1ps

module tdc_core_model #(
    parameter real RIPPLE_V  = 0.0,
    parameter real RIPPLE_HZ = 10.0e6,
    parameter int  SEED      = 1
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

    localparam int  TAPS   = 31;
    localparam int  LAP    = 62;
    localparam int  BITS   = 11;
    localparam int  TICK_A = 45;
    localparam int  TICK_B = 15;
    localparam real NEVER  = 1.0e30;

    // Block parameters, in ns, from the characterisation at one corner
    string parameter_file;
    string corner;
    real   vdd_nominal, temperature;
    real   ring_first [LAP];
    real   ring_lap [LAP];
    real   ring_slope [LAP];
    real   tap_delay [TAPS][2];
    real   aperture [TAPS][2];
    real   resolution;
    real   start_pin_delay, start_clk_delay;
    real   leaf_pin [4], leaf_clk [4];
    real   lapclk_pin [2], lapclk_clk [2];
    real   lap_tick [2];
    real   counter_delay [2][3];
    real   counter_step;
    real   armed_delay, busy_delay, accept_delay, strobe_delay, hold_set_delay, rearm_delay;
    real   ring_stop_clk_delay, halt_delay, halt_close_delay, clear_delay;

    // Read the parameter file named by +tdc_params=
    function automatic int side(input string name);
        return name == "a" ? 0 : 1;
    endfunction

    task automatic read_parameters;
        int    file, index, found, bit_index;
        string line, name, copy;
        real   first, second;
        int    seen;

        if (!$value$plusargs("tdc_params=%s", parameter_file))
            $fatal(1, "tdc_core_model: no +tdc_params=FILE given");
        file = $fopen(parameter_file, "r");
        if (file == 0)
            $fatal(1, "tdc_core_model: cannot open %s", parameter_file);
        seen = 0;
        halt_close_delay = -1.0;
        while ($fgets(line, file) > 0) begin
            name = "";
            if ($sscanf(line, "%s", name) != 1 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            seen++;
            found = 2;
            if (name == "corner") found = $sscanf(line, "%s %s", name, corner);
            else if (name == "vdd") found = $sscanf(line, "%s %f", name, vdd_nominal);
            else if (name == "temp") found = $sscanf(line, "%s %f", name, temperature);
            else if (name == "start_pin") found = $sscanf(line, "%s %f", name, start_pin_delay);
            else if (name == "start_clk") found = $sscanf(line, "%s %f", name, start_clk_delay);
            else if (name == "resolution") found = $sscanf(line, "%s %f", name, resolution);
            else if (name == "counter_step") found = $sscanf(line, "%s %f", name, counter_step);
            else if (name == "armed") found = $sscanf(line, "%s %f", name, armed_delay);
            else if (name == "busy") found = $sscanf(line, "%s %f", name, busy_delay);
            else if (name == "strobe") found = $sscanf(line, "%s %f", name, strobe_delay);
            else if (name == "accept") found = $sscanf(line, "%s %f", name, accept_delay);
            else if (name == "hold_set") found = $sscanf(line, "%s %f", name, hold_set_delay);
            else if (name == "rearm") found = $sscanf(line, "%s %f", name, rearm_delay);
            else if (name == "ring_stop_clk") found = $sscanf(line, "%s %f", name, ring_stop_clk_delay);
            else if (name == "halt") found = $sscanf(line, "%s %f", name, halt_delay);
            else if (name == "halt_close") found = $sscanf(line, "%s %f", name, halt_close_delay);
            else if (name == "clear") found = $sscanf(line, "%s %f", name, clear_delay);
            else if (name == "ring_first" || name == "ring_lap" || name == "ring_slope"
                     || name == "leaf_pin" || name == "leaf_clk") begin
                found = $sscanf(line, "%s %d %f", name, index, first);
                if (found != 3 || index < 0 || index >= (name.substr(0, 3) == "leaf" ? 4 : LAP))
                    $fatal(1, "tdc_core_model: bad line in %s: %s", parameter_file, line);
                if (name == "ring_first") ring_first[index] = first;
                else if (name == "ring_lap") ring_lap[index] = first;
                else if (name == "ring_slope") ring_slope[index] = first;
                else if (name == "leaf_pin") leaf_pin[index] = first;
                else leaf_clk[index] = first;
            end else if (name == "tap" || name == "aperture") begin
                found = $sscanf(line, "%s %d %f %f", name, index, first, second);
                if (found != 4 || index < 0 || index >= TAPS)
                    $fatal(1, "tdc_core_model: bad line in %s: %s", parameter_file, line);
                if (name == "tap") begin
                    tap_delay[index][1] = first;
                    tap_delay[index][0] = second;
                end else begin
                    aperture[index][1] = first;
                    aperture[index][0] = second;
                end
            end else if (name == "lapclk_pin" || name == "lapclk_clk" || name == "lap_tick") begin
                found = $sscanf(line, "%s %f %f", name, first, second) - 1;
                if (name == "lapclk_pin") begin lapclk_pin[0] = first; lapclk_pin[1] = second; end
                else if (name == "lapclk_clk") begin lapclk_clk[0] = first; lapclk_clk[1] = second; end
                else begin lap_tick[0] = first; lap_tick[1] = second; end
            end else if (name == "counter") begin
                found = $sscanf(line, "%s %s %d %f", name, copy, bit_index, first);
                if (found != 4 || bit_index < 0 || bit_index > 2 || (copy != "a" && copy != "b"))
                    $fatal(1, "tdc_core_model: bad line in %s: %s", parameter_file, line);
                counter_delay[side(copy)][bit_index] = first;
                found = 2;
            end
            if (found < 2)
                $fatal(1, "tdc_core_model: bad line in %s: %s", parameter_file, line);
        end
        $fclose(file);
        if (seen < 200 || vdd_nominal <= 0.0 || ring_lap[0] <= 0.0)
            $fatal(1, "tdc_core_model: %s holds too few parameters (%0d lines)", parameter_file, seen);
        if (halt_close_delay < 0.0 || halt_delay <= halt_close_delay)
            $fatal(1, "tdc_core_model: %s needs halt_close below halt", parameter_file);
    endtask

    // Supply at the ring
    function automatic real supply(input real at_ns);
        return vdd_nominal + RIPPLE_V * $sin(2.0 * 3.14159265358979 * RIPPLE_HZ * at_ns * 1.0e-9);
    endfunction

    // Ring transitions
    // Transition i is on node i mod 31, T(0) being node 0's first fall. Each
    // stage delay scales with the supply at the moment its input moved:
    // T(i) = T(i-1) + D(p) (1 + S(p) (V(T(i-1)) - VDD)), p = i mod 62, with the
    // first lap's own delays. Without ripple the table is the same for every
    // run, so it is kept.
    real ring_rel [$];
    real ring_start;
    real ring_stopped;
    bit  running;

    function automatic real stage_delay(input int i, input real at_ns);
        int  p;
        real base;
        p = i % LAP;
        base = i < LAP ? ring_first[p] : ring_lap[p];
        return base * (1.0 + ring_slope[p] * (supply(at_ns) - vdd_nominal));
    endfunction

    function automatic real ring_time(input int i);
        int last;
        while (ring_rel.size() <= i) begin
            last = ring_rel.size() - 1;
            if (last < 0)
                ring_rel.push_back(0.0);
            else
                ring_rel.push_back(ring_rel[last] + stage_delay(last + 1, ring_start + ring_rel[last]));
        end
        return ring_start + ring_rel[i];
    endfunction

    // Index of the last transition before a time, or -1
    function automatic int last_before(input real at_ns);
        int low, high, middle;
        if (at_ns <= ring_start)
            return -1;
        high = 64;
        while (ring_time(high) < at_ns)
            high = high * 2;
        low = 0;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (ring_time(middle) < at_ns) low = middle;
            else high = middle;
        end
        return low;
    endfunction

    function automatic bit rising(input int i);
        return ((i % TAPS) % 2 == 1) ^ ((i % LAP) >= TAPS);
    endfunction

    // Unit decisions
    // Unit k reads its tap as past transition i of node k once
    // T(i) + tap(k) - aperture(k) lies before its clock; within half the
    // resolution of that edge it decides at random.
    int seed_state;

    function automatic real bin_edge(input int i);
        int k, polarity;
        k = i % TAPS;
        polarity = rising(i);
        return ring_time(i) + tap_delay[k][polarity] - aperture[k][polarity];
    endfunction

    function automatic int passed_transitions(input int k, input real clock_ns);
        int  near, first, passed, i;
        real boundary;
        near = last_before(clock_ns);
        first = near < 0 ? 0 : (near - k) / TAPS - 3;
        if (first < 0) first = 0;
        passed = first;
        for (int m = first; m <= first + 8; m++) begin
            i = k + TAPS * m;
            if (ring_time(i) > ring_stopped) break;
            boundary = bin_edge(i);
            if (boundary < clock_ns - resolution / 2.0) passed = m + 1;
            else if (boundary < clock_ns + resolution / 2.0) passed = m + ($urandom(seed_state) % 2);
        end
        return passed;
    endfunction

    // Lap counters
    // Bit b of a copy at time t is bit b of the number of its ticks whose
    // ripple to that bit has finished by t. A stopped ring leaves the count
    // frozen, since only the logic's clear clears the counters.
    function automatic real ripple(input int copy, input int bit_index);
        return bit_index <= 2 ? counter_delay[copy][bit_index]
                              : counter_delay[copy][2] + (bit_index - 2) * counter_step;
    endfunction

    function automatic logic [BITS-1:0] lap_count(input int copy, input real sample_ns);
        logic [BITS-1:0] count;
        int   ticks, tick_code;
        real  finish;
        count = '0;
        tick_code = copy == 0 ? TICK_A : TICK_B;
        for (int b = 0; b < BITS; b++) begin
            finish = sample_ns - lap_tick[copy] - ripple(copy, b);
            if (finish > ring_stopped) finish = ring_stopped;
            ticks = 0;
            if (finish > ring_start) begin
                ticks = (last_before(finish) - tick_code) / LAP + 1;
                if (last_before(finish) < tick_code) ticks = 0;
            end
            count[b] = ticks[b];
        end
        return count;
    endfunction

    // Capture of one bank
    // Each unit holds its node's level, high at rest on even nodes. The code
    // is the number of transitions that the units saw.
    int code [4];

    function automatic logic [52:0] capture(input int bank, input real stop_ns, input bit calibrating);
        logic [30:0]     phase;
        logic [BITS-1:0] count_a, count_b;
        int              passed;
        code[bank] = 0;
        for (int k = 0; k < TAPS; k++) begin
            passed = passed_transitions(k, stop_ns + (calibrating ? leaf_clk[k / 8] : leaf_pin[k / 8]));
            phase[k] = (k % 2 == 0) ^ passed[0];
            code[bank] += passed;
        end
        count_a = lap_count(0, stop_ns + (calibrating ? lapclk_clk[0] : lapclk_pin[0]));
        count_b = lap_count(1, stop_ns + (calibrating ? lapclk_clk[1] : lapclk_pin[1]));
        return {count_b, count_a, phase};
    endfunction

    // Half-lap ticks that end a hold-off
    function automatic real fourth_tick(input real after_ns);
        int  i, found;
        real tick;
        i = last_before(after_ns);
        found = 0;
        tick = NEVER;
        while (found < 4) begin
            i++;
            if (i % LAP == TICK_A || i % LAP == TICK_B) begin
                tick = ring_time(i) + lap_tick[i % LAP == TICK_A ? 0 : 1];
                if (tick > after_ns) found++;
            end
        end
        return tick;
    endfunction

    // Gates, steering and banks
    logic [52:0] word [4];
    logic        start_low_seen, stop_low_seen;
    real         armed_at, hold_until, closed_at;
    int          token;
    wire         start_source = cal ? clk_ref : start_pin;
    wire         stop_source  = cal ? clk_ref : stop_pin;

    assign bank0 = strobe[0] ? word[0] : '0;
    assign bank1 = strobe[1] ? word[1] : '0;
    assign bank2 = strobe[2] ? word[2] : '0;
    assign bank3 = strobe[3] ? word[3] : '0;

    initial begin
        read_parameters();
        seed_state = SEED;
        for (int i = 0; i < 4; i++) begin
            word[i] = '0;
            code[i] = 0;
        end
        busy           = 1'b0;
        strobe         = '0;
        running        = 1'b0;
        ring_start     = 0.0;
        ring_stopped   = 0.0;
        armed_at       = NEVER;
        hold_until     = 0.0;
        closed_at      = NEVER;
        token          = 0;
        start_low_seen = 1'b0;
        stop_low_seen  = 1'b0;
        $display("tdc_core_model: %s, %0.3f V, %0.0f C, LSB %0.2f ps", corner, vdd_nominal,
                 temperature, mean_lap() / LAP * 1000.0);
    end

    function automatic real mean_lap;
        real sum = 0.0;
        for (int p = 0; p < LAP; p++) sum += ring_lap[p];
        return sum;
    endfunction

    // Arm each gate on a low seen while enabled
    always @(en_start or start_source)
        if (!en_start) start_low_seen = 1'b0;
        else if (!start_source) start_low_seen = 1'b1;

    always @(en_stop or stop_source)
        if (!en_stop) stop_low_seen = 1'b0;
        else if (!stop_source) stop_low_seen = 1'b1;

    // Start the ring, set busy and arm the steering
    always @(posedge start_source)
        if (en_start && start_low_seen && !busy && !clear)
            fork
                start_run($realtime, cal);
            join_none

    task automatic start_run(input real at_ns, input bit calibrating);
        real shift;
        shift = calibrating ? start_clk_delay - start_pin_delay : 0.0;
        if (RIPPLE_V != 0.0)
            ring_rel.delete();
        ring_start   = at_ns + start_pin_delay + shift;
        ring_stopped = NEVER;
        running      = 1'b1;
        armed_at     = at_ns + armed_delay + shift;
        hold_until   = 0.0;
        closed_at    = NEVER;
        #(busy_delay + shift);
        if (!clear) busy = 1'b1;
    endtask

    // Accept a stop at the strobe latches
    always @(posedge stop_source)
        if (en_stop && stop_low_seen)
            fork
                steer($realtime, cal);
            join_none

    // The acceptance latches clock the stop at the acceptance instant and decide
    // there whether the steering is armed and out of hold-off; the strobe
    // latches sample them seven stop-delay stages later.
    task automatic steer(input real at_ns, input bit calibrating);
        real shift, decide;
        int  bank;
        shift = calibrating ? leaf_clk[0] - leaf_pin[0] : 0.0;
        decide = at_ns + accept_delay + shift;
        #(decide - $realtime);
        if (!running || clear || token >= 4 || decide < armed_at || decide < hold_until || decide >= closed_at)
            return;
        bank = token;
        token++;
        if (token == 4 || calibrating)
            fork
                stop_ring(at_ns + ring_stop_clk_delay + (calibrating ? 0.0 : leaf_pin[0] - leaf_clk[0]));
            join_none
        fork
            hold_off(at_ns + hold_set_delay + shift);
        join_none
        #(strobe_delay - accept_delay);
        word[bank] = capture(bank, at_ns, calibrating);
        strobe[bank] = 1'b1;
    endtask

    // Ignore stops from the flag's rise to the fourth half-lap tick after it
    task automatic hold_off(input real flag_ns);
        real release_ns;
        if (flag_ns > $realtime) #(flag_ns - $realtime);
        if (clear) return;
        hold_until = NEVER;
        release_ns = fourth_tick(flag_ns) + rearm_delay;
        if (release_ns < ring_stopped)
            hold_until = release_ns;
    endtask

    task automatic stop_ring(input real at_ns);
        if (at_ns < ring_stopped) ring_stopped = at_ns;
        if (at_ns > $realtime) #(at_ns - $realtime);
        if ($realtime >= ring_stopped) running = 1'b0;
    endtask

    // Halt closes acceptance, then stops the ring and leaves the strobes set
    always @(posedge halt)
        if (running) begin
            if ($realtime + halt_close_delay < closed_at) closed_at = $realtime + halt_close_delay;
            fork
                stop_ring($realtime + halt_delay);
            join_none
        end

    // Clear the banks, the token and busy
    always @(posedge clear) begin
        strobe     = '0;
        token      = 0;
        armed_at   = NEVER;
        hold_until = 0.0;
        if (running)
            fork
                stop_ring($realtime + halt_delay);
            join_none
        fork
            release_busy();
        join_none
    end

    task automatic release_busy;
        #(clear_delay);
        if (clear) busy = 1'b0;
    endtask

endmodule
