// =============================================================================
// plurell_cyclecnt.sv            cycle counter of div_clk, synchronised
// =============================================================================
// The falling-edge sample is half a period from the divided edges in lock, so it carries the
// slip check; the rising-edge sample is used only while the searches run the divider free.
// The div_clk domain resets on rst_n alone: the divider is held whenever rst_n is released.
`default_nettype none

module plurell_cyclecnt #(
  parameter int W = 4,                   // count width: a slip of 1 .. 2^(W-1) cycles is seen
  parameter int QUIET_LAST = 11          // divided cycles with no reference edge seen, less one
) (
  input  wire logic div_clk,             // divided clock (from divn)
  input  wire logic rst_n,               // asynchronous reset of the div_clk domain
  input  wire logic watch_rst_n,         // asynchronous reset of the watchdog (divider held)
  output      logic ref_lost,            // no reference edge for QUIET_LAST + 1 divided cycles
  input  wire logic clk_ref,             // reference; falling edge
  input  wire logic rst_ref_n,           // reference-domain reset (synchronised release)
  output      logic slip,                // count difference changed at the last falling edge
  output      logic [W-1:0] cnt_fall,    // count sampled on clk_ref's falling edge, synchronised
  output      logic [W-1:0] cnt_rise     // count sampled on clk_ref's rising edge, synchronised
);
  // ---- div_clk domain: binary count and its registered Gray code ----
  logic [W-1:0] cnt_div, cnt_div_inc, gray_div;
  assign cnt_div_inc = cnt_div + 1'b1;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      cnt_div  <= '0;
      gray_div <= '0;
    end else begin
      cnt_div  <= cnt_div_inc;
      gray_div <= cnt_div_inc ^ (cnt_div_inc >> 1);   // one bit changes per count
    end

  // ---- reference watchdog ----
  // ref_tog toggles on every reference edge; a change seen after two flops restarts the count.
  // It toggles on the falling edge: in lock the divided rising edge dithers across the rising
  // one, and a period-two dither there reads the same value every cycle.
  logic ref_tog;
  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) ref_tog <= 1'b0;
    else            ref_tog <= !ref_tog;

  (* async_reg = "true" *) logic [1:0] tog_sync;
  logic       tog_last;
  logic [4:0] quiet;
  always_ff @(posedge div_clk or negedge watch_rst_n)
    if (!watch_rst_n) begin
      tog_sync <= 2'b00;
      tog_last <= 1'b0;
      quiet    <= 5'd0;
      ref_lost <= 1'b0;
    end else begin
      tog_sync <= {tog_sync[0], ref_tog};
      tog_last <= tog_sync[1];
      if (tog_last != tog_sync[1]) begin
        quiet    <= 5'd0;
        ref_lost <= 1'b0;
      end else if (quiet != 5'(QUIET_LAST)) quiet <= quiet + 5'd1;
      else                                  ref_lost <= 1'b1;
    end

  // ---- the synchroniser: two flops, nothing between them ----
  (* async_reg = "true" *) logic [W-1:0] sync1;
  (* async_reg = "true" *) logic [W-1:0] sync2;

  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      sync1 <= '0;
      sync2 <= '0;
    end else begin
      sync1 <= gray_div;
      sync2 <= sync1;
    end

  // ---- the rising-edge synchroniser: two flops ----
  (* async_reg = "true" *) logic [W-1:0] rsync1;
  (* async_reg = "true" *) logic [W-1:0] rsync2;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      rsync1 <= '0;
      rsync2 <= '0;
    end else begin
      rsync1 <= gray_div;
      rsync2 <= rsync1;
    end

  // ---- reference domain ----
  logic [W-1:0] bin_sync, cnt_ref, diff, diff_prev;

  function automatic logic [W-1:0] gray2bin(input logic [W-1:0] g);
    logic [W-1:0] b;
    b[W-1] = g[W-1];
    for (int i = W - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction
  assign bin_sync = gray2bin(sync2);
  assign cnt_fall = bin_sync;
  assign cnt_rise = gray2bin(rsync2);

  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      cnt_ref   <= '0;
      diff      <= '0;
      diff_prev <= '0;
      slip      <= 1'b0;
    end else begin
      cnt_ref   <= cnt_ref + 1'b1;
      diff      <= bin_sync - cnt_ref;
      diff_prev <= diff;
      slip      <= (diff != diff_prev);
    end
endmodule

`default_nettype wire
