// =============================================================================
// plurell_regs.sv                APB registers of plurell_ctrl
// =============================================================================
`default_nettype none

module plurell_regs #(
  parameter logic [15:0] KP_ACQ_RST     = 16'd0,
  parameter logic [15:0] KI_ACQ_RST     = 16'd0,
  parameter logic [15:0] KP_TRK_RST     = 16'd0,
  parameter logic [15:0] KI_TRK_RST     = 16'd0,
  parameter logic [15:0] P0_RST         = 16'd0,
  parameter logic [4:0]  BAND_RST       = 5'd0,
  parameter logic [15:0] FINE_RST       = 16'd0,
  parameter logic [15:0] HOP_OFFSET_RST = 16'd0,
  parameter logic [7:0]  SLEW_RST       = 8'd0,
  parameter logic        ENABLE_RST     = 1'b1,
  parameter logic [1:0]  NSEL_RST       = 2'b01
) (
  input  wire logic        clk,          // clk_ref; rising edge
  input  wire logic        rst_n,        // asynchronous, active low
  input  wire logic        psel,
  input  wire logic        penable,
  input  wire logic        pwrite,
  input  wire logic [3:0]  paddr,
  input  wire logic [15:0] pwdata,
  output      logic [15:0] prdata,
  // live values for read-back
  input  wire logic [15:0] status,       // STATUS as assembled by the sequencer
  input  wire logic [4:0]  band_live,    // current band
  input  wire logic [15:0] fine_live,    // current integral, Q10.6
  input  wire logic [15:0] lock_time,    // LOCK_TIME counter
  input  wire logic [15:0] pmeas,        // measured lock position
  input  wire logic [15:0] droop_status, // DROOP as assembled by the sequencer
  input  wire logic        p0_load,      // the sequencer writes P0 (wins over APB)
  input  wire logic [15:0] p0_value,
  input  wire logic        hop_load,     // the sequencer writes HOP_OFFSET (wins over APB)
  input  wire logic [15:0] hop_value,
  input  wire logic        warm_ok,      // next state RESET or BIAS_WAIT: warm can be set
  input  wire logic        warm_clear,   // entry into PHASE_ACQ: a warm start is used up
  // fields
  output      logic        enable,
  output      logic [1:0]  n_sel,
  output      logic        warm,
  output      logic        restart,      // one-cycle pulse: CTRL written with bit 4 set
  output      logic        nsel_change,  // one-cycle pulse: CTRL write changed n_sel
  output      logic        lost_clear,   // one-cycle pulse: STATUS written with bit 5 set
  output      logic        gap_clear,    // one-cycle pulse: STATUS written with bit 7 set
  output      logic [4:0]  band_preset,
  output      logic [15:0] fine_preset,
  output      logic [15:0] kp_acq,
  output      logic [15:0] ki_acq,
  output      logic [15:0] kp_trk,
  output      logic [15:0] ki_trk,
  output      logic [15:0] p0,
  output      logic [15:0] hop_offset,
  output      logic [7:0]  slew_cycles   // SLEW: cycles of the slew gear at the start of PHASE_ACQ
);
  localparam logic [3:0] A_CTRL       = 4'h0;
  localparam logic [3:0] A_STATUS     = 4'h1;
  localparam logic [3:0] A_BAND       = 4'h2;
  localparam logic [3:0] A_FINE       = 4'h3;
  localparam logic [3:0] A_GAIN_ACQ_P = 4'h4;
  localparam logic [3:0] A_GAIN_ACQ_I = 4'h5;
  localparam logic [3:0] A_GAIN_TRK_P = 4'h6;
  localparam logic [3:0] A_GAIN_TRK_I = 4'h7;
  localparam logic [3:0] A_P0         = 4'h8;
  localparam logic [3:0] A_HOP_OFFSET = 4'h9;
  localparam logic [3:0] A_LOCK_TIME  = 4'hA;
  localparam logic [3:0] A_SLEW       = 4'hB;
  localparam logic [3:0] A_PMEAS      = 4'hC;
  localparam logic [3:0] A_DROOP      = 4'hD;

  // write in the access phase; pready is tied high in plurell_ctrl
  logic wr;
  assign wr = psel && penable && pwrite;

  // n_sel 2'b11 is no divide ratio: a write of it leaves n_sel as it was.
  logic [1:0] nsel_wr;
  assign nsel_wr = (pwdata[2:1] == 2'b11) ? n_sel : pwdata[2:1];

  // warm is set by a write before the sequence starts or by one that restarts it; a restart or
  // an n_sel change cancels a warm start still pending
  logic restarts;
  assign restarts = pwdata[4] || (nsel_wr != n_sel);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= ENABLE_RST;
      n_sel       <= NSEL_RST;
      warm        <= 1'b0;
      restart     <= 1'b0;
      nsel_change <= 1'b0;
      lost_clear  <= 1'b0;
      gap_clear   <= 1'b0;
      band_preset <= BAND_RST;
      fine_preset <= FINE_RST;
      kp_acq      <= KP_ACQ_RST;
      ki_acq      <= KI_ACQ_RST;
      kp_trk      <= KP_TRK_RST;
      ki_trk      <= KI_TRK_RST;
      p0          <= P0_RST;
      hop_offset  <= HOP_OFFSET_RST;
      slew_cycles <= SLEW_RST;
    end else begin
      restart     <= wr && paddr == A_CTRL && pwdata[4];
      nsel_change <= wr && paddr == A_CTRL && nsel_wr != n_sel;
      lost_clear  <= wr && paddr == A_STATUS && pwdata[5];
      gap_clear   <= wr && paddr == A_STATUS && pwdata[7];
      if (wr) begin
        case (paddr)
          A_CTRL: begin
            enable <= pwdata[0];
            n_sel  <= nsel_wr;
            warm   <= pwdata[3] && (warm_ok || restarts) && !(warm && restarts);
          end
          A_BAND:       band_preset <= pwdata[4:0];
          A_FINE:       fine_preset <= pwdata;
          A_GAIN_ACQ_P: kp_acq      <= pwdata;
          A_GAIN_ACQ_I: ki_acq      <= pwdata;
          A_GAIN_TRK_P: kp_trk      <= pwdata;
          A_GAIN_TRK_I: ki_trk      <= pwdata;
          A_SLEW:       slew_cycles <= pwdata[7:0];
          default: ;                               // STATUS, LOCK_TIME, PMEAS, DROOP: read only
        endcase
      end
      if (warm_clear && !(wr && paddr == A_CTRL)) warm <= 1'b0;
      if (p0_load)                         p0 <= p0_value;
      else if (wr && paddr == A_P0)        p0 <= pwdata;
      if (hop_load)                        hop_offset <= hop_value;
      else if (wr && paddr == A_HOP_OFFSET) hop_offset <= pwdata;
    end

  logic [15:0] rd;
  always_comb begin
    case (paddr)
      A_CTRL:       rd = {12'b0, warm, n_sel, enable};   // restart reads 0
      A_STATUS:     rd = status;
      A_BAND:       rd = {11'b0, band_live};
      A_FINE:       rd = fine_live;
      A_GAIN_ACQ_P: rd = kp_acq;
      A_GAIN_ACQ_I: rd = ki_acq;
      A_GAIN_TRK_P: rd = kp_trk;
      A_GAIN_TRK_I: rd = ki_trk;
      A_P0:         rd = p0;
      A_HOP_OFFSET: rd = hop_offset;
      A_LOCK_TIME:  rd = lock_time;
      A_SLEW:       rd = {8'b0, slew_cycles};
      A_PMEAS:      rd = pmeas;
      A_DROOP:      rd = droop_status;
      default:      rd = 16'h0000;
    endcase
  end
  assign prdata = psel ? rd : 16'h0000;
endmodule

`default_nettype wire
