// tb_lock: warm start, lock detection and gear shift, loss detection, with the divided clock
// running at the reference rate (no slip) unless a pulse is dropped on purpose. The filter is
// compared with the bench's reference model all along (both gears, across the shift).
//   1. warm start: BIAS_WAIT lasts 320 cycles, en_dco 32 cycles after en_bias, the codes show
//      the presets; the chord's probe sees no event from this divider, so P0 is kept, and
//      div_rst_n rises on a reference rising edge into PHASE_ACQ;
//   2. no lock with pd density 13/16 (quarter test), nor with 12/16 and a large KI (the
//      integral's span test), 200 cycles each, inside PHASE_ACQ's time-out of 511;
//   3. after a restart with the reset gains: no lock at 13/16, then a balanced sequence locks
//      within one window: LOCKED, locked high, tracking gains, LOCK_TIME;
//   4. in LOCKED: runs of 230 and 511 equal decisions raise no loss, a run of 512 raises it at
//      its 512th decision (state back to PHASE_ACQ with the divider held two cycles,
//      STATUS.lost sticky, write 1 to clear);
//   5. relock at density 12/16 (the 75% edge passes), then one dropped divided pulse (a slip)
//      raises loss;
//   5a. window decisions in LOCKED: 69 in a row take the droop gear with no loss, single ones
//      every 16 cycles then hold the gear until its 240th cycle raises loss; after a relock,
//      70 in a row raise it at the 70th.
`timescale 1ns/1ps
`default_nettype none

