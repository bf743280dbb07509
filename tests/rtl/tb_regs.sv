// tb_regs: the APB registers of plurell_ctrl: reset values, write and read-back of every
// read-write register, read-only registers, the n_sel field and m, restart, enable, the
// cold start, unmapped addresses, prdata with psel low, pready.
`timescale 1ns/1ps
`default_nettype none

module tb_regs;
`include "tb_common.svh"

  logic [15:0] d;

  task automatic expect_reg(input logic [3:0] a, input logic [15:0] v, input string what);
    apb_read(a, d);
    check(d === v, $sformatf("%s: read %h, expected %h", what, d, v));
  endtask

  initial begin
    #3 rst_n = 0;
    #37 rst_n = 1;

    // ---- reset values (read during BIAS_WAIT) ----
    repeat (4) @(posedge clk_ref);
    expect_reg(R_CTRL,       16'h0003, "CTRL reset: enable, n_sel 01");
    expect_reg(R_BAND,       16'd16,    "BAND reset 16");
    expect_reg(R_FINE,       16'd32768, "FINE reset 32768 (code 512)");
    expect_reg(R_KP_ACQ,     16'd760,   "GAIN_ACQ_P reset");
    expect_reg(R_KI_ACQ,     16'd48,    "GAIN_ACQ_I reset");
    expect_reg(R_KP_TRK,     16'd180,   "GAIN_TRK_P reset");
    expect_reg(R_KI_TRK,     16'd11,    "GAIN_TRK_I reset");
    expect_reg(R_P0,         16'd14000, "P0 reset");
    expect_reg(R_HOP_OFFSET, 16'd32768, "HOP_OFFSET reset");
    expect_reg(R_SLEW,       16'd128,   "SLEW reset");
    apb_read(R_LOCK_TIME, d);
    check(d > 16'd0 && d < 16'd320, $sformatf("LOCK_TIME counts from the start of BIAS_WAIT: %0d", d));
    check(m === 2'b01, "m = 01 (N = 16) after reset");
    check(en_bias === 1'b1 && div_rst_n === 1'b0, "BIAS_WAIT: en_bias high, divider held");
    apb_read(R_STATUS, d);
    check(d[3:0] == 4'(ST_BIAS_WAIT) && d[15:4] == 12'h000, $sformatf("STATUS in BIAS_WAIT: %h", d));

    // ---- cold start: the band search runs, then enable = 0 holds the codes at the presets ----
    repeat (330) @(posedge clk_ref);
    apb_read(R_STATUS, d);
    check(d[3:0] == 4'(ST_BAND_SEARCH) && d[15:4] == 12'h000, $sformatf("STATUS: BAND_SEARCH: %h", d));
    check(locked === 1'b0 && en_dco === 1'b1, "BAND_SEARCH: not locked, en_dco high");
    expect_reg(R_PMEAS, 16'd0, "PMEAS reset 0");
    apb_write(R_CTRL, 16'h0002);
    repeat (2) @(posedge clk_ref);

    // ---- every read-write register with two patterns ----
    for (int k = 0; k < 2; k++) begin
      logic [15:0] pat;
      pat = k ? 16'h5A5A : 16'hA5A5;
      apb_write(R_KP_ACQ, pat);       expect_reg(R_KP_ACQ, pat, "GAIN_ACQ_P");
      apb_write(R_KI_ACQ, ~pat);      expect_reg(R_KI_ACQ, ~pat, "GAIN_ACQ_I");
      apb_write(R_KP_TRK, pat ^ 16'h0F0F); expect_reg(R_KP_TRK, pat ^ 16'h0F0F, "GAIN_TRK_P");
      apb_write(R_KI_TRK, pat ^ 16'hF0F0); expect_reg(R_KI_TRK, pat ^ 16'hF0F0, "GAIN_TRK_I");
      apb_write(R_P0, pat + 16'd1);   expect_reg(R_P0, pat + 16'd1, "P0");
      apb_write(R_HOP_OFFSET, ~pat + 16'd7); expect_reg(R_HOP_OFFSET, ~pat + 16'd7, "HOP_OFFSET");
      apb_write(R_SLEW, pat);         expect_reg(R_SLEW, {8'b0, pat[7:0]}, "SLEW (8 bits)");
      apb_write(R_FINE, pat);         repeat (2) @(posedge clk_ref);
      expect_reg(R_FINE, pat, "FINE (live integral follows the preset in RESET)");
      apb_write(R_BAND, pat);         repeat (2) @(posedge clk_ref);
      expect_reg(R_BAND, {11'b0, pat[4:0]}, "BAND (5 bits)");
    end

    // ---- read-only registers ignore writes ----
    begin
      logic [15:0] t1;
      apb_read(R_LOCK_TIME, t1);
      apb_write(R_LOCK_TIME, 16'h1234);
      apb_read(R_LOCK_TIME, d);
      check(d == t1 + 16'd6, $sformatf("LOCK_TIME is read only and counts cycles: %0d then %0d", t1, d));
    end
    apb_write(R_STATUS, 16'h000F);
    apb_read(R_STATUS, d);
    check(d[3:0] == 4'(ST_RESET), "STATUS.state is read only");
    apb_write(R_PMEAS, 16'h1234);
    expect_reg(R_PMEAS, 16'd0, "PMEAS is read only");

    // ---- unmapped addresses ----
    for (int a = 13; a < 16; a++) begin
      apb_write(4'(a), 16'hFFFF);
      expect_reg(4'(a), 16'h0000, $sformatf("unmapped %0d reads 0", a));
    end

    // ---- prdata is 0 with psel low ----
    @(posedge clk_ref); #1 paddr = R_P0;
    #1 check(prdata === 16'h0000, "prdata 0 while psel is low");

    // ---- n_sel and m ----
    apb_write(R_CTRL, 16'h0005);      // enable, n_sel = 10 (N = 18): a change restarts
    @(posedge clk_ref); #1;
    check(m === 2'b10, "m follows n_sel = 10");
    apb_read(R_STATUS, d);
    check(d[3:0] == 4'(ST_BIAS_WAIT), $sformatf("an n_sel change restarts at BIAS_WAIT: %h", d));
    apb_write(R_CTRL, 16'h0007);      // n_sel = 11 is no ratio: ignored
    expect_reg(R_CTRL, 16'h0005, "n_sel = 11 is ignored");
    check(m === 2'b10, "m keeps 10");
    apb_write(R_CTRL, 16'h0001);      // n_sel = 00 (N = 14)
    check(m === 2'b00, "m follows n_sel = 00");
    apb_write(R_CTRL, 16'h0003);      // back to N = 16

    // ---- restart: self-clearing, back to BIAS_WAIT ----
    repeat (80) @(posedge clk_ref);
    apb_write(R_CTRL, 16'h0013);
    expect_reg(R_CTRL, 16'h0003, "restart reads 0");
    apb_read(R_STATUS, d);
    check(d[3:0] == 4'(ST_BIAS_WAIT), $sformatf("restart goes to BIAS_WAIT: %h", d));
    check(en_bias === 1'b1, "restart keeps the bias on");

    // ---- enable = 0: RESET, everything off ----
    apb_write(R_CTRL, 16'h0002);
    @(posedge clk_ref); #1;
    apb_read(R_STATUS, d);
    check(d[3:0] == 4'(ST_RESET), $sformatf("enable 0 goes to RESET: %h", d));
    check(en_bias === 1'b0 && en_dco === 1'b0 && div_rst_n === 1'b0 && locked === 1'b0,
          "RESET: bias, DCO off; divider held");
    apb_write(R_CTRL, 16'h0003);
    repeat (2) @(posedge clk_ref); #1;
    check(en_bias === 1'b1, "enable 1 starts BIAS_WAIT");
    finish_bench("tb_regs");
  end
endmodule

`default_nettype wire
