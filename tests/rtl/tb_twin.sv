// =============================================================================
// tb_twin.sv                     plurell_ctrl against its Python twin's vectors
// =============================================================================
// Each line of twin.vec is one reference cycle: the divided pulses to make in each half
// cycle, the detector's and the window's decisions, an APB write, and what the twin held
// after the cycle.
`timescale 1ns/1ps
`default_nettype none

module tb_twin;
  localparam int MAXN = 20000;
  localparam real T   = 16.0;

  logic        clk_ref = 1'b0, rst_n = 1'b1, div_clk = 1'b0, pd = 1'b0, outside = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0]  paddr = 4'h0;
  logic [15:0] pwdata = 16'h0;
  wire  [15:0] prdata;
  wire         pready, en_bias, en_dco, div_rst_n, locked;
  wire  [30:0] band_th, fine_th;
  wire  [4:0]  fine_bin;
  wire  [1:0]  m;

  plurell_ctrl u_dut (.*);

  always #(T/2) clk_ref = ~clk_ref;

  // ---- vectors ----
  int n = 0;
  int pa[MAXN], pb[MAXN], vpd[MAXN], vout[MAXN], we[MAXN], wa[MAXN], wd[MAXN];
  int e_state[MAXN], e_band[MAXN], e_integ[MAXN], e_fine[MAXN], e_bout[MAXN], e_div[MAXN];
  int e_lock[MAXN], e_status[MAXN], e_p0[MAXN], e_hop[MAXN], e_pmeas[MAXN], e_lt[MAXN];
  int e_droop[MAXN];

  initial begin
    int fd, r;
    fd = $fopen("twin.vec", "r");
    if (fd == 0) begin
      $display("tb_twin: no twin.vec");
      $display("RESULT FAIL");
      $finish;
    end
    while (!$feof(fd) && n < MAXN) begin
      r = $fscanf(fd, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n",
                  pa[n], pb[n], vpd[n], vout[n], we[n], wa[n], wd[n], e_state[n], e_band[n],
                  e_integ[n], e_fine[n], e_bout[n], e_div[n], e_lock[n], e_status[n], e_p0[n],
                  e_hop[n], e_pmeas[n], e_lt[n], e_droop[n]);
      if (r == 20) n++;
      else if (r > 0) begin
        $display("tb_twin: garbled line %0d", n + 1);
        $display("RESULT FAIL");
        $finish;
      end
    end
  end

  // ---- divided pulses: 0.3 ns wide, 1 ns apart ----
  task automatic pulses(input int k);
    for (int i = 0; i < k; i++) begin
      #0.7 div_clk = 1'b1;
      #0.3 div_clk = 1'b0;
    end
  endtask

  int n_checks = 0, n_errors = 0;
  task automatic check(input bit ok, input string what);
    n_checks++;
    if (!ok) begin
      n_errors++;
      if (n_errors <= 20) $display("CHECK FAILED at %0t: %s", $time, what);
    end
  endtask

  function automatic int ones31(input logic [30:0] v);
    int c = 0;
    for (int i = 0; i < 31; i++) c += int'(v[i]);
    return c;
  endfunction

  initial begin
    #3 rst_n = 0;
    #40 rst_n = 1;
    wait (u_dut.rst_ref_n === 1'b1);
    for (int k = 0; k < n; k++) begin
      @(posedge clk_ref);

      // APB: setup two edges before the access phase's edge
      #1;
      if (k + 2 < n && we[k + 2] != 0) begin
        psel = 1; penable = 0; pwrite = 1; paddr = 4'(wa[k + 2]); pwdata = 16'(wd[k + 2]);
      end else if (k + 1 < n && we[k + 1] != 0) penable = 1;
      else begin
        psel = 0; penable = 0; pwrite = 0;
      end
      #1 pd = vpd[k][0];
      outside = vout[k][0];
      fork pulses(pa[k]); join_none

      @(negedge clk_ref);
      fork pulses(pb[k]); join_none
      #1;
      check(int'(u_dut.state) == e_state[k],
            $sformatf("cycle %0d: state %0d, twin %0d", k, u_dut.state, e_state[k]));
      check(int'(u_dut.band_cur) == e_band[k] && int'(u_dut.integ) == e_integ[k],
            $sformatf("cycle %0d: band %0d integral %0d, twin %0d %0d", k, u_dut.band_cur,
                      u_dut.integ, e_band[k], e_integ[k]));
      check(32 * ones31(fine_th) + int'(fine_bin) == e_fine[k] && ones31(band_th) == e_bout[k],
            $sformatf("cycle %0d: codes %0d/%0d, twin %0d/%0d", k, ones31(band_th),
                      32 * ones31(fine_th) + int'(fine_bin), e_bout[k], e_fine[k]));
      check(int'(div_rst_n) == e_div[k] && int'(locked) == e_lock[k],
            $sformatf("cycle %0d: div_rst_n %b locked %b, twin %0d %0d", k, div_rst_n, locked,
                      e_div[k], e_lock[k]));
      check(int'(u_dut.status) == e_status[k] && int'(u_dut.p0) == e_p0[k]
            && int'(u_dut.hop_offset) == e_hop[k] && int'(u_dut.pmeas) == e_pmeas[k]
            && int'(u_dut.lock_time) == e_lt[k],
            $sformatf("cycle %0d: status %h P0 %0d HOP_OFFSET %0d PMEAS %0d LOCK_TIME %0d, twin %h %0d %0d %0d %0d",
                      k, u_dut.status, u_dut.p0, u_dut.hop_offset, u_dut.pmeas, u_dut.lock_time,
                      e_status[k], e_p0[k], e_hop[k], e_pmeas[k], e_lt[k]));
      check(int'(u_dut.droop_status) == e_droop[k],
            $sformatf("cycle %0d: DROOP %h, twin %h", k, u_dut.droop_status, e_droop[k]));
    end
    $display("tb_twin: %0d checks, %0d errors", n_checks, n_errors);
    if (n_errors == 0 && n_checks > 0) $display("RESULT PASS");
    else                               $display("RESULT FAIL");
    $finish;
  end
endmodule

`default_nettype wire
