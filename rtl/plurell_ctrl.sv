// plurell_ctrl: the logic of Plurell, the bang-bang digital PLL (62.5 MHz reference in,
// 1.0 GHz out at N = 16). Sequencer, gear filter with sigma-delta, thermometer decoders,
// lock and loss detection, cycle counter and APB registers. Synthesisable SystemVerilog.
//
// Clocks and timing
//   Everything runs in the reference domain (clk_ref, 62.5 MHz) except the Gray counter of
//   div_clk inside plurell_cyclecnt, which crosses through one 2-flop synchroniser.
//   rst_n is asynchronous, active low; its release is synchronised to clk_ref (2 flops).
//   pd (from the sense-amplifier flip-flop, valid after clk_ref's rise) is captured on
//   clk_ref's FALLING edge, the filter updates on the next RISING edge, and the code flops
//   (band_th, fine_th, fine_bin) launch on the FALLING edge after it: decision to DAC code
//   takes 1.5 reference cycles. div_rst_n, locked, en_bias, en_dco leave rising-edge flops.
//
// Code outputs (to the DAC; lines high = cell on)
//   band_th[30:0]  band b = number of lines high, thermometer from band_th[0] up
//   fine_th[30:0]  fine code bits 9:5 as a thermometer from fine_th[0] up (32 LSB each)
//   fine_bin[4:0]  fine code bits 4:0 (fine_bin[0] = 1 LSB); fine code c = 32*#fine_th + fine_bin
//   m[1:0]         divn ratio: 00 -> 7 (N = 14), 01 -> 8 (N = 16), 10 -> 9 (N = 18)
//
// Sequencer (STATUS.state)
//   0 RESET        disabled (CTRL.enable = 0) or just out of reset; bias off, divider held
//   1 BIAS_WAIT    320 cycles (5.1 us: the bias and DAC settle to 0.1% in up to 4.6 us, bias
//                  bench), en_bias high; en_dco rises after 32 (replica loop settles);
//                  codes at the presets (BAND, FINE). Then PHASE_ACQ if CTRL.warm, else
//                  BAND_SEARCH. div_rst_n is released at the rising edge entering PHASE_ACQ.
//   2 BAND_SEARCH  not built yet: goes to NO_SEARCH at once (next issue: restart-and-sign
//                  band search, then FINE_SEARCH, CAL_HOP)
//   3 FINE_SEARCH  not built yet (unreachable; leads to NO_SEARCH)
//   4 CAL_HOP      not built yet (unreachable; leads to NO_SEARCH)
//   5 PHASE_ACQ    the slew gear for SLEW cycles (kp = 8 x and ki = 4 x the acquisition gains: the
//                  phase error left by a warm start or a restart, up to 2 ns, and a frequency error
//                  up to about 25 LSB are taken out; model: lock within 320 cycles at p 19000 to
//                  32000), then the acquisition gear until the lock detector fires -> LOCKED
//   6 LOCKED       filter in the tracking gear (the integral is kept across the shift);
//                  loss -> PHASE_ACQ and STATUS.lost (next issue: loss -> FINE_SEARCH)
//   7 HOP          not built yet (unreachable; leads to NO_SEARCH)
//   Rules for the states not built yet (second review of the plan, cases 1, 2, 3, 5):
//     - BAND_SEARCH ends with restart-and-sign tests (N = 4) at codes 256 and 768 of the chosen band,
//       stepping one band until the target lies between them; a one-count tie of the cycle counter is
//       never taken as a sign. FINE_SEARCH then starts from +-F/2.
//     - A slip after FINE_SEARCH before LOCKED is reached goes back to BAND_SEARCH; if the pass after that
//       also slips, FAIL is set (sticky). The same holds after LOST.
//     - CAL_HOP runs after PHASE_ACQ has balanced pd and settled the integral, before LOCKED; HOP_OFFSET
//       is updated only from a hop that settled without a slip.
//     - Drift tracking never hops below band 0 or above band 31: a rail there sets FAIL.
//   8 NO_SEARCH    holding state for a cold start while the searches are not built:
//                  codes at the presets, divider held, STATUS.no_search = 1. Left only by
//                  a restart, an n_sel change or CTRL.enable = 0.
//   A CTRL write with restart = 1, or one that changes n_sel, restarts at BIAS_WAIT (the bias
//   stays on); CTRL.enable = 0 goes to RESET.
//
// Registers (APB, 16 bit, paddr = register index, pready = 1, reference domain)
//   0x0 CTRL        RW  [0] enable (reset 1)  [2:1] n_sel (reset 01 = N 16; a write of 11
//                       is ignored)  [3] warm start (reset 0)  [4] restart (write 1: pulse,
//                       reads 0)
//   0x1 STATUS      RO  [3:0] state  [4] locked  [5] lost (sticky; write 1 to clear, cleared
//                       by a restart)  [6] fail (sticky; not set yet)  [7] no_search (the
//                       searches are not built: cold start holds)  [15:8] hop count (0 yet)
//   0x2 BAND        RW  [4:0] write: band preset (reset 16); read: current band
//   0x3 FINE        RW  write: integral preset, Q10.6 (fine code = FINE >> 6; reset
//                       32768 = code 512); read: current integral I, Q10.6
//   0x4 GAIN_ACQ_P  RW  KP of the acquisition gear
//   0x5 GAIN_ACQ_I  RW  KI of the acquisition gear
//   0x6 GAIN_TRK_P  RW  KP of the tracking gear
//   0x7 GAIN_TRK_I  RW  KI of the tracking gear
//   0x8 P0          RW  lock-position offset P0, fine LSB (reset 14000)
//   0x9 HOP_OFFSET  RW  fine-code offset of a band hop, Q10.6 (reset 32768 = PB = 512 LSB;
//                       stored, used by HOP in the next issue)
//   0xA LOCK_TIME   RO  reference cycles from the start of BIAS_WAIT to the first entry into
//                       LOCKED (saturates at 65535; frozen after lock; restarts with BIAS_WAIT)
//   0xB SLEW        RW  [7:0] cycles of the slew gear at the start of PHASE_ACQ (reset 128; 0: none)
//   others          read 0, writes ignored
//   BAND and FINE presets take effect while the codes follow them (RESET, BIAS_WAIT,
//   BAND_SEARCH, NO_SEARCH); a write while the loop runs changes only the preset. A gain
//   write reaches the filter one cycle after the register (the gear's gains are registered).
//   Warm start: write BAND, FINE (and gains) then CTRL with warm = 1 before BIAS_WAIT ends
//   (320 cycles after the release of rst_n), or at any time followed by a restart.
//
// Filter, sigma-delta, lock and loss: see plurell_filter.sv, plurell_sd.sv, plurell_lockdet.sv.
// Gains: KP = 1 is about 3.8 fs of phase correction a cycle at any lock position
// (kp_ps = kp_q6/64 * T_ref/p, T_ref = 16 ns), so KP ~ 262 * kp_ps.
`default_nettype none

module plurell_ctrl (
  input  wire logic        clk_ref,
  input  wire logic        rst_n,
  input  wire logic        div_clk,
  input  wire logic        pd,
  input  wire logic        psel,
  input  wire logic        penable,
  input  wire logic        pwrite,
  input  wire logic [3:0]  paddr,
  input  wire logic [15:0] pwdata,
  output      logic [15:0] prdata,
  output      logic        pready,
  output      logic [30:0] band_th,
  output      logic [30:0] fine_th,
  output      logic [4:0]  fine_bin,
  output      logic [1:0]  m,
  output      logic        en_bias,
  output      logic        en_dco,
  output      logic        div_rst_n,
  output      logic        locked
);
  // ---- design constants: reset values that the loop tuning sets ----
  localparam logic [15:0] KP_ACQ_RST     = 16'd760;   // kp ~ 2.9 ps a cycle: acquisition, ~5 MHz
  localparam logic [15:0] KI_ACQ_RST     = 16'd48;    // ki ~ kp/16: acquisition 5.1-5.2 MHz, peaking <= 3 dB (model)
  localparam logic [15:0] KP_TRK_RST     = 16'd180;   // kp ~ 0.67 ps a cycle: tracking 1.24-1.36 MHz, step overshoot <= 40 ps (model)
  localparam logic [15:0] KI_TRK_RST     = 16'd11;    // (KI*p)>>16 >= 1 Q.6 from p = 5958: >= 3 x the ramp's need at p >= 8000
  localparam logic [15:0] P0_RST         = 16'd14000; // DCO offset current in fine LSB (architecture 3)
  localparam logic [4:0]  BAND_RST       = 5'd16;     // mid band
  localparam logic [15:0] FINE_RST       = 16'd32768; // fine code 512, Q10.6
  localparam logic [15:0] HOP_OFFSET_RST = 16'd32768; // PB = 512 LSB, Q10.6
  localparam logic [7:0]  SLEW_RST       = 8'd128;    // slew gear: 2 ns / (8 x 2.9 ps) = 86 cycles, with margin
  localparam logic [8:0]  BIAS_WAIT_LAST = 9'd319;    // BIAS_WAIT lasts 320 cycles (bias settling, see above)
  localparam int          LOSS_RUN       = 512;       // equal decisions in a row that mean loss

  typedef enum logic [3:0] {
    S_RESET       = 4'd0,
    S_BIAS_WAIT   = 4'd1,
    S_BAND_SEARCH = 4'd2,
    S_FINE_SEARCH = 4'd3,
    S_CAL_HOP     = 4'd4,
    S_PHASE_ACQ   = 4'd5,
    S_LOCKED      = 4'd6,
    S_HOP         = 4'd7,
    S_NO_SEARCH   = 4'd8
  } state_t;

  // ---- reset release synchronised to clk_ref ----
  logic [1:0] rst_sync;
  logic       rst_ref_n;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  assign rst_ref_n = rst_sync[1];

  // ---- pd capture: one flop on the falling edge ----
  logic pd_q;
  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) pd_q <= 1'b0;
    else            pd_q <= pd;

  // ---- registers ----
  logic        enable, warm, restart, nsel_change, lost_clear;
  logic [1:0]  n_sel;
  logic [4:0]  band_preset;
  logic [15:0] fine_preset, kp_acq, ki_acq, kp_trk, ki_trk, p0, hop_offset;
  logic [7:0]  slew_cycles;
  logic [15:0] status, lock_time;
  logic [4:0]  band_cur;
  logic [15:0] integ, code;

  plurell_regs #(
    .KP_ACQ_RST(KP_ACQ_RST), .KI_ACQ_RST(KI_ACQ_RST),
    .KP_TRK_RST(KP_TRK_RST), .KI_TRK_RST(KI_TRK_RST),
    .P0_RST(P0_RST), .BAND_RST(BAND_RST), .FINE_RST(FINE_RST),
    .HOP_OFFSET_RST(HOP_OFFSET_RST), .SLEW_RST(SLEW_RST), .ENABLE_RST(1'b1), .NSEL_RST(2'b01)
  ) u_regs (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .status, .band_live(band_cur), .fine_live(integ), .lock_time,
    .enable, .n_sel, .warm, .restart, .nsel_change, .lost_clear,
    .band_preset, .fine_preset, .kp_acq, .ki_acq, .kp_trk, .ki_trk, .p0, .hop_offset,
    .slew_cycles
  );
  assign pready = 1'b1;
  assign m      = n_sel;

  // HOP_OFFSET is stored and read back; the HOP state of the next issue uses it.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] hop_offset_unused;
  assign hop_offset_unused = hop_offset;
  /* verilator lint_on UNUSEDSIGNAL */

  // ---- sequencer ----
  state_t     state, state_n;
  logic [8:0] wait_cnt, wait_cnt_n;
  logic       lock, loss, slip;
  logic       start_seq;                  // this edge enters BIAS_WAIT afresh
  logic       codes_load, loop_run;

  always_comb begin
    state_n = state;
    if (!enable)                        state_n = S_RESET;
    else if (restart || nsel_change)    state_n = S_BIAS_WAIT;
    else begin
      case (state)
        S_RESET:       state_n = S_BIAS_WAIT;
        S_BIAS_WAIT:   if (wait_cnt == BIAS_WAIT_LAST) begin
                         if (warm) state_n = S_PHASE_ACQ;
                         else      state_n = S_BAND_SEARCH;
                       end
        S_BAND_SEARCH: state_n = S_NO_SEARCH;   // next issue: band search -> FINE_SEARCH
        S_FINE_SEARCH: state_n = S_NO_SEARCH;   // next issue: fine search -> CAL_HOP
        S_CAL_HOP:     state_n = S_NO_SEARCH;   // next issue: hop pair -> PHASE_ACQ
        S_PHASE_ACQ:   if (lock) state_n = S_LOCKED;
        S_LOCKED:      if (loss) state_n = S_PHASE_ACQ;   // next issue: -> FINE_SEARCH
        S_HOP:         state_n = S_NO_SEARCH;   // next issue: hop one band -> LOCKED
        S_NO_SEARCH:   state_n = S_NO_SEARCH;
        default:       state_n = S_RESET;
      endcase
    end
  end

  assign start_seq  = (state_n == S_BIAS_WAIT) && (state != S_BIAS_WAIT || restart || nsel_change);
  assign wait_cnt_n = (state_n != S_BIAS_WAIT || start_seq) ? 9'd0 : wait_cnt + 1'b1;
  assign codes_load = (state == S_RESET) || (state == S_BIAS_WAIT)
                   || (state == S_BAND_SEARCH) || (state == S_NO_SEARCH);
  assign loop_run   = (state == S_PHASE_ACQ) || (state == S_LOCKED)
                   || (state == S_CAL_HOP) || (state == S_HOP);

  logic lost, lt_run;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state     <= S_RESET;
      wait_cnt  <= 9'd0;
      band_cur  <= BAND_RST;
      en_bias   <= 1'b0;
      en_dco    <= 1'b0;
      div_rst_n <= 1'b0;
      locked    <= 1'b0;
      lost      <= 1'b0;
      lt_run    <= 1'b0;
      lock_time <= 16'd0;
    end else begin
      state     <= state_n;
      wait_cnt  <= wait_cnt_n;
      if (codes_load) band_cur <= band_preset;
      en_bias   <= (state_n != S_RESET);
      en_dco    <= (state_n != S_RESET) && (en_dco || state_n != S_BIAS_WAIT || wait_cnt_n >= 9'd32);
      div_rst_n <= (state_n == S_PHASE_ACQ) || (state_n == S_LOCKED)
                || (state_n == S_CAL_HOP) || (state_n == S_HOP);
      locked    <= (state_n == S_LOCKED);
      if (start_seq || lost_clear)  lost <= 1'b0;
      else if (state == S_LOCKED && loss) lost <= 1'b1;
      if (start_seq) begin
        lt_run    <= 1'b1;
        lock_time <= 16'd0;
      end else if (lt_run) begin
        if (lock_time != 16'hFFFF) lock_time <= lock_time + 1'b1;
        if (state_n == S_LOCKED)   lt_run    <= 1'b0;
      end
    end

  //                  hop count  no_search                    fail  lost  locked               state
  assign status = {8'd0, (state == S_NO_SEARCH), 1'b0, lost, (state == S_LOCKED), state};

  // ---- filter ----
  // The current gear's gains are registered from the next state, so the gear changes at the
  // same edge as a combinational select on `state` would change it, with no state decode in
  // front of the multipliers; a gain write while its gear runs acts one cycle later.
  // Slew gear: the first SLEW cycles of PHASE_ACQ run with 8 times the acquisition KP and 4 times its
  // KI (each saturated to 16 bits).
  logic [15:0] kp_gain, ki_gain, kp_slew, ki_slew;
  logic [7:0]  slew_cnt, slew_cnt_n;
  logic        slew, slew_n;
  assign kp_slew    = (kp_acq > 16'd8191) ? 16'hFFFF : {kp_acq[12:0], 3'b000};
  assign ki_slew    = (ki_acq > 16'd16383) ? 16'hFFFF : {ki_acq[13:0], 2'b00};
  assign slew_cnt_n = (state_n != S_PHASE_ACQ || state != S_PHASE_ACQ) ? 8'd0
                    : (slew_cnt == 8'hFF) ? slew_cnt : slew_cnt + 1'b1;
  assign slew_n     = (state_n == S_PHASE_ACQ) && (slew_cnt_n < slew_cycles);
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      kp_gain  <= KP_ACQ_RST;
      ki_gain  <= KI_ACQ_RST;
      slew_cnt <= 8'd0;
      slew     <= 1'b0;
    end else begin
      slew_cnt <= slew_cnt_n;
      slew     <= slew_n;
      kp_gain  <= (state_n == S_LOCKED) ? kp_trk : slew_n ? kp_slew : kp_acq;
      ki_gain  <= (state_n == S_LOCKED) ? ki_trk : slew_n ? ki_slew : ki_acq;
    end

  logic [16:0] kp;
  plurell_filter u_filter (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .load(codes_load), .run(loop_run), .preset(fine_preset), .pd(pd_q),
    .p0, .band(band_cur), .kp_gain, .ki_gain,
    .integ, .code, .kp
  );

  // ---- cycle counter, lock and loss ----
  plurell_cyclecnt #(.W(4)) u_cyclecnt (
    .div_clk, .rst_n, .clk_ref, .rst_ref_n, .slip
  );

  plurell_lockdet #(.LOSS_RUN(LOSS_RUN)) u_lockdet (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .acq(state == S_PHASE_ACQ && !slew), .trk(state == S_LOCKED),
    .pd(pd_q), .slip, .integ, .kp, .lock, .loss
  );

  // ---- sigma-delta, decoders and the code flops (falling edge) ----
  logic [9:0]  fine_code;
  logic [30:0] band_dec, fine_dec;

  plurell_sd u_sd (.clk(clk_ref), .rst_n(rst_ref_n), .code, .y(fine_code));
  plurell_therm #(.W(5)) u_band_dec (.bin(band_cur),        .th(band_dec));
  plurell_therm #(.W(5)) u_fine_dec (.bin(fine_code[9:5]),  .th(fine_dec));

  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      band_th  <= 31'd0;
      fine_th  <= 31'd0;
      fine_bin <= 5'd0;
    end else begin
      band_th  <= band_dec;
      fine_th  <= fine_dec;
      fine_bin <= fine_code[4:0];
    end
endmodule

`default_nettype wire
