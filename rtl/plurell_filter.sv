// ==========================================================================
// plurell_filter.sv              gear filter of the bang-bang loop
// ==========================================================================
// Bit-exact with the loop model.
// One update per reference cycle k, at clk_ref's rising edge, from the decision pd captured
// on the previous falling edge:
//   e    = -1 if pd = 1 (divided clock early: DCO fast, lower the code), +1 if pd = 0
//   p    = (P0 + 512*band + (I >> 6)) >> p_shift  lock position in fine LSB (17 bits); p_shift
//                                               tapers the boost of a drift hop
//   kp   = (KP * p) >> 16,  ki = max((KI * p) >> 16, 1) for KI > 0: gains in Q.6 LSB, scaled by p so that one
//                                               KP step is the same phase (~3.8 fs) at any p
//   I   <= sat(I + e*ki)                        integral, Q10.6, saturated to [0, 65535]
//   code <= sat(I' + e*kp)                      I' = the integral just computed (this cycle's)
// p, kp and ki use the integral held BEFORE this update; KP, KI are the current gear's.
// While `load` is high (states before the loop runs) I and code follow the preset, so a warm
// start enters the loop with I = preset; while neither load nor run, both hold.
`default_nettype none

module plurell_filter (
  input  wire logic        clk,       // clk_ref; rising edge
  input  wire logic        rst_n,     // asynchronous, active low
  input  wire logic        load,      // I, code <= preset
  input  wire logic        run,       // filter update (ignored while load)
  input  wire logic [15:0] preset,    // integral preset, Q10.6 (FINE register)
  input  wire logic        pd,        // captured decision: 1 = DCO fast
  input  wire logic [15:0] p0,        // P0 register
  input  wire logic [4:0]  band,      // current band 0..31
  input  wire logic [1:0]  p_shift,   // p >> p_shift (drift hop taper)
  input  wire logic [15:0] kp_gain,   // KP of the current gear
  input  wire logic [15:0] ki_gain,   // KI of the current gear
  output      logic [15:0] integ,     // I, Q10.6
  output      logic [15:0] code,      // code, Q10.6
  output      logic [16:0] kp         // this cycle's kp (Q.6), for the lock detector
);
  localparam logic signed [18:0] SAT_HI = 19'sd65535;   // 1023*64 + 63

  logic [16:0] p;
  // Only bits 32:16 of the products are used: the >> 16 of the equations.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [32:0] kp_prod, ki_prod;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [16:0] ki;
  logic signed [18:0] i_sum, c_sum;
  logic [15:0] i_next, c_next;

  assign p = ({1'b0, p0} + {3'b0, band, 9'b0} + {7'b0, integ[15:6]}) >> p_shift;

  assign kp_prod = {17'b0, kp_gain} * {16'b0, p};
  assign ki_prod = {17'b0, ki_gain} * {16'b0, p};
  assign kp = kp_prod[32:16];
  // ki is held at one LSB/64 at least, because a low lock position otherwise truncates the
  // tracking integral to zero and the loop cannot follow any drift
  assign ki = (ki_prod[32:16] == 17'd0 && ki_gain != 16'd0) ? 17'd1 : ki_prod[32:16];

  // Integral, then the proportional step on top of the new integral. pd selects the sign
  // late (it comes from a falling-edge flop: half a cycle), after the products settled.
  assign i_sum  = pd ? $signed({3'b0, integ}) - $signed({2'b0, ki})
                     : $signed({3'b0, integ}) + $signed({2'b0, ki});
  assign i_next = (i_sum < 0) ? 16'd0 : (i_sum > SAT_HI) ? 16'hFFFF : i_sum[15:0];
  assign c_sum  = pd ? $signed({3'b0, i_next}) - $signed({2'b0, kp})
                     : $signed({3'b0, i_next}) + $signed({2'b0, kp});
  assign c_next = (c_sum < 0) ? 16'd0 : (c_sum > SAT_HI) ? 16'hFFFF : c_sum[15:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integ <= 16'd0;
      code  <= 16'd0;
    end else if (load) begin
      integ <= preset;
      code  <= preset;
    end else if (run) begin
      integ <= i_next;
      code  <= c_next;
    end
endmodule

`default_nettype wire
