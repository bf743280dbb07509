// plurell_therm: binary to thermometer decoder for the DAC's segmented lines.
// A value v drives lines th[0] .. th[v-1] high and the rest low (thermometer from line 0 up),
// so W = 5 gives the 31 band lines (band 0..31) or the 31 fine MSB lines (fine code bits 9:5).
// Purely combinational; the caller puts a flop after it so each DAC line leaves the logic
// from its own flop (no decoder glitch reaches the DAC).
`default_nettype none

module plurell_therm #(
  parameter int W = 5                     // input width; (1 << W) - 1 output lines
) (
  input  wire logic [W-1:0]          bin, // value 0 .. 2^W - 1
  output      logic [(1 << W) - 2:0] th   // th[i] = (bin > i)
);
  for (genvar i = 0; i < (1 << W) - 1; i++) begin : g_line
    assign th[i] = (bin > W'(i));
  end
endmodule

`default_nettype wire
