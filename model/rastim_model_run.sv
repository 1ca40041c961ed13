// Rastim model run: staircase or sine at the column sources

`timescale 1ps / 1fs

module rastim_model_run;

    real         vinp_source, vinn_source;
    logic        ck_in, range;
    logic        ck, rst, sl, sr, both, pulsep, pulsen;
    logic [12:0] tap;
    logic [5:0]  code;

    rastim_model model (
        .vinp_source(vinp_source), .vinn_source(vinn_source), .ck_in(ck_in), .range(range),
        .ck(ck), .rst(rst), .tap(tap), .sl(sl), .sr(sr), .both(both),
        .pulsep(pulsep), .pulsen(pulsen), .code(code)
    );

    // Sine sources move in steps this long, short against the column time constant
    localparam real SINE_STEP_PS = 50.0;

    real   period_ps, first_ps, vcm, amplitude, frequency;
    int    conversions, mode_range, file, found;
    string levels;

    initial begin
        if (!$value$plusargs("period_ps=%f", period_ps) || !$value$plusargs("conversions=%d", conversions)
                || !$value$plusargs("range=%d", mode_range))
            $fatal(1, "rastim_model_run: needs +period_ps, +conversions and +range");
        if (!$value$plusargs("vcm=%f", vcm))
            vcm = 0.85;
        if (!$value$plusargs("first_ps=%f", first_ps))
            first_ps = period_ps;
        range = mode_range[0];
        ck_in = 1'b0;
        vinp_source = vcm;
        vinn_source = vcm;

        if ($value$plusargs("levels=%s", levels)) begin
            // Staircase: one line of source voltages a conversion, each taken while CK is low
            file = $fopen(levels, "r");
            if (file == 0)
                $fatal(1, "rastim_model_run: cannot open %s", levels);
            fork
                for (int k = 0; k < conversions; k++) begin
                    found = $fscanf(file, "%f %f", vinp_source, vinn_source);
                    if (found != 2)
                        $fatal(1, "rastim_model_run: %s has no level for conversion %0d", levels, k);
                    #(k == 0 ? first_ps + period_ps / 2.0 : period_ps);
                end
                clock();
            join
        end else if ($value$plusargs("amplitude=%f", amplitude) && $value$plusargs("frequency=%f", frequency)) begin
            // Sine: differential amplitude in V, frequency in Hz
            fork
                forever begin
                    vinp_source = vcm + 0.5 * amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1.0e-12);
                    vinn_source = 2.0 * vcm - vinp_source;
                    #(SINE_STEP_PS);
                end
                clock();
            join_any
        end else
            $fatal(1, "rastim_model_run: needs +levels=FILE or +amplitude and +frequency");
        $finish;
    end

    // Clock, from its first rising edge on
    task automatic clock();
        #(first_ps);
        repeat (conversions) begin
            ck_in = 1'b1;
            #(period_ps / 2.0);
            ck_in = 1'b0;
            #(period_ps / 2.0);
        end
    endtask

endmodule
