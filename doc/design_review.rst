==========================
cicsom design-review table
==========================

The specification keeps the design review here: every finding with its failing case, its
severity, its fix (or the reason for none), the test or run that shows it, and what that run
showed; then every feedback loop and self-biased part with the run that shows its stability or
its start.

Sources. R1-R9 are the findings of the design review of the plan (made by reading; nothing was
simulated then). R10-R22 are those of its second section, the review of the first circuit as built
(schematic, commit 618611b). The fixes are those in the tree at commit 668476a, read from
``spice/``, ``bench/``, ``meas/``, ``tests/``, ``signoff/``, ``crossings/``, ``doc/notes/`` and the
git log; the figures come from the runs named below.

Severity. The second review gives its own (quoted in short). R1-R9 have none in their source; the
project's scale is:

- critical: the macro fails a specified row, or its function, at a locked corner;
- major: a specified row at risk or a false figure possible, or a project budget or limit missed;
- minor: cost, record or margin; no figure wrong.

Figures. A placeholder names a row and then *corners* for its figures at tt / ss_cold / ff_hot,
or *seeds* for its range over the six mismatch seeds at tt; the rows are those of
``signoff/cicsom.limits.toml``, ``signoff/cicsom.toml`` and ``signoff/core.toml``. Other placeholders
name a figure that a bench prints without a row, or a total of the run. All come from the
CI run of commit 668476a (R8's model figures from the CI run of commit 210f6e8, whose other figures
are the same; R15's curve from ``make curves`` at 52f3891) (2026-12-22, a clean clone, 8 cores; README, Results) (``.ci/run``: the tcltests, then ``signoff run`` on every configuration): the
core as drawn and extracted (C only, fingers merged), the other blocks schematic. Figures after
"d5883ea:" come from the CI run of commit d5883ea on the schematic (README, Results, at that commit),
before this issue's changes: the re-centred tuning, the channel search, the drawn core and the new
measures. Figures from a note name the note, which says how they were made.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 4 20 14 22 20 20

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - what it showed
   * - R1
     - IF amplifier's output followed VDD (NMOS pair, PMOS mirror); follower cut off at ss_cold
     - critical: no IF at ss_cold
     - PMOS-input pair (lvt), NMOS lvt mirror, output VSS-referred; MIM-coupled follower biased
       from a VSS-referred level, drain cascode ``XFC`` (note 21); bias-family fixes (notes 23, 27)
     - bench ``ifamp``: rows ``ifamp_supply`` (psr5_db, at most -46 dB), ``ifamp_saturated``
       (sat_min_mv); both also at the crossings (``make crossings``, outside CI)
     - ``ifamp_supply`` -46.7 / -43.3 / -47.3 dB;
       ``ifamp_saturated`` 316 / 192 / 189 mV. d5883ea: -45.4 / -41.6 / -46.4 dB,
       saturation 189-316 mV. Note 27 (schematic, 4 pF gate filter): -46.7 / -43.3 / -47.3 dB.
       Open in ``signoff/pending``
   * - R2
     - ripple budget left out the IF gain; one HP pole too weak: 15-21 dB in all
     - critical: the plan's own count missed ``ripple_rej`` (26 dB)
     - budget in mV at IFOUT; two passive HP sections plus a third pole in the degeneration
       (1.5 kohm + 2 pF, note 24); gain at most 4
     - bench ``ifamp``: row ``ifamp_highpass`` (5 to 40 MHz, at least 20 dB); bench ``ripple``:
       rows ``ripple_rej``, ``ripple_mm``
     - 24.4 / 22.2 / 26.9 dB; 44.0 / 45.1 / 45.7 dB; 37.4-44.5 dB.
       d5883ea: 24.4 / 22.2 / 26.9 dB; 43.1 / 45.0 / 45.8 dB; 42.6-44.3 dB
   * - R3
     - supply ripple is tune ripple: 2-3 MHz of FM against f_L 4-5 MHz
     - critical: near slip at ss_cold, ripple row unlocked
     - the plan's MIM-coupled gate on a VSS-referred bias failed at 5 MHz (268 MHz/V at tt, note 05);
       both varactor ends VDD-referred by currents (``cicsom_tune``). What is left is most likely
       the varactor's body capacitance (note 08)
     - bench ``core_push``: row ``pushing`` (at most 20 MHz/V at the steepest in-band tune).
       ``ripple`` now runs at the channel (R10), not at that tune
     - 40.8 / 42.3 / 51.3 MHz/V. d5883ea: 29 / 36 / 25 MHz/V. Open in ``signoff/pending``
   * - R4
     - the 5T's gain is g_m r_o: 20-40 dB moving with corner; offset moves the follower 30-300 mV
     - critical: ripple and offset multiplied 10-100 times
     - degenerated pair, 24 kohm load ``XRL`` over 1.5 kohm + 2 pF: gain set by the ratio, r_o
       taking part (note 22); output DC = V_GS(``XNA``), VSS-referred
     - bench ``ifamp``: rows ``ifamp_gain`` (CS to IFOUT at 40 MHz, 0-12 dB), ``ifamp_dc_mm``
       (6 seeds); gain5_db printed
     - 5.0 / 6.7 / 2.4 dB; 0.471-0.527 V. d5883ea: 5.0 / 6.7 / 2.4 dB;
       0.471-0.527 V
   * - R5
     - conversion rows pass with the core unlocked (IF at 42 MHz reads -22.6 dB)
     - critical: a specified row passes falsely
     - a gain printed only while the core is locked over the 1 us that ends with its window
       (``locked_over``, IF-period blocks, note 09)
     - tcltests ``post-receive-2``, ``post-convert-3``, ``post-ripple-2``, ``drift-2``,
       ``drift-3``, ``lock-5``; in CI, every convert, receive and ripple window
     - 211 cases passed, 0 failed; gains printed in every window: 5.45 / 6.75 / 0.72 dB,
       5.45 / 6.99 / 0.72 dB
   * - R6
     - lock measure passes a slow slip or a short run
     - critical: ``lock_time`` passes falsely
     - ±10° from t_L and under 5°/us over the last 1 us, else no lock_ns; runs stop once lock is
       confirmed, at most 3 us after the carrier (``bench/inject.inc``)
     - tcltests ``lock-6`` to ``lock-9``, ``post-lock-4``, ``post-lock-5``; bench ``lock``: row
       ``lock_time``; ``lockweak``: ``lock_weak`` (stretch)
     - 211 cases passed, 0 failed; 89 / 75 / 103 ns; 279 / 206 / 154 ns. d5883ea:
       19-92 ns, lockweak 61-302 ns
   * - R7
     - integrator's frequency error does not cancel: 0.5 of 2 MHz wrong
     - major: locked phase off 22-38°, which the model is judged on
     - step pinned (8 ps, chosen on tt figures at 4, 8 and 10 ps side by side, note 16) in every
       injecting bench; f_free measured in the same deck before each carrier; offsets printed; the
       tuning bench's post takes the integrator's shift out (4 ps, case ``post-tuning-6``)
     - bench ``lock``: row ``lock_step`` (step_ok), offset_p_mhz, offset_m_mhz; tcltests
       ``rules-step-1`` to ``rules-step-4``, ``post-lock-6``
     - 1 / 1 / 1; offsets +2.008 / -2.004 MHz. d5883ea: step ratio 1.0000,
       +1.977 / -2.023 MHz at tt
   * - R8
     - Adler arithmetic: 4 MHz, not 5; one-sided injection is half differential; uncoupled coil
     - major: lock range over-estimated, model phase off about 15°
     - input buffer gm at least 20 mS (note 30); coil halves coupled, k = 0.6 (``cicsom_coil``);
       the deck's estimate takes I_d = gm V_c / 2. The Adler model (``models/cicsom.sv``) takes
       k_core from the core with its coil and loads injected by a bench current into TP
       (``bench/model_core.sp``) and g_inj from the input buffer's AC run
       (``bench/model_inbuf.sp``); nothing is fitted to the macro's phase
     - bench ``inbuf``: row ``inbuf_gm``; bench ``lock``: phase_half_deg beside adler_phase_deg
       (printed, no row); bench ``model`` (command, ``models/model_bench.tcl``): rows
       ``model_phase`` (the macro's locked phase at 0 and +2 MHz against the model's) and
       ``model_lock_range``; fault ``inbuf_diode_finger_width``; tcltests ``model-*``
     - 25.3 / 25.9 / 27.3 mS; phase -14.6 / -15.0 / -14.0 deg against
       14.5 / 14.5 / 14.5 deg. CI run of 210f6e8: ``model_phase`` 0.32 / 0.24 / 0.09 deg (macro
       -14.53 / -15.07 / -13.57, model -14.21 / -14.83 / -13.48); ``model_lock_range``
       8.15 / 7.82 / 8.59 MHz; the fault read 3.42 / 2.24 / 5.63 MHz, caught. d5883ea:
       25.3 / 25.9 / 27.3 mS; 14.4 / 14.0 / 13.9° against 14.7 / 15.6 / 13.7°
   * - R9
     - CI time: 200-400 core-minutes, 100-200 min on 2 cores
     - major: over the 120 min limit; no figure wrong
     - at most 60 us in all at a measured cost; convert steps the carrier in one run; lock stops
       once confirmed, both sides in one run; receive 1.6 us; step 8 ps (note 16); faults on short
       checks (ifamp, LVS); the model's circuit fault reruns the model bench (4.8 us a corner), the
       only fault on a long bench, as its row is the model's
     - CI's printed time; ``tools/sim_cost.tcl`` after each ``signoff run``; tcltests ``cost-1`` to
       ``cost-5``
     - 85.8 us of transient in 6,386 s of ngspice, 74 s per us, make check 17 min on 8 cores
       (about 55-70 min of ngspice on 2). CI run of 210f6e8, with the model: 100.5 us in 7,288 s,
       72.5 s per us, make check 25 min on 8 cores (about 75-85 min on 2). d5883ea: 83.8 us,
       207 s/us, 42 min on 8 cores. With the band-select search (the detector, the boundary and the
       logic in every whole-macro run, note 95): CI run of 985a9ec, 111.3 us in 34,801 s, 313 s per
       us, make check 97 min on 8 cores (c76e6cc: 109.8 us, 266 s per us, 81 min); it would not end
       within 120 min on 2. The 60 us aim and the 30 min budget are missed (``signoff/pending``:
       ci_transient)
   * - R10
     - corner rows measured outside the band: 2.408 / 2.276 / 2.573 GHz at VTUNE 0.6 V, BAND 0
     - every corner row judged off its operating band
     - every injecting bench (lock, lockweak, convert, ripple, receive, core_push) finds its own
       channel (``bench/channel.inc``: secant on VTUNE, band switch) to 2.44 GHz ± 3 MHz and
       prints f_free_ghz
     - rows ``channel_lock``, ``channel_lockweak``, ``channel_convert``, ``channel_convert_mm``,
       ``channel_ripple``, ``channel_ripple_mm``, ``channel_receive`` (2.43-2.45 GHz)
     - 2.4377-2.4434 GHz over every corner and seed (as simulated at 8 ps, about 3 MHz below the circuit, note 16)
   * - R11
     - tuning margin lost once drawn: ss_cold top 2.456-2.471 GHz with wiring
     - ``tune_high`` fails once extracted
     - span widened and re-centred (varactors w=190, coupling MIM 63.2 um, fixed MIMs 18.1 um);
       core drawn (``layout/core.tcl``), its C-only extraction in every whole-macro bench; the
       kit's deck counts the MIM plate overlap, likely twice (note 52)
     - rows ``tune_low_margin``, ``tune_high_margin`` (bench ``tuning``); ``signoff/core.toml``:
       DRC, LVS, ``core_amp``; the same margins at the crossings (outside CI)
     - 2.236 / 2.137 / 2.341 GHz; 2.660 / 2.537 / 2.787 GHz;
       core: DRC clean (the kit's KLayout deck and Magic's rules), LVS match, area 17,235 um2,
       the layout fault caught by LVS. Crossings (``doc/crossings.md``, commit 5447274): f_min
       2.134-2.353 GHz, f_max 2.533-2.791 GHz over the five, every margin met
   * - R12
     - VTUNE = 0 loses the top capacitance at ss, -40 C, low R: V_GS 0.884 V against V_th 0.785 V
     - ``tune_low`` at a required crossing
     - clamp ``XCL`` in ``cicsom_tune``: VTI no lower than VBD - V_GS(``XCL``), a device of the
       varactor's length and body, so the top of the span tracks the threshold; I_0 R_T made
       large enough that it holds
     - ``tuning`` at crossing ``ss_cold_lowrc``, rows ``tune_low``, ``tune_low_margin``
       (``make crossings``, outside CI)
     - ``ss_cold_lowrc`` (``doc/crossings.md``, commit 5447274): tune_low 2.353 GHz (at most 2.375 for
       the margin row); the clamped V_GS at VTUNE 0 read 0.85 V there against 0.92-0.93 V at tt and
       ss_cold (scratch sweeps, note 14). CI: 2.236 / 2.137 / 2.341 GHz
   * - R13
     - quick re-enable skips the IF amplifier's start window (IFOUT 331 mV and climbing at tt)
     - duty-cycled use; the project's settle budget
     - ``XPR`` precharges the window's capacitor from EN while disabled, within about 20 ns;
       ``XPU`` stays as keeper (note 26)
     - block bench ``reenable`` (EN low 200 ns and 1 us): rows ``reenable_settle`` (at most 900 ns),
       ``reenable_window`` (at least 350 ns); also at the crossings
     - 275 / 300 / 225 ns; 625 / 647 / 613 ns. Note 26, block before
       the fix: no window after the 200 ns low time at any corner
   * - R14
     - tune transconductor on with EN low: 75-150 uA
     - EN low is not off
     - enable switch ``XEN`` in series with the tune branch; VBN at VSS turns the rest off
     - bench ``offcurrent`` (EN low, VTUNE 1.8 V, settled transient): row ``off_current`` (at most
       20 uA); also at the crossings
     - 0.0015 / 0.0005 / 0.072 uA
   * - R15
     - gain collapses with a -10 dBm carrier at ff_hot (-19.3 dB; null of note 07)
     - beyond -30..-20 dBm; under 10 dB of carrier from the null at ff_hot
     - none yet: beyond the specified carrier range, which ``conv_gain`` and ``conv_flat`` judge;
       a strong-carrier setting is later work (cicsom architecture, Order, step 4)
     - conversion gain from -40 to -5 dBm at three corners, a datasheet curve outside CI
       (``make curves``, ``curves/curves.toml``, bench ``curve_cg``; ``doc/data/cg_vs_carrier.csv``,
       ``doc/plots/cg_vs_carrier.png``)
     - ``make curves`` at 52f3891 (core extracted): at -10 dBm -0.05 / 2.39 / -4.89 dB, 5.5 / 4.6 /
       5.6 dB below the -30 dBm gain (not 21 dB at ff_hot as at 618611b; the tuning, the tune
       network and the drawn core changed since, and which change moved it was not run); at -5 dBm
       -9.54 / -24.0 / -16.2 dB, 15.0 / 31.0 / 17.0 dB below, ss_cold now the worst. -35 to -15 dBm
       within 0.9 dB of -30 dBm at every corner. In range: 0.47 / 0.24 / 0.11 dB
   * - R16
     - tone measures read IFOUT's settling as signal: 37.4-51.0 dB for 45.35
     - false rejection and gain figures
     - ``dft_amp`` removes a quintic baseline fitted to the one-period moving mean; the bin needs
       at least 4 periods (note 43)
     - tcltests ``base-1`` to ``base-5``, ``dft-3``, ``dft-6``
     - 211 cases passed, 0 failed. Note 43 (synthetic records): within 0.1 % at both phases
   * - R17
     - lock judge looser than its definition: 10°/us prints a gain
     - a figure from an unlocked core
     - slope fitted over max(1 us, window) ending with the window, under 5°/us (note 44)
     - tcltests ``judge-1``, ``judge-2``, ``judge-3``, ``judge-post-4``, ``judge-post-5``
     - 211 cases passed, 0 failed
   * - R18
     - a stopped core with carrier feed-through reads locked (rej_db 54)
     - false lock
     - every cycle's peak at least 50 % of the free-running amplitude, measured in the same deck
       (note 44)
     - tcltests ``judge-7``, ``judge-8``, ``judge-post-1`` to ``judge-post-3``
     - 211 cases passed, 0 failed
   * - R19
     - start-up from a cut (236 ns for 321) or still-rising (920 ns) record
     - false start time
     - the deck writes its stop time, a short record fails; steady = two 100 ns peak means
       within 3 % (note 45)
     - tcltests ``startup-2`` to ``startup-6``; bench ``startup``: row ``startup``
     - 211 cases passed, 0 failed; 104 / 121 / 89 ns
   * - R20
     - tests that guard nothing (each slip passed 88/88); Adler estimate printed as 0 beyond range
     - tests that guard nothing
     - a case for each rule, answers worked by hand (note 46); ``bench/inject.inc`` prints
       adler_phase_deg only inside its estimated range
     - tcltests ``judge-5``, ``judge-6``, ``rules-rip-1`` to ``rules-rip-5``, ``rules-step-1`` to
       ``rules-step-4``, ``guard-*``; the estimate's branch is read, not run (no CI run is out of
       range)
     - 211 cases passed, 0 failed. Note 46: each of 27 slips of ``meas/`` fails at least one case
   * - R21
     - no review table with severity; no run named for the feedback load and the latch
     - a required record missing
     - this page (it replaces ``doc/review.md``); rows ``ifamp_feedback``, ``reenable_window``
     - this page; the loops below
     - see "Loops and self-biased parts"
   * - R22
     - CI 42 min on 8 cores against the 30 min aim, before the channel search and the drawn core
     - the aim missed
     - merged fingers keep the extracted core at the schematic's cost (note 52); step 8 ps on
       evidence (note 16); lock's two sides in one run and convert's levels 0.5 us apart (note 47);
       tuning at 4 ps with its shift taken out. The channel search adds 0.36-0.86 us of
       free-running time to each of the 27 injecting runs
     - CI's printed time; ``tools/sim_cost.tcl``
     - 17 min on 8 cores; 74 s per us; 85.8 us, over the 60 us aim

