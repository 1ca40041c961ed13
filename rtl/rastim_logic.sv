// Rastim lap counter and encoder

module rastim_logic (
    input  logic [12:0] tap,
    input  logic        sl,
    input  logic        sr,
    input  logic        both,
    input  logic        ck,
    input  logic        rst,
    input  logic        range,
    input  logic        reset_b,
    output logic [5:0]  code
);

    localparam logic [12:0] START = 13'b0_1010_1010_1010;
    localparam int LAP = 26;

    // A count lies between -2 and 205, so every sum below fits in 10 bits
    typedef logic signed [9:0] count_t;

    // Convert a captured ring state into a count
    function automatic count_t ring_count(input logic [12:0] flips,
                                          input logic [2:0]  rise,
                                          input logic [2:0]  fall);
        logic [3:0] ones;
        logic [4:0] phase;
        logic signed [3:0] laps;

        // Count ones rather than look for the edge, so that a bubble costs one count at most
        ones = 4'($countones(flips));
        if (flips[0])
            phase = 5'(ones);
        else if (ones == 4'd0)
            phase = 5'd0;
        else
            phase = 5'd26 - 5'(ones);

        // Read the counter whose clock edge lies eleven stages or more behind and three or
        // more ahead. The mid capture comes soon after the ring stops, so the counter needs
        // the stages after its edge to settle. Ahead, it only has to clear a stage frozen halfway.
        // The rising-edge counter has already counted the current lap from phase 13 on.
        if (phase <= 5'd10)
            laps = 4'(rise);
        else if (phase <= 5'd23)
            laps = 4'(fall);
        else
            laps = 4'(rise) - 4'sd1;

        return count_t'(laps) * count_t'(LAP) + count_t'(phase);
    endfunction

    // Clear on RST or RESET_B
    logic clear_b;
    assign clear_b = reset_b & ~rst;

    // Lap counters
    // Both hold at 7, so that a long over-range run saturates the code instead of wrapping.
    logic [2:0] laps_rise, laps_fall;

    always_ff @(posedge tap[12] or negedge clear_b)
        if (!clear_b)
            laps_rise <= '0;
        else if (laps_rise != 3'd7)
            laps_rise <= laps_rise + 3'd1;

    always_ff @(negedge tap[12] or negedge clear_b)
        if (!clear_b)
            laps_fall <= '0;
        else if (laps_fall != 3'd7)
            laps_fall <= laps_fall + 3'd1;

    // Mid capture
    // It holds until the code register has read it, because the next BOTH comes only after
    // the next CK rise. A toggle marks each capture, so the flag survives RST.
    logic [12:0] mid_taps;
    logic [2:0]  mid_rise, mid_fall;
    logic        mid_toggle;

    always_ff @(posedge both or negedge reset_b)
        if (!reset_b) begin
            mid_taps   <= '0;
            mid_rise   <= '0;
            mid_fall   <= '0;
            mid_toggle <= 1'b0;
        end else begin
            mid_taps   <= tap;
            mid_rise   <= laps_rise;
            mid_fall   <= laps_fall;
            mid_toggle <= ~mid_toggle;
        end

    // End capture
    // RST clears the ring, the counters and the order flip-flops after CK falls, so keep all of them here.
    logic [12:0] end_taps;
    logic [2:0]  end_rise, end_fall;
    logic        lead_sign, trail_sign;

    always_ff @(negedge ck or negedge reset_b)
        if (!reset_b) begin
            end_taps   <= '0;
            end_rise   <= '0;
            end_fall   <= '0;
            lead_sign  <= 1'b0;
            trail_sign <= 1'b0;
        end else begin
            end_taps   <= tap;
            end_rise   <= laps_rise;
            end_fall   <= laps_fall;
            lead_sign  <= sl;
            trail_sign <= sr;
        end

    // Signed sum
    // T = s_L*N_L + s_R*(N_T - N_L) is s_R*N_T when the signs agree and s_R*(N_T - 2*N_L) when
    // they differ. For a negative s_R, the negation and the mid-riser offset fold into an inversion.
    // Without a mid capture N_L is taken as N_T, so the code is s_L*N_T.
    // The sum is then N_T or its inversion plus a term from the mid capture alone, which is
    // ready long before CK falls. This keeps one adder on the path from the end capture.
    logic        read_toggle, lead_seen, opposite, invert;
    count_t      total, lead, lead_term, sum, scaled;
    logic [5:0]  next_code;

    assign lead_seen = mid_toggle != read_toggle;
    assign opposite  = lead_seen && lead_sign != trail_sign;
    assign invert    = lead_seen ? !trail_sign : !lead_sign;

    // The term is 2*N_L + 1 for a positive lead and its inversion, -2*N_L - 1, for a negative one
    assign lead      = ring_count(mid_taps ^ START, mid_rise, mid_fall);
    assign lead_term = opposite ? {lead[8:0] ^ {9{!lead_sign}}, 1'b1} : '0;

    assign total  = ring_count(end_taps ^ START, end_rise, end_fall);
    assign sum    = (invert ? ~total : total) + lead_term;
    assign scaled = range ? sum >>> 1 : sum;

    // Saturate to six bits
    assign next_code = scaled > count_t'(31)  ? 6'b01_1111 :
                       scaled < count_t'(-32) ? 6'b10_0000 : 6'(scaled);

    // Code register
    always_ff @(posedge ck or negedge reset_b)
        if (!reset_b) begin
            code        <= '0;
            read_toggle <= 1'b0;
        end else begin
            code        <= next_code;
            read_toggle <= mid_toggle;
        end

endmodule
