// Rastim real-number model

`timescale 1ps / 1fs

module rastim_model (
    input  var real     vinp_source,
    input  var real     vinn_source,
    input  logic        ck_in,
    input  logic        range,
    output logic        ck,
    output logic        rst,
    output logic [12:0] tap,
    output logic        sl,
    output logic        sr,
    output logic        both,
    output logic        pulsep,
    output logic        pulsen,
    output logic [5:0]  code
);

    localparam logic [12:0] START = 13'b0_1010_1010_1010;

    // Column source impedance on each side, and the integration step
    localparam real COLUMN_OHM = 2.0e3;
    localparam real COLUMN_FARAD = 500.0e-15;
    localparam real STEP_PS = 20.0;


    localparam int F = 0;
    localparam int R = 1;

    // Edge order: F stage of core P, F of core N, R of core P, R of core N
    localparam int FP = 0;
    localparam int FN = 1;
    localparam int RP = 2;
    localparam int RN = 3;

    // Parameters of this corner, read from the file given by +model_params
    real f0, f1, f2, f3;     // F stage I(v) = I0 + I1*u + I2*u^2 + I3*u^3, u = v - vcm, in A
    real r0, r1, r2, r3;     // the same for the R stage
    bit  has_current[2];
    real charge[4][2];       // A ps removed from the starved node before the edge
    real fixed_ps[4][2];     // clock-to-node and inverter delays that do not depend on the input
    real delta_ps[2];
    real tau_ps;             // stage delay of the gated ring
    real dead_ps[2][2];      // windows no longer than this do not move the ring, by leading or trailing and sign P or N
    real loss_ps[2][2];      // lost from a longer window; a negative loss runs the ring on past it
    bit  has_window[2][2];
    real both_ps;            // BOTH after the later leading edge
    real jitter_ps[2];
    real vcm;
    real load;               // gates of the two stages on each column, in F
    real column_ps;
    int  seed;

    task automatic read_parameters();
        string path, name, line;
        int    file, found, mode, kind, node;
        real   first, second, third, fourth;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "rastim_model: no +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "rastim_model: cannot open %s", path);
        has_current = '{0, 0};
        tau_ps = 0.0;
        has_window = '{'{0, 0}, '{0, 0}};
        both_ps = -1.0;
        delta_ps = '{0.0, 0.0};
        jitter_ps = '{0.0, 0.0};
        vcm = 0.85;
        load = -1.0;
        seed = 1;
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 2; j++)
                charge[i][j] = 0.0;

        while (!$feof(file)) begin
            found = $fscanf(file, "%s", name);
            if (found != 1)
                break;
            if (name.substr(0, 0) == "#") begin
                found = $fgets(line, file);
            end else if (name == "current") begin
                found = $fscanf(file, "%s %f %f %f %f", name, first, second, third, fourth);
                kind = name == "R" ? R : F;
                if (kind == F) begin
                    f0 = first;
                    f1 = second;
                    f2 = third;
                    f3 = fourth;
                end else begin
                    r0 = first;
                    r1 = second;
                    r2 = third;
                    r3 = fourth;
                end
                has_current[kind] = found == 5;
            end else if (name == "edge") begin
                found = $fscanf(file, "%s %d %f %f", name, mode, first, second);
                node = name == "FP" ? FP : name == "FN" ? FN : name == "RP" ? RP : RN;
                charge[node][mode] = first * 1.0e12;
                fixed_ps[node][mode] = second * 1.0e12;
            end else if (name == "delta") begin
                found = $fscanf(file, "%d %f", mode, first);
                delta_ps[mode] = first * 1.0e12;
            end else if (name == "jitter") begin
                found = $fscanf(file, "%s %f", name, first);
                jitter_ps[name == "R" ? R : F] = first * 1.0e12;
            end else if (name == "window") begin
                found = $fscanf(file, "%s %s %f %f", name, line, first, second);
                kind = name == "trail" ? 1 : 0;
                node = line == "N" ? 1 : 0;
                dead_ps[kind][node] = first * 1.0e12;
                loss_ps[kind][node] = second * 1.0e12;
                has_window[kind][node] = found == 4 && first >= 0.0;
            end else if (name == "both") begin
                found = $fscanf(file, "%f", first);
                both_ps = first * 1.0e12;
            end else if (name == "tau") begin
                found = $fscanf(file, "%f", first);
                tau_ps = first * 1.0e12;
            end else if (name == "load") begin
                found = $fscanf(file, "%f", load);
            end else if (name == "vcm") begin
                found = $fscanf(file, "%f", first);
                vcm = first;
            end else if (name == "seed")
                found = $fscanf(file, "%d", seed);
            else
                $fatal(1, "rastim_model: unknown parameter %s in %s", name, path);
            if (found < 1)
                $fatal(1, "rastim_model: garbled parameter %s in %s", name, path);
        end
        $fclose(file);

        if (!has_current[F] || !has_current[R] || tau_ps <= 0.0 || delta_ps[0] <= 0.0 || delta_ps[1] <= 0.0
                || load < 0.0 || both_ps < 0.0
                || !(has_window[0][0] && has_window[0][1] && has_window[1][0] && has_window[1][1]))
            $fatal(1, "rastim_model: %s lacks a current, tau, delta, load, BOTH delay or window law", path);
        column_ps = COLUMN_OHM * (COLUMN_FARAD + load) * 1.0e12;
        for (int i = 0; i < 4; i++)
            if (charge[i][0] <= 0.0 || charge[i][1] <= 0.0)
                $fatal(1, "rastim_model: %s lacks an edge charge", path);
    endtask

    // Gaussian edge jitter
    // The sigma is an estimate from an ngspice .noise run of the stage, since transient devices
    // are silent. It is drawn here once per edge from the seed in the parameter file.
    function automatic real jitter(input int kind);
        return jitter_ps[kind] * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Column voltages, each through its own source impedance
    // The columns move exactly for a source held between its changes, so the source must be
    // given in steps short against the column time constant.
    real vinp, vinn, held_p, held_n, settled_ps, sampled_p, sampled_n;

    task settle();
        real decay;
        decay = $exp(-($realtime - settled_ps) / column_ps);
        vinp = held_p + (vinp - held_p) * decay;
        vinn = held_n + (vinn - held_n) * decay;
        settled_ps = $realtime;
    endtask

    always @(vinp_source or vinn_source) begin
        settle();
        held_p = vinp_source;
        held_n = vinn_source;
    end

    // Clock, delay line and reset
    logic ckd;
    int   mode;

    initial begin
        ck = 1'b0;
        ckd = 1'b0;
        mode = 0;
        read_parameters();
        vinp = vcm;
        vinn = vcm;
        settled_ps = 0.0;

        // Start from the sources, settled, as a transistor deck starts from its operating point
        #1.0;
        vinp = vinp_source;
        vinn = vinn_source;
        held_p = vinp_source;
        held_n = vinn_source;
    end

    always @(ck_in) begin
        if (ck_in)
            mode = range;
        ck = ck_in;
    end

    always @(ck) begin
        if (ck)
            ckd <= #(delta_ps[mode]) 1'b1;
        else
            ckd <= #(delta_ps[mode]) 1'b0;
    end

    assign rst = ~(ck | ckd);

    // Starved nodes
    // Each stage integrates its starving current from its clock edge, and its edge falls
    // where the integral reaches the node charge. The F stages are starved by their own
    // half-input, the R stages by the opposite one.
    real removed[4];
    bit  active[4];
    real launched[4];
    real edge_ps[4];
    bit  fired[4];
    logic a_p, a_n, b_p, b_n;

    initial begin
        a_p = 1'b1;
        a_n = 1'b1;
        b_p = 1'b0;
        b_n = 1'b0;
        active = '{0, 0, 0, 0};
        fired = '{0, 0, 0, 0};
    end

    always @(posedge ck) begin
        removed[FP] = 0.0;
        removed[FN] = 0.0;
        active[FP] = 1;
        active[FN] = 1;
        launched[FP] = $realtime;
        launched[FN] = $realtime;
        fired = '{0, 0, 0, 0};
        settle();
        sampled_p = vinp;
        sampled_n = vinn;
    end

    always @(posedge ckd) begin
        removed[RP] = 0.0;
        removed[RN] = 0.0;
        active[RP] = 1;
        active[RN] = 1;
        launched[RP] = $realtime;
        launched[RN] = $realtime;
    end

    // Precharge when the launching clock falls
    always @(negedge ck) begin
        active[FP] = 0;
        active[FN] = 0;
        a_p <= 1'b1;
        a_n <= 1'b1;
    end

    always @(negedge ckd) begin
        active[RP] = 0;
        active[RN] = 0;
        b_p <= 1'b0;
        b_n <= 1'b0;
    end

    task automatic fire(input int node, input real at_ps);
        real when;
        when = at_ps - $realtime;
        if (when < 0.0)
            when = 0.0;
        edge_ps[node] = at_ps;
        fired[node] = 1;
        case (node)
            FP: a_p <= #(when) 1'b0;
            FN: a_n <= #(when) 1'b0;
            RP: b_p <= #(when) 1'b1;
            RN: b_n <= #(when) 1'b1;
        endcase
    endtask

    // Starving currents, one per stage, at the present column voltages
    real current[4];

    task present_currents();
        real up, un;
        up = vinp - vcm;
        un = vinn - vcm;
        current[FP] = f0 + up * (f1 + up * (f2 + up * f3));
        current[FN] = f0 + un * (f1 + un * (f2 + un * f3));
        current[RP] = r0 + un * (r1 + un * (r2 + un * r3));
        current[RN] = r0 + up * (r1 + up * (r2 + up * r3));
    endtask

    // Trapezoidal steps, with the edge placed inside its step by the charge still missing
    // A stage launched inside a step counts only the part of the step after its launch.
    task automatic remove(input int node, input real last, input real began);
        real previous, span, share;
        span = $realtime - (launched[node] > began ? launched[node] : began);
        previous = removed[node];
        removed[node] = previous + 0.5 * span * (last + current[node]);
        if (removed[node] >= charge[node][mode]) begin
            share = (charge[node][mode] - previous) / (removed[node] - previous);
            active[node] = 0;
            fire(node, $realtime - (1.0 - share) * span + fixed_ps[node][mode] + jitter(node < RP ? F : R));
        end
    endtask

    initial begin : integrate
        real last[4];
        real began;

        forever begin
            wait (active[FP] | active[FN] | active[RP] | active[RN]);
            settle();
            present_currents();
            for (int node = 0; node < 4; node++)
                last[node] = current[node];
            began = $realtime;
            #(STEP_PS);
            settle();
            present_currents();

            if (active[FP])
                remove(FP, last[FP], began);
            if (active[FN])
                remove(FN, last[FN], began);
            if (active[RP])
                remove(RP, last[RP], began);
            if (active[RN])
                remove(RN, last[RN], began);
        end
    end

    // XNOR pulses and ring gating
    logic enable, frozen;

    assign pulsep = ~(a_p ^ b_p);
    assign pulsen = ~(a_n ^ b_n);
    assign enable = (pulsep ^ pulsen) & ck;
    assign frozen = pulsep & pulsen & ck;
    initial both = 1'b0;
    always @(frozen)
        both <= #(both_ps) frozen;

    // Order flip-flops
    bit lead_decided, trail_decided;

    always @(posedge rst) begin
        sl <= 1'b0;
        sr <= 1'b0;
        lead_decided = 0;
        trail_decided = 0;
    end

    initial begin
        sl = 1'b0;
        sr = 1'b0;
        lead_decided = 0;
        trail_decided = 0;
    end

    always @(posedge pulsep or posedge pulsen)
        if (ck && !rst && !lead_decided) begin
            lead_decided = 1;
            sl <= pulsep && !pulsen;
        end

    always @(negedge pulsep or negedge pulsen)
        if (ck && !rst && !trail_decided) begin
            trail_decided = 1;
            sr <= pulsep && !pulsen;
        end

    // Gated ring of 13 stages
    // The ring keeps its partial stage while it is frozen, so the trailing window continues
    // from the leading window's phase. Each window counts as the gating cell and ring count it
    // in the block deck: a window no longer than its dead zone does not move the ring, and a
    // longer one runs it for w - loss, past the window's end where the loss is below the dead zone.
    int  transitions;
    real residue;
    bit  window_seen;
    always @(transitions) begin
        tap = START;
        for (int stage = 0; stage < transitions % 26; stage++)
            tap[stage % 13] = ~tap[stage % 13];
    end
    initial begin
        transitions = 0;
        residue = 0.0;
        window_seen = 0;
    end
    always @(posedge rst) begin
        transitions = 0;
        residue = 0.0;
        window_seen = 0;
    end
    // Run the ring for a time, stage by stage, keeping the partial stage
    task automatic run_for(input real span_ps, input bit until_fall);
        realtime began;
        bit      stepped, done;
        done = 0;
        while (!done) begin
            began = $realtime;
            stepped = 0;
            fork
                begin
                    #(tau_ps - residue);
                    stepped = 1;
                end
                if (until_fall)
                    wait (enable !== 1'b1);
                else
                    #(span_ps);
            join_any
            disable fork;
            if (stepped) begin
                transitions++;
                residue = 0.0;
                if (!until_fall)
                    span_ps = span_ps - ($realtime - began);
            end else begin
                residue = residue + ($realtime - began);
                done = 1;
            end
        end
    endtask
    initial begin : ring
        real dead, lost, wait_ps;
        int  kind, sign;
        forever begin
            wait (enable === 1'b1);
            kind = window_seen;
            sign = pulsep ? 0 : 1;
            dead = dead_ps[kind][sign];
            lost = loss_ps[kind][sign];
            window_seen = 1;
            wait_ps = dead > lost ? dead : lost;
            if (wait_ps > 0.0) begin
                fork
                    #(wait_ps);
                    wait (enable !== 1'b1);
                join_any
                disable fork;
            end
            if (enable === 1'b1) begin
                run_for(0.0, 1);
                if (dead > lost)
                    run_for(dead - lost, 0);
            end
            wait (enable !== 1'b1);
        end
    end

    // Conversion trace, one line a conversion, when +model_trace=FILE is given
    int trace;

    initial begin
        string path;
        trace = 0;
        if ($value$plusargs("model_trace=%s", path)) begin
            trace = $fopen(path, "w");
            if (trace == 0)
                $fatal(1, "rastim_model: cannot write %s", path);
            $fdisplay(trace, "ck_ns vinp vinn edges difference_ps width_p_ps lead_count total_count sl sr range code");
        end
    end

    // Counts and code
    // T = s_L*N_L + s_R*(N_T - N_L), mid-riser on the leading sign, halved in the wide range.
    int  lead_count, total_count, next_code;
    bit  lead_seen;
    real difference_ps;

    always @(posedge ck)
        lead_seen = 0;

    always @(posedge both)
        if (ck) begin
            lead_count = transitions;
            lead_seen = 1;
        end

    function automatic int signed_code(input int lead, input int total, input logic lead_sign,
                                       input logic trail_sign, input logic halve);
        int sum;
        sum = (lead_sign ? lead : -lead) + (trail_sign ? total - lead : lead - total);
        if (!lead_sign)
            sum = sum - 1;
        if (halve)
            sum = sum >= 0 ? sum / 2 : -((1 - sum) / 2);
        return sum > 31 ? 31 : sum < -32 ? -32 : sum;
    endfunction

    always @(negedge ck) begin
        total_count = transitions;
        if (!lead_seen)
            lead_count = total_count;
        next_code = signed_code(lead_count, total_count, sl, sr, mode);
        difference_ps = (edge_ps[FN] - edge_ps[FP]) + (edge_ps[RP] - edge_ps[RN]);
        if (trace != 0)
            $fdisplay(trace, "%.3f %.6f %.6f %d %.4f %.4f %0d %0d %b %b %0d %0d",
                      launched[FP] / 1000.0, sampled_p, sampled_n, fired[FP] & fired[FN] & fired[RP] & fired[RN],
                      difference_ps, edge_ps[RP] - edge_ps[FP], lead_count, total_count,
                      sl, sr, mode, next_code);
    end

    initial begin
        code = '0;
        tap = START;
    end

    always @(posedge ck)
        code <= 6'(next_code);

endmodule