Third review: the band-select plan (R23-R28)
--------------------------------------------

The third review's findings on the plan of the band-select search, built in this tree (issue of the
band-select search). R29-R45 (the model held to the transistors, the drawn core's margins, the
held-out runs, the files) are the next work and are not in this table yet. Figures marked *CI* come
from the CI run named in the README's Results (985a9ec; runs named where they differ); the logic bench's and the flow's from the
same run.

.. list-table::
   :header-rows: 1
   :widths: 4 20 14 22 20 20

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - what it showed
   * - R23
     - a missing IF (OOK zeros, a fade, a carrier drop) moves the band after lock
     - major: LOCK and the band lost in normal data
     - ``rtl/cicsom_bandsel.sv``: once the search has ended the band is held until EN falls or AUTO
       is cycled; LOCK follows the windows (two bad clear it, two good set it)
     - logic bench (``models/tb_bandsel.sv``, case ``locked_gaps``: IF off 2 and 20 us, RF under the
       detector's threshold, carrier off and back), on the RTL and on the routed gate netlist; row
       ``logic_bench``; the search bench's ``band_ok`` (the band bit over the locked span)
     - logic bench: the band never moves; LOCK falls after 12-20 CLK and recovers (CI run of
       985a9ec: failures 0 on the RTL and the gate netlist); search at every corner: band_ok 1 (CI run of 985a9ec)
   * - R24
     - the wrong band's two beats (S and S + 40 MHz) beat at exactly 40 MHz and read as locked
     - critical: false LOCK on the wrong band
     - ``cicsom_ifdet``: second-order low-pass near 80 MHz ahead of the limiter, and a discriminator
       after it (doc/notes 80-84); the model passes each beat through the tank's and the IF chain's
       response and the detector's low-pass and comparator (``models/cicsom.sv``)
     - bench ``ifdet`` (two tones S = 150 and 250 MHz, 10 dB apart, 1-60 mV, at every corner): row
       ``ifdet_twotone``; the search bench at every corner, started on the wrong band
     - ifdet: no edge from the two tones at any corner and level (schematic, signoff sim of bench
       ifdet); search from the wrong band at every corner: band_ok 1 (CI run of 985a9ec). The model can still read the two beats
       as 40 MHz at its threshold (doc/notes 85; ``signoff/pending``, ``model_detector``)
   * - R25
     - a VTUNE from a typical table misses the channel at the die's corner: the search alternates
       for ever
     - major: the search never ends
     - the contract (datasheet): VTUNE puts one band's free-running frequency within the carrier's
       lock range at the die's own corner; the chip steps its DAC watching LOCK. No give-up in the
       logic (a wake-up receiver waits)
     - logic bench, case ``vtune_misset_3fl`` (3 f_L off on both bands: LOCK stays 0, the band
       alternates)
     - passes on the RTL and the gate netlist (*CI*: ``failures`` 0)
   * - R26
     - synchronisers, clears and hand-offs put the search over 5 us
     - major: the budget missed
     - a free-running Gray counter in the edge domain (binary nibbles with a registered carry, the
       Gray copy one edge behind: doc/notes 91), sampled through two flops and differenced; 8-CLK
       windows; 4-CLK settle
     - logic bench (LOCK at CLK edge 40 on the right band, 54 from the wrong one, against 58); bench
       ``search`` at every corner: row ``search_time``
     - logic bench: 54 CLK (3.4 us) from the wrong band; search: 3.374 / 3.327 / 3.374 us from EN to
       LOCK (CI run of 985a9ec)
   * - R27
     - "stopped CLK: LOCK low" cannot be built
     - minor: an untestable promise
     - band and LOCK hold while CLK is stopped; LOCK valid after the window that spans the stop and
       two whole windows (at most 24 CLK; the datasheet says so)
     - logic bench, case ``clk_stopped`` (stopped 3 us locked, the IF gone while stopped, stopped
       mid-search)
     - holds; LOCK falls 16 CLK after CLK resumes when the IF went during the stop
   * - R28
     - the model's f_free misses the channel by 0.9-3 f_L (four-point table), hidden by driving the
       model from its own f_free
     - major: the model cannot predict lock at an absolute frequency
     - the model takes the carrier's absolute frequency (as built); the dense table (25 mV steps
       from tuning runs) and the row holding the model's f_free against the transistors' within
       f_L / 10 are not built yet
     - none yet: ``signoff/pending`` (``model_ffree``)
     - open
   * - boundary
     - BAND or AUTO strapped high from time zero never reached the logic
     - major: a false pass possible; silicon unaffected
     - wrapper takes each port's level at 1 ps (note 97)
     - benches ``strap_band``, ``strap_auto``
     - met at every corner, schematic (CI run of 61b68b3)

