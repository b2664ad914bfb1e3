// tb_bandsel: self-checking bench of the band-select logic (rtl/, top cicsom_bandsel) around the
// timed model (models/cicsom.sv): the model's detector output det drives the logic's edet, the
// logic's bsel drives the model's band bit (architecture, "Band-select search"; design-review
// findings R23-R27). The same bench runs on the RTL and on a gate netlist of cicsom_bandsel.
//   vvp -n tb.vvp +cicsom_params=tests/cases/logic_params_tt.txt [+verbose]
//       the cases below; ends with "tb_bandsel: N checks passed, M failed"
//   vvp -n tb.vvp +cicsom_params=... +reset_test=auto1|auto0|toggle
//       the reset test: power-up with every register unknown, EN low, then high; counts BSEL or
//       LOCK unknown (x or z) at every CLK edge; ends with "tb_bandsel: reset_unknowns = N"
// Lines "limitation: ..." show the listed limitation's case; it is neither a pass nor a failure.
//
// The operating point, from the parameter file (tests/cases/logic_params_tt.txt: BAND 0 2.38 /
// 2.50 / 2.66 GHz and BAND 1 2.236 / 2.33 / 2.47 GHz at VTUNE 0 / 0.9 / 1.8 V; f_L 8 MHz at
// -30 dBm): the channel 2.44 GHz, VTUNE 0.45 V puts BAND 0 there (BAND 1 at 2.283 GHz, 157 MHz
// below), VTUNE 1.607 V puts BAND 1 there (BAND 0 at 2.626 GHz, 186 MHz above). The carrier is
// -30 dBm at f_free + f_L/2 (locked at theta = -30 deg), the RF -40 dBm 40 MHz above it: locked,
// the IF is 5.8 mV at 40 MHz and the detector gives 20 edges a 0.5 us window (the model's bench,
// tb_cicsom, section 8); on the other band the carrier's beat (157-186 MHz) gives 77-93 (a sweep
// of the model, note 85).
//
// The logic's timing that the checks hold (rtl/cicsom_bandsel.sv): EN rises 15 ns after a CLK
// edge; counting that CLK's next rising edge as 1, the reset releases at edge 2, the first window
// is judged at 32, a bad one toggles the band there and the next is judged 14 later (46), LOCK
// rises at 40 on the right band and at 54 after one toggle (budget 58).
//
// Timing of the bench: the model's tick is 250 ps from t = 0; CLK's edges fall at 125 ps + k
// 31.25 ns and every input change 15 ns after a rising CLK edge, so all of them land half a tick
// off the model's grid (no race with its sampling).

