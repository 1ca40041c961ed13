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

    // Split a captured ring state into a lap base and a signed count of ones
    // Count ones rather than look for the edge, so that a bubble costs one count at most.
    // The count is the base plus the ones after a rising edge of stage 0, and minus them after
    // a falling one (phase 26 - ones, with the lap already in the base).
    typedef struct packed {
        count_t     base;
        logic [3:0] ones;
        logic       subtract;
    } split_t;

    function automatic split_t ring_split(input logic [12:0] flips,
                                          input logic [2:0]  rise,
                                          input logic [2:0]  fall);
        split_t split;
        logic   use_rise;
        count_t rise_base, fall_base;

        split.ones     = 4'($countones(flips));
        split.subtract = !flips[0];

        // Read the counter whose clock edge lies eleven stages or more behind and three or
        // more ahead. The mid capture comes soon after the ring stops, so the counter needs
        // the stages after its edge to settle. Ahead, it only has to clear a stage frozen halfway.
        // Phases 0 to 10 read the rising-edge counter, 11 to 23 the falling-edge one, and 24
        // and 25 the rising-edge one less a lap, which it has already counted.
        use_rise   = flips[0] ? split.ones <= 4'd10 : split.ones <= 4'd2;
        rise_base  = count_t'(rise) * count_t'(LAP);
        fall_base  = count_t'(fall) * count_t'(LAP) + (split.subtract ? count_t'(LAP) : count_t'(0));
        split.base = use_rise ? rise_base : fall_base;
        return split;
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
    // The ring has been still for the quiet gap, so the falling-edge count is the rising-edge one or
    // one less, and its lowest bit tells which. That holds when stage 12 stopped halfway too.
    logic [12:0] end_taps;
    logic [2:0]  end_rise, end_fall;
    logic        end_fall_odd;
    logic        lead_sign, trail_sign;

    always_ff @(negedge ck or negedge reset_b)
        if (!reset_b) begin
            end_taps     <= '0;
            end_rise     <= '0;
            end_fall_odd <= 1'b0;
            lead_sign    <= 1'b0;
            trail_sign   <= 1'b0;
        end else begin
            end_taps     <= tap;
            end_rise     <= laps_rise;
            end_fall_odd <= laps_fall[0];
            lead_sign    <= sl;
            trail_sign   <= sr;
        end

    // Signed sum
    // T = s_L*N_L + s_R*(N_T - N_L) is s_L*N_T when the signs agree or BOTH never rose, and
    // s_R*(N_T - 2*N_L) when they differ. With the mid-riser offset, a negative sign is an inversion.
    // Both sums are formed without the signs, which select one of them and its inversion last.
    logic        read_toggle, lead_seen, opposite, flip;
    split_t      lead_split, end_split;
    count_t      lead, end_ones, total, spread, sum;
    logic [5:0]  next_code;

    assign lead_seen = mid_toggle != read_toggle;
    assign opposite  = lead_seen && lead_sign != trail_sign;
    assign flip      = opposite ? lead_sign : !lead_sign;

    assign lead_split = ring_split(mid_taps ^ START, mid_rise, mid_fall);
    assign lead = lead_split.base + (lead_split.subtract ? -count_t'(lead_split.ones) : count_t'(lead_split.ones));

    // Rebuild the falling-edge count from its lowest bit
    assign end_fall = end_fall_odd == end_rise[0] ? end_rise : end_rise - 3'd1;

    // Subtract the ones as their inversion plus one, and 2*N_L + 1 as the inversion of 2*N_L
    assign end_split = ring_split(end_taps ^ START, end_rise, end_fall);
    assign end_ones  = count_t'(end_split.ones) ^ {10{end_split.subtract}};
    assign total     = end_split.base + end_ones + count_t'(end_split.subtract);
    assign spread    = end_split.base + end_ones + count_t'(end_split.subtract) + {~lead[8:0], 1'b1};
    assign sum       = (opposite ? spread : total) ^ {10{flip}};

    // Saturate to six bits
    // Check the bits above the code for copies of the sign rather than compare with the limits.
    logic [9:0] sum_bits;
    logic       overflow;

    assign sum_bits  = range ? 10'(sum >>> 1) : 10'(sum);
    assign overflow  = sum_bits[8:5] != {4{sum_bits[9]}};
    assign next_code = overflow ? {sum_bits[9], {5{!sum_bits[9]}}} : sum_bits[5:0];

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
