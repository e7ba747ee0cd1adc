// deser2: 1:2 stage on the 625 MHz word clock: two successive 1.25 GHz demux words into 48 thermometer bits.
//
// din[23:0] = {hi[7:0], mid[7:0], lo[7:0]} is one 1.25 GHz word of the three 1:8 demuxes
// (bit j of a byte is symbol j of the word, bit 0 the earliest, q0).
// Timing assumed: the demux words change a clock-to-q after each rising edge of ck1g25, and the
// word clock clk (625 MHz, ck1g25 divided by two) has its rising and its falling edge each half a
// ck1g25 period (400 ps) after a ck1g25 rise, i.e. in the middle of a word's 800 ps valid window.
// The falling edge captures word N into early_q; the next rising edge captures word N+1 straight
// from din together with early_q, so the 48 bits hold 16 successive symbols with word N first.
// Latency: one clk cycle from the rising-edge capture to therm.
`default_nettype none

module deser2 (
    input  wire         clk,    // 625 MHz word clock; both edges sample din
    input  wire         rst_n,  // active-low reset, asynchronous assert (synchronised release upstream)
    input  wire  [23:0] din,    // 1.25 GHz demux word {hi, mid, lo}, bit 0 of each byte the earliest symbol
    output logic [47:0] therm   // {hi[15:0], mid[15:0], lo[15:0]}: bit i of each is symbol i, 0 the earliest; reset 0
);

    logic [23:0] early_q;  // word captured on the falling edge (the earlier of the pair)

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) early_q <= 24'd0;
        else        early_q <= din;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) therm <= 48'd0;
        else        therm <= {din[23:16], early_q[23:16],
                              din[15:8],  early_q[15:8],
                              din[7:0],   early_q[7:0]};
    end

endmodule

`default_nettype wire
