// therm2gray: 48 thermometer bits of three slicers into 16 Gray-coded PAM4 symbols, counting bubbles.
//
// Symbol i (i = 0 the earliest) has slicer bits h = hi[i], m = mid[i], l = lo[i]; its level is
// h + m + l (0..3) and its Gray code is level 0 -> 00, 1 -> 01, 2 -> 11, 3 -> 10 (first bit MSB),
// as the project's PRBS source maps them. rx_word[2i+1] is the MSB and rx_word[2i] the LSB of
// symbol i, so symbol 0 sits in rx_word[1:0] and symbol 15 in rx_word[31:30].
// A bubble is a pattern that is no thermometer code (a slicer above reads 1 while one below reads 0:
// h & ~m or m & ~l); its level is still the count of ones. Latency: one clk cycle.
`default_nettype none

module therm2gray (
    input  wire         clk,      // 625 MHz word clock
    input  wire         rst_n,    // active-low asynchronous reset
    input  wire  [47:0] therm,    // {hi[15:0], mid[15:0], lo[15:0]} from deser2
    output logic [31:0] rx_word,  // 16 Gray symbols, symbol i in [2i+1:2i] (MSB first), 0 the earliest; reset 0
    output logic [4:0]  bubbles   // bubbles among the 16 symbols of the word in rx_word (0..16); reset 0
);

    logic [31:0] word_d;
    logic [4:0]  bub_d;

    always_comb begin
        logic h, m, l;
        word_d = 32'd0;
        bub_d  = 5'd0;
        for (int i = 0; i < 16; i++) begin
            h = therm[32 + i];
            m = therm[16 + i];
            l = therm[i];
            // count of ones 2 or 3 (majority), and 1 or 2 (some but not all)
            word_d[2*i+1] = (h & m) | (m & l) | (h & l);
            word_d[2*i]   = (h | m | l) & ~(h & m & l);
            if ((h & ~m) | (m & ~l)) bub_d = bub_d + 5'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_word <= 32'd0;
            bubbles <= 5'd0;
        end else begin
            rx_word <= word_d;
            bubbles <= bub_d;
        end
    end

endmodule

`default_nettype wire
