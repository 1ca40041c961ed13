// Rastim logic for d_cosim
`timescale 1ps/1ps

// Scalar ports, in the order of the bridge vectors, because the co-simulation maps ports one bit at a time
module rastim_logic_cosim (
    tap0, tap1, tap2, tap3, tap4, tap5, tap6, tap7, tap8, tap9, tap10, tap11, tap12, sl, sr, both, ck, rst, range_sel, reset_b,
    code0, code1, code2, code3, code4, code5
);
    input wire tap0, tap1, tap2, tap3, tap4, tap5, tap6, tap7, tap8, tap9, tap10, tap11, tap12, sl, sr, both, ck, rst, range_sel, reset_b;
    output wire code0, code1, code2, code3, code4, code5;

    // Give the asynchronous reset an edge at the start
    // The co-simulation passes an input only when it changes, so a RESET_B held low from time zero
    // never reaches the flip-flops, and the mid capture's toggles would stay unknown.
    logic [1:0] start = 2'b01;
    wire reset_b_logic = (reset_b | start[0]) & !start[1];

    initial begin
        #1 start = 2'b10;
        #1 start = 2'b00;
    end

    rastim_logic logic_core (
        .tap({tap12, tap11, tap10, tap9, tap8, tap7, tap6, tap5, tap4, tap3, tap2, tap1, tap0}),
        .sl(sl),
        .sr(sr),
        .both(both),
        .ck(ck),
        .rst(rst),
        .range(range_sel),
        .reset_b(reset_b_logic),
        .code({code5, code4, code3, code2, code1, code0})
    );

endmodule
