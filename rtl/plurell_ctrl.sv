// =============================================================================
// plurell_ctrl.sv                     sequencer, filter and registers of Plurell
// =============================================================================
//
//  state  name         div_rst_n  codes                 gear           leaves for
//  0      RESET        0          BAND, FINE presets    -              BIAS_WAIT
//  1      BIAS_WAIT    0          BAND, FINE presets    -              BAND_SEARCH, FINE_SEARCH (warm)
//  2      BAND_SEARCH  probes     trial band, code 512  -              FINE_SEARCH
//  3      FINE_SEARCH  probes     bracket ends, landing -              PHASE_ACQ, FAIL
//  4      CAL_HOP      1          filter                acquisition    LOCKED (out and back), PHASE_ACQ
//  5      PHASE_ACQ    0, then 1  filter                slew, acq.     CAL_HOP, LOCKED, BAND_SEARCH, FAIL
//  6      LOCKED       1          filter                tracking,      HOP, CAL_HOP, PHASE_ACQ, FAIL
//                                                       droop
//  7      HOP          1          filter                acquisition    LOCKED, PHASE_ACQ
//  8      FAIL         0          band 0, code 0        -              restart only
//
//  A warm start takes the fine search's chord around its preset, for P0 only, and enters
//  PHASE_ACQ at the preset; if the chord misses, P0 is kept. PHASE_ACQ has the same exits
//  however it was entered. A loss in LOCKED, or a slip or time-out in HOP or CAL_HOP, relocks:
//  PHASE_ACQ from the band and code held, with the divider held 2 cycles and restarted (a failed
//  calibration hop is not tried again until the next search). A slip, rail or time-out in
//  PHASE_ACQ starts the search again once; a second failed pass, a reference outside the
//  ladder or a rail in band 0 or 31 sets FAIL.
//
//  A window decision in LOCKED (outside: the phase error was beyond the window detector's
//  delay) shifts to the droop gear, the drift hop's boost gains, while the state stays LOCKED.
//  The gear tapers from p to p/2 to p/4 and back to the tracking gear, one step at the end of
//  each 16-cycle block with pd 1 in 4 to 12 of it and no window decision. A window decision in
//  a later step returns to the first, and no hop starts while the gear runs. A phase outside
//  the window for 70 decisions in a row, or 240 cycles in the droop gear, is a loss.
//
//  A window decision in HOP ends the hop into LOCKED with the droop gear, the new band kept and
//  HOP_OFFSET not refined. In CAL_HOP it does the same, but the first leg hops back to the band
//  it left, whose code is mid-range, and the calibration is tried again after the droop.
//
//  The reference watchdog counts divided cycles between reference edges. With no edge for
//  REF_WATCH_CYCLES of them the `locked` pin falls at once; at the reference's return a probe
//  settles and is taken again, and a running loop relocks.
//
//  addr  register    access  fields
//  0x0   CTRL        RW      [0] enable (1)  [2:1] n_sel (01; 11 ignored)  [3] warm (0)  [4] restart
//                            warm: taken in RESET and BIAS_WAIT or with a restart, cleared on entry
//                            to PHASE_ACQ; a restart or n_sel change cancels one still pending
//  0x1   STATUS      RO      [3:0] state  [4] locked (4, 6, 7)  [5] lost (W1C)  [6] fail
//                            [7] REF_LOST (W1C): a probe or the running loop saw the reference
//                            watchdog  [15:8] hops
//  0x2   BAND        RW      [4:0] preset (16); reads the current band
//  0x3   FINE        RW      integral preset, Q10.6 (32768); reads the integral
//  0x4   GAIN_ACQ_P  RW      760
//  0x5   GAIN_ACQ_I  RW      48
//  0x6   GAIN_TRK_P  RW      180
//  0x7   GAIN_TRK_I  RW      11
//  0x8   P0          RW      lock-position offset, LSB (14000); every fine search writes it
//  0x9   HOP_OFFSET  RW      Q10.6 (32768); every settled hop refines it
//  0xA   LOCK_TIME   RO      cycles from BIAS_WAIT to the first LOCKED
//  0xB   SLEW        RW      [7:0] slew gear cycles (128)
//  0xC   PMEAS       RO      lock position measured by the fine search, LSB
//  0xD   DROOP       RO      [7:0] entries into the droop gear since the sequence started
//                            (saturating)  [9:8] droop gear now: 0 off, 1 at p, 2 at p/2, 3 at p/4
//
`default_nettype none

module plurell_ctrl (
  input  wire logic        clk_ref,
  input  wire logic        rst_n,
  input  wire logic        div_clk,
  input  wire logic        pd,
  input  wire logic        outside,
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

  // ---------------------------------------------------------------------------
  // constants
  // ---------------------------------------------------------------------------
  localparam logic [15:0] KP_ACQ_RST     = 16'd760;    // acquisition 4.2-4.6 MHz at sigma_w 2.8 ps (model)
  localparam logic [15:0] KI_ACQ_RST     = 16'd48;
  localparam logic [15:0] KP_TRK_RST     = 16'd180;    // tracking 0.6-0.8 MHz at sigma_w 2.8 ps (model); 320 waits on F252
  localparam logic [15:0] KI_TRK_RST     = 16'd11;     // >= 3 x the ramp's need from p = 8000
  localparam logic [15:0] P0_RST         = 16'd14000;
  localparam logic [4:0]  BAND_RST       = 5'd16;
  localparam logic [15:0] FINE_RST       = 16'd32768;
  localparam logic [15:0] HOP_OFFSET_RST = 16'd32768;
  localparam logic [7:0]  SLEW_RST       = 8'd128;
  localparam logic [8:0]  BIAS_WAIT_LAST = 9'd319;     // 5.12 us: bias and DAC settle in 4.6 us
  localparam logic [8:0]  SETTLE_LAST    = 9'd11;      // 12 cycles: replica settles in 0.2 us
  localparam logic [8:0]  WATCH_START    = 9'd3;       // first sample after the divider's first edge
  localparam logic [8:0]  SIGN_LAST      = 9'd98;      // sign probe: 96 compared samples
  localparam logic [7:0]  RATE_MIN       = 8'd32;
  localparam logic [10:0] BRACKET        = 11'd1535;   // band bl code 0 .. band bl+1 code 1023
  localparam logic [3:0]  DIVIDE_MUL     = 4'd11;      // span has 11 bits
  localparam logic [8:0]  DIVIDE_LAST    = 9'd27;
  localparam logic [15:0] P_REFINE       = 16'd24000;  // second chord below this lock position
  localparam logic [8:0]  PROBE_LIMIT    = 9'd511;
  localparam logic [15:0] HOP_LOW        = 16'd8192;   // F/8, Q10.6
  localparam logic [15:0] HOP_HIGH       = 16'd57344;  // 7F/8
  localparam logic [15:0] CAL_SKIP_LOW   = 16'd30720;  // 480 LSB: calibration hops go down from
  localparam logic [15:0] CAL_SKIP_HIGH  = 16'd34816;  // below, up from above, 32 LSB off a rail
  localparam logic [15:0] I_MAX          = 16'hFFFF;
  localparam logic [8:0]  HOP_DRIFT_END  = 9'd24;      // drift hop: boost at p, p/2, p/4
  localparam logic [8:0]  RELOCK_HOLD_LAST = 9'd1;     // relock: divider held 2 cycles
  localparam int          LOSS_RUN       = 512;
  localparam int          REF_WATCH_CYCLES = 16;    // locked falls within this many divided
                                                    // cycles of the last reference edge

  typedef enum logic [3:0] {
    S_RESET       = 4'd0,
    S_BIAS_WAIT   = 4'd1,
    S_BAND_SEARCH = 4'd2,
    S_FINE_SEARCH = 4'd3,
    S_CAL_HOP     = 4'd4,
    S_PHASE_ACQ   = 4'd5,
    S_LOCKED      = 4'd6,
    S_HOP         = 4'd7,
    S_FAIL        = 4'd8
  } state_t;

  // fine search steps
  localparam logic [1:0] F_LOW = 2'd0, F_HIGH = 2'd1, F_DIVIDE = 2'd2, F_LAND = 2'd3;

  // ---------------------------------------------------------------------------
  // reset release and pd capture
  // ---------------------------------------------------------------------------
  logic [1:0] rst_sync;
  logic       rst_ref_n;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  assign rst_ref_n = rst_sync[1];

  logic pd_q, outside_q;
  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      pd_q      <= 1'b0;
      outside_q <= 1'b0;
    end else begin
      pd_q      <= pd;
      outside_q <= outside;
    end

  // ---------------------------------------------------------------------------
  // registers
  // ---------------------------------------------------------------------------
  logic        enable, warm, restart, nsel_change, lost_clear, gap_clear;
  logic [1:0]  n_sel;
  logic [4:0]  band_preset;
  logic [15:0] fine_preset, kp_acq, ki_acq, kp_trk, ki_trk, p0, hop_offset;
  logic [7:0]  slew_cycles;
  logic [15:0] status, lock_time, pmeas, droop_status;
  logic [4:0]  band_cur;
  logic [15:0] integ, code;
  logic        p0_load, hop_load, warm_ok, warm_clear;
  logic [15:0] p0_value, hop_value;
  state_t      state, state_n;
  logic        running;
  logic        ph;                         // probe phase; in PHASE_ACQ low while a relock holds

  plurell_regs #(
    .KP_ACQ_RST(KP_ACQ_RST), .KI_ACQ_RST(KI_ACQ_RST),
    .KP_TRK_RST(KP_TRK_RST), .KI_TRK_RST(KI_TRK_RST),
    .P0_RST(P0_RST), .BAND_RST(BAND_RST), .FINE_RST(FINE_RST),
    .HOP_OFFSET_RST(HOP_OFFSET_RST), .SLEW_RST(SLEW_RST), .ENABLE_RST(1'b1), .NSEL_RST(2'b01)
  ) u_regs (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .status, .band_live(band_cur), .fine_live(integ), .lock_time, .pmeas, .droop_status,
    .p0_load, .p0_value, .hop_load, .hop_value,
    .warm_ok, .warm_clear,
    .enable, .n_sel, .warm, .restart, .nsel_change, .lost_clear, .gap_clear,
    .band_preset, .fine_preset, .kp_acq, .ki_acq, .kp_trk, .ki_trk, .p0, .hop_offset,
    .slew_cycles
  );
  assign pready = 1'b1;
  assign m      = n_sel;

  // ---------------------------------------------------------------------------
  // cycle counter, lock and loss
  // ---------------------------------------------------------------------------
  logic        slip, lock, loss, slew, acq, short_win, boost, long_run;
  logic [8:0]  tmr;                        // probe, divide and hop timer
  logic [3:0]  cnt_fall, cnt_rise;
  logic [16:0] kp;
  logic [1:0]  droop, droop_n;             // droop gear: 0 off, 1 at p, 2 at p/2, 3 at p/4

  // The watchdog counts divided cycles, so it can see a reference that stopped; it is held
  // in reset with the divider, which also clears it when a relock or a probe restarts.
  logic watch_rst_n, ref_lost, gap_set;
  logic [1:0] gap_q;
  assign watch_rst_n = rst_n && div_rst_n;

  plurell_cyclecnt #(.W(4), .QUIET_LAST(REF_WATCH_CYCLES - 5)) u_cyclecnt (
    .div_clk, .rst_n, .watch_rst_n, .ref_lost, .clk_ref, .rst_ref_n, .slip, .cnt_fall, .cnt_rise
  );

  // gap: set at once by the watchdog, so the first reference edge after an outage sees it
  assign gap_set = ref_lost || !rst_ref_n;
  always_ff @(posedge clk_ref or posedge gap_set)
    if (gap_set) gap_q <= 2'b11;
    else         gap_q <= {gap_q[0], 1'b0};

  assign acq       = (state == S_PHASE_ACQ && ph && !slew)
                  || ((state == S_CAL_HOP || state == S_HOP) && !(boost && tmr < 9'd16));
  assign short_win = (state == S_CAL_HOP) || (state == S_HOP);

  plurell_lockdet #(.LOSS_RUN(LOSS_RUN)) u_lockdet (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .acq, .short_win, .trk(state == S_LOCKED),
    .pd(pd_q), .slip, .outside(outside_q), .droop_on(droop != 2'd0), .integ, .kp, .lock, .loss,
    .long_run
  );

  // ---------------------------------------------------------------------------
  // probe: phase events of the restarted divider
  // ---------------------------------------------------------------------------
  // s counts half periods of phase: the divided edges seen at a rising and at the falling
  // edge of one reference cycle. d is its change less the two expected edges; it is never
  // of both signs for one frequency, so the first d != 0 is the sign of the frequency error
  // wherever the restart put the first edge.
  logic        first, fast, hup, cal2, retry;
  logic [7:0]  kev;
  logic [5:0]  nev, na, nb;
  logic [7:0]  ka, kb;
  logic [3:0]  prev_s, s_sum, d;
  logic [4:0]  sar;
  logic [2:0]  sbit;
  logic [9:0]  scode;
  logic [1:0]  fph;
  logic [15:0] href;
  logic        watching, ev;
  logic [3:0]  d_abs;

  assign s_sum    = cnt_rise + cnt_fall;
  assign d        = s_sum - prev_s - 4'd2;
  assign d_abs    = d[3] ? -d : d;
  assign watching = ph && (tmr >= WATCH_START);
  assign ev       = watching && (d != 4'd0);

  // ---------------------------------------------------------------------------
  // fine search arithmetic: pos = base + span * x / (x + y), p = 2 * span * ka * kb / (x + y)
  // ---------------------------------------------------------------------------
  // x = na * kb and y = nb * ka weigh the event rates of the two ends. tmr 1 .. 11 form the
  // numerators span * x and 2 * span * ka * kb by shift and add, MSB of span first, in the
  // registers the dividers then use; tmr 12 .. 27 divide, one quotient bit a cycle, each
  // quotient shifting in as its numerator shifts out. pos stays below span * (x + y), so its
  // division never overflows; p saturates.
  logic [13:0] x_num, y_num;
  logic [14:0] den, den_r;
  logic [15:0] kab;
  logic [15:0] r1, r2, s1, s2;
  logic [16:0] t1, t2;
  logic [24:0] acc1;
  logic [27:0] acc2;
  logic        ovf, take1, take2, mul_bit;
  logic [15:0] q1_fin, q2_fin;
  logic [13:0] base;
  logic [10:0] span;
  logic        refined;

  assign x_num   = na * kb;
  assign y_num   = nb * ka;
  assign kab     = ka * kb;
  assign den     = {1'b0, x_num} + {1'b0, y_num};
  assign mul_bit = span[4'(DIVIDE_MUL - tmr[3:0])];
  assign acc1    = {r1[8:0], s1[15:0]} << 1;
  assign acc2    = {r2[11:0], s2[15:0]} << 1;
  assign t1      = {r1, s1[15]};
  assign t2      = {r2, s2[15]};
  assign take1   = t1 >= {2'b0, den_r};
  assign take2   = t2 >= {2'b0, den_r};
  assign q1_fin  = {s1[14:0], take1};
  assign q2_fin  = ovf ? 16'hFFFF : {s2[14:0], take2};

  logic [24:0] prod1;
  logic [27:0] prod2;
  assign prod1 = acc1 + (mul_bit ? {11'b0, x_num} : 25'd0);
  assign prod2 = acc2 + (mul_bit ? {11'b0, kab, 1'b0} : 28'd0);

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      r1    <= '0;
      r2    <= '0;
      s1    <= '0;
      s2    <= '0;
      den_r <= '0;
      ovf   <= 1'b0;
    end else if (state == S_FINE_SEARCH && fph == F_DIVIDE) begin
      if (tmr == 9'd0) begin
        r1    <= '0;
        r2    <= '0;
        s1    <= '0;
        s2    <= '0;
        den_r <= den;
      end else if (tmr <= 9'(DIVIDE_MUL)) begin
        r1  <= {7'b0, prod1[24:16]};
        s1  <= prod1[15:0];
        r2  <= {4'b0, prod2[27:16]};
        s2  <= prod2[15:0];
        ovf <= {4'b0, prod2[27:16]} >= {1'b0, den_r};
      end else begin
        r1 <= take1 ? 16'(t1 - {2'b0, den_r}) : t1[15:0];
        r2 <= take2 ? 16'(t2 - {2'b0, den_r}) : t2[15:0];
        s1 <= q1_fin;
        s2 <= {s2[14:0], take2};
      end
    end

  // landing: the band whose code is nearest mid-range, clamped to the ladder
  logic [14:0]        pos_fin;
  logic signed [15:0] c_raw;
  logic [13:0]        c_pos;
  logic [4:0]         c_band;
  logic signed [7:0]  land_braw;
  logic [4:0]         land_band;
  logic signed [16:0] land_craw;
  logic [9:0]         land_code;
  logic [15:0]        p_chord;
  logic signed [18:0] p0_raw;

  assign pos_fin   = {1'b0, base} + q1_fin[14:0];
  assign c_raw     = $signed({1'b0, pos_fin}) - $signed({6'b0, q2_fin[15:6]});
  assign c_pos     = (c_raw < 0) ? 14'd0 : c_raw[13:0];
  assign c_band    = (c_pos[13:9] > 5'd30) ? 5'd31 : c_pos[13:9];
  assign land_braw = $signed({2'b0, 6'((pos_fin + 15'd256) >> 9)}) - 8'sd1;
  assign land_band = (land_braw < 0) ? 5'd0 : (land_braw > 8'sd31) ? 5'd31 : land_braw[4:0];
  assign land_craw = $signed({2'b0, pos_fin}) - $signed({3'b0, land_band, 9'b0});
  assign land_code = (land_craw < 0) ? 10'd0 : (land_craw > 17'sd1023) ? 10'd1023 : land_craw[9:0];
  assign p_chord   = refined ? pmeas : q2_fin;
  assign p0_raw    = $signed({3'b0, p_chord}) - $signed({5'b0, land_band, 9'b0})
                   - $signed({9'b0, land_code});

  // ---------------------------------------------------------------------------
  // sequencer
  // ---------------------------------------------------------------------------
  logic [8:0]  wait_cnt, wait_n;
  logic [4:0]  band_n, sar_n;
  logic [2:0]  sbit_n;
  logic [9:0]  scode_n;
  logic        ph_n, first_n, fast_n, hup_n, cal2_n, retry_n;
  logic [8:0]  tmr_n;
  logic [7:0]  kev_n, ka_n, kb_n, kk;
  logic [5:0]  nev_n, na_n, nb_n, nk;
  logic [3:0]  prev_s_n;
  logic [1:0]  fph_n;
  logic [15:0] href_n, hop_off_cur, hop_preset, meas, pmeas_n;
  logic [13:0] base_n;
  logic [10:0] span_n;
  logic        refined_n;
  logic        hop_now, fault, relock, gap_act, fail_set, hop_inc, start_seq, done, warm_miss;
  logic        hop_window;
  logic        railed, rail_end, slip_armed, cal_up, cal_down, cal_done, cal_done_n;
  logic [7:0]  slew_cnt;
  logic [4:0]  sar_v;
  logic [16:0] hop_sum;
  logic signed [17:0] hop_dif;
  logic [4:0]  warm_band;
  logic [9:0]  warm_code;
  logic signed [18:0] warm_p0;

  assign railed     = (integ == 16'd0) || (integ == I_MAX);
  assign rail_end   = (integ == 16'd0 && band_cur == 5'd0) || (integ == I_MAX && band_cur == 5'd31);
  assign slip_armed = slip && !slew && (slew_cnt >= 8'd8);
  assign cal_up     = (band_cur != 5'd31) && (integ >= CAL_SKIP_HIGH);
  assign cal_down   = (band_cur != 5'd0) && (integ < CAL_SKIP_LOW);
  assign sar_v      = sar | ((ev && d[3]) ? (5'd1 << sbit) : 5'd0);
  assign kk         = (kev == 8'hFF) ? kev : kev + 8'd1;
  assign nk         = (7'(nev) + 7'(d_abs) > 7'd63) ? 6'd63 : nev + 6'(d_abs);
  assign done       = ev && (kk >= RATE_MIN) && !nk[0];
  assign meas       = hup ? ((href >= integ) ? href - integ : 16'd0)
                          : ((integ >= href) ? integ - href : 16'd0);

  // warm start: the bracket that holds the preset between its ends
  assign warm_code = fine_preset[15:6];
  assign warm_band = (!warm_code[9] && band_preset != 5'd0) ? band_preset - 5'd1
                   : (band_preset == 5'd31) ? 5'd30 : band_preset;
  assign warm_p0   = $signed({3'b0, q2_fin}) - $signed({5'b0, band_preset, 9'b0})
                   - $signed({9'b0, warm_code});

  // hop arithmetic: the integral moves by HOP_OFFSET against the band step
  logic        hop_up;
  logic [15:0] hop_ref;
  assign hop_sum = {1'b0, hop_ref} + {1'b0, hop_off_cur};
  assign hop_dif = $signed({2'b0, hop_ref}) - $signed({2'b0, hop_off_cur});

  always_comb begin
    state_n     = state;
    band_n      = band_cur;
    sar_n       = sar;
    sbit_n      = sbit;
    scode_n     = scode;
    ph_n        = ph;
    tmr_n       = (tmr == PROBE_LIMIT) ? tmr : tmr + 9'd1;
    first_n     = first;
    fast_n      = fast;
    nev_n       = nev;
    kev_n       = kev;
    prev_s_n    = (ph && tmr >= WATCH_START - 9'd1) ? s_sum : prev_s;
    fph_n       = fph;
    base_n      = base;
    span_n      = span;
    refined_n   = refined;
    na_n        = na;
    ka_n        = ka;
    nb_n        = nb;
    kb_n        = kb;
    href_n      = href;
    hup_n       = hup;
    cal2_n      = cal2;
    cal_done_n  = cal_done;
    retry_n     = retry;
    fail_set    = 1'b0;
    hop_inc     = 1'b0;
    p0_load     = 1'b0;
    p0_value    = 16'd0;
    hop_load    = 1'b0;
    hop_value   = 16'd0;
    pmeas_n     = pmeas;
    hop_now     = 1'b0;
    hop_up      = 1'b0;
    hop_ref     = integ;
    hop_off_cur = hop_offset;
    fault       = 1'b0;
    relock      = 1'b0;
    gap_act     = 1'b0;
    warm_miss   = 1'b0;
    hop_window  = 1'b0;

    if (!enable)                     state_n = S_RESET;
    else if (restart || nsel_change) state_n = S_BIAS_WAIT;
    // back from an outage: a running loop relocks, a probe settles and is taken again
    else if (gap_q[1] && running) begin
      relock  = 1'b1;
      gap_act = 1'b1;
    end else if (gap_q[1] && ph && (state == S_BAND_SEARCH
                                    || (state == S_FINE_SEARCH && !fph[1]))) begin
      ph_n    = 1'b0;
      tmr_n   = 9'd0;
      first_n = 1'b0;
      nev_n   = 6'd0;
      kev_n   = 8'd0;
      gap_act = 1'b1;
    end else begin
      case (state)
        S_RESET: state_n = S_BIAS_WAIT;

        S_BIAS_WAIT:
          if (wait_cnt == BIAS_WAIT_LAST) begin
            if (warm) begin
              state_n   = S_FINE_SEARCH;
              fph_n     = F_LOW;
              sar_n     = warm_band;
              retry_n   = 1'b0;
              band_n    = warm_band;
              scode_n   = 10'd0;
              base_n    = {warm_band, 9'b0};
              span_n    = BRACKET;
              refined_n = 1'b0;
              ph_n      = 1'b0;
              tmr_n     = 9'd0;
              first_n   = 1'b0;
              nev_n     = 6'd0;
              kev_n     = 8'd0;
            end else begin
              state_n = S_BAND_SEARCH;
              sar_n   = 5'd0;
              sbit_n  = 3'd4;
              retry_n = 1'b0;
              band_n  = 5'd16;
              scode_n = 10'd512;
              ph_n    = 1'b0;
              tmr_n   = 9'd0;
            end
          end

        // binary search on the band at code 512; no event in 64 samples counts as fast
        S_BAND_SEARCH:
          if (!ph) begin
            if (tmr == SETTLE_LAST) begin
              ph_n  = 1'b1;
              tmr_n = 9'd0;
            end
          end else if (ev || tmr == SIGN_LAST) begin
            sar_n   = sar_v;
            ph_n    = 1'b0;
            tmr_n   = 9'd0;
            first_n = 1'b0;
            nev_n   = 6'd0;
            kev_n   = 8'd0;
            if (sbit == 3'd0) begin
              state_n   = S_FINE_SEARCH;
              fph_n     = F_LOW;
              sar_n     = (sar_v == 5'd31) ? 5'd30 : sar_v;
              band_n    = (sar_v == 5'd31) ? 5'd30 : sar_v;
              scode_n   = 10'd0;
              base_n    = {((sar_v == 5'd31) ? 5'd30 : sar_v), 9'b0};
              span_n    = BRACKET;
              refined_n = 1'b0;
            end else begin
              sbit_n  = sbit - 3'd1;
              band_n  = sar_v | (5'd1 << (sbit - 3'd1));
              scode_n = 10'd512;
            end
          end

        // event rates at both ends of the bracket, then the landing
        S_FINE_SEARCH:
          case (fph)
            F_LOW, F_HIGH:
              if (!ph) begin
                if (tmr == SETTLE_LAST) begin
                  ph_n  = 1'b1;
                  tmr_n = 9'd0;
                end
              end else begin
                if (ev && !first) begin
                  first_n = 1'b1;
                  fast_n  = !d[3];
                  nev_n   = 6'd0;
                  kev_n   = 8'd0;
                end else if (first && watching) begin
                  kev_n = kk;
                  nev_n = nk;
                end
                if (first && done) begin
                  if (warm && (fph == F_LOW) == fast) warm_miss = 1'b1;
                  else if (fph == F_LOW) begin
                    if (fast) begin
                      if (sar == 5'd0 && !refined) fail_set = 1'b1;
                      else                         fault    = 1'b1;
                    end else if (refined) begin
                      na_n  = nk;
                      ka_n  = kk;
                      fph_n = F_DIVIDE;
                      tmr_n = 9'd0;
                    end else begin
                      na_n    = nk;
                      ka_n    = kk;
                      fph_n   = F_HIGH;
                      band_n  = sar + 5'd1;
                      scode_n = 10'd1023;
                      ph_n    = 1'b0;
                      tmr_n   = 9'd0;
                      first_n = 1'b0;
                      nev_n   = 6'd0;
                      kev_n   = 8'd0;
                    end
                  end else begin
                    if (!fast) begin
                      if (sar == 5'd30) fail_set = 1'b1;
                      else              fault    = 1'b1;
                    end else begin
                      nb_n  = nk;
                      kb_n  = kk;
                      fph_n = F_DIVIDE;
                      tmr_n = 9'd0;
                    end
                  end
                end else if (tmr == PROBE_LIMIT) begin
                  if (warm) warm_miss = 1'b1;
                  else      fault     = 1'b1;
                end
              end
            F_DIVIDE:
              if (tmr == DIVIDE_LAST) begin
                if (!refined) pmeas_n = q2_fin;
                ph_n    = 1'b0;
                tmr_n   = 9'd0;
                first_n = 1'b0;
                nev_n   = 6'd0;
                kev_n   = 8'd0;
                // a second chord from p/64 LSB below, where the curve bends at low p
                if (warm) begin
                  p0_load  = 1'b1;
                  p0_value = (warm_p0 < 0) ? 16'd0 : warm_p0[15:0];
                  fph_n    = F_LAND;
                  band_n   = band_preset;
                  scode_n  = warm_code;
                end else if (!refined && q2_fin < P_REFINE) begin
                  base_n    = c_pos;
                  span_n    = 11'({sar, 9'b0} + 14'(BRACKET) - c_pos);
                  refined_n = 1'b1;
                  fph_n     = F_LOW;
                  band_n    = c_band;
                  scode_n   = 10'(c_pos - {c_band, 9'b0});
                end else begin
                  p0_load  = 1'b1;
                  p0_value = (p0_raw < 0) ? 16'd0 : p0_raw[15:0];
                  fph_n    = F_LAND;
                  band_n   = land_band;
                  scode_n  = land_code;
                end
              end
            default:
              if (tmr == SETTLE_LAST) begin
                state_n = S_PHASE_ACQ;
                ph_n    = 1'b1;
                tmr_n   = 9'd0;
              end
          endcase

        // a relock holds the divider first (ph low), then restarts it
        S_PHASE_ACQ:
          if (!ph) begin
            if (tmr == RELOCK_HOLD_LAST) begin
              ph_n  = 1'b1;
              tmr_n = 9'd0;
            end
          end else if (rail_end)                                fail_set = 1'b1;
          else if (slip_armed || railed || tmr == PROBE_LIMIT)  fault    = 1'b1;
          else if (lock) begin
            if (!cal_done && (cal_up || cal_down)) begin
              state_n = S_CAL_HOP;
              cal2_n  = 1'b0;
              hop_now = 1'b1;
              hop_up  = cal_up;
            end else state_n = S_LOCKED;
          end

        // out one band, learn, back with what was learnt
        S_CAL_HOP:
          if (slip || tmr == PROBE_LIMIT) begin
            relock     = 1'b1;
            cal_done_n = 1'b1;
          end else if (outside_q) begin
            // the far band's code lies near a rail, so the first leg goes back before the droop
            state_n    = S_LOCKED;
            hop_window = 1'b1;
            if (!cal2) begin
              hop_now = 1'b1;
              hop_up  = !hup;
            end else cal_done_n = 1'b1;
          end else if (lock) begin
            hop_load  = 1'b1;
            hop_value = cal2 ? 16'(({1'b0, hop_offset} + {1'b0, meas}) >> 1) : meas;
            if (!cal2) begin
              hop_off_cur = meas;
              cal2_n      = 1'b1;
              hop_now     = 1'b1;
              hop_up      = !hup;
            end else begin
              state_n    = S_LOCKED;
              cal_done_n = 1'b1;
            end
          end

        // a lock where no calibration hop fitted calibrates once the code has moved
        S_LOCKED:
          if (rail_end) fail_set = 1'b1;
          else if (loss) relock = 1'b1;
          else if (droop != 2'd0 || outside_q) ;                 // no hop in the droop gear
          else if (!cal_done && (cal_up || cal_down)) begin
            state_n = S_CAL_HOP;
            cal2_n  = 1'b0;
            hop_now = 1'b1;
            hop_up  = cal_up;
          end else if (integ < HOP_LOW && band_cur != 5'd0) begin
            state_n = S_HOP;
            hop_now = 1'b1;
            hop_up  = 1'b0;
          end else if (integ > HOP_HIGH && band_cur != 5'd31) begin
            state_n = S_HOP;
            hop_now = 1'b1;
            hop_up  = 1'b1;
          end

        S_HOP:
          if (rail_end) fail_set = 1'b1;
          else if (slip || tmr == PROBE_LIMIT) relock = 1'b1;
          else if (outside_q) begin
            state_n    = S_LOCKED;
            hop_window = 1'b1;
            hop_inc    = 1'b1;
          end else if (lock) begin
            hop_load  = 1'b1;
            hop_value = 16'(({1'b0, hop_offset} + {1'b0, meas}) >> 1);
            hop_inc   = 1'b1;
            state_n   = S_LOCKED;
          end

        default: ;
      endcase
    end

    // a warm start whose chord misses keeps P0 and settles at its preset
    if (warm_miss) begin
      fph_n   = F_LAND;
      band_n  = band_preset;
      scode_n = warm_code;
      ph_n    = 1'b0;
      tmr_n   = 9'd0;
      first_n = 1'b0;
      nev_n   = 6'd0;
      kev_n   = 8'd0;
    end

    // a loss re-acquires from the band and code it left
    if (relock) begin
      state_n = S_PHASE_ACQ;
      ph_n    = 1'b0;
      tmr_n   = 9'd0;
    end

    if (hop_now) begin
      band_n = hop_up ? band_cur + 5'd1 : band_cur - 5'd1;
      href_n = integ;
      hup_n  = hop_up;
      tmr_n  = 9'd0;
    end

    // a failed pass searches again once; a second one fails
    if (fault) begin
      if (retry) fail_set = 1'b1;
      else begin
        retry_n = 1'b1;
        state_n = S_BAND_SEARCH;
        fph_n   = F_LOW;
        sar_n   = 5'd0;
        sbit_n  = 3'd4;
        band_n  = 5'd16;
        scode_n = 10'd512;
        ph_n    = 1'b0;
        tmr_n   = 9'd0;
        first_n = 1'b0;
        nev_n   = 6'd0;
        kev_n   = 8'd0;
      end
    end
    if (fail_set && enable && !(restart || nsel_change)) state_n = S_FAIL;
    if (state_n == S_FAIL) begin
      band_n  = 5'd0;
      scode_n = 10'd0;
    end
    if ((state == S_RESET || state == S_BIAS_WAIT) && state_n != S_BAND_SEARCH
        && state_n != S_FINE_SEARCH)
      band_n = band_preset;
    if (state_n == S_LOCKED && state != S_LOCKED) retry_n = 1'b0;
    if (state_n == S_BAND_SEARCH) cal_done_n = 1'b0;
  end

  assign hop_preset = hop_up ? ((hop_dif < 0) ? 16'd0 : hop_dif[15:0])
                             : (hop_sum[16] ? I_MAX : hop_sum[15:0]);
  assign warm_ok    = (state_n == S_RESET) || (state_n == S_BIAS_WAIT);
  assign warm_clear = (state_n == S_PHASE_ACQ) && (state != S_PHASE_ACQ);
  assign start_seq  = (state_n == S_BIAS_WAIT) && (state != S_BIAS_WAIT || restart || nsel_change);
  assign wait_n     = (state_n != S_BIAS_WAIT || start_seq) ? 9'd0 : wait_cnt + 9'd1;

  logic lost, ref_gap, fail, lt_run, locked_n, locked_q, div_n, running_n;
  logic [7:0] hops;

  assign running_n = (state_n == S_PHASE_ACQ) || (state_n == S_LOCKED)
                  || (state_n == S_CAL_HOP) || (state_n == S_HOP);
  assign running   = (state == S_PHASE_ACQ) || (state == S_LOCKED)
                  || (state == S_CAL_HOP) || (state == S_HOP);
  assign div_n     = (running_n && !(state_n == S_PHASE_ACQ && !ph_n))
                  || (state_n == S_BAND_SEARCH && ph_n)
                  || (state_n == S_FINE_SEARCH && ph_n && !fph_n[1]);
  assign locked_n  = (state_n == S_CAL_HOP) || (state_n == S_LOCKED) || (state_n == S_HOP);

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state     <= S_RESET;
      wait_cnt  <= 9'd0;
      band_cur  <= BAND_RST;
      en_bias   <= 1'b0;
      en_dco    <= 1'b0;
      div_rst_n <= 1'b0;
      locked_q  <= 1'b0;
      lost      <= 1'b0;
      ref_gap   <= 1'b0;
      fail      <= 1'b0;
      lt_run    <= 1'b0;
      lock_time <= 16'd0;
      hops      <= 8'd0;
      pmeas     <= 16'd0;
      sar       <= 5'd0;
      sbit      <= 3'd0;
      scode     <= 10'd0;
      ph        <= 1'b0;
      tmr       <= 9'd0;
      first     <= 1'b0;
      fast      <= 1'b0;
      nev       <= 6'd0;
      kev       <= 8'd0;
      prev_s    <= 4'd0;
      fph       <= 2'd0;
      base      <= 14'd0;
      span      <= 11'd0;
      refined   <= 1'b0;
      na        <= 6'd0;
      ka        <= 8'd0;
      nb        <= 6'd0;
      kb        <= 8'd0;
      href      <= 16'd0;
      hup       <= 1'b0;
      cal2      <= 1'b0;
      cal_done  <= 1'b0;
      retry     <= 1'b0;
    end else begin
      state     <= state_n;
      wait_cnt  <= wait_n;
      band_cur  <= band_n;
      en_bias   <= (state_n != S_RESET);
      en_dco    <= (state_n != S_RESET) && (en_dco || state_n != S_BIAS_WAIT || wait_n >= 9'd32);
      div_rst_n <= div_n;
      locked_q  <= locked_n;
      pmeas     <= pmeas_n;
      sar       <= sar_n;
      sbit      <= sbit_n;
      scode     <= scode_n;
      ph        <= ph_n;
      tmr       <= tmr_n;
      first     <= first_n;
      fast      <= fast_n;
      nev       <= nev_n;
      kev       <= kev_n;
      prev_s    <= prev_s_n;
      fph       <= fph_n;
      base      <= base_n;
      span      <= span_n;
      refined   <= refined_n;
      na        <= na_n;
      ka        <= ka_n;
      nb        <= nb_n;
      kb        <= kb_n;
      href      <= href_n;
      hup       <= hup_n;
      cal2      <= cal2_n;
      cal_done  <= cal_done_n;
      if (start_seq || gap_clear) ref_gap <= 1'b0;
      else if (gap_act)           ref_gap <= 1'b1;
      if (start_seq || lost_clear) lost <= 1'b0;
      else if ((state == S_LOCKED && loss)
               || ((state == S_HOP || state == S_CAL_HOP) && (slip || tmr == PROBE_LIMIT)))
        lost <= 1'b1;
      if (start_seq) begin
        lt_run    <= 1'b1;
        lock_time <= 16'd0;
        fail      <= 1'b0;
        hops      <= 8'd0;
        retry     <= 1'b0;
      end else begin
        retry <= retry_n;
        if (lt_run) begin
          if (lock_time != 16'hFFFF) lock_time <= lock_time + 16'd1;
          if (state_n == S_LOCKED)   lt_run    <= 1'b0;
        end
        if (state_n == S_FAIL)              fail <= 1'b1;
        if (hop_inc && hops != 8'hFF)       hops <= hops + 8'd1;
      end
    end

  // the pin falls while the reference is away, when no flop of this domain can move
  assign locked = locked_q && !ref_lost;

  //                hops  REF_LOST  fail  lost  locked                           state
  assign status = {hops, ref_gap, fail, lost,
                   (state == S_CAL_HOP || state == S_LOCKED || state == S_HOP), state};

  // ---------------------------------------------------------------------------
  // gears and filter
  // ---------------------------------------------------------------------------
  // The gear's gains are registered from the next state, so the gear changes at the edge a
  // select on `state` would change it, with no state decode in front of the multipliers.
  logic [15:0] kp_gain, ki_gain, kp_slew, ki_slew;
  logic [7:0]  slew_cnt_n;
  logic        slew_n;
  // the first 16 cycles of a calibration hop: four times kp and eight times ki of the
  // acquisition gear, so a band step that HOP_OFFSET does not match yet is taken out before the
  // phase runs off; the lock window starts after them
  // A drift hop boosts with 10 x kp and 16 x ki for 24 cycles, 8 each at the measured lock
  // position, at p/2 and at p/4, so its phase step is the same at every p.
  logic [15:0] kp_hop, ki_hop, ki_long, kp_drift, ki_drift;
  logic [19:0] kp_ten;
  logic        hop_boost, drift_boost, boost_n;
  logic [1:0]  p_shift;
  assign kp_hop     = (kp_acq > 16'd16383) ? 16'hFFFF : {kp_acq[13:0], 2'b00};
  assign ki_hop     = (ki_acq > 16'd8191) ? 16'hFFFF : {ki_acq[12:0], 3'b000};
  assign kp_ten     = {1'b0, kp_acq, 3'b000} + {3'b0, kp_acq, 1'b0};
  assign kp_drift   = (kp_ten > 20'hFFFF) ? 16'hFFFF : kp_ten[15:0];
  assign ki_drift   = (ki_acq > 16'd4095) ? 16'hFFFF : {ki_acq[11:0], 4'b0000};
  assign boost_n    = ((state == S_LOCKED || state == S_PHASE_ACQ)
                       && (state_n == S_CAL_HOP || state_n == S_HOP)) ? 1'b1
                    : (state == S_PHASE_ACQ) ? 1'b0 : boost;
  assign drift_boost = (state_n == S_HOP) && boost_n && (tmr_n < HOP_DRIFT_END);
  assign hop_boost   = (state_n == S_CAL_HOP) && boost_n && (tmr_n < 9'd16);
  assign ki_long    = (ki_trk > 16'd32767) ? 16'hFFFF : {ki_trk[14:0], 1'b0};
  assign kp_slew    = (kp_acq > 16'd8191) ? 16'hFFFF : {kp_acq[12:0], 3'b000};
  assign ki_slew    = (ki_acq > 16'd16383) ? 16'hFFFF : {ki_acq[13:0], 2'b00};
  assign slew_cnt_n = (state_n != S_PHASE_ACQ || state != S_PHASE_ACQ || !ph) ? 8'd0
                    : (slew_cnt == 8'hFF) ? slew_cnt : slew_cnt + 8'd1;
  // the slew gear runs SLEW cycles, then on to the end of a 16-cycle block whose pd density
  // is 25 to 75%, so a phase swept through zero by a large frequency error is not handed over
  logic [4:0] sq, sq_sum, sq_n;
  logic       blk_end, balanced;
  assign sq_sum     = sq + {4'b0, pd_q};
  assign blk_end    = (slew_cnt[3:0] == 4'd15);
  assign balanced   = blk_end && (sq_sum >= 5'd4) && (sq_sum <= 5'd12);
  assign slew_n     = (state_n == S_PHASE_ACQ)
                   && (slew_cnt_n < slew_cycles || (slew && !balanced && slew_cnt_n != 8'hFF));
  assign sq_n       = (state_n != S_PHASE_ACQ || state != S_PHASE_ACQ || !ph || blk_end) ? 5'd0
                    : sq_sum;
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      kp_gain  <= KP_ACQ_RST;
      ki_gain  <= KI_ACQ_RST;
      slew_cnt <= 8'd0;
      slew     <= 1'b0;
      sq       <= 5'd0;
      boost    <= 1'b0;
      p_shift  <= 2'd0;
    end else begin
      slew_cnt <= slew_cnt_n;
      slew     <= slew_n;
      sq       <= sq_n;
      boost    <= boost_n;
      p_shift  <= drift_boost ? tmr_n[4:3] : (droop_n != 2'd0) ? droop_n - 2'd1 : 2'd0;
      kp_gain  <= (droop_n != 2'd0) ? kp_drift : (state_n == S_LOCKED) ? kp_trk : slew_n ? kp_slew
                : hop_boost ? kp_hop : drift_boost ? kp_drift : kp_acq;
      ki_gain  <= (droop_n != 2'd0) ? ki_drift : (state_n == S_LOCKED) ? (long_run ? ki_long : ki_trk)
                : slew_n ? ki_slew : hop_boost ? ki_hop : drift_boost ? ki_drift : ki_acq;
    end

  // ---------------------------------------------------------------------------
  // droop gear
  // ---------------------------------------------------------------------------
  logic       droop_run, droop_end, droop_balanced, droop_window, droop_window_n;
  logic [3:0] droop_cycle, droop_cycle_n;
  logic [4:0] droop_ones, droop_sum, droop_ones_n;
  logic [7:0] droops;
  assign droop_run      = (state == S_LOCKED) && (state_n == S_LOCKED);
  assign droop_sum      = droop_ones + {4'b0, pd_q};
  assign droop_end      = (droop_cycle == 4'd15);
  assign droop_balanced = (droop_sum >= 5'd4) && (droop_sum <= 5'd12) && !droop_window && !outside_q;

  // a balanced block after the step at p/4 wraps droop to 0: back to the tracking gear
  always_comb begin
    droop_n        = 2'd0;
    droop_cycle_n  = 4'd0;
    droop_ones_n   = 5'd0;
    droop_window_n = 1'b0;
    // a window decision in a hop enters the gear with the hop's end
    if (hop_window && state_n == S_LOCKED) droop_n = 2'd1;
    else if (droop_run) begin
      if (droop == 2'd0)                   droop_n = {1'b0, outside_q};
      else if (droop != 2'd1 && outside_q) droop_n = 2'd1;
      else if (droop_end)                  droop_n = droop_balanced ? droop + 2'd1 : droop;
      else begin
        droop_n        = droop;
        droop_cycle_n  = droop_cycle + 4'd1;
        droop_ones_n   = droop_sum;
        droop_window_n = droop_window || outside_q;
      end
    end
  end

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      droop        <= 2'd0;
      droop_cycle  <= 4'd0;
      droop_ones   <= 5'd0;
      droop_window <= 1'b0;
      droops       <= 8'd0;
    end else begin
      droop        <= droop_n;
      droop_cycle  <= droop_cycle_n;
      droop_ones   <= droop_ones_n;
      droop_window <= droop_window_n;
      if (start_seq)                                           droops <= 8'd0;
      else if (droop_n != 2'd0 && droop == 2'd0 && droops != 8'hFF) droops <= droops + 8'd1;
    end

  assign droop_status = {6'b0, droop, droops};

  logic        f_load;
  logic [15:0] f_preset;
  always_comb begin
    f_load   = 1'b1;
    f_preset = {scode, 6'b0};
    if (state == S_RESET || state == S_BIAS_WAIT
        || (state == S_FINE_SEARCH && fph == F_LAND && warm)) f_preset = fine_preset;
    else if (state == S_BAND_SEARCH || state == S_FINE_SEARCH || state == S_FAIL) ;
    else if (hop_now) f_preset = hop_preset;
    else              f_load   = 1'b0;
  end

  // the first decision after a drift hop was taken in the old band: the filter holds on it
  logic f_run;
  assign f_run = running && !(state == S_HOP && tmr == 9'd0) && !(state == S_PHASE_ACQ && !ph);

  plurell_filter u_filter (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .load(f_load), .run(f_run), .preset(f_preset), .pd(pd_q),
    .p0, .band(band_cur), .p_shift, .kp_gain, .ki_gain,
    .integ, .code, .kp
  );

  // ---------------------------------------------------------------------------
  // sigma-delta, decoders and the code flops (falling edge)
  // ---------------------------------------------------------------------------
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
