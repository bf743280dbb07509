// tb_reset: after reset, with every input driven, no output of plurell_ctrl is X or Z.
// Outputs are sampled 1 ns after every clock edge: during reset (from 1 ns after rst_n
// falls), through BIAS_WAIT, a warm start, the loop with a pseudo-random pd, APB reads of
// every address (prdata) and a second reset asserted in the middle of the loop, after which
// div_clk stays idle, so the reference watchdog leaves reset with no divided clock.
// Prints `unknown_outputs = N`: the number of output bits found X or Z at least once.
`timescale 1ns/1ps
`default_nettype none

module tb_reset;
`include "tb_common.svh"

  localparam int NOUT = 16 + 1 + 31 + 31 + 5 + 2 + 4;   // output bits of plurell_ctrl
  bit  [NOUT-1:0] bad = '0;
  bit  watch = 0;
  logic [NOUT-1:0] outs;
  assign outs = {prdata, pready, band_th, fine_th, fine_bin, m, en_bias, en_dco, div_rst_n, locked};

  always @(clk_ref) if (watch) begin
    #1;
    for (int i = 0; i < NOUT; i++) if (outs[i] === 1'bx || outs[i] === 1'bz) bad[i] = 1;
  end

  logic [15:0] lfsr = 16'h1D2B;
  logic [15:0] d;

  initial begin
    #5 rst_n = 0;                        // inputs are driven from time 0
    #1 watch = 1;
    #60 rst_n = 1;
    apb_write(R_CTRL, 16'h000B);
    for (int a = 0; a < 16; a++) apb_read(4'(a), d);
    repeat (300) begin
      @(posedge clk_ref); #3;
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      pd_next = lfsr[0];
    end
    for (int a = 0; a < 16; a++) apb_read(4'(a), d);
    div_skip = 1000000;                  // div_clk idle from here on
    #5 rst_n = 0;                        // reset in the middle of the loop
    #40 rst_n = 1;
    repeat (100) @(posedge clk_ref);
    for (int a = 0; a < 16; a++) apb_read(4'(a), d);
    watch = 0;
    begin
      int n;
      n = 0;
      for (int i = 0; i < NOUT; i++) n += bad[i];
      $display("unknown_outputs = %0d", n);
    end
    $finish(0);
  end
endmodule

`default_nettype wire
