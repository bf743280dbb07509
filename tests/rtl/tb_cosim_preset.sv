// =============================================================================
// tb_cosim_preset.sv          the loop bench's preset of the cosim wrapper
// =============================================================================
// Compiled after the wrapper with a warm.svh that defines START_IN_LOCK and, for run A, START_COLD.
// Prints CAL_HOP_SEEN = 0 or 1 and RESULT PASS or FAIL.
`timescale 1ns/1ps
`default_nettype none

module tb_cosim_preset;
  logic [3:0] din = 4'b0100;               // {clk_ref, rst_n, div_clk, pd}: released from the start
  wire  [31:0] dout0, dout1;
  wire  [10:0] dout2;
  plurell_cosim u_w (.din, .dout0, .dout1, .dout2);

  int n_checks = 0, n_errors = 0;
  task automatic check(input bit ok, input string what);
    n_checks++;
    if (!ok) begin n_errors++; $display("CHECK FAILED at %0t: %s", $time, what); end
  endtask

`ifdef START_COLD
  localparam bit COLD = 1;
`else
  localparam bit COLD = 0;
`endif

  // ---- reference, divided clock 2 ns ahead of it, balanced pd ----
  always #8 din[3] = ~din[3];
  always @(din[3]) din[1] <= #14 (din[3] && u_w.u_ctrl.div_rst_n);
  always @(posedge din[3]) #2 din[0] = ~din[0];

  wire [0:74] nodes = {dout0, dout1, dout2};
  bit cal_seen = 0, locked_seen = 0, cal_before_locked = 0;
  always @(negedge din[3]) begin
    #3;
    check(nodes[74] === (u_w.u_ctrl.state == 4'd4), "cal_hop line follows CAL_HOP");
    check(nodes[73] === 1'b0, "no loss");
    if (nodes[74] === 1'b1) begin
      cal_seen = 1;
      if (!locked_seen) cal_before_locked = 1;
    end
    if (u_w.u_ctrl.state == 4'd6) locked_seen = 1;
  end

  initial begin
    #1;
    check(u_w.u_ctrl.state == 4'd5, "preset: PHASE_ACQ");
    check(u_w.u_ctrl.u_regs.warm === !COLD, "preset: CTRL.warm");
    check(u_w.u_ctrl.band_cur == 5'(`WARM_BAND) && u_w.u_ctrl.integ == 16'(`WARM_FINE)
          && u_w.u_ctrl.p0 == 16'(`WARM_P0), "preset: band, integral and P0");
    repeat (1200) @(posedge din[3]);
    check(u_w.u_ctrl.state == 4'd6, "LOCKED at the end");
    // a warm PHASE_ACQ keeps the cold rules, so both presets calibrate before LOCKED
    check(cal_before_locked == 1, "CAL_HOP before LOCKED");
    $display("CAL_HOP_SEEN = %0d", cal_seen);
    $display("tb_cosim_preset: %0d checks, %0d errors", n_checks, n_errors);
    if (n_errors == 0 && n_checks > 0) $display("RESULT PASS");
    else                               $display("RESULT FAIL");
    $finish;
  end
endmodule

`default_nettype wire
