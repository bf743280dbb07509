// plurell_sd: first-order sigma-delta (error feedback) that turns the 6 fractional bits of
// the filter's Q10.6 code into dither of the fine DAC's LSB, at the reference rate.
//   s = code + r          (r: residue of the previous cycle, 6 bits, reset 0)
//   y = min(s >> 6, 1023) (fine code to the DAC)
//   r <= s & 63           (kept even when y is clamped)
// The residue updates on clk's FALLING edge, together with the code flops of plurell_ctrl
// that take y; `code` comes from rising-edge flops, so s and y have half a cycle to settle.
`default_nettype none

module plurell_sd (
  input  wire logic        clk,    // clk_ref; falling edge
  input  wire logic        rst_n,  // asynchronous, active low
  input  wire logic [15:0] code,   // filter output, Q10.6
  output      logic [9:0]  y       // fine code 0 .. 1023 for the decoders
);
  logic [5:0]  r;
  logic [16:0] s;

  assign s = {1'b0, code} + {11'b0, r};
  assign y = s[16] ? 10'd1023 : s[15:6];   // s >> 6 reaches 1024 only when s[16] is set

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) r <= 6'd0;
    else        r <= s[5:0];
endmodule

`default_nettype wire
