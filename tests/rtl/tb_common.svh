// tb_common.svh: shared part of the plurell_ctrl benches (included inside each bench module).
// Clock, APB host tasks, the divided-clock stand-in, a check counter, and an independent
// reference model of the loop filter and sigma-delta written from the equations in integer
// arithmetic (division and modulo instead of the RTL's shifts and bit slices).

localparam real T = 16.0;                 // reference period, ns (62.5 MHz)

logic        clk_ref = 1'b0;
logic        rst_n = 1'b1;
logic        div_clk = 1'b0;
logic        pd = 1'b0;
logic        outside = 1'b0;
logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
logic [3:0]  paddr = 4'h0;
logic [15:0] pwdata = 16'h0000;
wire  [15:0] prdata;
wire         pready;
wire  [30:0] band_th, fine_th;
wire  [4:0]  fine_bin;
wire  [1:0]  m;
wire         en_bias, en_dco, div_rst_n, locked;

plurell_ctrl u_dut (.*);

always #(T/2) clk_ref = ~clk_ref;

// register indices (the map of plurell_ctrl.sv)
localparam logic [3:0] R_CTRL = 4'h0, R_STATUS = 4'h1, R_BAND = 4'h2, R_FINE = 4'h3,
                       R_KP_ACQ = 4'h4, R_KI_ACQ = 4'h5, R_KP_TRK = 4'h6, R_KI_TRK = 4'h7,
                       R_P0 = 4'h8, R_HOP_OFFSET = 4'h9, R_LOCK_TIME = 4'hA,
                       R_SLEW = 4'hB, R_PMEAS = 4'hC;
// STATUS.state values
localparam int ST_RESET = 0, ST_BIAS_WAIT = 1, ST_BAND_SEARCH = 2, ST_FINE_SEARCH = 3,
               ST_CAL_HOP = 4, ST_PHASE_ACQ = 5, ST_LOCKED = 6, ST_HOP = 7, ST_FAIL = 8;

// ---- checks ----
int n_checks = 0, n_errors = 0;
initial $timeformat(-9, 3, " ns", 0);
task automatic check(input bit ok, input string what);
  n_checks++;
  if (!ok) begin
    n_errors++;
    if (n_errors <= 20) $display("CHECK FAILED at %0t: %s", $time, what);
  end
endtask
task automatic finish_bench(input string name);
  $display("%s: %0d checks, %0d errors", name, n_checks, n_errors);
  if (n_errors == 0 && n_checks > 0) $display("RESULT PASS");
  else                               $display("RESULT FAIL");
  $finish;
endtask

// ---- APB host: drives 1 ns after a rising edge ----
task automatic apb_write(input logic [3:0] a, input logic [15:0] d);
  @(posedge clk_ref); #1;
  psel = 1; penable = 0; pwrite = 1; paddr = a; pwdata = d;
  @(posedge clk_ref); #1;
  penable = 1;
  @(posedge clk_ref); #1;
  psel = 0; penable = 0; pwrite = 0;
