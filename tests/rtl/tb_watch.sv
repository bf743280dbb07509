// =============================================================================
// tb_watch.sv                    reference watchdog against a locked dither
// =============================================================================
`timescale 1ns/1ps
`default_nettype none

module tb_watch;
  localparam real T      = 16.0;          // reference and divided period, ns
  localparam real DITHER = 0.005;         // divided edge either side of the reference edge, ns
  localparam int  BOUND  = 16;            // REF_WATCH_CYCLES

  logic clk_ref = 1'b0, div_clk = 1'b0, rst_n = 1'b0, watch_rst_n = 1'b0, rst_ref_n = 1'b0;
  logic ref_run = 1'b1;
  wire  ref_lost, slip;
  wire  [3:0] cnt_fall, cnt_rise;

  plurell_cyclecnt #(.W(4), .QUIET_LAST(BOUND - 5)) u_dut (
    .div_clk, .rst_n, .watch_rst_n, .ref_lost, .clk_ref, .rst_ref_n, .slip, .cnt_fall, .cnt_rise
  );

  int n_checks = 0, n_errors = 0;
  task automatic check(input bit ok, input string what);
    n_checks++;
    if (!ok) begin
      n_errors++;
      if (n_errors <= 20) $display("CHECK FAILED at %0t: %s", $time, what);
    end
  endtask

  // reference: stops low when ref_run falls
  int k_ref = 0;
  always begin
    #(T / 2);
    if (ref_run) clk_ref = 1'b1;
    #(T / 2);
    clk_ref = 1'b0;
    if (ref_run) k_ref++;
  end

  // divided clock: the bang-bang loop's period-two dither, early then late by DITHER
  int k_div = 0;
  initial begin
    #(T / 2 - DITHER);
    forever begin
      div_clk = 1'b1;
      #(T / 2);
      div_clk = 1'b0;
      k_div++;
      #(T / 2 + ((k_div % 2) ? 2.0 * DITHER : -2.0 * DITHER));
    end
  end

  // the flag rises no more than BOUND divided cycles after the last reference edge
  int k_lost = -1, k_stop = -1;
  always @(posedge ref_lost) if (k_lost < 0) k_lost = k_div;

  initial begin
    #(2 * T + 1.0);
    rst_n = 1'b1;
    rst_ref_n = 1'b1;
    watch_rst_n = 1'b1;

    // locked dither: no flag
    #(400 * T);
    check(k_lost < 0, $sformatf("ref_lost rose at divided cycle %0d with the reference running",
                                k_lost));

    // stopped reference: the flag within the bound
    k_lost = -1;
    @(negedge clk_ref);
    ref_run = 1'b0;
    k_stop = k_div;
    #((BOUND + 4) * T);
    check(k_lost >= 0, "ref_lost did not rise after the reference stopped");
    check(k_lost >= 0 && k_lost - k_stop <= BOUND,
          $sformatf("ref_lost rose %0d divided cycles after the last edge", k_lost - k_stop));

    // the reference returns: the flag clears
    ref_run = 1'b1;
    #(4 * T);
    check(!ref_lost, "ref_lost still high after the reference returned");

    $display("tb_watch: %0d checks, %0d errors", n_checks, n_errors);
    if (n_errors == 0 && n_checks > 0) $display("RESULT PASS");
    else                               $display("RESULT FAIL");
    $finish;
  end
endmodule

`default_nettype wire
