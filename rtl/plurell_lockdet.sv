// =============================================================================
// plurell_lockdet.sv             lock and loss of lock detection
// =============================================================================
`default_nettype none

module plurell_lockdet #(
  parameter int LOSS_RUN = 512,          // equal decisions in a row that mean loss
  parameter int LONG_RUN = 256,          // equal decisions in a row that double ki
  parameter int WINDOW_LOSS_RUN = 70,    // window decisions in a row that mean loss
  parameter int DROOP_LOSS_CYCLES = 240  // droop gear cycles that mean loss
) (
  input  wire logic        clk,          // clk_ref; rising edge
  input  wire logic        rst_n,        // asynchronous, active low
  input  wire logic        acq,          // lock window runs (PHASE_ACQ, CAL_HOP, HOP)
  input  wire logic        short_win,    // window of two quarters (after a hop)
  input  wire logic        trk,          // loss watch runs (LOCKED)
  input  wire logic        pd,           // captured decision
  input  wire logic        slip,         // from plurell_cyclecnt
  input  wire logic        outside,      // captured window decision
  input  wire logic        droop_on,     // droop gear runs
  input  wire logic [15:0] integ,        // I before this cycle's update
  input  wire logic [16:0] kp,           // kp of the current gear, Q.6
  output      logic        lock,
  output      logic        loss,
  output      logic        long_run      // tracking is slew-limited
);
  // ---- lock window ----
  // no slip, pd = 1 in 4 to 12 of each quarter, integral span below 2 kp
  logic [5:0]  cyc;                      // cycle within the window, 0 .. 63
  logic [4:0]  qcnt;                     // pd = 1 so far in this quarter
  logic [15:0] imin, imax;
  logic [4:0]  qn;
  logic        q_end, q_ok;
  logic [15:0] imin_n, imax_n, span;
  logic [5:0]  last;

  assign last   = short_win ? 6'd31 : 6'd63;
  assign qn     = qcnt + {4'b0, pd};
  assign q_end  = (cyc[3:0] == 4'd15);
  assign q_ok   = (qn >= 5'd4) && (qn <= 5'd12);
  assign imin_n = (integ < imin) ? integ : imin;
  assign imax_n = (integ > imax) ? integ : imax;
  assign span   = imax_n - imin_n;                        // imax_n >= imin_n always
  assign lock   = acq && !slip && q_end && q_ok && (cyc == last)
                  && ({2'b0, span} < {kp, 1'b0});            // span < 2*kp

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cyc  <= '0;
      qcnt <= '0;
      imin <= 16'hFFFF;
      imax <= 16'h0000;
    end else if (!acq || slip || (q_end && !q_ok) || cyc >= last) begin
      cyc  <= '0;                                          // restart: next cycle is cycle 0
      qcnt <= '0;
      imin <= 16'hFFFF;
      imax <= 16'h0000;
    end else begin
      cyc  <= cyc + 1'b1;
      qcnt <= q_end ? 5'd0 : qn;
      imin <= imin_n;
      imax <= imax_n;
    end

  // ---- loss: a slip, LOSS_RUN equal decisions, or too long outside or in the droop gear ----
  // A 200 ps reference step in the tracking gear makes up to about 230 equal decisions.
  // Near half a period off the decisions dither, so a jump held by the droop gear makes no
  // long run; the window run and the gear's time find it instead.
  logic       pd_prev;
  logic [9:0] run_len;                   // length of the current run, 0 = none yet
  logic [9:0] run_n;
  logic [7:0] window_run, window_run_n;
  logic [8:0] droop_time, droop_time_n;

  assign run_n = (run_len != 10'd0 && pd == pd_prev)
                 ? ((run_len == 10'd1023) ? run_len : run_len + 1'b1)
                 : 10'd1;
  assign window_run_n = !outside ? 8'd0 : (window_run == 8'd255) ? window_run : window_run + 8'd1;
  assign droop_time_n = !droop_on ? 9'd0 : (droop_time == 9'd511) ? droop_time : droop_time + 9'd1;
  assign loss  = trk && (slip || (run_n >= 10'(LOSS_RUN))
                         || (window_run_n >= 8'(WINDOW_LOSS_RUN))
                         || (droop_time_n >= 9'(DROOP_LOSS_CYCLES)));

  // A tracking integral slower than the DCO's drift gives one long run while the phase walks
  // off. ki is doubled from LONG_RUN on, above the 200 ps step's runs, so the integral catches
  // up before LOSS_RUN.
  assign long_run = trk && (run_n >= 10'(LONG_RUN));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pd_prev    <= 1'b0;
      run_len    <= '0;
      window_run <= '0;
      droop_time <= '0;
    end else if (!trk) begin
      pd_prev    <= 1'b0;
      run_len    <= '0;
      window_run <= '0;
      droop_time <= '0;
    end else begin
      pd_prev    <= pd;
      run_len    <= run_n;
      window_run <= window_run_n;
      droop_time <= droop_time_n;
    end
endmodule

`default_nettype wire
