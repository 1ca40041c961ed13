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

    // The gating stretches every window by STRETCH ring stage delays, so each window's count loses it here
    localparam int STRETCH = 2;

    // A count lies between -6 and 205, so every sum below fits in 10 bits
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
    logic [12:0] mid_flips;
    logic [2:0]  mid_rise, mid_fall;
    logic        both_seen;

    always_ff @(posedge both or negedge reset_b)
        if (!reset_b) begin
            mid_flips <= '0;
            mid_rise  <= '0;
            mid_fall  <= '0;
        end else begin
            mid_flips <= tap ^ START;
            mid_rise  <= laps_rise;
            mid_fall  <= laps_fall;
        end

    always_ff @(posedge both or negedge clear_b)
        if (!clear_b)
            both_seen <= 1'b0;
        else
            both_seen <= 1'b1;

    // End capture
    // RST clears the ring, the counters and the flag after CK falls, so keep all of them here.
    logic [12:0] end_flips, lead_flips;
    logic [2:0]  end_rise, end_fall, lead_rise, lead_fall;
    logic        lead_sign, trail_sign, lead_seen;

    always_ff @(negedge ck or negedge reset_b)
        if (!reset_b) begin
            end_flips  <= '0;
            end_rise   <= '0;
            end_fall   <= '0;
            lead_flips <= '0;
            lead_rise  <= '0;
            lead_fall  <= '0;
            lead_sign  <= 1'b0;
            trail_sign <= 1'b0;
            lead_seen  <= 1'b0;
        end else begin
            end_flips  <= tap ^ START;
            end_rise   <= laps_rise;
            end_fall   <= laps_fall;
            lead_flips <= mid_flips;
            lead_rise  <= mid_rise;
            lead_fall  <= mid_fall;
            lead_sign  <= sl;
            trail_sign <= sr;
            lead_seen  <= both_seen;
        end

    // Signed sum
    // T = s_L*(N_L - m) + s_R*(N_T - N_L - m) is s_R*(N_T - 2m) when the signs agree and
    // s_R*(N_T - 2m - 2*(N_L - m)) when they differ. For a negative s_R, the negation and the
    // mid-riser offset fold into an inversion. Without BOTH the pulses did not overlap, so the
    // whole count is taken as the leading window.
    count_t total, lead, span, sum, scaled;
    logic [5:0] next_code;

    assign total  = ring_count(end_flips, end_rise, end_fall) - count_t'(2 * STRETCH);
    assign lead   = lead_seen ? ring_count(lead_flips, lead_rise, lead_fall) - count_t'(STRETCH) : total;
    assign span   = lead_sign == trail_sign ? total : total - (lead <<< 1);
    assign sum    = trail_sign ? span - count_t'(!lead_sign) : ~span + count_t'(lead_sign);
    assign scaled = range ? sum >>> 1 : sum;

    // Saturate to six bits
    assign next_code = scaled > count_t'(31)  ? 6'b01_1111 :
                       scaled < count_t'(-32) ? 6'b10_0000 : 6'(scaled);

    // Code register
    always_ff @(posedge ck or negedge reset_b)
        if (!reset_b)
            code <= '0;
        else
            code <= next_code;

endmodule
