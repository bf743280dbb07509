// ==========================================================================
// plurell_cosim.sv               d_cosim wrapper of the logic for ngspice
// ==========================================================================
// Runs in Icarus (simulation="ivlng").
// A bench part, not the IP: it holds the bench's APB host. Right after reset (4 reference
// cycles after rst_n rises; the IP's reset synchroniser takes 2) the host writes the warm
// start of warm.svh (written by the bench script into its run folder, found through -I):
// P0, the four gains, BAND, FINE and last CTRL (enable, n_sel, warm = 1), 2 cycles a write,
// done 20 cycles after the release, well inside BIAS_WAIT (320 cycles). After BIAS_WAIT the IP
// measures P0 again by its warm start's chord around the preset (the written P0 stays only if the
// chord misses) and then enters PHASE_ACQ. Meanwhile the host reads STATUS every other cycle and
// brings STATUS.lost (sticky) out as the line `lost`.
//
// warm.svh must define WARM_BAND (0..31), WARM_FINE (integral preset, Q10.6: code * 64) and
// WARM_P0; a missing one stops the compilation. It may define WARM_KP_ACQ, WARM_KI_ACQ,
// WARM_KP_TRK, WARM_KI_TRK (written when defined, else the IP's reset gains stay) and
// WARM_NSEL (0: N 14, 1: N 16, 2: N 18; when undefined the CTRL write carries n_sel = 11,
// which the IP ignores, so N stays 16).
//
// d_cosim maps a port to its SPICE nodes from the leftmost bit down, ports in declaration
// order, one node list for all inputs and one for all outputs:
//   input  din = {clk_ref, rst_n, div_clk, pd}             SPICE: [clk_ref rst_n div_clk pd]
//   outputs dout0 (32), dout1 (32), dout2 (11): 75 nodes, node k = l[k] below, in this order:
//     bt0 .. bt30, ft0 .. ft30, fb0 .. fb4, m0, m1, en_bias, en_dco, div_rst_n, locked, lost, cal_hop
// (btK = band_th[K], ftK = fine_th[K], fbK = fine_bin[K], mK = m[K]). cal_hop is a bench line,
// high while the sequencer is in CAL_HOP; the IP has no such port.
// The IP's window input `outside` is tied low: the transistor loop has no window detector yet,
// so its LOCKED stays in the tracking gear.
// The output is three ports, not one vector: ngspice 45's Icarus shim (ivlng) keeps one
// 32-bit word a port, so bits past 31 of a wider port never reach SPICE and a change of one
// of them hangs the simulation (an endless loop in its step function). Keep every port of
// this wrapper at 32 bits or fewer.
`timescale 1ns/1ps
`default_nettype none
`include "warm.svh"

module plurell_cosim (
  input  wire [3:0]  din,
  output wire [31:0] dout0,               // nodes 0 .. 31  (bt0 .. bt30, ft0)
  output wire [31:0] dout1,               // nodes 32 .. 63 (ft1 .. ft30, fb0, fb1)
  output wire [10:0] dout2                // nodes 64 .. 74 (fb2 .. fb4, m0, m1, en_bias,
                                          //                 en_dco, div_rst_n, locked, lost, cal_hop)
);
  wire clk_ref = din[3];
  wire rst_n   = din[2];
  wire div_clk = din[1];
  wire pd      = din[0];

  // the reset of the host and the IP (START_IN_LOCK adds a zero-width reset at time 0, below)
`ifdef START_IN_LOCK
  logic init_n = 1'b1;
  logic preset = 1'b0;
  wire  rst_n_ip = rst_n & init_n;
`else
  wire  rst_n_ip = rst_n;
`endif

  // ---- the bench's APB host ----
  localparam int NWR   = 8;               // write slots
  localparam int DELAY = 4;               // cycles after rst_n rises before the first write
  localparam logic [3:0] R_STATUS = 4'h1;
  logic        psel, penable, pwrite, lost;
  logic [3:0]  paddr;
  logic [15:0] pwdata;
  logic [5:0]  step;                      // DELAY cycles, then 2 per write slot, then reads
  wire  [15:0] prdata;

`ifdef WARM_NSEL
  localparam logic [1:0] NSEL = 2'(`WARM_NSEL);
`else
  localparam logic [1:0] NSEL = 2'b11;    // ignored by the IP: n_sel keeps its reset value
`endif

  // {write, register index, data} of write slot k
  function automatic logic [20:0] wr(input int k);
    case (k)
      0:       return {1'b1, 4'h8, 16'(`WARM_P0)};
`ifdef WARM_KP_ACQ
      1:       return {1'b1, 4'h4, 16'(`WARM_KP_ACQ)};
