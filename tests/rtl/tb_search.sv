// =============================================================================
// tb_search.sv                  cold start, FAIL, hops and n_sel on a plant
// =============================================================================
// The plant is a straight-line DCO, f = 1 GHz * (1 + (pos - pos16) / P), pos = 512 * band +
// fine, a divider whose first edge after a release lands d0 after the next reference edge,
// and a detector that samples the divided clock at the reference edge.
`timescale 1ns/1ps
`default_nettype none

module tb_search;
`include "tb_common.svh"

  // ---- plant ----
  localparam real P = 20000.0;
  real pos16 = 8704.0 + 300.0;
  real d0 = 0.0;
  real drift = 0.0;                       // LSB a reference cycle added to pos16
  real pos_now, per_ns;
  int  nratio;
  logic div_out = 1'b0;

  always @(posedge clk_ref) pos16 = pos16 + drift;
  always_comb nratio = 14 + 2 * int'(m);
  always @* pos_now = 512.0 * ones31(band_th) + 32.0 * ones31(fine_th) + real'(fine_bin);

  always begin
    wait (div_rst_n === 1'b1);
    #(T + d0);
    while (div_rst_n === 1'b1) begin
      per_ns = nratio / (1.0 + (pos_now - pos16) / P);
      div_out = 1'b1;
      #(per_ns / 2.0) div_out = 1'b0;
      #(per_ns / 2.0);
    end
  end
  // the shared stand-in of tb_common is held off; this plant drives div_clk and pd
  initial div_skip = 1 << 30;
  always @(div_out) div_clk = div_out;
  always @(posedge clk_ref) pd_next = div_out;

  int cyc = 0;
  int end_band = -1;                      // band a hop-limit case must keep until FAIL
  bit left_end = 1'b0;
  always @(posedge clk_ref) begin
    #1;
    if (end_band >= 0 && u_dut.state != 4'(ST_FAIL) && int'(u_dut.band_cur) != end_band)
      left_end = 1'b1;
  end
  always @(posedge clk_ref) cyc++;

  logic [15:0] d;
  int c0;
  real WINDOW_PTS[8] = '{-2.2, -1.8, -1.4, -1.0, -0.6, -0.2, 0.2, 1.1};
  real OUTSIDE[2] = '{512.0 * 31 + 1023.0 + 300.0, -300.0};

  function automatic real landing();
    return 512.0 * u_dut.band_cur + real'(u_dut.integ) / 64.0;
  endfunction

  // run from a restart until a state or a cycle limit; returns the cycles taken
  task automatic run_until(input int st, input int limit, output int took);
    int c;
    c = cyc;
    while (int'(u_dut.state) != st && cyc - c < limit) @(posedge clk_ref);
    took = cyc - c;
  endtask

  task automatic cold_start(input real target, input real phase, input int nsel);
    int t, st;
    pos16 = target;
    d0 = phase;
    apb_write(R_CTRL, 16'(1 | (nsel << 1) | 16));
    repeat (2) @(posedge clk_ref);
    run_until(ST_PHASE_ACQ, 2000, t);
    begin
      real want;
      want = pos16 + P * (real'(14 + 2 * nsel) / 16.0 - 1.0);
      check(int'(u_dut.state) == ST_PHASE_ACQ && landing() > want - 32.0 && landing() < want + 32.0,
            $sformatf("N %0d, target %0.1f, d0 %0.2f ns: lands at %0.1f", 14 + 2 * nsel, want, phase, landing()));
    end
    run_until(ST_LOCKED, 1000, t);
    check(locked === 1'b1, $sformatf("N %0d, d0 %0.2f ns: locked", 14 + 2 * nsel, phase));
    apb_read(R_LOCK_TIME, d);
    check(d > 16'd320 && d < 16'd1250, $sformatf("LOCK_TIME %0d cycles (under 20 us)", d));
    apb_read(R_PMEAS, d);
    // the local lock position of this line is P * N / 16
    check(real'(d) > 0.96 * P * (14 + 2 * nsel) / 16.0 && real'(d) < 1.04 * P * (14 + 2 * nsel) / 16.0,
          $sformatf("PMEAS %0d against %0.0f", d, P * (14 + 2 * nsel) / 16.0));
  endtask

  initial begin
    int t;
    model_on = 0;
    #3 rst_n = 0;
    #37 rst_n = 1;

    // ---- reset values bring the loop to lock at N = 16 with no write ----
    run_until(ST_LOCKED, 2000, t);
    check(locked === 1'b1 && m === 2'b01, $sformatf("lock from reset values in %0d cycles", t));

    // ---- band search to the right band over start phases and targets ----
    foreach (WINDOW_PTS[i]) cold_start(8704.0 + 300.0 + 37.0 * i, WINDOW_PTS[i], 1);
    cold_start(3100.0, -2.2, 1);
    cold_start(13000.0, 1.1, 1);
    cold_start(8704.0, -0.7, 0);
    cold_start(8704.0, 0.4, 2);

    // ---- n_sel change while locked searches again at the new ratio ----
    pos16 = 8704.0 + 100.0;
    apb_write(R_CTRL, 16'h0013);
    repeat (2) @(posedge clk_ref);
    run_until(ST_LOCKED, 2000, t);
    apb_write(R_CTRL, 16'h0005);
    @(posedge clk_ref); #1;
    check(int'(u_dut.state) == ST_BIAS_WAIT && m === 2'b10, "n_sel change: BIAS_WAIT, m = 10");
    run_until(ST_LOCKED, 2000, t);
    check(locked === 1'b1 && landing() > pos16 + 2500.0 - 8.0 && landing() < pos16 + 2500.0 + 8.0,
          $sformatf("relock at N = 18 at %0.1f", landing()));

    // ---- references outside every band: FAIL, codes parked, divider held ----
    foreach (OUTSIDE[i]) begin
      pos16 = OUTSIDE[i];
      apb_write(R_CTRL, 16'h0013);
      repeat (2) @(posedge clk_ref);
      run_until(ST_FAIL, 3532, t);
      check(int'(u_dut.state) == ST_FAIL, $sformatf("target %0.0f: FAIL after %0d cycles", OUTSIDE[i], t));
      repeat (40) @(posedge clk_ref);
      apb_read(R_STATUS, d);
      check(d[6] && int'(u_dut.state) == ST_FAIL, $sformatf("STATUS.fail sticky: %h", d));
      @(negedge clk_ref); #1;
      check(ones31(band_th) == 0 && fine_from_pins() == 0 && div_rst_n === 1'b0,
            "FAIL: band 0, code 0, divider held");
    end

    // ---- drift hops with a faster tracking integral ----
    apb_write(R_KI_TRK, 16'd64);
    apb_write(R_BAND, 16'd20);
    apb_write(R_FINE, 16'(870 * 64));
    pos16 = 512.0 * 20 + 870.0;
    apb_write(R_CTRL, 16'h001B);                 // warm start, restart
    repeat (2) @(posedge clk_ref);
    run_until(ST_LOCKED, 1000, t);
    drift = 0.08;
    c0 = cyc;
    while (u_dut.hops < 8'd2 && cyc - c0 < 30000) begin
      @(posedge clk_ref);
      check(locked === 1'b1, "locked through the hops");
    end
    apb_read(R_STATUS, d);
    check(d[15:8] == 8'd2 && u_dut.band_cur == 5'd22, $sformatf("two hops up: STATUS %h, band %0d", d, u_dut.band_cur));
    apb_read(R_HOP_OFFSET, d);
    check(d > 16'(505 * 64) && d < 16'(519 * 64), $sformatf("HOP_OFFSET learnt: %0d", d));

    // ---- hop limit: no hop above band 31, the rail there sets FAIL ----
    // the band stays at the end band until FAIL parks it
    apb_write(R_BAND, 16'd31);
    apb_write(R_FINE, 16'(880 * 64));
    drift = 0.0;
    pos16 = 512.0 * 31 + 880.0;
    apb_write(R_CTRL, 16'h001B);
    repeat (2) @(posedge clk_ref);
    run_until(ST_LOCKED, 1000, t);
    drift = 0.08;
    end_band = 31;
    run_until(ST_FAIL, 20000, t);
    end_band = -1;
    check(int'(u_dut.state) == ST_FAIL && u_dut.hops == 8'd0 && !left_end,
          $sformatf("band 31 rails into FAIL, no hop, no other band (%0d cycles)", t));

    // ---- and none below band 0 ----
    apb_write(R_BAND, 16'd0);
    apb_write(R_FINE, 16'(140 * 64));
    drift = 0.0;
    pos16 = 140.0;
    apb_write(R_CTRL, 16'h001B);
    repeat (2) @(posedge clk_ref);
    run_until(ST_LOCKED, 1000, t);
    drift = -0.08;
    end_band = 0;
    run_until(ST_FAIL, 20000, t);
    end_band = -1;
    check(int'(u_dut.state) == ST_FAIL && u_dut.hops == 8'd0 && !left_end,
          $sformatf("band 0 rails into FAIL, no hop, no other band (%0d cycles)", t));
    finish_bench("tb_search");
  end

  initial begin
    #4ms;
    $display("tb_search: timeout");
    $display("RESULT FAIL");
    $finish;
  end
endmodule

`default_nettype wire
