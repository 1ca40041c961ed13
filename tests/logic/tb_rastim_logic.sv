// Rastim logic testbench

`timescale 1ps / 1fs

module tb_rastim_logic;

    localparam real TAU         = 34.0;
    localparam int  STRETCH     = 2;
    localparam real TAP_DELAY   = 20.0;
    localparam real BOTH_DELAY  = 600.0;
    localparam real SIGN_DELAY  = 300.0;
    localparam real RST_DELAY   = 1400.0;
    localparam real CHECK_DELAY = 100.0;
    localparam real LEAD_START  = 600.0;
    localparam real NARROW_HALF = 5000.0;
    localparam real WIDE_HALF   = 20000.0;
    localparam real NARROW_TRAIL_START = 3000.0;
    localparam real WIDE_TRAIL_START   = 8000.0;
    localparam logic [12:0] START = 13'b0_1010_1010_1010;

    logic [12:0] tap;
    logic        sl, sr, both, ck, rst, range, reset_b;
    logic [5:0]  code;

    logic pulse_p, pulse_n, enable;
    logic gated_p, gated_n, delayed_p, delayed_n;

    rastim_logic dut (
        .tap(tap), .sl(sl), .sr(sr), .both(both), .ck(ck), .rst(rst),
        .range(range), .reset_b(reset_b), .code(code)
    );

    // Stretched gating
    // Each CK-gated pulse is paired with a copy delayed by STRETCH stage delays, and every window
    // of EN runs from its first edge to the delayed copy of its second, as in the gating cell.
    // The copy lags by a further 0.01 ps so that a zero window never ends on a stage transition.
    assign gated_p = pulse_p & ck;
    assign gated_n = pulse_n & ck;

    always @(gated_p) delayed_p <= #(STRETCH * TAU + 0.01) gated_p;
    always @(gated_n) delayed_n <= #(STRETCH * TAU + 0.01) gated_n;

    assign enable = ((gated_p | delayed_p) & (~gated_n | ~delayed_n))
                  | ((~gated_p | ~delayed_p) & (gated_n | delayed_n));
    assign #(BOTH_DELAY) both = pulse_p & pulse_n & ck;

    // Behavioural ring
    // The ring keeps the enabled time since its last transition while EN is low,
    // so the trailing window continues the leading window's phase. A set bit in early
    // shows a stage on TAP as flipped before its transition, as a stage frozen halfway may read.
    logic [12:0] stages, early;
    real         residue;
    int          next_stage, transitions;

    always @(stages or early)
        tap <= #(TAP_DELAY) stages ^ early;

    always @(posedge rst) begin
        stages      = START;
        early       = '0;
        residue     = 0.0;
        next_stage  = 0;
        transitions = 0;
    end

    initial begin : ring
        realtime began;
        logic    stepped;

        stages      = START;
        early       = '0;
        residue     = 0.0;
        next_stage  = 0;
        transitions = 0;
        forever begin
            wait (enable === 1'b1);
            began   = $realtime;
            stepped = 1'b0;
            fork
                begin
                    #(TAU - residue);
                    stepped = 1'b1;
                end
                wait (enable !== 1'b1);
            join_any
            disable fork;

            if (stepped) begin
                stages[next_stage] = ~stages[next_stage];
                early = '0;
                next_stage = (next_stage + 1) % 13;
                transitions++;
                residue = 0.0;
            end else begin
                residue = residue + ($realtime - began);
            end
        end
    end

    // Capture hazards
    // A stage frozen within 0.2 tau of its transition may read either way at a capture, and
    // so may the counter that it clocks. At the mid capture a counter clocked less than LAG
    // stage delays earlier may also still show its old value. The code must not depend on either.
    localparam real LAG = 10.0;
    int hazard_seed = 11;
    int counter_hazards = 0;
    int early_reads = 0;
    logic [2:0] held_rise, held_fall, shown_rise, shown_fall;

    function automatic bit coin();
        return $dist_uniform(hazard_seed, 0, 1) == 1;
    endfunction

    task automatic disturb(input bit mid, output int extra);
        int  phase;
        bit  moving;

        phase  = transitions % 26;
        moving = residue > 0.8 * TAU;
        if (moving && early == '0 && coin()) begin
            early[next_stage] = 1'b1;
            early_reads++;
        end
        extra = early != '0;
        #(TAP_DELAY + 1.0);

`ifndef GATE_NETLIST
        held_rise  = dut.laps_rise;
        held_fall  = dut.laps_fall;
        shown_rise = held_rise;
        shown_fall = held_fall;
        if (moving && phase == 12 && coin())
            shown_rise = extra ? shown_rise - 3'd1 : shown_rise + 3'd1;
        if (mid && phase >= 13 && phase - 13 + residue / TAU < LAG && coin())
            shown_rise = shown_rise - 3'd1;
        if (moving && phase == 25 && coin())
            shown_fall = extra ? shown_fall - 3'd1 : shown_fall + 3'd1;
        if (mid && transitions >= 26 && phase + residue / TAU < LAG && coin())
            shown_fall = shown_fall - 3'd1;
        if (shown_rise != held_rise || shown_fall != held_fall)
            counter_hazards++;
        force dut.laps_rise = shown_rise;
        force dut.laps_fall = shown_fall;
