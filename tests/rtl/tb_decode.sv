// tb_decode: the thermometer decoders and the code flops.
//   - plurell_therm alone for all 32 values (each line against bin > i);
//   - through plurell_ctrl, held in RESET (enable 0, codes follow the presets): every
//     band 0..31 on band_th and every fine code 0..1023 on fine_th / fine_bin, each pin
//     pattern checked to be a thermometer and to decode back to the value written.
`timescale 1ns/1ps
`default_nettype none

module tb_decode;
`include "tb_common.svh"

  logic [4:0]  tv;
  wire  [30:0] tth;
  plurell_therm #(.W(5)) u_therm (.bin(tv), .th(tth));

  initial begin
    // ---- the decoder alone ----
    for (int v = 0; v < 32; v++) begin
      tv = 5'(v);
      #1;
      for (int i = 0; i < 31; i++)
        check(tth[i] === (v > i), $sformatf("therm %0d line %0d", v, i));
    end

    // ---- through the top: enable 0 holds the codes at the presets ----
    #3 rst_n = 0;
    #37 rst_n = 1;
    repeat (4) @(posedge clk_ref);
    apb_write(R_CTRL, 16'h0002);
    repeat (2) @(posedge clk_ref);
    check(u_dut.state == 4'(ST_RESET), "enable 0 holds in RESET");
    for (int b = 0; b < 32; b++) begin
      apb_write(R_BAND, 16'(b));
      repeat (2) @(posedge clk_ref);
      @(negedge clk_ref); #1;
      check(is_therm31(band_th) && ones31(band_th) == b,
            $sformatf("band %0d: band_th %b", b, band_th));
    end
    for (int c = 0; c < 1024; c++) begin
      apb_write(R_FINE, 16'(c * 64));
      repeat (2) @(posedge clk_ref);
      @(negedge clk_ref); #1;
      check(is_therm31(fine_th) && ones31(fine_th) == c / 32 && int'(fine_bin) == c % 32,
            $sformatf("fine %0d: fine_th %b fine_bin %b", c, fine_th, fine_bin));
    end
    finish_bench("tb_decode");
  end
endmodule

`default_nettype wire