The old table's one further case (the second section of ``doc/review.md``): the crossings left out
fast and hot at the low supply. ``crossings/crossings.toml`` now holds ``ff_hot_lv`` (ff, 85 C,
1.62 V) among five crossings; ``make crossings`` ran at commit 5447274 (``doc/crossings.md``): the
core, tuning, start-up, input buffer, LO monitor and off current hold at all five; the IF amplifier
misses its own budgets there (settling, start window, supply and high-pass rows), listed in
``signoff/pending``.

Loops and self-biased parts
===========================

Read from every subcircuit in ``spice/``. Every bias of the mixer starts from the bench's 50 uA into
IBIAS (``cicsom_tail``), so no start-up circuit is needed there and each start is that of the enable
edge. The one self-biased block is the lock detector's limiter (``cicsom_ifdet``), with its own start
window; the band-select logic holds no analog loop (its search is a sequence of windows, shown by
the logic bench). Diode-connected mirrors are one-pole local loops and are not listed one by one.

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 30

   * - part
     - loop or start
     - run that shows it
     - what it showed
   * - LC core (``cicsom_core`` pair ``XM1``, ``XM2``, coil)
     - positive feedback; start with no kick; amplitude steady (no squegging)
     - bench ``startup`` (EN rises from an operating point with EN low, no .ic): row ``startup``,
       steady = two 100 ns peak means within 3 %; ``signoff/core.toml``: bench ``core_osc``
       (extracted core, kicked), row ``core_amp``
     - 104 / 121 / 89 ns; 0.661 / 0.563 / 0.765 V
   * - injection lock (carrier against the core's phase)
     - the Adler phase loop settles, no slip
     - bench ``lock``: row ``lock_time``; ``lockweak``: ``lock_weak``; the lock judge (±10°, under
       5°/us over 1 us, amplitude) behind every convert, ripple and receive window
     - 89 / 75 / 103 ns; 279 / 206 / 154 ns
   * - IF amplifier's feedback load (``cicsom_ifamp``: ``XRL`` from DB to the mirror gate DA,
       ``XNB`` back to DB)
     - a two-node loop: ringing or a slow tail
     - bench ``ifamp``, step run (1 uA into DB, 0.01 ns grid): row ``ifamp_feedback``
       (fb_ring_pct, at most 5 %); fb_ovs_pct printed; also at the crossings
     - 0 / 0 / 0 %; overshoot 0 / 0 / 0 %
   * - start-window latch (``XDM``, ``XPU``, ``XCDL``, inverters ``XIP1``/``XIN1``, latch ``XLF``,
       ``XLE``; precharge ``XPR``)
     - positive feedback: one window per enable, latched after, re-armed by EN
     - bench ``reenable`` (first enable, EN low 200 ns and 1 us): rows ``reenable_window``,
       ``reenable_settle``; dlb_200_v, dlb_1u_v printed (re-armed at VDD); bench ``ifamp``: row
       ``ifamp_settle`` (first enable)
     - 625 / 647 / 613 ns; 275 / 300 / 225 ns;
       450 / 475 / 425 ns
   * - IF amplifier's bias (PMOS family ``XBP``, ``XPD``, tails; follower level ``XFD``, ``XRFR``;
       replica ``XR1``, ``XR2``, ``XRT``; follower ``XF`` with cascode ``XFC``)
     - from VBN at enable; filters bypassed by the window
     - bench ``ifamp`` enable run (settle_nodes_ns) and bench ``reenable`` (settle_nodes1_ns,
       settle_nodes_200_ns, settle_nodes_1u_ns): every node within 1 % or 5 mV; printed, no row;
       row ``ifamp_saturated``
     - 825 / 850 / 800 ns, the worst of the four; 316 / 192 / 189 mV
   * - tune network (``cicsom_tune``: transconductor ``XGT`` over ``XRS``, mirror ``XPT``/``XPM``,
       clamp ``XCL`` onto VTI with 2 pF, VBD from ``XIA`` into ``XRA``)
     - no loop of more than one stage: ``XCL`` a source follower, ``XPT`` a diode; settles from
       VBN at enable and after each VTUNE step
     - shown only through the frequency: the channel search of every injecting bench (f_free in a
       window after the last VTUNE change, ``bench/channel.inc``; rows ``channel_*``);
       ``core_push`` (each step settles before it is measured); ``tuning`` at VTUNE 0 (clamp
       holding) and 1.8 V; every search step echoed in its run.log. No CI bench records VTI. A
       scratch run saving VBD showed its 150 ns settling before the fix (note 15), and the search
       traces the 100 ns of VTI's (note 13); after the fixes the time constants, computed from R
       and C, are about 72 ns (VBD) and 35 ns (VTI), and a scratch run at tt held the frequency
       within 0.06 MHz from 400 ns on (note 15's circuit before the tune currents were tripled)
     - 2.4377-2.4434 GHz over every corner and seed (as simulated at 8 ps, about 3 MHz below the circuit, note 16); 40.8 / 42.3 / 51.3 MHz/V
   * - bias and enable (``cicsom_tail``: diode ``XMREF``, ``XMOFF``, inverter, 13 kohm / 1 pF
       tail-gate filter)
     - not self-biased; the whole macro's start from EN and its off state
     - bench ``startup`` (every mirror from zero); ``offcurrent``: row ``off_current``;
       ``reenable`` (vbn, vtg among its settled nodes)
     - 104 / 121 / 89 ns; 0.0015 / 0.0005 / 0.072 uA
   * - input buffer's bias (``cicsom_inbuf``: ``XMNR``, ``XMPD``/``XMPM``, diode ``XMD``, 4 kohm
       to the gate on 4 pF)
     - mirrors only; the gate's RC after enable
     - note 34: a transient outside the committed benches, 99 % of the current 195 ns after the
       bias at tt, 220 ns at ss_cold. In CI only through ``startup`` and ``receive``
     - no row of its own
   * - LO monitor's bias (``cicsom_lomon``: mirrors, 37 kohm to the gate on 0.24 pF)
     - mirrors only
     - bench ``lomon`` (.op and .ac; row ``lomon_gain``); no settling run
     - -4.43 / -3.82 / -4.15 dB

