// tb_cosim_wrap: the d_cosim wrapper benches/cosim/plurell_cosim.sv in Icarus alone.
// Compiled with a warm.svh that the test writes (full, or only the three required values):
// the host's writes reach the IP's registers before BIAS_WAIT ends, the IP enters PHASE_ACQ
// with them after the warm start's chord, every one of the 75 output nodes carries the IP port bit (or the
// bench line cal_hop) of the documented order,
// and `lost` rises after a loss (lock on a balanced pd, then 512 equal decisions).
// Compile order: the wrapper first (it includes warm.svh and sets the timescale), rtl/, this.
`timescale 1ns/1ps
`default_nettype none

module tb_cosim_wrap;
  logic [3:0] din = 4'b0000;               // {clk_ref, rst_n, div_clk, pd}
  wire  [31:0] dout0, dout1;
  wire  [10:0] dout2;
  plurell_cosim u_w (.din, .dout0, .dout1, .dout2);

  int n_checks = 0, n_errors = 0;
  task automatic check(input bit ok, input string what);
    n_checks++;
    if (!ok) begin n_errors++; $display("CHECK FAILED at %0t: %s", $time, what); end
  endtask

  always #8 din[3] = ~din[3];
  // divided clock at the reference rate, 2 ns before each reference rise, once released
  always @(din[3]) din[1] <= #14 (din[3] && u_w.u_ctrl.div_rst_n);

  wire [0:74] nodes = {dout0, dout1, dout2};
  function automatic bit node_ok();
    for (int k = 0; k < 31; k++) begin
      if (nodes[k] !== u_w.u_ctrl.band_th[k]) return 0;
      if (nodes[31 + k] !== u_w.u_ctrl.fine_th[k]) return 0;
    end
    for (int k = 0; k < 5; k++) if (nodes[62 + k] !== u_w.u_ctrl.fine_bin[k]) return 0;
    return nodes[67] === u_w.u_ctrl.m[0] && nodes[68] === u_w.u_ctrl.m[1]
        && nodes[69] === u_w.u_ctrl.en_bias && nodes[70] === u_w.u_ctrl.en_dco
        && nodes[71] === u_w.u_ctrl.div_rst_n && nodes[72] === u_w.u_ctrl.locked
        && nodes[73] === u_w.lost
        && nodes[74] === (u_w.u_ctrl.state == 4'd4);
  endfunction
  always @(negedge din[3]) if (din[2]) begin #3 check(node_ok(), "output node order"); end

  initial begin
    #3 din[2] = 0;
    #50 din[2] = 1;
    // the warm start's chord sees no event from this divider, so P0 keeps its written value
    do @(posedge u_w.u_ctrl.div_rst_n); while (u_w.u_ctrl.state != 4'd5);
    #1;
    check(u_w.u_ctrl.state == 4'd5, "warm start: PHASE_ACQ");
    check(u_w.u_ctrl.band_cur == 5'(`WARM_BAND) && u_w.u_ctrl.integ == 16'(`WARM_FINE)
          && u_w.u_ctrl.p0 == 16'(`WARM_P0), "band, integral and P0 from warm.svh");
`ifdef WARM_KP_ACQ
    check(u_w.u_ctrl.kp_acq == 16'(`WARM_KP_ACQ) && u_w.u_ctrl.ki_acq == 16'(`WARM_KI_ACQ)
          && u_w.u_ctrl.kp_trk == 16'(`WARM_KP_TRK) && u_w.u_ctrl.ki_trk == 16'(`WARM_KI_TRK),
          "gains from warm.svh");
    check(u_w.u_ctrl.m == 2'(`WARM_NSEL), "n_sel from warm.svh");
`else
    check(u_w.u_ctrl.kp_acq == 16'd760 && u_w.u_ctrl.ki_trk == 16'd11, "reset gains kept");
    check(u_w.u_ctrl.m == 2'b01, "n_sel kept at N 16");
`endif
    repeat (300) begin @(posedge din[3]); #2 din[0] = ~din[0]; end   // slew gear (128) then lock (64)
    check(u_w.u_ctrl.locked === 1'b1 && dout2[1] === 1'b0, "locked, no loss");
    repeat (530) begin @(posedge din[3]); #2 din[0] = 1'b1; end
    repeat (4) @(posedge din[3]);
    check(dout2[1] === 1'b1, "lost line rises after 512 equal decisions");
    $display("tb_cosim_wrap: %0d checks, %0d errors", n_checks, n_errors);
    if (n_errors == 0 && n_checks > 0) $display("RESULT PASS");
    else                               $display("RESULT FAIL");
    $finish;
  end
endmodule

`default_nettype wire
