// cicsom_run: runs the model (models/cicsom.sv) one way, chosen by plusargs, and prints its
// figures as "name = number" lines for the command benches. Every error stops with $fatal.
//
//   +cicsom_params=PATH +band=0|1 +vtune=V +vdd=V    always
//   +mode=phase +pdbm=P +df_hz=D                      locked phase at f_free + D
//   +mode=range [+pmin=-45 +pmax=-15 +pstep=2.5]      simulated lock range against the formula
//   +mode=fm [+pdbm=-30 +prf=-40 +fif=40e6 +dev=300e3 +rate=100e3 +inside=1e6
//             +tsettle=2e-6 +trec=30e-6 +dt_out=0.5e-9] +out=PATH   shared-FM IF record
//
// Powers are available powers from 50 ohm: V_av = sqrt(2*50*P). The driver acts half a tick off
// the model's grid, so the model samples every input change at the next tick without a race.

`timescale 1ps/1fs

module cicsom_run;

  localparam integer STEP_PS = 250;              // the model's tick
  localparam integer HALF_PS = STEP_PS / 2;
  localparam real    PI      = 3.14159265358979323846;

  // Lock range search (mode range): the tick 1 ns, resolution EPS of f_L (see range_one).
  localparam integer RANGE_STEP_PS = 1000;
  localparam real    EPS           = 1.0e-3;

  logic   en = 1'b0, band = 1'b0;
  real    vtune = 0.0, vdd = 0.0, car_vav = 0.0, car_hz = 0.0, rf_vav = 0.0, rf_hz = 0.0;
  real    theta, ifout, ffree_hz, flock_hz;
  logic   locked, det;
  integer slips;

  cicsom_model #(.STEP_PS(STEP_PS)) dut (.*);

  string  mode;
  real    f0;                                    // the model's f_free at band, vtune, vdd

  // ---- plusargs ----
  task automatic arg_real(input string name, input bit required, input real dflt, output real r);
    string s, fmt;
    fmt = {name, "=%s"};
    if (!$value$plusargs(fmt, s)) begin
      if (required) $fatal(1, "cicsom_run: +%s=... is required in mode %s", name, mode);
      r = dflt;
      return;
    end
    if (!dut.is_num(s) || $sscanf(s, "%g", r) != 1)
      $fatal(1, "cicsom_run: +%s=%s is not a number", name, s);
  endtask

  function automatic real vav_of_dbm(input real p_dbm);   // sqrt(2*50*P)
    return $sqrt(100.0 * 1.0e-3 * $pow(10.0, p_dbm / 10.0));
  endfunction

  function automatic real wrap(input real x);             // to (-pi, pi]
    return x - 2.0 * PI * $ceil((x - PI) / (2.0 * PI));
  endfunction

  // ---- mode phase ----
  // Carrier at f_free + D from theta = 0 at t = 0; settled when theta moves under 0.001 deg over
  // 100 ns, judged every 10 ns from 200 ns, up to 10 us.
  task automatic run_phase();
    real    pdbm, df, hist [0:10];
    integer k;
    bit     settled;
    arg_real("pdbm", 1, 0.0, pdbm);
    arg_real("df_hz", 1, 0.0, df);
    car_vav = vav_of_dbm(pdbm);
    car_hz  = f0 + df;
    en = 1'b1;
    #(HALF_PS);
    settled = 0;
    hist[0] = 0.0;
    for (k = 1; k <= 1000 && !settled; k++) begin
      #10000;
      hist[k % 11] = theta;
      if (k >= 20 && (theta - hist[(k - 10) % 11]) * 180.0 / PI < 0.001
                  && (hist[(k - 10) % 11] - theta) * 180.0 / PI < 0.001) settled = 1;
    end
    k--;
    if (settled) $display("theta_deg = %.6f", wrap(theta) * 180.0 / PI);
    $display("locked = %0d", settled ? locked : 1'b0);
    $display("ffree_hz = %.10g", ffree_hz);
    $display("flock_hz = %.10g", flock_hz);
    if (settled) $display("settled_ns = %0d", k * 10);
  endtask

  // ---- mode range ----
  // One trial: carrier at f_free + D, theta from 0. It slipped if theta passed -pi. It is locked if
  // theta stalls, moving slower than 0.1*EPS*f_L (a slipping theta never does for D above
  // f_L*(1 + 0.1*EPS): its slowest rate is D - f_L), or if no slip came in
  // T = 1/sqrt(D_e^2 - f_L^2), D_e = f_L*(1 + EPS): at any D >= D_e theta passes -pi within one
  // beat period, which is at most T. So a trial errs only for D within EPS*f_L above f_L.
  task automatic trial(input real d, input real fl, output bit lk);
    real    t_max_ps, th_prev, stall;
    integer k;
    car_hz = f0 + d;
    dut.restart(0.0);
    t_max_ps = 1.0e12 / (fl * $sqrt(2.0 * EPS + EPS * EPS));
    stall = 2.0 * PI * 0.1 * EPS * fl * 10.0e-9;           // rad in 10 ns
    th_prev = 0.0;
    lk = 1;
    for (k = 1; k * 10000.0 <= t_max_ps; k++) begin
      #10000;
      if (slips != 0) begin lk = 0; break; end
      if (theta - th_prev < stall && th_prev - theta < stall) break;
      th_prev = theta;
    end
  endtask

  // Bisection on D in (f_L/2, 2 f_L) (f_L by the formula): f_L/2 must lock and 2 f_L must slip,
  // then the bracket is halved until it is under EPS*f_L (11 trials; the midpoints are dyadic
  // fractions of f_L, never f_L itself, where theta would stall at -90 deg). D_sim is its locked end, so with the trial's
  // own error the simulated range is within 2*EPS (0.2 %) of the model's. RK4 holds the equation's
  // fixed points at any step, so the 1 ns tick (h*2*pi*2f_L = 0.57 at -15 dBm) leaves the range
  // where it is.
  task automatic range_one(input real pdbm, output real dsim, output real fl);
    real lo, hi, mid;
    bit  lk;
    car_vav = vav_of_dbm(pdbm);
    fl = dut.flock_of(car_vav);                             // f_L = k_core*g_inj*V_c
    lo = 0.5 * fl;
    hi = 2.0 * fl;
    trial(lo, fl, lk);
    if (!lk) $fatal(1, "cicsom_run: range: no lock at f_L/2 (%g Hz) at %g dBm", lo, pdbm);
    trial(hi, fl, lk);
    if (lk) $fatal(1, "cicsom_run: range: no slip at 2 f_L (%g Hz) at %g dBm", hi, pdbm);
    while (hi - lo > EPS * fl) begin
      mid = 0.5 * (lo + hi);
      trial(mid, fl, lk);
      if (lk) lo = mid; else hi = mid;
    end
    dsim = lo;
  endtask

  task automatic run_range();
    real    pmin, pmax, pstep, p, dsim, fl, r30;
    integer i, np;
    bit     have30;
    arg_real("pmin", 0, -45.0, pmin);
    arg_real("pmax", 0, -15.0, pmax);
    arg_real("pstep", 0, 2.5, pstep);
    if (!(pstep > 0.0) || pmax < pmin)
      $fatal(1, "cicsom_run: range: need pstep > 0 and pmax >= pmin (%g, %g, %g)", pmin, pmax, pstep);
    np = $rtoi($floor((pmax - pmin) / pstep + 1.0e-9)) + 1;
    dut.set_step(RANGE_STEP_PS);
    en = 1'b1;
    #(HALF_PS);
    have30 = 0;
    for (i = 0; i < np; i++) begin
      p = pmin + i * pstep;
      range_one(p, dsim, fl);
      $display("range %g %.6e %.6e", p, dsim, fl);
      if (p + 30.0 < 1.0e-9 && -30.0 - p < 1.0e-9) begin have30 = 1; r30 = dsim; end
    end
    if (have30) $display("lock_range_30_mhz = %.6f", r30 / 1.0e6);
  endtask

  // ---- mode fm ----
  // Carrier at f_free + (f_L - inside) + dev*sin(2*pi*rate*t), RF = carrier + fif (shared FM), both
  // set every tick, half a tick before it, so the model sees each step's mid-point frequency.
  task automatic run_fm();
    real    pdbm, prf, fif, dev, rate, inside_hz, tsettle, trec, dt_out, fl, fc0, t;
    string  out;
    integer fd, m, npts, k, k0, kend;
    bit     all_locked;
    arg_real("pdbm", 0, -30.0, pdbm);
    arg_real("prf", 0, -40.0, prf);
    arg_real("fif", 0, 40.0e6, fif);
    arg_real("dev", 0, 300.0e3, dev);
    arg_real("rate", 0, 100.0e3, rate);
    arg_real("inside", 0, 1.0e6, inside_hz);
    arg_real("tsettle", 0, 2.0e-6, tsettle);
    arg_real("trec", 0, 30.0e-6, trec);
    arg_real("dt_out", 0, 0.5e-9, dt_out);
    if (!$value$plusargs("out=%s", out) || out.len() == 0)
      $fatal(1, "cicsom_run: fm: +out=PATH is required");
    if (tsettle < 0.0 || !(trec > 0.0) || !(dt_out > 0.0))
      $fatal(1, "cicsom_run: fm: need tsettle >= 0, trec > 0, dt_out > 0");
    m = $rtoi(dt_out / (STEP_PS * 1.0e-12) + 0.5);
    if (m < 1 || (m * STEP_PS * 1.0e-12 - dt_out) > 1.0e-15 || (dt_out - m * STEP_PS * 1.0e-12) > 1.0e-15)
      $fatal(1, "cicsom_run: fm: dt_out %g s is not a whole number of %0d ps ticks", dt_out, STEP_PS);
    car_vav = vav_of_dbm(pdbm);
    rf_vav  = vav_of_dbm(prf);
    fl  = dut.flock_of(car_vav);
    fc0 = f0 + (fl - inside_hz);
    npts = $rtoi(trec / dt_out + 0.5);
    k0   = $rtoi(tsettle / (STEP_PS * 1.0e-12) + 0.5);      // first recorded tick
    kend = k0 + (npts - 1) * m;
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "cicsom_run: fm: cannot write %s", out);
    $fwrite(fd, "# t_s ifout_v: cicsom_run fm, params %s, band %0d, vtune %g V, vdd %g V, ",
            dut.params_file, band, vtune, vdd);
    $fwrite(fd, "carrier %g dBm at f_free %.10g + (f_L %.6g - inside %g) + dev %g * sin(2 pi %g t) Hz, ",
            pdbm, f0, fl, inside_hz, dev, rate);
    $fwrite(fd, "RF %g dBm at carrier + %g Hz, tsettle %g s, trec %g s, dt_out %g s, tick %0d ps\n",
            prf, fif, tsettle, trec, dt_out, STEP_PS);
    en = 1'b1;
    all_locked = 1;
    npts = 0;
    #(HALF_PS);
    for (k = 0; k <= kend; k++) begin
      // here: half a tick after tick k (its outputs) and half a tick before tick k+1
      if (k >= k0 && (k - k0) % m == 0) begin
        $fwrite(fd, "%.12g %.12g\n", k * STEP_PS * 1.0e-12, ifout);
        npts++;
        if (!locked) all_locked = 0;
      end
      t = $realtime * 1.0e-12;
      car_hz = fc0 + dev * $sin(2.0 * PI * rate * t);
      rf_hz  = car_hz + fif;
      #(STEP_PS);
    end
    $fclose(fd);
    $display("fm_points = %0d", npts);
    $display("fm_locked = %0d", all_locked);
  endtask

  initial begin
    string s;
    real   r;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "cicsom_run: +mode=phase|range|fm is required");
    if (mode != "phase" && mode != "range" && mode != "fm")
      $fatal(1, "cicsom_run: unknown +mode=%s (phase, range or fm)", mode);
    if (!$value$plusargs("band=%s", s)) $fatal(1, "cicsom_run: +band=0|1 is required");
    if (s == "0") band = 1'b0;
    else if (s == "1") band = 1'b1;
    else $fatal(1, "cicsom_run: +band=%s: 0 or 1", s);
    wait (dut.params_ok);                       // the model has read its file (time 0)
    arg_real("vtune", 1, 0.0, r); vtune = r;
    arg_real("vdd", 1, 0.0, r);   vdd = r;
    f0 = dut.ffree_of(band, vtune, vdd);
    car_hz = f0;
    if (mode == "phase") run_phase();
    else if (mode == "range") run_range();
    else run_fm();
    $finish(0);
  end

endmodule
