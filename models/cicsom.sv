// cicsom_model: timed real-number model of the cicsom macro (architecture.md, "Model").
//
// The core is an oscillator injected by the carrier (Adler); its own swing is the LO that mixes the
// RF down to the IF. theta is the core's phase minus the carrier's (rad, unwrapped):
//
//   dtheta/dt = 2*pi*(f_free(band, vtune, vdd) - f_c(t)) - 2*pi*f_L*sin(theta)
//   f_L       = k_core * g_inj * V_c                       lock range (Hz) at carrier amplitude V_c
//   IF(t)     = CG(theta) * [ V_rf * cos(phi_rf(t) - phi_c(t) - theta) * R(f_rf - f_LO)
//                           + V_c  * cos(theta)                        * R(f_c - f_LO) ]
//   CG(theta) = cg0 + cg1*sin(theta)                       V/V, IF peak at the load over V_rf
//   f_free    = table_band(vtune) + push*(vdd - vdd0), through a first-order lag tau_tune
//
// Each term is the beat of one injected tone with the LO (f_LO = f_c + dtheta/dt/2pi). R(df) is its
// response against the locked RF's, as magnitude factors at the beat's instantaneous frequency
// (design-review finding R24):
//   R(df)     = T(df) H(|df|) / (T(f_if) H(f_if))
//   T(df)     = 1/sqrt(1 + (2 Q_L df/f_free)^2)            the tank's Lorentzian at the tone
//   H(f)      = (f/f_hp)^2/(1 + (f/f_hp)^2) / sqrt(1 + (f/f_lp)^2)
//               the IF chain: two real poles of high-pass at f_hp, one of low-pass at f_lp
// CG is measured at f_if, so R(f_if) = 1 leaves the locked IF as it was. Locked, the carrier's term
// is at DC and H(0) = 0 removes it; unlocked, it is the beat at |f_c - f_LO| (150-250 MHz on the
// wrong band), with the RF's at |f_rf - f_LO|. Phase shifts of the chain are not modelled.
//
// Lock detector (cicsom_ifdet): the IF through two real poles at f_det (80 MHz: -1.9 dB at 40 MHz,
// -13 dB at 150 MHz), then a comparator: det rises when that exceeds det_thr_v and falls when it
// drops under det_thr_v - det_hyst_v (volts at the low-pass's output, which has the IF's scale;
// the smallest 40 MHz IF counted is det_thr_v / 0.8 peak). EN low: det 0, the low-pass at rest.
//
// A carrier above f_free locks at theta = -asin((f_c - f_free)/f_L) < 0. V_c and V_rf are the
// sources' available peak voltages into 50 ohm, sqrt(2*50*P). phi_c and phi_rf are integrated here
// from the frequency inputs, so an FM source is just a frequency input that moves.
//
// Integration: a fixed step STEP_PS. At each tick t_k the inputs are sampled and held over
// (t_{k-1}, t_k]; theta is advanced by RK4, f_free by the lag's exact response (which RK4's stages
// see at their own times), the phases by f*h. A driver that changes inputs exactly on a tick races
// the sample by one step; the drivers here act half a step off the grid.
// The IF and the detector run on the same 250 ps tick, with no finer step and no envelope: the
// fastest beat the wrong band gives (S + 40 MHz, S up to 250 MHz) has 14 ticks a cycle, the 40 MHz
// IF 100; each detector pole (2 pi f_det h = 0.126 rad a tick) is advanced exactly for an input
// held at the mean of the tick's two IF samples, which keeps its gain at 290 MHz within 1 % and
// its delay within a few ps of the continuous filter's; the comparator's edges land on ticks
// (250 ps), which moves no edge across a 0.5 us window that does not start on a tick. A finer
// step would cost the whole model's time for the detector alone; an envelope would lose the
// edges that the logic counts.
//
// Lock judge: locked = en, |f_free - f_c| < f_L, and over the last LOCK_WIN_S (100 ns) theta moved
// less than LOCK_DTH_RAD (1 deg, a mean frequency error under 28 kHz) with no slip. At 0.5 f_L and
// 8 MHz theta settles with tau = 1/(2*pi*f_L*cos(theta)) = 23 ns, so the flag rises about 180 ns
// after the carrier; a 300 kHz, 100 kHz-rate FM 1 MHz inside the range moves theta 0.3 deg per
// 100 ns, which stays locked.
//
// Parameters come at time 0 from the file named by +cicsom_params=PATH (format in load_params).
// Ports are real (Icarus 13 takes real ports under -g2012), but for en, band, locked and det.