`endif
`ifdef WARM_KI_ACQ
      2:       return {1'b1, 4'h5, 16'(`WARM_KI_ACQ)};
`endif
`ifdef WARM_KP_TRK
      3:       return {1'b1, 4'h6, 16'(`WARM_KP_TRK)};
`endif
`ifdef WARM_KI_TRK
      4:       return {1'b1, 4'h7, 16'(`WARM_KI_TRK)};
`endif
      5:       return {1'b1, 4'h2, 16'(`WARM_BAND)};
      6:       return {1'b1, 4'h3, 16'(`WARM_FINE)};
      7:       return {1'b1, 4'h0, 16'h0009 | {13'b0, NSEL, 1'b0}};   // enable, n_sel, warm
      default: return {1'b0, 4'h0, 16'h0000};                        // slot left empty
    endcase
  endfunction

  logic [20:0] slot;
  assign slot = wr((int'(step) - DELAY) / 2);

  always_ff @(posedge clk_ref or negedge rst_n_ip)
    if (!rst_n_ip) begin
      step    <= '0;
      psel    <= 1'b0;
      penable <= 1'b0;
      pwrite  <= 1'b0;
      paddr   <= 4'h0;
      pwdata  <= 16'h0000;
      lost    <= 1'b0;
    end else if (step < 6'(DELAY + 2 * NWR)) begin
      step <= step + 1'b1;
      if (step >= 6'(DELAY)) begin
        psel    <= slot[20];
        pwrite  <= 1'b1;
        penable <= slot[20] && (step[0] != DELAY[0]);   // setup phase, then access phase
        {paddr, pwdata} <= slot[19:0];
      end
    end else begin
      psel    <= 1'b1;                     // read STATUS: setup, access, setup, ...
      pwrite  <= 1'b0;
      paddr   <= R_STATUS;
      penable <= !penable;
      if (psel && penable && !pwrite) lost <= prdata[5];
    end

  // ---- START_IN_LOCK: both runs of the loop bench start preset (codes and state) ----
  // The bench's preset, not the IP's behaviour: at time 0 every flop is reset (a zero-width reset
  // inside the wrapper), then the sequencer, the filter's integral and code, the band and the code flops
  // are forced to the lock point of warm.svh and released at once, as if the loop had been running in
  // PHASE_ACQ (acquisition gear) with bias and DCO on and the divider free. The host makes no writes.
  // The analog side starts from the operating point at those codes (en_bias high).
  // With START_COLD, CTRL.warm is held 0, as at the end of a start from reset: PHASE_ACQ then runs its
  // cold rules (slip and rail exits, the calibration hop before LOCKED). Without it, warm is 1.
`ifdef START_IN_LOCK
  localparam logic [30:0] BAND_TH = 31'((64'd1 << `WARM_BAND) - 1);
  localparam logic [9:0]  FCODE   = 10'(`WARM_FINE >> 6);
  localparam logic [30:0] FINE_TH = 31'((64'd1 << FCODE[9:5]) - 1);
`ifdef START_COLD
  localparam logic        WARM_LEVEL = 1'b0;
`else
  localparam logic        WARM_LEVEL = 1'b1;
`endif
  initial begin
    #0 init_n = 1'b0;                     // every flop waits on its reset by now: reset them all
    #0 init_n = 1'b1;
    // after the reset's nonblocking updates (rst_n, then the synchronised rst_ref_n: two passes), still
    // at time 0
    repeat (3) begin
      preset <= ~preset;
      @(preset);
    end
    force u_ctrl.rst_sync          = 2'b11;
    force u_ctrl.state             = u_ctrl.S_PHASE_ACQ;
    force u_ctrl.ph                = 1'b1;       // divider running: no relock hold
    force u_ctrl.gap_q             = 2'b00;      // no reference gap behind the preset
    force u_ctrl.en_bias           = 1'b1;
    force u_ctrl.en_dco            = 1'b1;
    force u_ctrl.div_rst_n         = 1'b1;
    force u_ctrl.band_cur          = 5'(`WARM_BAND);
    force u_ctrl.u_filter.integ    = 16'(`WARM_FINE);
    force u_ctrl.u_filter.code     = 16'(`WARM_FINE);
    force u_ctrl.band_th           = BAND_TH;
    force u_ctrl.fine_th           = FINE_TH;
    force u_ctrl.fine_bin          = FCODE[4:0];
    force u_ctrl.u_regs.p0         = 16'(`WARM_P0);
    force u_ctrl.u_regs.band_preset = 5'(`WARM_BAND);
    force u_ctrl.u_regs.fine_preset = 16'(`WARM_FINE);
    force u_ctrl.u_regs.warm       = WARM_LEVEL;
    force step                     = 6'(DELAY + 2 * NWR);
    #0;
    release u_ctrl.rst_sync;   release u_ctrl.state;      release u_ctrl.en_bias;
    release u_ctrl.ph;         release u_ctrl.gap_q;
    release u_ctrl.en_dco;     release u_ctrl.div_rst_n;  release u_ctrl.band_cur;
    release u_ctrl.u_filter.integ;  release u_ctrl.u_filter.code;
    release u_ctrl.band_th;    release u_ctrl.fine_th;    release u_ctrl.fine_bin;
    release u_ctrl.u_regs.p0;  release u_ctrl.u_regs.band_preset;
    release u_ctrl.u_regs.fine_preset;  release u_ctrl.u_regs.warm;  release step;
  end
`endif

  // ---- the IP ----
  wire        pready;
  wire [30:0] band_th, fine_th;
  wire [4:0]  fine_bin;
  wire [1:0]  m;
  wire        en_bias, en_dco, div_rst_n, locked;

  plurell_ctrl u_ctrl (
    .clk_ref, .rst_n(rst_n_ip), .div_clk, .pd, .outside(1'b0),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .band_th, .fine_th, .fine_bin, .m, .en_bias, .en_dco, .div_rst_n, .locked
  );

  // ---- the output list in SPICE order ----
  wire [0:74] l;
  for (genvar k = 0; k < 31; k++) begin : g_codes
    assign l[k]      = band_th[k];
    assign l[31 + k] = fine_th[k];
  end
  for (genvar k = 0; k < 5; k++) begin : g_bin
    assign l[62 + k] = fine_bin[k];
  end
  assign l[67] = m[0];
  assign l[68] = m[1];
  assign l[69] = en_bias;
  assign l[70] = en_dco;
  assign l[71] = div_rst_n;
  assign l[72] = locked;
  assign l[73] = lost;
  assign l[74] = (u_ctrl.state == u_ctrl.S_CAL_HOP);
  assign dout0 = l[0:31];                 // l[0] (bt0) lands on dout0[31], the first node
  assign dout1 = l[32:63];
  assign dout2 = l[64:74];
endmodule

`default_nettype wire