`timescale 1ps/1fs

module tb_bandsel;

  localparam integer HALF_CLK = 31250;          // ps: 16 MHz
  localparam integer AFTER    = 15000;          // inputs move 15 ns after a rising CLK edge
  localparam real    VC30     = 0.01;           // -30 dBm available: sqrt(2*50*1e-6)
  localparam real    VRF40    = 0.00316227766;  // -40 dBm
  localparam real    VRF56    = 0.000501187;    // -56 dBm: 0.94 mV IF, 0.75 mV after the detector's
                                                // low-pass, under its 1 mV threshold
  localparam real    F_IF     = 40.0e6;
  localparam real    F_CH     = 2.44e9;         // the channel
  localparam integer BUDGET   = 58;             // CLK from EN to LOCK, started on the wrong band
  // the design's own figures (rtl/cicsom_bandsel.sv), in rising CLK edges after EN
  localparam integer E_JUDGE1 = 32;             // the first judged window
  localparam integer E_NEXT   = 14;             // a bad window to the next judged one
  localparam integer E_RIGHT  = 40;             // LOCK, started on the right band
  localparam integer E_WRONG  = 54;             // LOCK, started on the wrong band

  // ---- the logic's pins and the model's inputs ----
  logic clk = 1'b0, en = 1'bx, auto = 1'b1, band = 1'b0;
  bit   clk_run = 1'b1;
  wire  bsel, lock;
  real  vtune = 0.45, vdd = 1.8, car_vav = 0.0, car_hz = F_CH, rf_vav = 0.0, rf_hz = F_CH + F_IF;
  real  theta, ifout, ffree_hz, flock_hz;
  logic locked, det;
  integer slips;
  // The model stops on an unknown input; an unknown EN or BSEL is counted here and the model
  // sees 0 for it.
  logic en_m, band_m;
  assign en_m   = (en === 1'b1);
  assign band_m = (bsel === 1'b1);

  cicsom_model m (.en(en_m), .band(band_m), .vtune(vtune), .vdd(vdd), .car_vav(car_vav),
                  .car_hz(car_hz), .rf_vav(rf_vav), .rf_hz(rf_hz), .theta(theta), .ifout(ifout),
                  .ffree_hz(ffree_hz), .flock_hz(flock_hz), .locked(locked), .slips(slips),
                  .det(det));

  cicsom_bandsel dut (.clk(clk), .en(en), .auto(auto), .band(band), .edet(det), .bsel(bsel),
                      .lock(lock));

  // ---- CLK: stops (holding its level) while clk_run is 0, on the same grid when it resumes ----
  initial begin
    #125;
    forever begin #HALF_CLK; if (clk_run) clk = ~clk; end
  end

  // rising CLK edges since EN last rose
  integer nclk = 0;
  always @(posedge clk) nclk++;
  always @(posedge en) nclk = 0;

  // BSEL or LOCK unknown at a CLK edge (either edge), from the first edge on
  integer n_unknown = 0;
  always @(clk)
    if ($isunknown(bsel) || $isunknown(lock)) begin
      n_unknown++;
      if (n_unknown <= 5)
        $display("unknown: bsel %b lock %b at %0.4f us (en %b auto %b band %b)", bsel, lock,
                 $realtime / 1.0e6, en, auto, band);
    end

  // BSEL's changes and LOCK's rises and falls
  integer n_bsel = 0, n_up = 0, n_down = 0;
  integer e_bsel = -1;                          // nclk at BSEL's last change
  always @(bsel) begin n_bsel++; e_bsel = nclk; end
  always @(posedge lock) n_up++;
  always @(negedge lock) n_down++;

  // ---- checks ----
  integer n_pass = 0, n_fail = 0, case_fail0 = 0;
  bit     verbose = 0;
  string  cname = "start";
  initial verbose = $test$plusargs("verbose");

  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; if (verbose) $display("ok: %s: %s", cname, what); end
    else begin
      n_fail++;
      $display("FAIL: %s: %s (at %0.3f us)", cname, what, $realtime / 1.0e6);
    end
  endtask

  task automatic case_begin(input string name);
    cname = name;
    case_fail0 = n_fail;
  endtask

  task automatic case_end();
    if (n_fail == case_fail0) $display("case %s: pass", cname);
    else $display("case %s: FAIL (%0d checks)", cname, n_fail - case_fail0);
  endtask

  // n rising CLK edges, then 15 ns
  task automatic clks(input integer n);
    repeat (n) @(posedge clk);
    #AFTER;
  endtask

  // Up to n rising edges for LOCK to be want (looked at 15 ns after each): at = nclk then, or -1.
  task automatic until_lock(input logic want, input integer n, output integer at);
    integer i;
    at = -1;
    for (i = 0; i < n && at < 0; i++) begin
      clks(1);
      if (lock === want) at = nclk;
    end
  endtask

  // EN low for 16 CLK with the pins given, then high (15 ns after a rising edge)
  task automatic power(input logic b, input logic a);
    en = 1'b0;
    band = b;
    auto = a;
    #5000;
    check(bsel === b && lock === 1'b0,
          $sformatf("EN low: BSEL %b = BAND %b and LOCK %b = 0 within 5 ns", bsel, b, lock));
    clks(16);
    en = 1'b1;
  endtask

  // VTUNE that puts band b's free-running frequency at f (bisection over 0-1.8 V)
  function automatic real vt_for(input logic b, input real f);
    real lo, hi, mid;
    integer i;
    lo = 0.0; hi = 1.8;
    for (i = 0; i < 50; i++) begin
      mid = 0.5 * (lo + hi);
      if (m.ffree_of(b, mid, vdd) < f) lo = mid; else hi = mid;
    end
    return 0.5 * (lo + hi);
  endfunction

  // carrier and RF: VTUNE, the carrier's frequency and level; the RF 40 MHz above at its level
  task automatic sources(input real vt, input real fc, input real vc, input real vrf);
    vtune = vt; car_hz = fc; car_vav = vc; rf_hz = fc + F_IF; rf_vav = vrf;
  endtask

  // ---- the cases ----
  real    f_l, vt_b0, vt_b1, fc0, fc1, vt_a, vt_b, f_beat;
  integer at, n0, u0, d0, e0, i;
  logic   b_hold;
  string  mode;

  // Gaps once locked (R23): what 0 = the RF off, 1 = the RF under the threshold, 2 = the carrier
  // off; len CLK long. LOCK must fall within 26 CLK (the window it starts in, one more, and the
  // count's 2-CLK hand-off), stay low to the gap's end, and rise within 34 CLK after it (26, and
  // the core's relock after the carrier's return).
  task automatic gap(input integer what, input integer len, input string label);
    integer t0, at2, up0;
    t0 = nclk;
    case (what)
      0: rf_vav = 0.0;
      1: rf_vav = VRF56;
      2: car_vav = 0.0;
    endcase
    until_lock(1'b0, 26, at2);
    check(at2 >= 0, $sformatf("%s: LOCK falls within 26 CLK (%0d)", label, at2 < 0 ? -1 : at2 - t0));
    up0 = n_up;
    clks(len - (nclk - t0));
    check(n_up == up0 && lock === 1'b0, $sformatf("%s: LOCK stays 0 to the gap's end (%0d CLK)", label, len));
    rf_vav = VRF40; car_vav = VC30;
    t0 = nclk;
    until_lock(1'b1, 34, at2);
    check(at2 >= 0, $sformatf("%s: LOCK rises within 34 CLK after it (%0d)", label, at2 < 0 ? -1 : at2 - t0));
  endtask

  initial begin
    #300000000;
    $fatal(1, "tb_bandsel: the bench ran past 300 us");
  end

  initial begin
    wait (m.params_ok);
    #10125 en = 1'b0;                           // power-up: EN low from 10 ns, before the first CLK edge
    f_l   = m.flock_of(VC30);
    vt_b0 = vt_for(1'b0, F_CH);
    vt_b1 = vt_for(1'b1, F_CH);
    fc0   = m.ffree_of(1'b0, vt_b0, vdd) + 0.5 * f_l;
    fc1   = m.ffree_of(1'b1, vt_b1, vdd) + 0.5 * f_l;

    if ($value$plusargs("reset_test=%s", mode)) begin
      // ---- the reset test ----
      sources(vt_b0, fc0, VC30, VRF40);
      if (mode == "auto1")       begin band = 1'b1; auto = 1'b1; end   // a search from the wrong band
      else if (mode == "auto0")  begin band = 1'b0; auto = 1'b0; end
      else if (mode == "toggle") begin band = 1'b1; auto = 1'b1; end   // AUTO and BAND moving
      else $fatal(1, "tb_bandsel: unknown +reset_test=%s (auto1, auto0 or toggle)", mode);
      clks(16);
      en = 1'b1;
      for (i = 0; i < 96; i++) begin            // 6 us
        clks(1);
        if (mode == "toggle" && i % 23 == 22) auto = ~auto;
        if (mode == "toggle" && i % 37 == 36) band = ~band;
      end
      en = 1'b0;
      clks(8);
      en = 1'b1;
      clks(64);
      $display("tb_bandsel: reset_test %s: LOCK %b BSEL %b at the end", mode, lock, bsel);
      $display("tb_bandsel: reset_unknowns = %0d", n_unknown);
      $finish(0);
    end

    $display("tb_bandsel: f_L %.4g MHz; VTUNE %.4f V puts BAND 0 at %.6g GHz (BAND 1 %.6g GHz), VTUNE %.4f V BAND 1 at %.6g GHz (BAND 0 %.6g GHz)",
             f_l / 1e6, vt_b0, m.ffree_of(1'b0, vt_b0, vdd) / 1e9, m.ffree_of(1'b1, vt_b0, vdd) / 1e9,
             vt_b1, m.ffree_of(1'b1, vt_b1, vdd) / 1e9, m.ffree_of(1'b0, vt_b1, vdd) / 1e9);

    // 1. Right band first: BAND 0 at the channel, the search starts there, never moves, and
    //    LOCK rises at the second good window's judging edge.
    case_begin("right_band");
    sources(vt_b0, fc0, VC30, VRF40);
    power(1'b0, 1'b1);
    n0 = n_bsel;
    until_lock(1'b1, 80, at);
    check(at == E_RIGHT, $sformatf("LOCK at CLK edge %0d after EN, expected %0d", at, E_RIGHT));
    check(n_bsel == n0 && bsel === 1'b0, $sformatf("BSEL stays 0 (%0d changes)", n_bsel - n0));
    check(locked === 1'b1, "the model's core is locked");
    $display("figure search_clk_right = %0d", at);
    d0 = n_down;
    clks(80);
    check(n_down == d0 && lock === 1'b1 && n_bsel == n0, "LOCK and BSEL hold for 10 windows");
    case_end();

    // 2. Wrong band first, both ways: the first window is bad, the band toggles at its judging
    //    edge, two good windows follow; LOCK within the 58-CLK budget.
    case_begin("wrong_band_b1_to_b0");
    sources(vt_b0, fc0, VC30, VRF40);
    power(1'b1, 1'b1);
    n0 = n_bsel;
    until_lock(1'b1, 80, at);
    check(at == E_WRONG && at <= BUDGET,
          $sformatf("LOCK at CLK edge %0d after EN, expected %0d (budget %0d)", at, E_WRONG, BUDGET));
    check(n_bsel == n0 + 1 && e_bsel == E_JUDGE1 && bsel === 1'b0,
          $sformatf("BSEL 1 -> 0 once, at edge %0d (%0d changes), expected %0d", e_bsel, n_bsel - n0, E_JUDGE1));
    check(locked === 1'b1, "the model's core is locked");
    $display("figure search_clk_wrong = %0d", at);
    d0 = n_down;
    clks(80);
    check(n_down == d0 && lock === 1'b1 && n_bsel == n0 + 1, "LOCK and BSEL hold for 10 windows");
    case_end();

    case_begin("wrong_band_b0_to_b1");
    sources(vt_b1, fc1, VC30, VRF40);
    power(1'b0, 1'b1);
    n0 = n_bsel;
    until_lock(1'b1, 80, at);
    check(at == E_WRONG, $sformatf("LOCK at CLK edge %0d after EN, expected %0d", at, E_WRONG));
    check(n_bsel == n0 + 1 && e_bsel == E_JUDGE1 && bsel === 1'b1,
          $sformatf("BSEL 0 -> 1 once, at edge %0d (%0d changes)", e_bsel, n_bsel - n0));
    check(locked === 1'b1, "the model's core is locked");
    case_end();

    // 3. No carrier (and no RF): no edges, every window bad: LOCK stays 0 for 10 windows and the
    //    band toggles at each judging edge, 32 + 14 k.
    case_begin("no_carrier");
    sources(vt_b0, fc0, 0.0, 0.0);
    power(1'b0, 1'b1);
    n0 = n_bsel; u0 = n_up;
    clks(E_JUDGE1 + 9 * E_NEXT + 7);
    check(n_up == u0 && lock === 1'b0, "LOCK stays 0 for 10 windows");
    check(n_bsel == n0 + 10, $sformatf("the band toggled at each of the 10 windows (%0d changes)", n_bsel - n0));
    case_end();

    // 3b. No carrier, the RF on: the free-running core beats with the RF at f_RF - f_free = 44 MHz
    //     on BAND 0 (22 edges a window, just outside 19-21) and at 201 MHz on BAND 1 (under the
    //     threshold after the low-pass): LOCK stays 0, the band alternates.
    case_begin("no_carrier_rf_on");
    sources(vt_b0, fc0, 0.0, VRF40);
    power(1'b0, 1'b1);
    n0 = n_bsel; u0 = n_up;
    clks(E_JUDGE1 + 9 * E_NEXT + 7);
    check(n_up == u0 && lock === 1'b0, "LOCK stays 0 for 10 windows");
    check(n_bsel == n0 + 10, $sformatf("the band toggled at each of the 10 windows (%0d changes)", n_bsel - n0));
    case_end();

    // 4. The window's bounds: AUTO low on BAND 0, no carrier, the RF beating with the
    //    free-running core at exactly 38, 44, 42 and 36 MHz: 19, 22, 21 and 18 edges in every
    //    window (a whole number of periods a window, no edge on a window's edge): LOCK 1, 0, 1, 0.
    case_begin("window_bounds");
    sources(vt_b0, fc0, 0.0, VRF40);
    power(1'b0, 1'b0);
    clks(24);
    begin : bounds
      real    fx [0:3];
      logic   want [0:3];
      integer k, bad;
      fx = '{38.0e6, 44.0e6, 42.0e6, 36.0e6};
      want = '{1'b1, 1'b0, 1'b1, 1'b0};
      for (k = 0; k < 4; k++) begin
        rf_hz = ffree_hz + fx[k];
        clks(40);
        bad = 0;
        for (i = 0; i < 24; i++) begin clks(1); if (lock !== want[k]) bad++; end
        check(bad == 0, $sformatf("IF %.0f MHz (%0d edges a window): LOCK %b, expected %b (%0d CLK otherwise)",
                                  fx[k] / 1e6, $rtoi(fx[k] * 0.5e-6 + 0.5), lock, want[k], bad));
      end
    end
    case_end();

    // 5. Locked, then gaps (R23): the IF off for 2 us and for 20 us, the RF under the detector's
    //    threshold (-56 dBm) for 5 us, the carrier off for 5 us (the free-running core's beat with
    //    the RF is then at 44 MHz, 22 edges). LOCK falls and recovers each time; the band never
    //    moves.
    case_begin("locked_gaps");
    sources(vt_b0, fc0, VC30, VRF40);
    power(1'b1, 1'b1);
    until_lock(1'b1, 80, at);
    check(at > 0 && at <= BUDGET, $sformatf("locked first (edge %0d)", at));
    b_hold = bsel; n0 = n_bsel;
    clks(20);
    gap(0, 32, "IF off 2 us");
    clks(20);
    gap(0, 320, "IF off 20 us");
    clks(20);
    gap(1, 80, "RF -56 dBm 5 us");
    clks(20);
    gap(2, 80, "carrier off 5 us");
    check(n_bsel == n0 && bsel === b_hold, $sformatf("the band never moved (%0d changes)", n_bsel - n0));
    case_end();

    // 6. AUTO low: BSEL is BAND at once (checked 5 ns after BAND moves); LOCK reports the windows
    //    (rises at edge 40 on the channel's band, falls on the other, rises again).
    case_begin("auto_low");
    sources(vt_b0, fc0, VC30, VRF40);
    power(1'b0, 1'b0);
    until_lock(1'b1, 80, at);
    check(at == E_RIGHT, $sformatf("LOCK at CLK edge %0d after EN on BAND 0, expected %0d", at, E_RIGHT));
    clks(8);
    band = 1'b1;
    #5000;
    check(bsel === 1'b1, "BSEL follows BAND 0 -> 1 within 5 ns");
    clks(1);
    e0 = nclk;
    until_lock(1'b0, 26, at);
    check(at >= 0, $sformatf("LOCK falls on BAND 1 within 26 CLK (%0d)", at < 0 ? -1 : at - e0));
    band = 1'b0;
    #5000;
    check(bsel === 1'b0, "BSEL follows BAND 1 -> 0 within 5 ns");
    clks(1);
    e0 = nclk;
    until_lock(1'b1, 26, at);
    check(at >= 0, $sformatf("LOCK rises on BAND 0 within 26 CLK (%0d)", at < 0 ? -1 : at - e0));
    case_end();

    // 7. AUTO cycled: locked after a search from BAND 1; AUTO low with BAND 1 hands the band bit to
    //    BAND (within AUTO's 3 synchronising flops) and LOCK falls; AUTO high restarts the search
    //    from BAND 1, which toggles once and locks within 36 CLK (up to 3 + 8 to the next judging
    //    edge, 14 to the next, 8 to the second good one). Then AUTO cycled on the right band: the
    //    band stays; LOCK is cleared while the search runs unless the judging edge that ends it
    //    comes first (the window before AUTO rose counts, it was on the same band), and is 1
    //    again 20 CLK after AUTO rose.
    case_begin("auto_cycled");
    sources(vt_b0, fc0, VC30, VRF40);
    power(1'b1, 1'b1);
    until_lock(1'b1, 80, at);
    check(at == E_WRONG && bsel === 1'b0, $sformatf("locked on BAND 0 at edge %0d", at));
    clks(5);
    auto = 1'b0; band = 1'b1;
    clks(4);
    check(bsel === 1'b1, "AUTO low: BSEL = BAND = 1 within 4 CLK");
    e0 = nclk;
    until_lock(1'b0, 26, at);
    check(at >= 0, $sformatf("LOCK falls on BAND 1 within 26 CLK (%0d)", at < 0 ? -1 : at - e0));
    clks(20);
    auto = 1'b1;
    e0 = nclk; n0 = n_bsel;
    clks(3);
    check(bsel === 1'b1 && lock === 1'b0, "AUTO high: the search starts from BAND = 1");
    until_lock(1'b1, 40, at);
    check(at >= 0 && at - e0 <= 36 && n_bsel == n0 + 1 && bsel === 1'b0,
          $sformatf("the search toggles once and locks on BAND 0, %0d CLK after AUTO rose (%0d changes)",
                    at < 0 ? -1 : at - e0, n_bsel - n0));
    clks(20);
    auto = 1'b0; band = 1'b0;
    clks(16);
    check(bsel === 1'b0 && lock === 1'b1, "AUTO low with BAND 0: BSEL 0, LOCK stays 1");
    d0 = n_down;
    auto = 1'b1;
    e0 = nclk; n0 = n_bsel;
    clks(20);
    check(lock === 1'b1 && n_bsel == n0 && bsel === 1'b0,
          $sformatf("AUTO high again: no toggle, LOCK 1 20 CLK after (%0d drops meanwhile)", n_down - d0));
    case_end();

    // 8. EN low mid-search (edge 36, in the settle after the toggle at 32): LOCK 0 and BSEL = BAND
    //    within 5 ns, no unknown; EN high again: a whole search, LOCK at edge 54. Then AUTO
    //    toggled mid-search (low for 2 CLK at edge 34): the search restarts and locks, outputs known.
    case_begin("en_low_mid_search");
    sources(vt_b0, fc0, VC30, VRF40);
    power(1'b1, 1'b1);
    clks(36);
    check(bsel === 1'b0 && lock === 1'b0, "toggled to BAND 0 at edge 32, searching");
    en = 1'b0;
    #5000;
    check(bsel === 1'b1 && lock === 1'b0, $sformatf("EN low: BSEL %b = BAND 1, LOCK %b within 5 ns", bsel, lock));
    clks(8);
    en = 1'b1;
    until_lock(1'b1, 80, at);
    check(at == E_WRONG && bsel === 1'b0, $sformatf("EN high again: LOCK at edge %0d, expected %0d", at, E_WRONG));
    case_end();

    case_begin("auto_toggled_mid_search");
    power(1'b1, 1'b1);
    clks(34);
    auto = 1'b0;
    clks(2);
    auto = 1'b1;
    until_lock(1'b1, 80, at);
    check(at > 0 && bsel === 1'b0, $sformatf("the search restarts and locks on BAND 0 (edge %0d)", at));
    case_end();

    // 9. CLK stopped (R27): the band and LOCK hold while it is stopped, whatever the IF does;
    //    after it resumes, the window that spans the stop is judged on a count modulo 256 (bad
    //    here), so LOCK holds if the IF is still there, and falls within 24 CLK (the spanning
    //    window's rest and two whole windows) if it went meanwhile. Mid-search (stopped in the
    //    settle after the toggle at edge 32): the band holds; after CLK resumes the next window
    //    starts from the count before the stop, reads bad and toggles, so the search takes one
    //    more round (14 + 14 + 8 CLK after that window's judging edge): locked within 64 CLK.
    case_begin("clk_stopped");
    sources(vt_b0, fc0, VC30, VRF40);
    power(1'b1, 1'b1);
    until_lock(1'b1, 80, at);
    clks(5);
    clk_run = 1'b0;
    n0 = n_bsel; d0 = n_down;
    for (i = 0; i < 30; i++) #100000;           // 3 us stopped
    check(n_bsel == n0 && n_down == d0 && lock === 1'b1 && bsel === 1'b0, "stopped 3 us: BSEL and LOCK hold");
    clk_run = 1'b1;
    clks(80);
    check(n_down == d0 && lock === 1'b1, "resumed with the IF there: LOCK holds for 10 windows");
    clks(3);
    clk_run = 1'b0;
    #1000000;
    rf_vav = 0.0;                               // the IF goes while CLK is stopped
    for (i = 0; i < 20; i++) #100000;
    check(n_down == d0 && lock === 1'b1 && n_bsel == n0, "stopped, the IF gone: LOCK and BSEL hold");
    clk_run = 1'b1;
    clks(1);
    e0 = nclk;
    until_lock(1'b0, 26, at);
    check(at >= 0 && at - e0 <= 23, $sformatf("resumed: LOCK falls %0d CLK after the first edge (at most 24)",
                                              at < 0 ? -1 : at - e0 + 1));
    $display("figure clk_resume_lock_clk = %0d", at < 0 ? -1 : at - e0 + 1);
    rf_vav = VRF40;
    until_lock(1'b1, 34, at);
    check(at >= 0, "the IF back: LOCK rises");
    power(1'b1, 1'b1);                          // mid-search
    clks(36);
    clk_run = 1'b0;
    n0 = n_bsel;
    for (i = 0; i < 20; i++) #100000;
    check(n_bsel == n0 && bsel === 1'b0 && lock === 1'b0, "stopped mid-search: BSEL and LOCK hold");
    clk_run = 1'b1;
    clks(1);
    e0 = nclk;
    until_lock(1'b1, 64, at);
    check(at >= 0 && bsel === 1'b0, $sformatf("resumed mid-search: the search ends, locked on BAND 0, %0d CLK after the first edge",
                                              at < 0 ? -1 : at - e0 + 1));
    case_end();

    // 10. VTUNE mis-set by 3 f_L (R25): BAND 0 3 f_L under the carrier (BAND 1 176 MHz under),
    //     then BAND 1 3 f_L over it (BAND 0 189 MHz over). On the near band the core slips at
    //     sqrt(9 - 1) f_L = 22.6 MHz (11-13 edges a window in the model); on the far one det
    //     follows the carrier's 176-189 MHz beat (about 90 edges): every window bad, LOCK stays 0
    //     and the band toggles at each.
    case_begin("vtune_misset_3fl");
    vt_a = vt_for(1'b0, F_CH - 3.0 * f_l);
    vt_b = vt_for(1'b1, F_CH + 3.0 * f_l);
    sources(vt_a, F_CH, VC30, VRF40);
    power(1'b0, 1'b1);
    n0 = n_bsel; u0 = n_up;
    clks(E_JUDGE1 + 9 * E_NEXT + 7);
    check(n_up == u0 && lock === 1'b0 && n_bsel == n0 + 10,
          $sformatf("BAND 0 at %.6g GHz, BAND 1 at %.6g GHz: LOCK stays 0, %0d toggles in 10 windows",
                    m.ffree_of(1'b0, vt_a, vdd) / 1e9, m.ffree_of(1'b1, vt_a, vdd) / 1e9, n_bsel - n0));
    sources(vt_b, F_CH, VC30, VRF40);
    power(1'b1, 1'b1);
    n0 = n_bsel; u0 = n_up;
    clks(E_JUDGE1 + 9 * E_NEXT + 7);
    check(n_up == u0 && lock === 1'b0 && n_bsel == n0 + 10,
          $sformatf("BAND 1 at %.6g GHz, BAND 0 at %.6g GHz: LOCK stays 0, %0d toggles in 10 windows",
                    m.ffree_of(1'b1, vt_b, vdd) / 1e9, m.ffree_of(1'b0, vt_b, vdd) / 1e9, n_bsel - n0));
    case_end();

    // 11. The listed limitation (architecture, "Band-select search"): BAND 0 set
    //     sqrt(40^2 + f_L^2) = 40.79 MHz over the carrier, so the unlocked core's beat with the
    //     carrier is at 40 MHz and the detector counts 20 edges a window. Shown, not judged.
    cname = "limitation";
    f_beat = $sqrt(F_IF * F_IF + f_l * f_l);
    sources(vt_for(1'b0, F_CH + f_beat), F_CH, VC30, VRF40);
    power(1'b0, 1'b1);
    until_lock(1'b1, 80, at);
    clks(16);
    $display("limitation: an unlocked core 40 MHz from the carrier reads as locked: LOCK %b (rose at edge %0d), the model's core locked = %b, slips %0d; listed, not counted",
             lock, at, locked, slips);

    // Every CLK edge since power-up saw BSEL and LOCK known.
    cname = "known_outputs";
    check(n_unknown == 0, $sformatf("BSEL and LOCK known at every CLK edge (%0d unknown)", n_unknown));

    $display("tb_bandsel: %0d checks passed, %0d failed", n_pass, n_fail);
    $finish(0);
  end

endmodule