Not in the design, so not listed: the channel search's secant on VTUNE, a loop of the benches,
judged through the ``channel_*`` rows; the band bit's inverter, which is open-loop logic.
   * - lock detector's limiter (``cicsom_ifdet``: four self-biased inverters ``XP1``-``XN4``, each
       biased by a poly resistor from its output to its input; start switches across those resistors
       held by ``SU`` for about 100 ns after EN; discriminator ``INV1`` with hysteresis ``XRFB``)
     - self-biased stages: start from EN with no input; no edge with no IF (the hysteresis)
     - bench ``ifdet`` (EN rises at 20 ns from an operating point with EN low, no .ic): start_ns,
       the last stage's output within 5 % of its final level; edges_start_ns (1.5 mV at 40 MHz);
       rows ``ifdet_quiet``, ``ifdet_1m5``; no row on start_ns
     - 299 / 385 / 3 ns; edges from 176 / 255 / 172 ns; no edge with no IF (schematic, the
       detector's block runs of its design, bench ifdet; the CI run's rows in the README)
   * - band-select search (``rtl/cicsom_bandsel.sv`` with the detector and the core)
     - a sequence, not a loop: a bad window toggles the band, two good ones end the search; with
       neither band locking it alternates for as long as EN is high
     - logic bench (``models/tb_bandsel.sv``) on the RTL and the gate netlist; bench ``search`` at
       every corner (rows ``search_time``, ``search_band``, ``search_lock``, ``search_receive``)
     - logic bench failures 0 (RTL and gates, CI run of 985a9ec); search: LOCK 3.33-3.37 us after EN
       at every corner, held (CI run of 985a9ec)