module tb_lock;
`include "tb_common.svh"

  int cyc = 0;
  always @(posedge clk_ref) cyc++;

  int c_start = 0;                       // cycle of the last entry into BIAS_WAIT
  int c_locked = -1;                     // cycle of the last rise of `locked`
  int c_unlocked = -1;                   // cycle of the last fall of `locked`
  int n_locks = 0;
  logic [3:0] st_prev = 4'd0;
  always @(posedge clk_ref) begin
    #1;
    if (u_dut.state == 4'd1 && (st_prev != 4'd1 || u_dut.wait_cnt == 6'd0)) c_start = cyc;
    st_prev = u_dut.state;
  end
  always @(posedge locked)  begin c_locked = cyc; n_locks++; end
  always @(negedge locked)  c_unlocked = cyc;
  int c_bias = -1, c_dco = -1;
  always @(posedge en_bias) c_bias = cyc;
  always @(posedge en_dco)  c_dco = cyc;

  logic [15:0] d;
  int c0, c1;

  // drive a periodic pattern of pd decisions, n cycles (pattern bit i%len)
  task automatic drive_pattern(input logic [15:0] pat, input int len, input int n);
    for (int i = 0; i < n; i++) begin
      @(posedge clk_ref); #3 pd_next = pat[i % len];
    end
  endtask
  // balanced pd for n cycles; outside high for the first n_run, then every 16th cycle if gaps
  task automatic drive_window(input int n_run, input bit gaps, input int n, output int c_first);
    c_first = cyc + 1;
    for (int i = 0; i < n; i++) begin
      @(posedge clk_ref); #3 pd_next = i[0];
      outside = (i < n_run) || (gaps && i % 16 == 0);
    end
    @(posedge clk_ref); #3 outside = 1'b0;
    @(posedge clk_ref); #1;
  endtask
  // drive a run of n equal decisions v, after one decision ~v
  task automatic drive_run(input bit v, input int n, output int c_first);
    @(posedge clk_ref); #3 pd_next = ~v;
    @(posedge clk_ref); #3 pd_next = v;
    c_first = cyc + 1;                   // the first v is driven 2 ns after the next edge
    for (int i = 1; i < n; i++) begin
      @(posedge clk_ref); #3 pd_next = v;
    end
    @(posedge clk_ref); #3 pd_next = ~v; // the n-th v was driven at this edge
    @(posedge clk_ref); #1;              // ... and used at this one (c_first + n)
  endtask

  initial begin
    #3 rst_n = 0;
    #37 rst_n = 1;
    pd_next = 0;
    model_on = 1;

    // ---- 1. warm start with a large KI (for step 2) ----
    // Band 0 and a code that drifts down keep the code out of the calibration window (a
    // calibration hop down needs a band below, one up a code of 544 or more): the model has no hop.
    apb_write(R_SLEW, 16'd0);                    // the model has no slew gear: section 5 tests it
    mr_band = 0;
    apb_write(R_BAND, 16'(mr_band));
    mr_ki_acq = 100;
    apb_write(R_KI_ACQ, 16'(mr_ki_acq));
    apb_write(R_CTRL, 16'h000B);
    wait (en_dco === 1'b1); #1;
    c0 = c_bias;
    check(c_dco - c0 == 32, $sformatf("en_dco %0d cycles after en_bias (32)", c_dco - c0));
    @(negedge clk_ref); #1;
    check(ones31(band_th) == 0 && fine_from_pins() == 512, "BIAS_WAIT: codes at the presets (band 0, fine 512)");
    @(posedge div_rst_n);
    c1 = cyc;
    check(c1 - c0 == 320 + 12 && u_dut.state == 4'(ST_FINE_SEARCH),
          $sformatf("BIAS_WAIT lasts %0d cycles (320), then the chord's probe settles 12", c1 - c0 - 12));
    wait_phase_acq();
    check($realtime - 8.0 == 16.0 * $floor(($realtime - 8.0) / 16.0),
          $sformatf("div_rst_n rises on a reference rising edge (%0.3f ns)", $realtime));
    check(u_dut.state == 4'(ST_PHASE_ACQ) && locked === 1'b0, "warm start: PHASE_ACQ, not locked");

    // ---- 2. no lock: density 13/16, then 12/16 with KI = 100 (span 4*8*34 > 2*kp) ----
    drive_pattern(16'b0001_1111_1111_1111, 16, 200);
    check(n_locks == 0, "no lock at pd density 13/16");
    drive_pattern(16'b0000_1111_1111_1111, 16, 200);
    check(n_locks == 0, "no lock at density 12/16 while the integral moves (KI 100)");

    // ---- 3. restart with KI = 24 ----
    model_on = 0;
    apb_write(R_CTRL, 16'h001B);
    repeat (2) @(posedge clk_ref);
    mr_ki_acq = 24;
    apb_write(R_KI_ACQ, 16'(mr_ki_acq));
    repeat (2) @(posedge clk_ref);
    model_on = 1;
    wait_phase_acq();
    drive_pattern(16'b0001_1111_1111_1111, 16, 300);
    check(n_locks == 0, "no lock at density 13/16 (KI 24)");
    c0 = cyc;
    drive_pattern(16'b01, 2, 120);
    check(n_locks == 1, "a balanced sequence locks");
    check(c_locked - c0 >= 64 - 16 && c_locked - c0 <= 64 + 16 + 2,
          $sformatf("lock %0d cycles after the balanced sequence began (48 .. 82)", c_locked - c0));
    check(u_dut.state == 4'(ST_LOCKED), "state LOCKED");
    apb_read(R_STATUS, d);
    check(d[4] == 1'b1 && d[3:0] == 4'(ST_LOCKED), $sformatf("STATUS locked: %h", d));
    apb_read(R_LOCK_TIME, d);
    check(int'(d) == c_locked - c_start, $sformatf("LOCK_TIME %0d, cycles from BIAS_WAIT to LOCKED %0d", d, c_locked - c_start));
    begin
      int p;
      p = mr_p0 + 512 * mr_band + int'(u_dut.integ) / 64;
      #0 check(int'(u_dut.kp) == (mr_kp_trk * p) / 65536, "tracking gear: kp from GAIN_TRK_P");
    end

    // ---- 4. loss by runs of equal decisions ----
    drive_run(1'b1, 230, c0);
    drive_pattern(16'b01, 2, 20);
    check(u_dut.state == 4'(ST_LOCKED) && locked === 1'b1 && n_locks == 1, "230 equal decisions: still locked");
    drive_run(1'b0, 511, c0);
    drive_pattern(16'b01, 2, 20);
    check(u_dut.state == 4'(ST_LOCKED) && locked === 1'b1 && n_locks == 1, "511 equal decisions: still locked");
    apb_read(R_STATUS, d);
    check(d[5] == 1'b0, "no lost flag yet");
    drive_run(1'b1, 512, c0);
    check(locked === 1'b0 && u_dut.state == 4'(ST_PHASE_ACQ), "512 equal decisions: loss, back to PHASE_ACQ");
    check(div_rst_n === 1'b0, "the relock holds the divider");
    check(c_unlocked == c0 + 512, $sformatf("loss at the 512th decision (%0d cycles after the first, 512)", c_unlocked - c0));
    apb_read(R_STATUS, d);
    check(d[5] == 1'b1 && d[4] == 1'b0, $sformatf("STATUS.lost set: %h", d));
    apb_write(R_STATUS, 16'h0020);
    apb_read(R_STATUS, d);
    check(d[5] == 1'b0, "STATUS.lost cleared by writing 1");

    // ---- 5. relock at density 12/16, then a slip ----
    drive_pattern(16'b0000_1111_1111_1111, 16, 120);
    check(n_locks == 2 && locked === 1'b1, "relock at density 12/16 (75% passes)");
    drive_pattern(16'b01, 2, 20);
    c0 = cyc;
    div_skip = 1;
    drive_pattern(16'b01, 2, 8);
    check(locked === 1'b0 && c_unlocked > c0 && c_unlocked <= c0 + 8,
          $sformatf("a dropped divided pulse (slip) raises loss (after %0d cycles)", c_unlocked - c0));
    apb_read(R_STATUS, d);
    check(d[5] == 1'b1, "STATUS.lost set by the slip");
    drive_pattern(16'b01, 2, 100);
    check(n_locks == 3, "relock after the slip");

    // ---- 5a. loss by the window run and by the droop gear's time ----
    model_on = 0;                                // the bench's model has no droop gear
    drive_window(69, 1'b0, 69, c0);
    check(locked === 1'b1 && u_dut.state == 4'(ST_LOCKED) && u_dut.droop != 2'd0,
          "69 window decisions in a row: droop gear, no loss");
    drive_window(0, 1'b1, 230, c1);
    check(locked === 1'b0 && u_dut.state == 4'(ST_PHASE_ACQ) && c_unlocked > c1,
          "a droop gear held by window decisions: loss");
    check(c_unlocked - c0 >= 238 && c_unlocked - c0 <= 242,
          $sformatf("loss %0d cycles after the first window decision (240 in the gear)", c_unlocked - c0));
    drive_pattern(16'b01, 2, 100);
    check(n_locks == 4, "relock after the droop gear's loss");
    drive_window(70, 1'b0, 70, c0);
    check(locked === 1'b0 && c_unlocked >= c0 + 68 && c_unlocked <= c0 + 72,
          $sformatf("70 window decisions in a row: loss after %0d cycles", c_unlocked - c0));
    apb_read(R_STATUS, d);
    check(d[5] == 1'b1, "STATUS.lost set by the window run");
    drive_pattern(16'b01, 2, 100);
    check(n_locks == 5, "relock after the window run");

    // ---- 6. the slew gear: SLEW = 16 cycles of 8 x KP and 4 x KI of the acquisition gear ----
    model_on = 0;
    apb_write(R_SLEW, 16'd16);
    apb_write(R_CTRL, 16'h001B);                 // restart, warm start kept
    wait_phase_acq();
    @(negedge clk_ref);
    check(u_dut.kp_gain == 16'(8 * mr_kp_acq) && u_dut.ki_gain == 16'(4 * mr_ki_acq),
          $sformatf("slew gear at entry: kp gain %0d (8 x %0d), ki gain %0d (4 x %0d)", u_dut.kp_gain, mr_kp_acq, u_dut.ki_gain, mr_ki_acq));
    drive_pattern(16'b01, 2, 14);
    check(u_dut.kp_gain == 16'(8 * mr_kp_acq) && n_locks == 5, "still slewing after 15 cycles, no lock during the slew");
    drive_pattern(16'b01, 2, 2);
    check(u_dut.kp_gain == 16'(mr_kp_acq) && u_dut.ki_gain == 16'(mr_ki_acq),
          $sformatf("acquisition gear after 16 cycles: kp gain %0d, ki gain %0d", u_dut.kp_gain, u_dut.ki_gain));
    drive_pattern(16'b01, 2, 100);
    check(n_locks == 6, "lock after the slew");
    finish_bench("tb_lock");
  end

  initial begin
    #200us;
    $display("tb_lock: timeout");
    $display("RESULT FAIL");
    $finish;
  end
endmodule

`default_nettype wire