endtask
task automatic apb_read(input logic [3:0] a, output logic [15:0] d);
  @(posedge clk_ref); #1;
  psel = 1; penable = 0; pwrite = 0; paddr = a;
  @(posedge clk_ref); #1;
  penable = 1;
  #1 d = prdata;
  check(pready === 1'b1, "pready is 1");
  @(posedge clk_ref); #1;
  psel = 0; penable = 0;
endtask

// ---- divided clock stand-in: one pulse per reference cycle while div_rst_n is high,
// rising div_lead ns before the next reference rise; div_skip drops pulses (a slip) ----
real div_lead = 2.0;
int  div_skip = 0;
logic div_gate = 1'b0;
always @(posedge clk_ref) begin
  if (div_skip > 0) begin
    div_gate <= 1'b0;
    div_skip <= div_skip - 1;
  end else div_gate <= (div_rst_n === 1'b1);
end
always @(clk_ref) div_clk <= #(T - div_lead) (clk_ref && div_gate);

// ---- pd driver: the bench sets pd_next; it is driven 2 ns after each rising edge,
// as the sense-amplifier flip-flop decides just after the reference edge ----
logic pd_next = 1'b0;
always @(posedge clk_ref) #2 pd = pd_next;

// A warm start takes the fine search's chord first: wait for the divider's release into PHASE_ACQ.
task automatic wait_phase_acq();
  do @(posedge div_rst_n); while (u_dut.state != 4'd5);
endtask

// ---- output decoding ----
function automatic int ones31(input logic [30:0] v);
  int n = 0;
  for (int i = 0; i < 31; i++) if (v[i] === 1'b1) n++;
  return n;
endfunction
function automatic bit is_therm31(input logic [30:0] v);
  int n = ones31(v);
  for (int i = 0; i < 31; i++) if (v[i] !== (i < n)) return 0;
  return 1;
endfunction
function automatic int fine_from_pins();
  return 32 * ones31(fine_th) + int'(fine_bin);
endfunction

// ---- reference model of the filter and sigma-delta (from the equations) ----
// The bench mirrors the register values it wrote; it changes them only while the loop is
// not running. The model follows the DUT's sequencer state (control flow only) and computes
// every number itself.
int mr_p0 = 14000, mr_band = 16, mr_fine = 32768;
int mr_kp_acq = 760, mr_ki_acq = 48, mr_kp_trk = 180, mr_ki_trk = 11;
int m_I = 0, m_code = 0, m_r = 0, m_y = 0, m_kp = 0;
int m_run = 0;               // run of equal decisions in LOCKED
bit m_pd_prev = 1'b0, m_long = 1'b0;
bit model_on = 1'b0;         // compare DUT and model
int st_mid = 0;              // DUT state sampled mid-cycle (before the next rising edge)
bit hold_mid = 1'b0;         // ... and a relock holding the divider then (filter held)
bit probe_mid = 1'b0;        // ... and a warm start's chord probing then (codes not the loop's)
bit probe_was = 1'b0;
bit pd_cap = 1'b0;           // pd as the DUT captures it on the falling edge

function automatic int sat_q10_6(input int v);
  if (v < 0) return 0;
  if (v > 1023 * 64 + 63) return 1023 * 64 + 63;
  return v;
endfunction

task automatic model_filter_step(input bit pdv, input bit trk);
  int e, p, kp, ki, kpg, kig;
  e   = pdv ? -1 : 1;
  kpg = trk ? mr_kp_trk : mr_kp_acq;
  kig = trk ? (m_long ? 2 * mr_ki_trk : mr_ki_trk) : mr_ki_acq;
  p   = mr_p0 + 512 * mr_band + m_I / 64;
  kp  = int'((longint'(kpg) * longint'(p)) / 65536);
  ki  = int'((longint'(kig) * longint'(p)) / 65536);
  if (ki == 0 && kig != 0) ki = 1;
  m_kp   = kp;
  m_I    = sat_q10_6(m_I + e * ki);
  m_code = sat_q10_6(m_I + e * kp);

  // ki doubles in LOCKED from the 256th equal decision on
  if (trk) begin
    m_run     = (m_run != 0 && pdv == m_pd_prev) ? ((m_run == 1023) ? 1023 : m_run + 1) : 1;
    m_pd_prev = pdv;
    m_long    = (m_run >= 256);
  end else begin
    m_run     = 0;
    m_pd_prev = 1'b0;
    m_long    = 1'b0;
  end
endtask

task automatic model_sd_step();
  int s;
  s   = m_code + m_r;
  m_y = s / 64;
  if (m_y > 1023) m_y = 1023;
  m_r = s % 64;
endtask

// Rising edge: filter; falling edge: sigma-delta and the code flops.
always @(posedge clk_ref) begin
  if (u_dut.rst_ref_n === 1'b1) begin
    if ((st_mid == ST_PHASE_ACQ && !hold_mid) || st_mid == ST_LOCKED)
      model_filter_step(pd_cap, st_mid == ST_LOCKED);
    else if (st_mid == ST_RESET || st_mid == ST_BIAS_WAIT || st_mid == ST_FINE_SEARCH) begin
      m_I = mr_fine;
      m_code = mr_fine;
    end
    #1;
    if (model_on && !probe_mid) begin
      check(u_dut.integ === 16'(m_I), $sformatf("integral %0d, model %0d", u_dut.integ, m_I));
      check(u_dut.code === 16'(m_code), $sformatf("code %0d, model %0d", u_dut.code, m_code));
    end
  end
end
always @(negedge clk_ref) begin
  pd_cap = pd;
  st_mid = int'(u_dut.state);
  hold_mid = (st_mid == ST_PHASE_ACQ && !u_dut.ph);
  probe_was = probe_mid;
  probe_mid = (st_mid == ST_FINE_SEARCH && u_dut.fph != 2'd3);
  if (u_dut.rst_ref_n === 1'b1) begin
    model_sd_step();
    #1;
    if (model_on && !probe_was) begin
      check(is_therm31(fine_th), "fine_th is a thermometer");
      check(fine_from_pins() == m_y, $sformatf("fine code %0d, model %0d", fine_from_pins(), m_y));
    end
  end
end
