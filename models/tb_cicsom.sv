// tb_cicsom: self-checking bench of the model (models/cicsom.sv) on tests/cases/model_params_tt.txt
// (+cicsom_params=PATH). The expected figures are worked here from that file's values, not asked
// of the model: f_free 2.50 GHz (BAND 0, VTUNE 0.9 V, VDD 1.8 V), f_L = 3.2e10*0.025*10 mV = 8 MHz
// at -30 dBm, CG = 1.87 + 0.05*sin(theta), tau_tune 40 ns, push 41 MHz/V; the IF's beats and the
// detector with the optional keys' defaults (Q_L 8, IF high-pass 20 MHz x2, low-pass 300 MHz,
// detector 80 MHz x2, threshold 1 mV, hysteresis 0.5 mV), worked in section 8.
// Ends with "tb_cicsom: N checks passed, M failed"; M > 0 ends in $fatal (exit 1).
// +inject=x_en|x_band|nan_vtune|nan_car drives a bad input, which the model must stop on.
// +verbose prints each passed check with its figures.

`timescale 1ps/1fs

module tb_cicsom;

  localparam real PI = 3.14159265358979323846;
  localparam real DEG = 180.0 / PI;

  // the parameter file's figures
  localparam real F_B0_09 = 2.50e9;                // BAND 0 at 0.9 V
  localparam real VC30    = 0.01;                  // -30 dBm available: sqrt(2*50*1e-6)
  localparam real FL30    = 3.2e10 * 0.025 * VC30; // 8 MHz
  localparam real TAU     = 40.0e-9;
  localparam real PUSH    = 4.1e7;
  localparam real CG0 = 1.87, CG1 = 0.05;

  logic   en = 1'b0, band = 1'b0;
  real    vtune = 0.9, vdd = 1.8, car_vav = 0.0, car_hz = 0.0, rf_vav = 0.0, rf_hz = 0.0;
  real    theta, ifout, ffree_hz, flock_hz;
  logic   locked, det;
  integer slips;

  cicsom_model dut (.*);

  integer n_pass = 0, n_fail = 0;
  bit     verbose = 0;                              // +verbose: print each passed check too
  initial verbose = $test$plusargs("verbose");

  // ---- checks ----
  function automatic bit finite(input real x);
    return (x == x) && (x < 1.0e300) && (x > -1.0e300);
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; if (verbose) $display("ok: %s", what); end
    else begin n_fail++; $display("FAIL: %s (at %0.3f ns)", what, $realtime / 1e3); end
    // every check also sees every output known and finite
    if (!$isunknown(locked) && !$isunknown(slips) && finite(theta) && finite(ifout)
        && finite(ffree_hz) && finite(flock_hz)) n_pass++;
    else begin
      n_fail++;
      $display("FAIL: outputs unknown or not finite at \"%s\": locked %b slips %0d theta %g ifout %g ffree %g flock %g",
               what, locked, slips, theta, ifout, ffree_hz, flock_hz);
    end
  endtask

  function automatic real wrap(input real x);      // to (-pi, pi]
    return x - 2.0 * PI * $ceil((x - PI) / (2.0 * PI));
  endfunction

  function automatic real fabs(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // waits a time in ns, kept a whole number of 250 ps ticks so the bench stays half a tick off
  task automatic run_ns(input integer ns);
    #(ns * 1000);
  endtask

  // ---- the detector's rising edges (section 8) ----
  integer n_det = 0;
  always @(posedge det) n_det++;

  // rising edges of det in each of nw windows of 0.5 us; the smallest and largest counts
  task automatic det_windows(input integer nw, output integer nmin, output integer nmax);
    integer w, n0;
    nmin = 1 << 30; nmax = -1;
    for (w = 0; w < nw; w++) begin
      n0 = n_det;
      run_ns(500);
      if (n_det - n0 < nmin) nmin = n_det - n0;
      if (n_det - n0 > nmax) nmax = n_det - n0;
    end
  endtask

  // ---- slip recorder ----
  bit     rec = 0;
  integer nrec = 0;
  real    t_first = 0.0, t_last = 0.0;
  always @(slips) if (rec) begin
    if (nrec == 0) t_first = $realtime;
    t_last = $realtime;
    nrec++;
  end

  // ---- the sequence ----
  real    f0, fl, th_exp, rate, rate_exp, tz, tz_first, tz_last, sumsq, a_exp;
  real    fstart, ftarget, th_hold, t_if0;
  real    ifs [0:7999];                             // the IF at each tick over 2 us
  integer i, i0, i1, nrise, n_before;
  bit     all_ok, ok2;
  string  inj;

  initial begin
    wait (dut.params_ok);
    band = 1'b0; vtune = 0.9; vdd = 1.8;
    car_vav = VC30; rf_vav = 0.0;
    f0 = F_B0_09; fl = FL30;
    car_hz = f0 + 0.5 * fl;                         // inside the lock range
    rf_hz  = car_hz + 40.0e6;
    en = 1'b1;
    #125;                                           // half a tick off the model's grid
    run_ns(10);

    // after reset: the model's own f_free and f_L against the file's figures
    check(fabs(ffree_hz - f0) < 1.0, "ffree_hz = 2.50 GHz from the BAND 0 table at 0.9 V");
    check(fabs(flock_hz - fl) < 1.0e-3, "flock_hz = k_core*g_inj*V_c = 8 MHz at -30 dBm");

    if ($value$plusargs("inject=%s", inj)) begin
      // a bad input the model must stop on; reaching the end of this branch is a failure
      if (inj == "x_en") en = 1'bx;
      else if (inj == "x_band") band = 1'bz;
      else if (inj == "nan_vtune") vtune = 0.0 / 0.0;
      else if (inj == "nan_car") car_hz = 1.0e308 * 10.0;
      else $fatal(1, "tb_cicsom: unknown +inject=%s", inj);
      run_ns(10);
      $display("tb_cicsom: +inject=%s was not caught by the model", inj);
      $finish(0);   // exit 0: the make target counts this as the failure
    end

    // 1. inside the lock range: f_free + 0.5 f_L locks at theta = -asin(0.5) = -30 deg.
    // On the way, at 20 ns, theta from 0 follows Adler's closed form: with u = tan(theta/2),
    // a = f_free - f_c, c = sqrt(f_L^2 - a^2), u+- = (f_L +- c)/a, K = u+/u-, E = exp(2 pi c t):
    // u = (u+ - K E u-)/(1 - K E). (Euler's method misses it by 0.07 deg.)
    run_ns(10);
    begin : closed_form
      real a, c, up, um, kk, ee, th_cf;
      a  = -0.5 * fl;
      c  = $sqrt(fl * fl - a * a);
      up = (fl + c) / a;  um = (fl - c) / a;
      kk = up / um;  ee = $exp(2.0 * PI * c * 20.0e-9);
      th_cf = 2.0 * $atan((up - kk * ee * um) / (1.0 - kk * ee));
      check(fabs(theta - th_cf) * DEG < 1.0e-3,
            $sformatf("theta %.5f deg at 20 ns, Adler's closed form %.5f", theta * DEG, th_cf * DEG));
    end
    run_ns(1990);
    th_exp = -$asin(0.5);
    check(locked === 1'b1, "locks at f_free + 0.5 f_L");
    check(fabs(wrap(theta) - th_exp) * DEG < 0.2,
          $sformatf("theta %.4f deg at +0.5 f_L, expected %.4f", wrap(theta) * DEG, th_exp * DEG));
    check(slips == 0, "no slip while locking at +0.5 f_L");

    // 2. outside it: f_free + 1.2 f_L slips at sqrt(df^2 - f_L^2), theta falling
    car_hz = f0 + 1.2 * fl;
    rf_hz  = car_hz + 40.0e6;
    run_ns(1000);
    n_before = slips;
    nrec = 0; rec = 1;
    all_ok = 1;
    for (i = 0; i < 1000; i++) begin run_ns(10); if (locked !== 1'b0) all_ok = 0; end
    rec = 0;
    rate = (nrec - 1) / ((t_last - t_first) * 1.0e-12);
    rate_exp = fl * $sqrt(1.2 * 1.2 - 1.0);
    check(all_ok, "locked stays 0 at f_free + 1.2 f_L");
    check(slips < n_before - 40, $sformatf("slips fall at +1.2 f_L (%0d, then %0d after 10 us)", n_before, slips));
    check(fabs(rate / rate_exp - 1.0) < 0.05,
          $sformatf("slip rate %.5g Hz at +1.2 f_L, expected sqrt(df^2 - f_L^2) = %.5g", rate, rate_exp));

    // 2b. just outside: at f_free + 1.0001 f_L theta lingers near -90 deg (its slowest rate,
    // 2 pi * 800 Hz, moves it 0.03 deg in 100 ns, one slip in about 28 us): still, and unlocked,
    // since |f_free - f_c| > f_L
    car_hz = f0 + 1.0001 * fl;
    rf_hz  = car_hz + 40.0e6;
    run_ns(3000);
    th_hold = theta;
    run_ns(100);
    check(fabs(theta - th_hold) * DEG < 1.0 && locked === 1'b0,
          $sformatf("unlocked at +1.0001 f_L, theta %.2f deg moving %.4f deg in 100 ns",
                    wrap(theta) * DEG, (theta - th_hold) * DEG));

    // 3. the phase's sign follows the offset's: f_free - 0.5 f_L locks at +30 deg; locked falls
    // while theta moves (from -30 deg: a step inside the range, so only theta's rate drops it)
    car_hz = f0 + 0.5 * fl;
    rf_hz  = car_hz + 40.0e6;
    run_ns(2000);
    check(locked === 1'b1, "locked again at +0.5 f_L after slipping");
    car_hz = f0 - 0.5 * fl;
    rf_hz  = car_hz + 40.0e6;
    run_ns(30);
    check(locked === 1'b0, $sformatf("locked falls while theta moves (%.2f deg 30 ns after a step to -0.5 f_L)",
                                     wrap(theta) * DEG));
    run_ns(1970);
    check(locked === 1'b1, "locks at f_free - 0.5 f_L");
    check(fabs(wrap(theta) - $asin(0.5)) * DEG < 0.2,
          $sformatf("theta %.4f deg at -0.5 f_L, expected +30", wrap(theta) * DEG));

    // 4. the IF at f_RF - f_c: RF -40 dBm at carrier + 40 MHz, locked at +0.5 f_L (theta -30 deg).
    // Rising zero crossings (interpolated) over 2 us give whole periods; the amplitude is the RMS
    // of the samples between the first and the last rise times sqrt(2). The RF has been 40 MHz
    // above the carrier since t = 0, so phi_rf - phi_c = 2 pi 40 MHz t at every tick, and the IF,
    // cos(phi_rf - phi_c - theta), rises through zero where 2 pi 40 MHz t - theta = -pi/2.
    car_hz = f0 + 0.5 * fl;
    rf_hz  = car_hz + 40.0e6;
    rf_vav = $sqrt(100.0 * 1.0e-7);
    run_ns(2000);
    check(locked === 1'b1, "stays locked with the RF on");
    t_if0 = $realtime + 125.0;                      // the tick of ifs[0] (ps)
    for (i = 0; i < 8000; i++) begin #250; ifs[i] = ifout; end   // ticks 125 ps before each read
    nrise = 0; i0 = 0; i1 = 0;
    for (i = 1; i < 8000; i++)
      if (ifs[i-1] < 0.0 && ifs[i] >= 0.0) begin
        tz = (i - 1) + ifs[i-1] / (ifs[i-1] - ifs[i]);           // in ticks
        if (nrise == 0) begin tz_first = tz; i0 = i; end
        tz_last = tz; i1 = i;
        nrise++;
      end
    rate = (nrise - 1) / ((tz_last - tz_first) * 250.0e-12);
    tz = (t_if0 + tz_first * 250.0) * 1.0e-12;      // the first rise (s)
    check(fabs(wrap(2.0 * PI * 40.0e6 * tz - theta + PI / 2.0)) * DEG < 0.5,
          $sformatf("IF phase at its rise %.3f deg from 2 pi f_IF t - theta = -90 deg",
                    wrap(2.0 * PI * 40.0e6 * tz - theta + PI / 2.0) * DEG));
    check(nrise > 70 && fabs(rate / 40.0e6 - 1.0) < 1.0e-3,
          $sformatf("IF frequency %.7g Hz from %0d rising crossings, expected 40 MHz", rate, nrise));
    sumsq = 0.0;
    for (i = i0; i < i1; i++) sumsq = sumsq + ifs[i] * ifs[i];
    a_exp = (CG0 + CG1 * $sin(theta)) * rf_vav;     // CG(theta)*V_rf
    check(fabs($sqrt(2.0 * sumsq / (i1 - i0)) / a_exp - 1.0) < 0.01,
          $sformatf("IF amplitude %.5g V, expected CG(theta)*V_rf = %.5g V", $sqrt(2.0 * sumsq / (i1 - i0)), a_exp));
    check(fabs(CG0 + CG1 * $sin(theta) - (CG0 - 0.5 * CG1)) < 1.0e-4, "CG at -30 deg = cg0 - cg1/2");

    // 5. the lock range scales with the carrier's amplitude: +1.5 f_L(-30 dBm) locks with V_c
    // doubled (at -asin(0.75)) and slips without
    car_vav = 2.0 * VC30;
    car_hz  = f0 + 1.5 * fl;
    rf_hz   = car_hz + 40.0e6;
    run_ns(2000);
    check(fabs(flock_hz / fl - 2.0) < 1.0e-9, $sformatf("flock_hz doubles with V_c: %.6g Hz", flock_hz));
    check(locked === 1'b1, "locks at +1.5 f_L(-30 dBm) with V_c doubled");
    check(fabs(wrap(theta) + $asin(0.75)) * DEG < 0.2,
          $sformatf("theta %.4f deg with V_c doubled, expected %.4f", wrap(theta) * DEG, -$asin(0.75) * DEG));
    car_vav = VC30;
    run_ns(200);
    n_before = slips;
    run_ns(2000);
    check(locked === 1'b0 && slips < n_before - 10,
          $sformatf("slips at +1.5 f_L with V_c back at 10 mV (slips %0d then %0d)", n_before, slips));

    // 6. tuning while running: BAND, VTUNE and VDD move f_free through the 40 ns lag
    car_hz = f0 + 0.5 * fl;
    rf_hz  = car_hz + 40.0e6;
    fstart = ffree_hz;
    band = 1'b1;                                    // 2.33 GHz at 0.9 V
    ftarget = 2.33e9;
    run_ns($rtoi(TAU * 1.0e9));
    check(fabs((ffree_hz - fstart) / (ftarget - fstart) - (1.0 - $exp(-1.0))) < 0.02,
          $sformatf("after one tau f_free moved %.4f of the BAND step, expected 1 - 1/e",
                    (ffree_hz - fstart) / (ftarget - fstart)));
    run_ns(400 - $rtoi(TAU * 1.0e9));
    check(fabs(ffree_hz - ftarget) < 0.1e6, $sformatf("BAND 1 at 0.9 V: f_free %.7g Hz after 10 tau", ffree_hz));
    vtune = 0.45;                                   // halfway between 2.236 and 2.33 GHz
    run_ns(400);
    check(fabs(ffree_hz - 2.283e9) < 0.1e6, $sformatf("BAND 1 at 0.45 V: f_free %.7g Hz, expected 2.283 GHz", ffree_hz));
    vtune = 2.5;                                    // above the table: its end
    run_ns(400);
    check(fabs(ffree_hz - 2.47e9) < 0.1e6, $sformatf("BAND 1 at 2.5 V: f_free %.7g Hz, clamped at 2.47 GHz", ffree_hz));
    vtune = -0.3;                                   // below it
    run_ns(400);
    check(fabs(ffree_hz - 2.236e9) < 0.1e6, $sformatf("BAND 1 at -0.3 V: f_free %.7g Hz, clamped at 2.236 GHz", ffree_hz));
    band = 1'b0; vtune = 1.35;                      // halfway between 2.50 and 2.66 GHz
    run_ns(400);
    check(fabs(ffree_hz - 2.58e9) < 0.1e6, $sformatf("BAND 0 at 1.35 V: f_free %.7g Hz, expected 2.58 GHz", ffree_hz));
    run_ns(400);                                    // 20 tau: the 344 MHz step's rest under 1 Hz
    fstart = ffree_hz;
    vdd = 1.9;                                      // pushing: +0.1 V * 41 MHz/V
    run_ns(400);
    check(fabs(ffree_hz - fstart - PUSH * 0.1) < 0.01e6,
          $sformatf("VDD +0.1 V moves f_free by %.6g Hz, expected push*dV = %.6g", ffree_hz - fstart, PUSH * 0.1));
    vdd = 1.8; vtune = 0.9;
    run_ns(400);
    check(fabs(ffree_hz - f0) < 0.1e6, "back at BAND 0, 0.9 V, 1.8 V");

    // 7. EN low: ifout 0 and locked 0, theta held (the carrier moved meanwhile, which would move a
    // running theta); EN high: locks again, slips counted from there
    run_ns(2000);
    check(locked === 1'b1, "locked before EN falls");
    en = 1'b0;
    car_hz = f0 + 1.2 * fl;
    rf_hz  = car_hz + 40.0e6;
    run_ns(1);
    th_hold = theta;
    all_ok = 1; ok2 = 1;
    for (i = 0; i < 2000; i++) begin
      #250;
      if (ifout != 0.0 || locked !== 1'b0) all_ok = 0;
      if (theta != th_hold) ok2 = 0;
    end
    check(all_ok, "EN low: ifout 0 and locked 0 for 500 ns");
    check(ok2, "EN low: theta held");
    car_hz = f0 + 0.5 * fl;
    rf_hz  = car_hz + 40.0e6;
    en = 1'b1;
    run_ns(2000);
    check(locked === 1'b1, "EN back high: locks again");
    check(slips == 0, "EN back high: slips counted from the enable");
    check(fabs(wrap(theta) - th_exp) * DEG < 0.2, $sformatf("EN back high: theta %.4f deg", wrap(theta) * DEG));

    // 8. The IF's two beats and the detector (R24). Worked from the file's figures and the optional
    // keys' defaults, with R(df) = T(df) H(|df|) / (T(40 MHz) H(40 MHz)), f_free 2.50 GHz:
    //   T(40 MHz)  = 1/sqrt(1 + (2*8*40/2500)^2)  = 0.9688   H(40 MHz)  = 0.8 * 0.9912 = 0.7930
    //   T(200 MHz) = 1/sqrt(1 + (2*8*200/2500)^2) = 0.6157   H(200 MHz) = 0.9901 * 0.8321 = 0.8239
    //   T(240 MHz) = 0.5457                                  H(240 MHz) = 0.9931 * 0.7809 = 0.7755
    //   R(200 MHz) = 0.6603, R(240 MHz) = 0.5508; the detector's two poles at 80 MHz pass
    //   1/(1 + (f/80 MHz)^2): 0.8 at 40 MHz, 0.1379 at 200 MHz, 0.1 at 240 MHz.
    // a. Locked at f_free + 0.5 f_L (theta -30 deg, CG 1.845) with the RF at -40 dBm (3.162 mV):
    //    the IF is 5.834 mV at 40 MHz, 4.667 mV after the low-pass, over the 1 mV threshold: one
    //    rising edge a period, 40 MHz * 0.5 us = 20 in every window (windows start half a tick
    //    off the grid, where no edge lands).
    run_ns(1000);
    check(locked === 1'b1, "locked before the detector's checks");
    begin : det_locked
      integer nmin, nmax, i;
      real    pk;
      det_windows(4, nmin, nmax);
      check(nmin == 20 && nmax == 20,
            $sformatf("locked, RF -40 dBm: det's rising edges %0d..%0d a 0.5 us window, expected 20", nmin, nmax));
      pk = 0.0;
      for (i = 0; i < 400; i++) begin #250; if (dut.y2 > pk) pk = dut.y2; end
      check(fabs(pk / (0.8 * (CG0 - 0.5 * CG1) * rf_vav) - 1.0) < 0.02,
            $sformatf("detector's low-pass peak %.4g V, expected 0.8*CG*V_rf = %.4g V", pk,
                      0.8 * (CG0 - 0.5 * CG1) * rf_vav));
    end
    // b. Locked with the RF off: the carrier's term is at DC (dtheta/dt = 0), where the high-pass
    //    gives 0: no IF and no edge.
    rf_vav = 0.0;
    run_ns(100);
    begin : det_dc
      integer nmin, nmax, i;
      real    pk;
      det_windows(2, nmin, nmax);
      pk = 0.0;
      for (i = 0; i < 400; i++) begin #250; if (fabs(ifout) > pk) pk = fabs(ifout); end
      check(nmax == 0 && pk < 1.0e-6,
            $sformatf("locked, no RF: the carrier's DC term removed (|ifout| at most %.3g V, %0d edges)", pk, nmax));
    end
    // c. Unlocked 200 MHz off (the carrier 200 MHz above f_free, as on the wrong band) with both
    //    beats: the carrier's at sqrt(200^2 - 8^2) = 199.84 MHz, 1.845*10 mV*0.6603 = 12.2 mV at the
    //    IF (CG moves +-2.7 % with theta), 1.68 mV after the low-pass; the RF's at 239.84 MHz,
    //    1.87*3.162 mV*0.5508 = 3.26 mV, 0.33 mV after it. The sum stays over 1 mV at each peak and
    //    under 0.5 mV at each trough, so det follows the carrier's beat: 99.92 rising edges a
    //    window, 99 or 100, never 19-21 (a bad window, though not the "fewer than 19" of a beat
    //    under the threshold: that is case d).
    rf_vav = $sqrt(100.0 * 1.0e-7);
    car_hz = f0 + 200.0e6;
    rf_hz  = car_hz + 40.0e6;
    run_ns(1000);
    begin : det_wrong
      integer nmin, nmax;
      det_windows(4, nmin, nmax);
      check(locked === 1'b0 && nmin >= 99 && nmax <= 100,
            $sformatf("unlocked 200 MHz off, carrier -30 dBm, RF -40 dBm: %0d..%0d edges a window, expected 99..100",
                      nmin, nmax));
    end
    // d. The same 200 MHz off with the carrier at -40 dBm (3.162 mV, f_L 2.53 MHz) and the RF at
    //    -50 dBm (1 mV): the beats are 3.86 mV and 1.03 mV at the IF, 0.53 and 0.10 mV after the
    //    low-pass, 0.63 mV at most together, under the 1 mV threshold: no edge.
    car_vav = $sqrt(100.0 * 1.0e-7);
    rf_vav  = $sqrt(100.0 * 1.0e-8);
    run_ns(200);
    begin : det_weak
      integer nmin, nmax;
      det_windows(4, nmin, nmax);
      check(nmax == 0,
            $sformatf("unlocked 200 MHz off, carrier -40 dBm, RF -50 dBm: %0d edges a window at most, expected 0 (< 19)", nmax));
    end
    // e. No carrier and no RF: IF 0, no edge.
    car_vav = 0.0; rf_vav = 0.0;
    run_ns(100);
    begin : det_quiet
      integer nmin, nmax;
      det_windows(2, nmin, nmax);
      check(nmax == 0 && det === 1'b0, $sformatf("no carrier, no RF: %0d edges, det %b", nmax, det));
    end
    // f. EN low: det 0 with the IF (locked, RF -40 dBm) there the moment before.
    car_vav = VC30; rf_vav = $sqrt(100.0 * 1.0e-7);
    car_hz = f0 + 0.5 * fl;
    rf_hz  = car_hz + 40.0e6;
    run_ns(2000);
    en = 1'b0;
    begin : det_off
      integer n0;
      run_ns(1);
      n0 = n_det;
      run_ns(500);
      check(det === 1'b0 && n_det == n0, "EN low: det 0, no edge");
    end

    $display("tb_cicsom: %0d checks passed, %0d failed", n_pass, n_fail);
    if (n_fail > 0) $fatal(1, "tb_cicsom: %0d checks failed", n_fail);
    $finish(0);
  end

endmodule