`endif
    endtask

    task automatic undisturb();
`ifndef GATE_NETLIST
        release dut.laps_rise;
        release dut.laps_fall;
        dut.laps_rise = held_rise;
        dut.laps_fall = held_fall;
`endif
    endtask

    // Bookkeeping
    int    passed = 0;
    int    failed = 0;
    int    unknowns = 0;
    bit    released = 0;
    bit    wide = 0;
    bit    pending = 0;
    int    pending_code;
    string pending_label;
    string next_section = "";

    always @(code)
        if (released && $isunknown(code)) begin
            unknowns++;
            $display("  CODE is %b at %0t ps after RESET_B was released", code, $realtime);
        end

    function automatic int expected_code(input int lead_count, input int total_count,
                                         input logic lead_sign, input logic trail_sign,
                                         input bit halve);
        int count, result;

        count = (lead_sign ? lead_count : -lead_count)
              + (trail_sign ? 1 : -1) * (total_count - lead_count);
        result = lead_sign ? count : count - 1;
        if (halve)
            result = result >= 0 ? result / 2 : -((1 - result) / 2);
        if (result > 31)
            result = 31;
        if (result < -32)
            result = -32;
        return result;
    endfunction

    // Print a heading once the previous conversion has been checked
    task automatic section(input string title);
        if (pending)
            next_section = title;
        else
            $display("%s", title);
    endtask

    task automatic check(input string label, input int expected);
        int actual;

        actual = $signed(code);
        if (!$isunknown(code) && actual == expected) begin
            passed++;
            $display("  pass  %-44s code %3d", label, actual);
        end else begin
            failed++;
            $display("  FAIL  %-44s code %3d (%b), expected %3d", label, actual, code, expected);
        end
    endtask

    // Run one conversion
    // Edge times are from CK rising, in ps. The code of the previous conversion is
    // checked shortly after CK rises, once the code register has taken it.
    task automatic convert(input string label,
                           input real p_rise, input real n_rise, input real p_fall, input real n_fall,
                           input logic lead_sign, input logic trail_sign,
                           input int lead_count, input int total_count,
                           input bit overlap, input bit checked);
        real half, times[4], swap, elapsed;
        int  lead_extra, total_extra;
        real lead_first, lead_last, trail_first, trail_last;
        realtime began;

        half = wide ? WIDE_HALF : NARROW_HALF;
        times = '{p_rise, n_rise, p_fall, n_fall};
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 3 - i; j++)
                if (times[j] > times[j + 1]) begin
                    swap = times[j];
                    times[j] = times[j + 1];
                    times[j + 1] = swap;
                end
        lead_first  = p_rise < n_rise ? p_rise : n_rise;
        lead_last   = p_rise < n_rise ? n_rise : p_rise;
        trail_first = p_fall < n_fall ? p_fall : n_fall;
        trail_last  = p_fall < n_fall ? n_fall : p_fall;

        ck    = 1'b1;
        rst   = 1'b0;
        began = $realtime;
        fork
            // Check the previous code
            begin
                #(CHECK_DELAY);
                if (pending)
                    check(pending_label, pending_code);
                pending = 0;
                if (next_section != "")
                    $display("%s", next_section);
                next_section = "";
            end

            // Set the mode for this conversion
            begin
                #(CHECK_DELAY / 2);
                range = wide;
            end

            // Drive both pulses in one assignment per instant, so that equal edges make no glitch on EN
            begin
                elapsed = 0.0;
                for (int i = 0; i < 4; i++) begin
                    #(times[i] - elapsed);
                    elapsed = times[i];
                    pulse_p = (elapsed >= p_rise) && (elapsed < p_fall);
                    pulse_n = (elapsed >= n_rise) && (elapsed < n_fall);
                end
            end

            // Order flip-flops, unknown while they decide
            begin
                #(lead_first);
                sl = 1'bx;
                #(lead_last - lead_first + SIGN_DELAY);
                sl = lead_sign;
            end
            begin
                #(trail_first);
                sr = 1'bx;
                #(trail_last - trail_first + SIGN_DELAY);
                sr = trail_sign;
            end

            // Disturb both captures
            begin
                lead_extra = 0;
                if (overlap) begin
                    #(lead_last + BOTH_DELAY / 3);
                    disturb(1, lead_extra);
                    #(lead_last + BOTH_DELAY + 10.0 - $realtime + began);
                    undisturb();
                end
            end
            begin
                #(half - 100.0);
                disturb(0, total_extra);
                #(110.0 - TAP_DELAY - 1.0);
                undisturb();
            end

            #(half) ck = 1'b0;
        join
        if (!overlap)
            lead_extra = total_extra;

        #(half + RST_DELAY - ($realtime - began));
        rst = 1'b1;
        sl  = 1'b0;
        sr  = 1'b0;

        pending       = checked;
        pending_code  = expected_code(lead_count + lead_extra, total_count + total_extra,
                                      lead_sign, trail_sign, wide);
        pending_label = $sformatf("%s lead %0d total %0d", label,
                                  lead_count + lead_extra, total_count + total_extra);
        #(2.0 * half - ($realtime - began));
    endtask

    // Overlapping pulses, windows a and b in stage delays
    task automatic in_range(input real a, input real b, input logic lead_tie = 1'b1,
                            input logic trail_tie = 1'b1, input bit checked = 1);
        real lead_gap, trail_gap, trail_start;
        logic lead_sign, trail_sign;
        string label;

        lead_gap    = (a < 0 ? -a : a) * TAU;
        trail_gap   = (b < 0 ? -b : b) * TAU;
        trail_start = wide ? WIDE_TRAIL_START : NARROW_TRAIL_START;
        lead_sign   = a > 0 ? 1'b1 : a < 0 ? 1'b0 : lead_tie;
        trail_sign  = b > 0 ? 1'b1 : b < 0 ? 1'b0 : trail_tie;
        label = $sformatf("%s a=%+.3f b=%+.3f", wide ? "wide  " : "narrow", a, b);

        convert(label,
                a >= 0 ? LEAD_START : LEAD_START + lead_gap,
                a >= 0 ? LEAD_START + lead_gap : LEAD_START,
                b >= 0 ? trail_start + trail_gap : trail_start,
                b >= 0 ? trail_start : trail_start + trail_gap,
                lead_sign, trail_sign,
                $floor(lead_gap / TAU), $floor((lead_gap + trail_gap) / TAU), 1, checked);
    endtask

    // Pulses that do not overlap, so BOTH never rises
    task automatic over_range(input bit p_first, input real first, input real gap, input real second);
        real first_rise, first_fall, second_rise, second_fall;
        int  total;
        string label;

        first_rise  = LEAD_START;
        first_fall  = first_rise + first * TAU;
        second_rise = first_fall + gap * TAU;
        second_fall = second_rise + second * TAU;
        total = $floor(first + second);
        label = $sformatf("%s over-range %s first %.1f+%.1f", wide ? "wide  " : "narrow",
                          p_first ? "P" : "N", first, second);

        if (p_first)
            convert(label, first_rise, second_rise, first_fall, second_fall,
                    1'b1, 1'b0, total, total, 0, 1);
        else
            convert(label, second_rise, first_rise, second_fall, first_fall,
                    1'b0, 1'b1, total, total, 0, 1);
    endtask

    // Random windows, kept off whole stage delays
    task automatic random_cases(input int count, input real limit, inout int seed);
        real a, b;

        for (int i = 0; i < count; i++) begin
            a = $dist_uniform(seed, 0, $rtoi(limit * 100.0)) / 100.0 + 0.0031;
            b = $dist_uniform(seed, 0, $rtoi(limit * 100.0)) / 100.0 + 0.0043;
            if ($dist_uniform(seed, 0, 1)) a = -a;
            if ($dist_uniform(seed, 0, 1)) b = -b;
            in_range(a, b);
        end
    endtask

    real near_edge[] = '{12.93, 22.93, 25.93, 35.93, 38.93};

    initial begin
        int seed;

        seed = 7;
        pulse_p = 1'b0;
        pulse_n = 1'b0;
        ck      = 1'b0;
        rst     = 1'b1;
        sl      = 1'b0;
        sr      = 1'b0;
        range   = 1'b0;
        reset_b = 1'b0;

        // Reset
        $display("Reset");
        #2000;
        if (code === 6'd0) begin
            passed++;
            $display("  pass  CODE is 0 while RESET_B is low");
        end else begin
            failed++;
            $display("  FAIL  CODE is %b while RESET_B is low", code);
        end
        reset_b  = 1'b1;
        released = 1;
        #(NARROW_HALF - 2000);

        // The first code comes from the cleared capture registers, so it is not checked.
        in_range(0.5, 0.5, .checked(0));

        section("Narrow mode, windows of the review");
        in_range(+1.5, -0.7);
        in_range(+0.9, -0.3);
        in_range(+1.01, -0.19);
        in_range(+1.3, -0.2);
        in_range(-2.5, -0.4);

        section("Narrow mode, same signs and laps");
        in_range(+5.3, +3.4);
        in_range(-5.3, -3.4);
        in_range(+30.3, -12.4);
        in_range(-12.6, +30.2);
        in_range(+12.5, +0.6);
        in_range(+25.7, -0.5);
        in_range(-25.7, +0.5);
        in_range(+26.2, +25.9);

        section("Narrow mode, zero windows");
        in_range(0.0, 0.0, 1'b1, 1'b1);
        in_range(0.0, 0.0, 1'b0, 1'b0);
        in_range(0.0, 0.0, 1'b1, 1'b0);
        in_range(0.0, 0.0, 1'b0, 1'b1);
        in_range(0.0, +2.5, 1'b1);
        in_range(0.0, -2.5, 1'b0);
        in_range(+2.5, 0.0, 1'b1, 1'b0);
        in_range(-2.5, 0.0, 1'b0, 1'b1);
        in_range(+0.4, -0.4);
        in_range(-0.4, +0.4);

        section("Narrow mode, saturation");
        in_range(+40.2, +20.1);
        in_range(-40.2, -20.1);
        in_range(+44.6, -2.3);
        in_range(-44.6, +2.3);
        in_range(+31.5, +0.2);
        in_range(-31.5, -0.2);
        in_range(+32.1, +0.1);
        in_range(-32.1, -0.1);

        section("Narrow mode, over-range");
        over_range(1, 6.3, 10.0, 5.4);
        over_range(0, 6.3, 10.0, 5.4);
        over_range(1, 40.0, 5.0, 40.0);
        over_range(0, 40.0, 5.0, 40.0);
        in_range(+3.2, +1.1);

        // Stop the ring just short of a counter edge or of the settling limit, with codes
        // that do not saturate. Repeats draw new hazards from hazard_seed.
        section("Narrow mode, captures near the counter edges");
        foreach (near_edge[i])
            repeat (12)
                in_range(near_edge[i], 8.0 - near_edge[i]);
        foreach (near_edge[i])
            repeat (12)
                in_range(-5.503, near_edge[i] - 5.503);

        section("Narrow mode, random windows");
        random_cases(500, 40.0, seed);

        section("Wide mode");
        wide = 1;
        in_range(+1.5, -0.7);
        in_range(-0.5, -0.2);
        in_range(+0.5, +0.2);
        in_range(+20.3, +10.1);
        in_range(-20.3, -10.1);
        in_range(+50.2, +40.3);
        in_range(-50.2, -40.3);
        in_range(+63.1, +0.4);
        in_range(-64.3, -0.4);
        over_range(1, 120.0, 5.0, 120.0);
        over_range(0, 120.0, 5.0, 120.0);
        over_range(1, 6.3, 10.0, 5.4);
        random_cases(100, 60.0, seed);

        section("Back to narrow mode");
        wide = 0;
        in_range(+1.5, -0.7);
        in_range(-2.5, -0.4);

        // Reset in the middle of a conversion
        section("Reset during a conversion");
        fork
            in_range(+3.3, +2.2, .checked(0));
            begin
                #(LEAD_START + 1000.0);
                reset_b = 1'b0;
                #500;
                if (code === 6'd0) begin
                    passed++;
                    $display("  pass  CODE is 0 while RESET_B is low");
                end else begin
                    failed++;
                    $display("  FAIL  CODE is %b while RESET_B is low", code);
                end
                reset_b = 1'b1;
            end
        join
        in_range(+3.3, +2.2);
        in_range(-3.3, -2.2);
        in_range(0.5, 0.5, .checked(0));

        if (unknowns > 0) begin
            failed++;
            $display("  FAIL  CODE was unknown %0d times after RESET_B was released", unknowns);
        end else begin
            passed++;
            $display("  pass  CODE never unknown after RESET_B was released");
        end

        $display("Injected %0d early TAP reads and %0d counter values at the captures",
                 early_reads, counter_hazards);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1);
        $finish;
    end

endmodule
