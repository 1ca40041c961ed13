// Rastim logic driven by the model

`timescale 1ps / 1fs

module tb_model_logic;

    localparam real VCM = 0.85;
    localparam real NARROW_PERIOD = 10000.0;
    localparam real WIDE_PERIOD = 40000.0;
    localparam real SINE_STEP = 50.0;
    localparam real CHECK_DELAY = 200.0;

    real         vinp_source, vinn_source;
    logic        ck_in, range, reset_b;
    logic        ck, rst, sl, sr, both, pulsep, pulsen;
    logic [12:0] tap;
    logic [5:0]  model_code, code;

    rastim_model model (
        .vinp_source(vinp_source), .vinn_source(vinn_source), .ck_in(ck_in), .range(range),
        .ck(ck), .rst(rst), .tap(tap), .sl(sl), .sr(sr), .both(both),
        .pulsep(pulsep), .pulsen(pulsen), .code(model_code)
    );

    rastim_logic dut (
        .tap(tap), .sl(sl), .sr(sr), .both(both), .ck(ck), .rst(rst),
        .range(range), .reset_b(reset_b), .code(code)
    );

    // Bookkeeping
    int    checked = 0;
    int    failures = 0;
    int    unknown_after_reset = 0;
    int    skip = 0;
    int    printed = 0;
    bit    released = 0;
    string section = "";
    real   period = NARROW_PERIOD;

    // Compare both code registers shortly after each CK rising edge
    always @(posedge ck) begin
        #(CHECK_DELAY);
        if (released && $isunknown(code)) begin
            unknown_after_reset++;
            $display("  CODE is %b at %0.1f ns after RESET_B was released", code, $realtime / 1000.0);
        end
        if (skip > 0)
            skip--;
        else if (released) begin
            checked++;
            if (code !== model_code) begin
                failures++;
                if (printed < 40) begin
                    printed++;
                    $display("  FAIL  %s at %0.1f ns: CODE %0d, model %0d (lead %0d, total %0d, SL %b, SR %b)",
                             section, $realtime / 1000.0, $signed(code), $signed(model_code),
                             model.lead_count, model.total_count, model.sl, model.sr);
                end
            end
        end
    end

    // One conversion at a held input, the input taken while CK is low
    task automatic convert(input real vin);
        vinp_source = VCM + vin / 2.0;
        vinn_source = VCM - vin / 2.0;
        #(period / 2.0);
        ck_in = 1'b1;
        #(period / 2.0);
        ck_in = 1'b0;
    endtask

    task automatic staircase(input string title, input real first, input real last, input real step);
        section = title;
        $display("%s: %0.0f to %0.0f mV in %0.1f mV steps", title, first * 1000.0, last * 1000.0, step * 1000.0);
        for (real vin = first; vin <= last + step / 2.0; vin += step)
            convert(vin);
    endtask

    // Sine at the column sources, moving during each conversion
    task automatic sine(input string title, input real amplitude, input real frequency, input int conversions);
        real began;
        section = title;
        $display("%s: %0.0f mV peak, %0.3f MHz, %0d conversions", title, amplitude * 1000.0,
                 frequency / 1.0e6, conversions);
        began = $realtime;
        fork
            repeat (conversions) begin
                #(period / 2.0);
                ck_in = 1'b1;
                #(period / 2.0);
                ck_in = 1'b0;
            end
            begin : moving
                forever begin
                    vinp_source = VCM + 0.5 * amplitude
                                * $sin(2.0 * 3.14159265358979 * frequency * ($realtime - began) * 1.0e-12);
                    vinn_source = 2.0 * VCM - vinp_source;
                    #(SINE_STEP);
                end
            end
        join_any
        disable fork;
    endtask

    // Change the range while CK is low; the two conversions around the change are not compared
    task automatic set_range(input logic wide);
        range = wide;
        period = wide ? WIDE_PERIOD : NARROW_PERIOD;
        skip = 2;
        convert(0.0);
        convert(0.0);
    endtask

    initial begin
        string vcd;

        vinp_source = VCM;
        vinn_source = VCM;
        ck_in = 1'b0;
        range = 1'b0;
        reset_b = 1'b0;

        // Reset test: hold RESET_B low over two conversions, then count unknown CODE bits
        $display("Reset");
        convert(0.1);
        convert(-0.1);
        #(CHECK_DELAY);
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if ($isunknown(code[bit_index]))
                unknown_after_reset++;
        $display("  CODE is %b while RESET_B is low", code);
        reset_b = 1'b1;
        released = 1;

        // The first code after the release comes from the cleared capture registers
        skip = 1;
        convert(0.0);

        // Narrow range, with the activity for the power report
        if ($value$plusargs("vcd=%s", vcd)) begin
            $dumpfile(vcd);
            $dumpvars(0, dut);
        end
        staircase("narrow staircase", -0.300, 0.300, 0.030);
        if (vcd != "")
            $dumpoff;
        staircase("narrow near zero", -0.008, 0.008, 0.001);
        staircase("narrow over-range", -0.480, 0.480, 0.120);
        sine("narrow sine", 0.270, 10.0586e6, 250);

        // Wide range
        set_range(1'b1);
        staircase("wide staircase", -0.400, 0.400, 0.050);
        staircase("wide near zero", -0.006, 0.006, 0.002);
        staircase("wide over-range", -0.560, 0.560, 0.140);
        sine("wide sine", 0.360, 2.5146e6, 30);

        // Back to the narrow range
        set_range(1'b0);
        staircase("narrow again", -0.150, 0.150, 0.150);
        convert(0.0);

        $display("%0d conversions compared", checked);
        if (checked < 300) begin
            $display("  FAIL  fewer than 300 conversions were compared");
            failures++;
        end
        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

endmodule
