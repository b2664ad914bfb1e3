// cicsom_bandsel: the band-select search (architecture, "Band-select search"; design-review
// findings R23, R26, R27). It counts the lock detector's rising edges over windows of 8 CLK
// (0.5 us at 16 MHz) and calls a window good at 19-21 edges (40 MHz +- 2 MHz: the IF of a locked
// core). AUTO high: after EN's synchronised release and a 20-CLK start wait it judges windows on
// BAND's band, toggles the band on each bad window (then 4 CLK settle), and stops at two good
// windows in a row: LOCK rises and the band is held until EN falls or AUTO is cycled. Once the
// search has ended, two bad windows in a row clear LOCK and two good ones set it again; the band
// never moves (R23). AUTO low: the band bit is BAND at once, and LOCK reports the same way.
//
// Timing, CLK edges counted from the second edge after EN rises (R, where the reset's
// synchroniser releases):
//   the first window counts the edges between R+20 and R+28, judged at R+30
//   (the count's synchroniser hands each sample on 2 CLK late: a window judged at edge k counts
//    the edges between k-10 and k-2)
//   a bad window judged at B toggles the band at B; the next window counts the edges between B+4
//   (4 CLK settle: the core relocks in about 100 ns) and B+12, judged at B+14
//   LOCK rises at the judging edge of the second good window in a row: R+38 on the right band,
//   R+52 after one bad window (EN + 54 CLK, 3.4 us, against the 58-CLK budget)
// AUTO cycled (low, then high): the search starts again from BAND's band on the running windows
// (no start wait: the band bit was BAND's already); LOCK is cleared until it ends.
// CLK stopped: nothing moves, so the band and LOCK hold. The window (or the settle before one)
// that spans the stop counts every edge since its start, modulo 256, and is judged as any other:
// one bad window leaves LOCK as it was, and the next two windows are whole. Mid-search it usually
// costs one more toggle round.
// EN low resets asynchronously (LOCK 0, BSEL = BAND at once); AUTO and BAND pass two flops, AUTO
// a third so that the start band is loaded from BAND's synchroniser before the search takes the
// band bit over.

`timescale 1ns/1ps

module cicsom_bandsel (
  input  logic clk,    // 16 MHz reference
  input  logic en,     // high = on; low resets at once, its release synchronised to clk
  input  logic auto,   // 1: the search drives the band bit
  input  logic band,   // BAND: the band bit with auto low; the start band with auto high
  input  logic edet,   // the lock detector's output; its rising edges are counted
  output logic bsel,   // band bit to the core: 1 = band MIM in (low band)
  output logic lock    // the IF has been at 40 MHz +- 2 MHz for two windows in a row
);

  localparam int WIN        = 8;   // CLK a window
  localparam int START_WAIT = 20;  // CLK after the release: core start, IF amplifier's start window
  localparam int SETTLE     = 4;   // CLK after a band toggle before the next window starts
  localparam int HANDOFF    = 2;   // the count's synchroniser: samples are 2 CLK old
  localparam int GOOD_MIN   = 19;  // edges in a good window: 19..21 = 40 MHz +- 2 MHz
  localparam int GOOD_MAX   = 21;

  // ---- reset: asserted by en low at once, released on the second CLK edge after en rises ----
  logic rst_n;
  cicsom_bs_sync #(.W(1)) u_rst (.clk(clk), .rst_n(en), .d(1'b1), .q(rst_n));

  // ---- AUTO and BAND into the CLK domain; AUTO one flop more ----
  logic auto_s, band_s, auto_q;
  cicsom_bs_sync #(.W(2)) u_pins (.clk(clk), .rst_n(rst_n), .d({auto, band}), .q({auto_s, band_s}));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) auto_q <= 1'b0;
    else        auto_q <= auto_s;

  // ---- the edge count: Gray in the edge domain, sampled through two flops, back to binary ----
  logic [7:0] gray, gray_s, cnt;
  cicsom_bs_edgecnt u_edges (.edet(edet), .en(en), .gray(gray));
  cicsom_bs_sync #(.W(8)) u_cnt (.clk(clk), .rst_n(rst_n), .d(gray), .q(gray_s));

  for (genvar i = 0; i < 8; i++) begin : g2b
    assign cnt[i] = ^(gray_s >> i);   // XOR of gray_s[7:i]
  end

  // ---- windows and the search ----
  logic [4:0] tmr;      // CLK left in the present window or wait, minus one
  logic       win;      // 1: a window is running; 0: a wait (start or settle) is
  logic [7:0] cnt_ref;  // the count at the present window's start
  logic       bnd;      // the search's band bit
  logic       srch;     // the search has not ended since AUTO rose (or EN's release)
  logic       pgood;    // the last judged window was good
  logic [7:0] n_edges;
  logic       good, judge, searching;

  assign n_edges   = cnt - cnt_ref;                 // modulo 256: the counter is never cleared
  assign good      = (n_edges >= GOOD_MIN) && (n_edges <= GOOD_MAX);
  assign judge     = win && (tmr == 5'd0);
  assign searching = auto_q && srch;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tmr     <= 5'(START_WAIT + HANDOFF - 1);
      win     <= 1'b0;
      cnt_ref <= 8'd0;
      bnd     <= 1'b0;
      srch    <= 1'b1;
      pgood   <= 1'b0;
      lock    <= 1'b0;
    end else begin
      // a window or a wait ends: the next window starts from the count here (no gap)
      if (tmr != 5'd0) tmr <= tmr - 5'd1;
      else begin
        tmr     <= 5'(WIN - 1);
        win     <= 1'b1;
        cnt_ref <= cnt;
      end
      if (judge) pgood <= good;
      if (!auto_q) begin            // BAND drives the band bit; a search starts from it
        bnd  <= band_s;
        srch <= 1'b1;
      end
      if (searching) begin
        lock <= 1'b0;
        if (judge) begin
          if (!good) begin          // the other band, after the settle
            bnd <= ~bnd;
            win <= 1'b0;
            tmr <= 5'(SETTLE + HANDOFF - 1);
          end else if (pgood) begin // two good windows in a row: the band is held
            srch <= 1'b0;
            lock <= 1'b1;
          end
        end
      end else if (judge) begin     // LOCK follows runs of two windows; the band stays
        if (good && pgood)   lock <= 1'b1;
        if (!good && !pgood) lock <= 1'b0;
      end
    end

  assign bsel = auto_q ? bnd : band;

endmodule