`timescale 1ps/1fs

module cicsom_model #(
  parameter integer STEP_PS      = 250,       // 100 points a cycle of the 40 MHz IF; RK4 on MHz beats
  parameter real    LOCK_WIN_S   = 100e-9,    // window of the lock judge
  parameter real    LOCK_DTH_RAD = 0.0174533  // 1 deg of theta over that window
) (
  input  logic   en,        // low: core off, ifout 0, locked 0, theta held
  input  logic   band,      // 1: low band
  input  real    vtune,     // V
  input  real    vdd,       // V
  input  real    car_vav,   // carrier's available peak voltage (V)
  input  real    car_hz,    // carrier's instantaneous frequency (Hz)
  input  real    rf_vav,    // RF's available peak voltage (V)
  input  real    rf_hz,     // RF's instantaneous frequency (Hz)
  output real    theta,     // core phase minus carrier phase (rad, unwrapped)
  output real    ifout,     // IF at the load (V)
  output real    ffree_hz,  // free-running frequency after the tuning lag
  output real    flock_hz,  // f_L
  output logic   locked,
  output integer slips,     // signed 2*pi slips of theta since enable
  output logic   det        // the lock detector's comparator: its rising edges are counted
);

  localparam real    PI   = 3.14159265358979323846;
  localparam real    TWOPI = 2.0 * PI;
  localparam integer NWIN = $rtoi(LOCK_WIN_S / (STEP_PS * 1.0e-12) + 0.5);  // window in ticks at STEP_PS
  localparam integer MAXP = 64;                                         // table points at most
  localparam integer MAXT = 80;                                         // tokens a line at most

  // ---- parameters, from the file ----
  string  params_file;
  string  corner;
  real    vdd0_v, push_hz_per_v, g_inj_s, g_inj_rf_s, k_core_hz_per_a;
  real    cg0_vv, cg1_vv, tau_tune_s, f_if_hz;
  real    tank_ql, if_hp_hz, if_lp_hz, det_lp_hz, det_thr_v, det_hyst_v;   // optional keys
  real    vt_v [0:MAXP-1];
  real    fb0_hz [0:MAXP-1];
  real    fb1_hz [0:MAXP-1];
  integer npts;
  bit     params_ok = 0;          // drivers wait on this before calling ffree_of / flock_of

  // ---- state ----
  real    th   = 0.0;             // theta
  real    ff   = 0.0;             // f_free after the lag
  real    phc  = 0.0, phr = 0.0;  // carrier and RF phases, wrapped to [0, 2pi)
  real    fl   = 0.0;             // f_L this step
  bit     started = 0;            // first tick seen: the lag starts settled
  logic   en_q = 0;               // en at the previous tick
  integer n0   = 0;               // slip index at enable
  integer nidx = 0;               // slip index: floor((theta + pi)/2pi)
  real    t_slip = -1.0;          // time of the last slip since enable (ps); < 0: none
  real    thw [0:NWIN-1];         // theta over the last window, a ring
  integer wpos = 0, nfill = 0;
  integer step_ps = STEP_PS;      // the tick (ps); set_step may coarsen it before a run
  real    h    = STEP_PS * 1.0e-12;  // the tick (s)
  integer nwin = NWIN;            // the lock window in ticks

  initial begin
    theta = 0.0; ifout = 0.0; ffree_hz = 0.0; flock_hz = 0.0; locked = 1'b0; slips = 0; det = 1'b0;
  end

  // ================= parameter file =================

  // A number: [+-] digits [. digits] [e [+-] digits] (or a leading '.'); no nan, inf or hex.
  function automatic bit is_num(input string s);
    integer i, n, nd;
    byte    c;
    n = s.len(); i = 0; nd = 0;
    if (n == 0) return 0;
    c = s[0];
    if (c == "+" || c == "-") i++;
    while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
    if (i < n && s[i] == ".") begin
      i++;
      while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
    end
    if (nd == 0) return 0;
    if (i < n && (s[i] == "e" || s[i] == "E")) begin
      i++; nd = 0;
      if (i < n && (s[i] == "+" || s[i] == "-")) i++;
      while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
      if (nd == 0) return 0;
    end
    return i == n;
  endfunction

  function automatic real fabs(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic bit bad_real(input real x);  // NaN or infinite
    return (x != x) || (x > 1.0e300) || (x < -1.0e300);
  endfunction

  string  tok [0:MAXT-1];
  integer ntok;

  // Splits a line at blanks into tok[0:ntok-1]; a '#' ends the line.
  task automatic split(input string line);
    integer i, st;
    byte    c;
    ntok = 0; st = -1;
    for (i = 0; i <= line.len(); i++) begin
      c = (i < line.len()) ? line[i] : " ";
      if (c == "#" && st < 0) break;
      if (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13) begin   // blank, tab, LF, CR
        if (st >= 0) begin
          if (ntok == MAXT) $fatal(1, "cicsom_model: %s: a line with more than %0d fields",
                                   params_file, MAXT);
          tok[ntok] = line.substr(st, i - 1); ntok++; st = -1;
        end
      end else if (st < 0) st = i;
    end
  endtask

  // Value i of the current line's key, a number; stops on anything else.
  // (Read with $sscanf from a plain string: Icarus 13's atoreal on an array element crashes vvp.)
  function automatic real num_at(input integer i, input integer lineno);
    string s;
    real   r;
    s = tok[i];
    if (!is_num(s) || $sscanf(s, "%g", r) != 1)
      $fatal(1, "cicsom_model: %s: line %0d: %s: \"%s\" is not a number",
             params_file, lineno, tok[0], s);
    return r;
  endfunction

  // File format: one key and its value(s) a line, blank-separated; '#' starts a comment; every key
  // below at most once, the first 13 exactly once; unknown keys are errors. The last six are
  // optional, with these defaults (typical until block benches state them):
  //   tank_ql     8       the tank's loaded Q (coil Q 10 with the core's loading)
  //   if_hp_hz    20e6    the IF amplifier's high-pass, two real poles
  //   if_lp_hz    300e6   the IF amplifier's low-pass, one real pole
  //   det_lp_hz   80e6    the detector's low-pass, two real poles
  //   det_thr_v   1e-3    the detector's threshold at its low-pass's output
  //   det_hyst_v  0.5e-3  and its hysteresis (the comparator falls at det_thr_v - det_hyst_v)
  localparam integer NREQ = 13, NKEY = 19;
  task automatic load_params();
    integer fd, lineno, i, n_b0, n_b1, k;
    string  line, key;
    string  keys [0:NKEY-1];
    bit     seen [0:NKEY-1];
    real    v;
    keys = '{"corner", "vdd0_v", "ffree_vt_v", "ffree_b0_hz", "ffree_b1_hz", "push_hz_per_v",
             "g_inj_s", "g_inj_rf_s", "k_core_hz_per_a", "cg0_vv", "cg1_vv", "tau_tune_s",
             "f_if_hz", "tank_ql", "if_hp_hz", "if_lp_hz", "det_lp_hz", "det_thr_v", "det_hyst_v"};
    tank_ql = 8.0; if_hp_hz = 20.0e6; if_lp_hz = 300.0e6;
    det_lp_hz = 80.0e6; det_thr_v = 1.0e-3; det_hyst_v = 0.5e-3;
    for (i = 0; i < NKEY; i++) seen[i] = 0;
    if (!$value$plusargs("cicsom_params=%s", params_file) || params_file.len() == 0)
      $fatal(1, "cicsom_model: no parameter file: give +cicsom_params=PATH");
    fd = $fopen(params_file, "r");
    if (fd == 0) $fatal(1, "cicsom_model: %s: cannot open the parameter file", params_file);
    npts = 0; n_b0 = 0; n_b1 = 0; lineno = 0;
    while ($fgets(line, fd) > 0) begin
      lineno++;
      split(line);
      if (ntok == 0) continue;
      key = tok[0];
      k = -1;
      for (i = 0; i < NKEY; i++) if (keys[i] == key) k = i;
      if (k < 0) $fatal(1, "cicsom_model: %s: line %0d: unknown key \"%s\"", params_file, lineno, key);
      if (seen[k]) $fatal(1, "cicsom_model: %s: line %0d: key %s given twice", params_file, lineno, key);
      seen[k] = 1;
      if (ntok < 2) $fatal(1, "cicsom_model: %s: line %0d: key %s has no value", params_file, lineno, key);
      if (k >= 2 && k <= 4) begin                          // the tuning table's rows
        if (ntok - 1 > MAXP)
          $fatal(1, "cicsom_model: %s: line %0d: %s has more than %0d points", params_file, lineno,
                 key, MAXP);
        for (i = 1; i < ntok; i++) begin
          v = num_at(i, lineno);
          case (k)
            2: vt_v[i-1] = v;
            3: fb0_hz[i-1] = v;
            4: fb1_hz[i-1] = v;
          endcase
        end
        case (k)
          2: npts = ntok - 1;
          3: n_b0 = ntok - 1;
          4: n_b1 = ntok - 1;
        endcase
      end else begin
        if (ntok != 2)
          $fatal(1, "cicsom_model: %s: line %0d: key %s takes one value, not %0d", params_file,
                 lineno, key, ntok - 1);
        if (k == 0) corner = tok[1];
        else begin
          v = num_at(1, lineno);
          case (k)
            1:  vdd0_v = v;
            5:  push_hz_per_v = v;
            6:  g_inj_s = v;
            7:  g_inj_rf_s = v;
            8:  k_core_hz_per_a = v;
            9:  cg0_vv = v;
            10: cg1_vv = v;
            11: tau_tune_s = v;
            12: f_if_hz = v;
            13: tank_ql = v;
            14: if_hp_hz = v;
            15: if_lp_hz = v;
            16: det_lp_hz = v;
            17: det_thr_v = v;
            18: det_hyst_v = v;
          endcase
        end
      end
    end
    $fclose(fd);
    for (i = 0; i < NREQ; i++)
      if (!seen[i]) $fatal(1, "cicsom_model: %s: missing key %s", params_file, keys[i]);
    if (n_b0 != npts || n_b1 != npts)
      $fatal(1, "cicsom_model: %s: table lengths differ: ffree_vt_v %0d, ffree_b0_hz %0d, ffree_b1_hz %0d",
             params_file, npts, n_b0, n_b1);
    if (npts < 2)
      $fatal(1, "cicsom_model: %s: the tuning table needs 2 points at least, not %0d", params_file, npts);
    for (i = 1; i < npts; i++)
      if (!(vt_v[i] > vt_v[i-1]))
        $fatal(1, "cicsom_model: %s: ffree_vt_v not ascending at point %0d (%g after %g)",
               params_file, i, vt_v[i], vt_v[i-1]);
    for (i = 0; i < npts; i++)
      if (!(fb0_hz[i] > 0.0) || !(fb1_hz[i] > 0.0))
        $fatal(1, "cicsom_model: %s: free-running frequencies must be positive (point %0d)",
               params_file, i);
    if (!(vdd0_v > 0.0))   $fatal(1, "cicsom_model: %s: vdd0_v must be positive", params_file);
    if (!(g_inj_s > 0.0))  $fatal(1, "cicsom_model: %s: g_inj_s must be positive", params_file);
    if (!(k_core_hz_per_a > 0.0))
      $fatal(1, "cicsom_model: %s: k_core_hz_per_a must be positive", params_file);
    if (tau_tune_s < 0.0)  $fatal(1, "cicsom_model: %s: tau_tune_s must not be negative", params_file);
    if (!(f_if_hz > 0.0) || !(tank_ql > 0.0) || !(if_hp_hz > 0.0) || !(if_lp_hz > 0.0)
        || !(det_lp_hz > 0.0))
      $fatal(1, "cicsom_model: %s: f_if_hz, tank_ql, if_hp_hz, if_lp_hz and det_lp_hz must be positive",
             params_file);
    if (!(det_thr_v > 0.0) || det_hyst_v < 0.0 || !(det_hyst_v < det_thr_v))
      $fatal(1, "cicsom_model: %s: need det_thr_v > 0 and 0 <= det_hyst_v < det_thr_v", params_file);
  endtask

  // ================= the equations =================

  // f_free's target: the band's table, piecewise-linear in vtune (clamped at its ends), pushed by
  // the supply. (The lag comes after, in the tick.)
  function automatic real ffree_of(input logic b, input real vt, input real vd);
    real    f;
    integer i;
    if (vt <= vt_v[0])           f = b ? fb1_hz[0] : fb0_hz[0];
    else if (vt >= vt_v[npts-1]) f = b ? fb1_hz[npts-1] : fb0_hz[npts-1];
    else begin
      i = 0;
      while (vt >= vt_v[i+1]) i++;
      if (b) f = fb1_hz[i] + (fb1_hz[i+1] - fb1_hz[i]) * (vt - vt_v[i]) / (vt_v[i+1] - vt_v[i]);
      else   f = fb0_hz[i] + (fb0_hz[i+1] - fb0_hz[i]) * (vt - vt_v[i]) / (vt_v[i+1] - vt_v[i]);
    end
    return f + push_hz_per_v * (vd - vdd0_v);
  endfunction

  // f_L = k_core * g_inj * V_c
  function automatic real flock_of(input real vc);
    return k_core_hz_per_a * g_inj_s * vc;
  endfunction

  // T(df) H(|df|): the tank's Lorentzian at a tone df from f_free, the IF chain at the beat |df|
  function automatic real resp_abs(input real df, input real f0);
    real x, f, hp2;
    x = 2.0 * tank_ql * df / f0;
    f = fabs(df) / if_hp_hz;
    hp2 = f * f;
    return hp2 / (1.0 + hp2) / $sqrt((1.0 + x * x) * (1.0 + (df / if_lp_hz) * (df / if_lp_hz)));
  endfunction

  // R(df) = T(df) H(|df|) / (T(f_if) H(f_if)): a beat's response against the locked RF's
  function automatic real resp(input real df, input real f0);
    return resp_abs(df, f0) / resp_abs(f_if_hz, f0);
  endfunction

  // Restarts theta (bench and driver trials: the core's phase at power-up), as after an enable.
  task automatic restart(input real th0);
    th = th0; theta = th0;
    nidx = $rtoi($floor((th + PI) / TWOPI)); n0 = nidx; slips = 0;
    t_slip = -1.0; nfill = 0; wpos = 0; locked = 1'b0;
  endtask

  // Which state or input is NaN or infinite (only called once the sum below says one is).
  task automatic diagnose();
    if (bad_real(vtune))   $fatal(1, "cicsom_model: vtune is %g at %0.3f ns", vtune, $realtime / 1e3);
    if (bad_real(vdd))     $fatal(1, "cicsom_model: vdd is %g at %0.3f ns", vdd, $realtime / 1e3);
    if (bad_real(car_vav)) $fatal(1, "cicsom_model: car_vav is %g at %0.3f ns", car_vav, $realtime / 1e3);
    if (bad_real(rf_vav))  $fatal(1, "cicsom_model: rf_vav is %g at %0.3f ns", rf_vav, $realtime / 1e3);
    if (bad_real(car_hz))  $fatal(1, "cicsom_model: car_hz is %g at %0.3f ns", car_hz, $realtime / 1e3);
    if (bad_real(rf_hz))   $fatal(1, "cicsom_model: rf_hz is %g at %0.3f ns", rf_hz, $realtime / 1e3);
    $fatal(1, "cicsom_model: a state is not finite at %0.3f ns: theta %g, f_free %g, phi_c %g, phi_rf %g, ifout %g",
           $realtime / 1e3, th, ff, phc, phr, ifout);
  endtask

  // The slow inputs (band, vtune, vdd and the amplitudes) set f_free's target and f_L; these are
  // recomputed only at a tick that finds one of them changed (Icarus spends about 0.4 us a
  // statement, so the tick below is kept short).
  logic band_q;
  real  vtune_q, vdd_q, car_vav_q, rf_vav_q;
  real ft = 0.0;                 // f_free's target
  real eh = 0.0, e1 = 0.0;       // the lag's decay over half a step and a step
  real f0, d0, dh, d1, k1, k2, k3, k4, dold, fin;
  integer n;
  // the IF's two beats and the detector
  real th_prev = 0.0;            // theta before this tick
  real f_lo_c;                   // f_LO - f_c over the tick (Hz)
  real if_prev = 0.0;            // the IF at the previous tick
  real y1 = 0.0, y2 = 0.0, y1_prev; // the detector's low-pass, its two poles
  real a_det = 0.0;              // 1 - exp(-2 pi f_det h)

  localparam real WIN_PS = LOCK_WIN_S * 1.0e12;

  // A coarser tick for a driver's runs that need no waveform (the lock range search): RK4's fixed
  // points are the equation's own at any step, so a coarser step leaves the lock range where it
  // is. A whole multiple of STEP_PS (the lock window's ring is sized for STEP_PS); theta, the
  // phases and the lag carry on, the lock judge starts anew.
  task automatic set_step(input integer ps);
    if (ps < STEP_PS || ps % STEP_PS != 0)
      $fatal(1, "cicsom_model: set_step(%0d): the tick must be a whole multiple of %0d ps", ps, STEP_PS);
    step_ps = ps;
    h = ps * 1.0e-12;
    a_det = 1.0 - $exp(-TWOPI * det_lp_hz * h);
    nwin = $rtoi(LOCK_WIN_S / h + 0.5);
    eh = (tau_tune_s > 0.0) ? $exp(-0.5 * h / tau_tune_s) : 0.0;
    e1 = eh * eh;
    nfill = 0; wpos = 0; locked = 1'b0;
  endtask

  initial begin
    load_params();
    if (tau_tune_s > 0.0) begin eh = $exp(-0.5 * h / tau_tune_s); e1 = eh * eh; end
    a_det = 1.0 - $exp(-TWOPI * det_lp_hz * h);
    params_ok = 1;
    forever begin
      #(step_ps);
      // ---- one tick: the inputs held over the step just ended ----
      if ($isunknown(en) || $isunknown(band))
        $fatal(1, "cicsom_model: en is %b and band is %b at %0.3f ns", en, band, $realtime / 1e3);
      if (!started || band !== band_q || vtune != vtune_q || vdd != vdd_q || car_vav != car_vav_q
          || rf_vav != rf_vav_q) begin
        band_q = band; vtune_q = vtune; vdd_q = vdd; car_vav_q = car_vav; rf_vav_q = rf_vav;
        fin = vtune + vdd + car_vav + rf_vav;
        if (fin - fin != 0.0) diagnose();
        if (car_vav < 0.0 || rf_vav < 0.0)
          $fatal(1, "cicsom_model: negative amplitude at %0.3f ns (car_vav %g, rf_vav %g)",
                 $realtime / 1e3, car_vav, rf_vav);
        ft = ffree_of(band, vtune, vdd);                  // table_band(vtune) + push*(vdd - vdd0)
        fl = flock_of(car_vav);                           // f_L = k_core*g_inj*V_c
        flock_hz = fl;
        if (!started) begin ff = ft; started = 1; end     // the lag starts settled
      end
      f0 = ff;
      ff = ft + (f0 - ft) * e1;                           // first-order lag, exact over the step
      th_prev = th;
      if (en) begin
        if (!en_q) restart(th);                           // enable: slips and lock judge anew
        // RK4 on dtheta/dt = 2pi*(f_free - f_c) - 2pi*f_L*sin(theta), f_free at each stage from
        // the lag's exact response
        d0 = f0 - car_hz;
        dh = ft + (f0 - ft) * eh - car_hz;
        d1 = ff - car_hz;
        k1 = TWOPI * (d0 - fl * $sin(th));
        k2 = TWOPI * (dh - fl * $sin(th + 0.5 * h * k1));
        k3 = TWOPI * (dh - fl * $sin(th + 0.5 * h * k2));
        k4 = TWOPI * (d1 - fl * $sin(th + h * k3));
        th = th + h / 6.0 * (k1 + 2.0 * (k2 + k3) + k4);
        // slips: theta passing an odd multiple of pi
        n = $rtoi($floor((th + PI) / TWOPI));
        if (n != nidx) begin nidx = n; t_slip = $realtime; end
        slips = nidx - n0;
        // lock judge: |f_free - f_c| < f_L, theta still over the window, no slip in it
        dold = thw[wpos];                                 // theta nwin ticks ago, once filled
        thw[wpos] = th;
        wpos = (wpos == nwin - 1) ? 0 : wpos + 1;
        if (nfill < nwin) nfill = nfill + 1;
        locked = (nfill == nwin) && (ff - car_hz < fl) && (car_hz - ff < fl)
                 && (th - dold < LOCK_DTH_RAD) && (dold - th < LOCK_DTH_RAD)
                 && (t_slip < 0.0 || $realtime - t_slip >= WIN_PS);
      end
      en_q = en;
      // the sources' phases, wrapped to [0, 2pi)
      phc = phc + TWOPI * car_hz * h;  phc = phc - TWOPI * $floor(phc / TWOPI);
      phr = phr + TWOPI * rf_hz * h;   phr = phr - TWOPI * $floor(phr / TWOPI);
      // IF = CG(theta) * [V_rf cos(phi_rf - phi_c - theta) R(f_rf - f_LO) + V_c cos(theta) R(f_c - f_LO)],
      // CG(theta) = cg0 + cg1*sin(theta), f_LO - f_c = dtheta/dt / 2pi over the tick
      if (en) begin
        f_lo_c = (th - th_prev) / (TWOPI * h);
        ifout = (cg0_vv + cg1_vv * $sin(th))
                * (rf_vav * $cos(phr - phc - th) * resp(rf_hz - car_hz - f_lo_c, ff)
                   + car_vav * $cos(th) * resp(-f_lo_c, ff));
        // the detector: two poles at f_det, each exact for its input held at the tick's mean
        y1_prev = y1;
        y1 = y1 + a_det * (0.5 * (if_prev + ifout) - y1);
        y2 = y2 + a_det * (0.5 * (y1_prev + y1) - y2);
        if (!det && y2 > det_thr_v) det = 1'b1;
        else if (det && y2 < det_thr_v - det_hyst_v) det = 1'b0;
      end else begin
        ifout = 0.0; y1 = 0.0; y2 = 0.0; det = 1'b0;
      end
      if_prev = ifout;
      if (!en) locked = 1'b0;
      fin = th + ff + phc + phr + ifout + y2 + car_hz + rf_hz; // NaN or Inf anywhere makes this so
      if (fin - fin != 0.0) diagnose();
      theta = th; ffree_hz = ff;
    end
  end

endmodule
