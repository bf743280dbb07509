// tb_filter: the gear filter and the sigma-delta of plurell_ctrl against the bench's own
// reference model (tb_common.svh), cycle by cycle, on a fixed decision sequence:
//   1. warm start with the reset values: the first two steps against numbers worked by hand;
//   2. 2000 cycles of decisions from a fixed 16-bit LFSR (the loop locks and runs in both
//      gears; the model follows the gear);
//   3. restarts with large gains near the top and the bottom of the range: saturation of I
//      and code at both rails, and the clamp of the fine code at 1023.
`timescale 1ns/1ps
`default_nettype none

module tb_filter;
`include "tb_common.svh"

  logic [15:0] lfsr = 16'hACE1;
  function automatic bit lfsr_next();
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    return lfsr[0];
  endfunction

  bit saw_locked = 0, saw_top = 0, saw_bottom = 0, saw_clamp = 0;
  always @(posedge clk_ref) begin
    if (u_dut.state == 4'd6) saw_locked = 1;
    if (model_on && u_dut.integ == 16'hFFFF && u_dut.code == 16'hFFFF) saw_top = 1;
    if (model_on && u_dut.integ == 16'h0000 && u_dut.code == 16'h0000) saw_bottom = 1;
  end
  always @(negedge clk_ref) #2 if (model_on && m_y == 1023 && m_code + m_r > 65535) saw_clamp = 1;

  // restart with a warm start at (band, fine), then one decision held until the state leaves
  // PHASE_ACQ
  task automatic rail_run(input int band, input int fine, input bit dir);
    model_on = 0;
    apb_write(R_CTRL, 16'h001B);                 // restart with a warm start
    repeat (2) @(posedge clk_ref);               // the loop's last step used the old gains
    mr_band = band; mr_fine = fine;
    apb_write(R_P0, 16'(mr_p0));
    apb_write(R_BAND, 16'(mr_band));
    apb_write(R_FINE, 16'(mr_fine));
    apb_write(R_KP_ACQ, 16'(mr_kp_acq));
    apb_write(R_KI_ACQ, 16'(mr_ki_acq));
    pd_next = dir;
    repeat (3) @(posedge clk_ref);
    // BIAS_WAIT reloads I and code from here on; the residue is taken over from the DUT, as
    // the code was not modelled while the last run left PHASE_ACQ
    @(negedge clk_ref); #1;
    m_r = int'(u_dut.u_sd.r);
    model_on = 1;
    wait_phase_acq();
    for (int i = 0; i < 100; i++) begin
      @(posedge clk_ref); #1;
      if (u_dut.state != 4'd5) break;
    end
    @(negedge clk_ref); #3;
    model_on = 0;
  endtask

  initial begin
    #3 rst_n = 0;
    #37 rst_n = 1;
    pd_next = 1;
    model_on = 1;
    apb_write(R_SLEW, 16'd0);                    // the model has no slew gear: tb_lock tests it
    mr_ki_acq = 24;                              // the hand steps below were worked with KI_ACQ = 24
    apb_write(R_KI_ACQ, 16'(mr_ki_acq));
    apb_write(R_CTRL, 16'h000B);                 // enable, n_sel = 01 (N = 16), warm start

    // ---- 1. the first two steps, worked by hand ----
    // p = 14000 + 512*16 + 32768/64 = 22704; kp = 760*22704 >> 16 = 263; ki = 24*22704 >> 16 = 8
    // pd = 1: I = 32768 - 8 = 32760, code = 32760 - 263 = 32497, y = 32497 >> 6 = 507, r = 49
    // p = 14000 + 8192 + 511 = 22703; kp = 263, ki = 8
    // pd = 0: I = 32768, code = 32768 + 263 = 33031, s = 33080, y = 516, r = 56
    wait_phase_acq();
    check(u_dut.state == 4'd5, "warm start enters PHASE_ACQ");
    #3 pd_next = 0;
    @(posedge clk_ref); #1;
    check(u_dut.integ == 16'd32760 && u_dut.code == 16'd32497, "hand step 1: I 32760, code 32497");
    #3 pd_next = lfsr_next();
    @(negedge clk_ref); #1;
    check(fine_from_pins() == 507, "hand step 1: fine code 507");
    @(posedge clk_ref); #1;
    check(u_dut.integ == 16'd32768 && u_dut.code == 16'd33031, "hand step 2: I 32768, code 33031");
    @(negedge clk_ref); #1;
    check(fine_from_pins() == 516, "hand step 2: fine code 516");

    // ---- 2. a long fixed pseudo-random sequence ----
    repeat (2000) begin
      @(posedge clk_ref); #3 pd_next = lfsr_next();
    end
    check(saw_locked, "the loop reached LOCKED (tracking gear) in the random run");
    begin
      logic [15:0] d;
      apb_read(R_CTRL, d);
      check(d[3] == 1'b0, "CTRL.warm cleared once the warm start entered PHASE_ACQ");
    end

    // ---- 3. saturation: large gains, a preset near the top, then near the bottom ----
    // A rail ends PHASE_ACQ (FAIL in band 31, a new search below it), so the model is
    // compared up to the cycle after the integral reaches it.
    mr_p0 = 65535; mr_kp_acq = 4000; mr_ki_acq = 2000;
    rail_run(31, 100 * 64, 1'b0);                // pd = 0: up to the top rail (about 24 steps)
    rail_run(1, 1000 * 64, 1'b1);                // pd = 1: down to the bottom rail
    check(saw_top, "I and code reached the top rail 65535");
    check(saw_bottom, "I and code reached the bottom rail 0");
    check(saw_clamp, "the fine code was clamped to 1023 (s >> 6 = 1024)");
    finish_bench("tb_filter");
  end

  initial begin
    #200us;
    check(1'b0, "timeout");
    finish_bench("tb_filter");
  end
endmodule

`default_nettype wire
