# test_post.tcl: the post scripts of the tuning, startup and lock benches, each run as signoff runs
# it: a subprocess from the project's root with SIGNOFF_DIR on a folder of synthetic waveforms. The
# posts measured at the IF output are in test_post_if.tcl.
# Run alone (tclsh tests/test_post.tcl) or through tests/all.tcl.

source [file join [file dirname [file normalize [info script]]] common.tcl]
uses meas_ns

set G [fresh [file join $waves::gendir post]]
set pi [expr {acos(-1)}]

# ---------------------------------------------------------------------------------------------
# Tuning: four tones per case, 40 ns each at 2/3 ps steps; t_settle 5 ns.

set tones [dict create]
proc tone {f} {
    global G tones
    if {![dict exists $tones $f]} {
        set p [file join $G tone_$f.txt]
        waves::write $p {vd} [list "0.4*sin(2*\$pi*$f*\$t + 0.3)"] 0 40e-9 2e-12 3e-12
        dict set tones $f $p
    }
    return [dict get $tones $f]
}
proc tuning_case {name b0t0 b0t1 b1t0 b1t1} {
    set d [folder $name]
    foreach {b t f} [list 0 0 $b0t0 0 1 $b0t1 1 0 $b1t0 1 1 $b1t1] {
        file copy [tone $f] [file join $d tuning_b${b}_t${t}.txt]
    }
    waves::par [file join $d tuning.par] {t_settle_s 5e-9 t_step_s 1e-15}
    return [waves::run post_tuning.tcl $d]
}
proc tuning_figs {r} {
    lmap n {f_b0_t0_ghz f_b0_t1_ghz f_b1_t0_ghz f_b1_t1_ghz f_min_ghz f_max_ghz gap_mhz} {fig $r $n}
}

test post-tuning-1 {a 28.8 MHz gap between the bands, high band first} -body {
    set r [tuning_case tun1 2.4513e9 2.5507e9 2.3011e9 2.4225e9]
    list [dict get $r code] {*}[tuning_figs $r]
} -result {0 2.451300 2.550700 2.301100 2.422500 2.301100 2.550700 28.800}

test post-tuning-2 {the same bands with band and tune ends swapped} -body {
    set r [tuning_case tun2 2.4225e9 2.3011e9 2.5507e9 2.4513e9]
    list [dict get $r code] {*}[tuning_figs $r]
} -result {0 2.422500 2.301100 2.550700 2.451300 2.301100 2.550700 28.800}

test post-tuning-3 {overlapping bands cover the range: gap 0} -body {
    set r [tuning_case tun3 2.5507e9 2.4313e9 2.3011e9 2.4513e9]
    list [fig $r f_min_ghz] [fig $r f_max_ghz] [fig $r gap_mhz]
} -result {2.301100 2.550700 0.000}

test post-tuning-4 {neither band reaches 2.40-2.48 GHz: gap 80} -body {
    set r [tuning_case tun4 2.2011e9 2.3011e9 2.5507e9 2.6013e9]
    list [fig $r f_min_ghz] [fig $r f_max_ghz] [fig $r gap_mhz]
} -result {2.201100 2.601300 80.000}

test post-tuning-5 {a record with fewer than 50 cycles after t_settle fails, printing nothing} -body {
    set d [file join $G tun1]
    waves::par [file join $d tuning.par] {t_settle_s 25e-9 t_step_s 1e-15}
    failed [waves::run post_tuning.tcl $d] {*at least 50*}
} -result {1 {} 1}

# The integrator's shift taken out. A tone of 2.44 GHz as simulated with the deck's step pinned at
# 4 ps: x = pi*2.44e9*4e-12 = 0.0306619, tan(x)/x = 1 + x^2/3 + 2x^4/15 + ... = 1.0003135, so the
# circuit's 2.440765 GHz; at 8 ps, x = 0.0613239, tan(x)/x = 1.0012554: 2.443063 GHz. (A step taken
# twice too long or short would read 2.443063 or 2.440191 in the first case.) A step of 0 or of
# 20 ps and more fails.
test post-tuning-6 {the trapezoidal shift: 2.44 GHz as simulated at 4 ps and at 8 ps} -body {
    set out {}
    foreach h {4e-12 8e-12} {
        set d [folder tun6_$h]
        foreach {b t} {0 0 0 1 1 0 1 1} { file copy [tone 2.44e9] [file join $d tuning_b${b}_t${t}.txt] }
        waves::par [file join $d tuning.par] [list t_settle_s 5e-9 t_step_s $h]
        lappend out [fig [waves::run post_tuning.tcl $d] f_b0_t0_ghz]
    }
    set out
} -result {2.440765 2.443063}

test post-tuning-7 {a step of 0 or of 20 ps fails, printing nothing} -body {
    set out {}
    foreach h {0 20e-12} {
        set d [folder tun7_$h]
        foreach {b t} {0 0 0 1 1 0 1 1} { file copy [tone 2.44e9] [file join $d tuning_b${b}_t${t}.txt] }
        waves::par [file join $d tuning.par] [list t_settle_s 5e-9 t_step_s $h]
        lappend out [failed [waves::run post_tuning.tcl $d] {*t_step_s*}]
    }
    set out
} -result {{1 {} 1} {1 {} 1}}

# One transient in four segments: each record runs from t = 0 to its segment's end and carries
# another tone (phase-continuous) before its own window's start t_settle_bB_tT_s, which the post
# must use instead of
# t_settle_s (a window from t_settle_s = 5 ns would mix in the first tone and read between them).
test post-tuning-8 {each record's own window start from tuning.par} -body {
    set d [folder tun8]
    foreach {b t f0 f1 t1} {0 0 2.30e9 2.35e9 60e-9 1 0 2.50e9 2.41e9 70e-9 1 1 2.20e9 2.52e9 80e-9 0 1 2.60e9 2.45e9 90e-9} {
        set ts [expr {$t1 - 35e-9}]
        waves::write [file join $d tuning_b${b}_t${t}.txt] {vd} \
            [list "0.4*sin(2*\$pi*(\$t < $ts ? $f0*\$t : $f0*$ts + $f1*(\$t - $ts)))"] 0 $t1 2e-12 3e-12
        lappend own t_settle_b${b}_t${t}_s $ts
    }
    waves::par [file join $d tuning.par] [list t_settle_s 5e-9 t_step_s 1e-15 {*}$own]
    set r [waves::run post_tuning.tcl $d]
    list [dict get $r code] {*}[tuning_figs $r]
} -result {0 2.350000 2.450000 2.410000 2.520000 2.350000 2.520000 0.000}

# ---------------------------------------------------------------------------------------------
# Start-up: enable at 20 ns, a glitch peak at 50 ns, the envelope rising from 100 ns (tau 20 ns).

set std [folder start]
waves::write [file join $std startup.txt] {vd} \
    {{(1e-3 + ($t > 100e-9 ? 0.8*(1 - exp(-($t - 100e-9)/20e-9)) : 0)) * sin(2*$pi*2.44e9*$t)
      + 1.0*exp(-pow(($t - 50e-9)/0.1e-9, 2))}} 0 500e-9 4e-12 6e-12
waves::par [file join $std startup.par] {t_en_s 20e-9 t_stop_s 500e-9 vdd_v 1.8}

test post-startup-1 {start time and final amplitude} -body {
    set r [waves::run post_startup.tcl $std]
    list [dict get $r code] [names $r] [fig $r started] [near [fig $r start_ns] 112.5 0.3] \
        [near [fig $r amp_v] 0.801 0.003]
} -result {0 {amp_v start_ns started} 1 1 1}

# error cases on copies of that folder
proc broken {name how} {
    set d [folder $name]
    file copy [file join $::std startup.txt] [file join $::std startup.par] $d
    switch $how {
        nofile { file delete [file join $d startup.txt] }
        nocol {
            set f [open [file join $d startup.txt] r]
            set text [read $f]
            close $f
            set f [open [file join $d startup.txt] w]
            puts -nonewline $f [regsub {^ time +vd } $text " time             vx "]
            close $f
        }
        garbled {
            set f [open [file join $d startup.txt] a]
            puts $f " 5.00100000e-07  1.0e-01 3.0e-01 "
            close $f
        }
        nonnum {
            set f [open [file join $::std startup.txt] r]
            set text [read $f]
            close $f
            set lines [split $text \n]
            lset lines 5000 " [lindex [lindex $lines 5000] 0]  0.0-1.0e-02 "
            set f [open [file join $d startup.txt] w]
            puts -nonewline $f [join $lines \n]
            close $f
        }
        nopar { waves::par [file join $d startup.par] {vdd_v 1.8} }
    }
    return $d
}

test post-startup-2 {a missing waveform file fails with a message and no figure} -body {
    failed [waves::run post_startup.tcl [broken b1 nofile]] {*startup.txt is missing*}
} -result {1 {} 1}

test post-startup-3 {a missing column fails with a message and no figure} -body {
    failed [waves::run post_startup.tcl [broken b2 nocol]] {*no column "vd"*}
} -result {1 {} 1}

test post-startup-4 {a row with an extra field fails with a message and no figure} -body {
    failed [waves::run post_startup.tcl [broken b3 garbled]] {*garbled row (expected 2 fields, got 3)*}
} -result {1 {} 1}

test post-startup-5 {a non-numeric field fails with its line number and no figure} -body {
    failed [waves::run post_startup.tcl [broken b4 nonnum]] {*line 5001: garbled row (not a number)*}
} -result {1 {} 1}

test post-startup-6 {a missing parameter fails with a message and no figure} -body {
    failed [waves::run post_startup.tcl [broken b5 nopar]] {*missing parameter(s) t_en_s*}
} -result {1 {} 1}

test post-startup-7 {SIGNOFF_DIR unset fails} -body {
    failed [waves::run post_startup.tcl ""] {*SIGNOFF_DIR is not set*}
} -result {1 {} 1}

# ---------------------------------------------------------------------------------------------
# Lock: free-running 2.440 GHz from t = 0, t_free0 = 20 ns, carrier at t_c = 60 ns, 2 MHz above
# (+ run) and below (- run). After the carrier the phase settles exponentially to its final value;
# each run ends as the deck stops it, once the lock is confirmed: 1.05 us after the phase comes
# within 5 deg of its final value (tau*ln 8), so that it drifts < 5 deg over the last 1 us and has
# been within 10 deg (tau*ln 4) for more than 1 us. Steps 10/15 ps.

set lk [dict create ff 2.440e9 fp 2.442e9 fm 2.438e9 tc 60e-9 tf0 20e-9]
# lockwave PATH FC PHI0 PHIF TAU TEND ?SWITCH?: free-running until t_c, then phase PHI0 -> PHIF
proc lockwave {path fc phi0 phif tau tend {switch {}}} {
    waves::write $path {vd} \
        {{$t < $tc ? 0.4*sin(2*$pi*$ff*($t - $tc) + $p0*$pi/180)
                   : 0.4*sin(2*$pi*$fc*($t - $tc) + ($pf + ($p0 - $pf)*exp(-($t - $tc)/$tau))*$pi/180)}} \
        0 $tend 10e-12 15e-12 \
        [dict create tc [dict get $::lk tc] ff [dict get $::lk ff] fc $fc p0 $phi0 pf $phif tau $tau] \
        $switch
}
proc tend_for {tau} { expr {[dict get $::lk tc] + $tau * log(8) + 1.05e-6} }
proc lock_par {d bench} {
    waves::par [file join $d $bench.par] [dict create f_free_hz [dict get $::lk ff] \
        f_car_p_hz [dict get $::lk fp] f_car_m_hz [dict get $::lk fm] \
        t_car_s [dict get $::lk tc] t_free0_s [dict get $::lk tf0] t_free1_s [dict get $::lk tc] \
        band 1 vtune_v 0.725 p_dbm -30]
}
set LW [file join $G lockwaves]
file mkdir $LW
lockwave [file join $LW p100.txt] [dict get $lk fp] 60 20 100e-9 [tend_for 100e-9]
lockwave [file join $LW p50.txt] [dict get $lk fp] 60 20 50e-9 [tend_for 50e-9]
lockwave [file join $LW m100.txt] [dict get $lk fm] -60 -20 100e-9 [tend_for 100e-9]
lockwave [file join $LW m50.txt] [dict get $lk fm] -60 -20 50e-9 [tend_for 50e-9]

proc lock_case {name p m {bench lock}} {
    set d [folder $name]
    if {$p ne ""} { file copy [file join $::LW $p.txt] [file join $d ${bench}_p.txt] }
    if {$m ne ""} { file copy [file join $::LW $m.txt] [file join $d ${bench}_m.txt] }
    lock_par $d $bench
    return [waves::run post_lock.tcl $d $bench]
}
# lock time of tau, as the measure reads it: 10 deg from the final value, the phase 50 ns before
# the end, 40*exp(-(tau*ln 8 + 1.0 us)/tau) deg from 20
proc tl_ns {tau} { expr {-$tau * log(0.25 + exp(-1.0e-6 / $tau) / 8) * 1e9} }

test post-lock-1 {+ side slower: lock_ns is the + side's, phases and offsets by side} -body {
    set r [lock_case lk1 p100 m50]
    list [dict get $r code] [fig $r locked_p] [fig $r locked_m] \
        [near [fig $r lock_p_ns] [tl_ns 100e-9] 0.6] [near [fig $r lock_m_ns] [tl_ns 50e-9] 0.6] \
        [expr {[fig $r lock_ns] == [fig $r lock_p_ns]}] \
        [near [fig $r phase_p_deg] 20 0.2] [near [fig $r phase_m_deg] -20 0.2] \
        [near [fig $r phase_half_deg] 20 0.2] \
        [fig $r f_free_ghz] [near [fig $r offset_p_mhz] 2 0.002] [near [fig $r offset_m_mhz] -2 0.002] \
        [fig $r step_ok] [fig $r band] [fig $r vtune_v]
} -result {0 1 1 1 1 1 1 1 1 2.440000 1 1 1 1 0.7250}

test post-lock-2 {- side slower: lock_ns is the - side's} -body {
    set r [lock_case lk2 p50 m100]
    list [dict get $r code] [near [fig $r lock_p_ns] [tl_ns 50e-9] 0.6] \
        [near [fig $r lock_m_ns] [tl_ns 100e-9] 0.6] [expr {[fig $r lock_ns] == [fig $r lock_m_ns]}] \
        [near [fig $r lock_ns] 138.6 1.0]
} -result {0 1 1 1 1}

test post-lock-3 {the lockweak bench reads its own files} -body {
    set r [lock_case lk3 p50 m50 lockweak]
    list [dict get $r code] [fig $r locked_p] [fig $r locked_m] [near [fig $r lock_ns] [tl_ns 50e-9] 0.6]
} -result {0 1 1 1}

# Slow cycle slip on the + side (finding R6), the record 3 us after the carrier ending 0.2 us
# after the middle of a stretch where the phase lingers near 90 deg (see test_meas.tcl).
set D 2.0e6
set L 1.9e6
set S [expr {sqrt($D*$D - $L*$L)}]
set tcar [dict get $lk tc]
set tendslip [expr {$tcar + 3e-6}]
set t0slip [expr {$tendslip - 0.2e-6 - (atan(($D - $L)/$S)/$pi + 4) / $S}]
# phase at t_c, so that the free-running part joins it
set phic [expr {(2*atan($L/$D + $S/$D*tan($pi*$S*($tcar - $t0slip))) + 2*$pi*floor($S*($tcar - $t0slip) + 0.5))}]
waves::write [file join $LW pslip.txt] {vd} \
    {{$t < $tc ? 0.4*sin(2*$pi*$ff*($t - $tc) + $phic)
               : 0.4*sin(2*$pi*$fc*($t - $tc) + 2*atan($L/$D + $S/$D*tan($pi*$S*($t - $t0)))
                         + 2*$pi*floor($S*($t - $t0) + 0.5))}} \
    0 $tendslip 10e-12 15e-12 \
    [dict create tc $tcar ff [dict get $lk ff] fc [dict get $lk fp] D $D L $L S $S t0 $t0slip phic $phic]

test post-lock-4 {a slow slip on the + side: locked_p 0, no lock_p_ns, no lock_ns (R6)} -body {
    set r [lock_case lk4 pslip m50]
    list [dict get $r code] [fig $r locked_p] [fig $r lock_p_ns] [fig $r phase_p_deg] \
        [fig $r locked_m] [fig $r lock_ns] [fig $r phase_half_deg]
} -result {0 0 none none 1 none none}

# A - run cut 0.6 us after the carrier, though its phase has settled (finding R6).
lockwave [file join $LW mshort.txt] [dict get $lk fm] -60 -20 20e-9 [expr {$tcar + 0.6e-6}]

test post-lock-5 {a - record too short after the carrier: locked_m 0, no lock_ns (R6)} -body {
    set r [lock_case lk5 p50 mshort]
    list [dict get $r code] [fig $r locked_p] [fig $r locked_m] [fig $r lock_m_ns] [fig $r lock_ns] \
        [string match {*less than 1 us*} [dict get $r err]]
} -result {0 1 0 none none 1}

# The + run's step grows from 10/15 ps to 12/18 ps at the carrier (finding R7).
lockwave [file join $LW pstep.txt] [dict get $lk fp] 60 20 50e-9 [tend_for 50e-9] \
    [list $tcar 12e-12 18e-12]

test post-lock-6 {a step that changes at the carrier: step_ratio_p 0.83, step_ok 0} -body {
    set r [lock_case lk6 pstep m50]
    list [dict get $r code] [near [fig $r step_ratio_p] 0.8333 0.003] [near [fig $r step_ratio_m] 1 0.003] \
        [fig $r step_ok] [fig $r locked_p]
} -result {0 1 1 0 1}

# Final phases near the seam: + side 240 -> 200 deg (-160), - side 120 -> 160 deg.
lockwave [file join $LW p200.txt] [dict get $lk fp] 240 200 50e-9 [tend_for 50e-9]
lockwave [file join $LW m160.txt] [dict get $lk fm] 120 160 50e-9 [tend_for 50e-9]

test post-lock-7 {phase_half_deg across the +-180 seam: wrap(-160 - 160)/2 = 20} -body {
    set r [lock_case lk7 p200 m160]
    list [near [fig $r phase_p_deg] -160 0.2] [near [fig $r phase_m_deg] 160 0.2] \
        [near [fig $r phase_half_deg] 20 0.2]
} -result {1 1 1}

test post-lock-8 {a missing - file fails, printing not even the + side's figures} -body {
    failed [lock_case lk8 p50 ""] {*lock_m.txt is missing*}
} -result {1 {} 1}

test post-lock-9 {no bench argument fails} -body {
    failed [waves::run post_lock.tcl [file join $G lk1]] {*usage*}
} -result {1 {} 1}

test post-lock-10 {a free-running window that is not inside the record fails} -body {
    set d [file join $G lk1]
    waves::par [file join $d lock.par] [dict create f_car_p_hz 2.442e9 f_car_m_hz 2.438e9 \
        t_car_s 60e-9 t_free0_s -10e-9 t_free1_s 60e-9 band 0 vtune_v 0.6]
    failed [waves::run post_lock.tcl $d lock] {*outside the record*}
} -result {1 {} 1}

# The rule this case guarded ("t_car_m_s, when present, must equal t_car_s") gave way to the - side's
# own times (t_car_m_s, t_free0_m_s, t_free1_m_s, all three or none; post-lock-12 to 14): t_car_m_s
# alone now fails whatever its value, naming the two missing; all three set to the + side's times
# measure the two-run records as before (lock_m_ns as in post-lock-3, tau 50 ns).
test post-lock-11 {t_car_m_s without the - side's free-running window fails; all three equal to the + side's pass} -body {
    set d [folder lk11]
    file copy [file join $LW p50.txt] [file join $d lock_p.txt]
    file copy [file join $LW m50.txt] [file join $d lock_m.txt]
    set p [dict create f_car_p_hz 2.442e9 f_car_m_hz 2.438e9 t_car_s 60e-9 t_free0_s 20e-9 \
        t_free1_s 60e-9 band 0 vtune_v 0.6]
    set out {}
    foreach tcm {70e-9 60e-9} {
        waves::par [file join $d lock.par] [dict merge $p [list t_car_m_s $tcm]]
        lappend out {*}[failed [waves::run post_lock.tcl $d lock] {*all three or none: t_car_m_s given, t_free0_m_s, t_free1_m_s missing*}]
    }
    waves::par [file join $d lock.par] [dict merge $p {t_car_m_s 60e-9 t_free0_m_s 20e-9 t_free1_m_s 60e-9}]
    set r [waves::run post_lock.tcl $d lock]
    lappend out [dict get $r code] [fig $r locked_m] [near [fig $r lock_m_ns] [tl_ns 50e-9] 0.6]
} -result {1 {} 1 1 {} 1 0 1 1}

# ---------------------------------------------------------------------------------------------
# Lock, both sides in one run: the + side as above (free-running 2.440 GHz, carrier 2.442 GHz from
# t_c = 60 ns, phase 60 -> 20 deg, tau TP), the carrier off at 1.32 us (1.26 us after it); the core
# then runs free at 2.4405 GHz (its frequency moved, as pushing and the channel's drift may move it),
# the - side's free-running window [1.36, 1.42] us; the - carrier at 2.438 GHz from t_car_m =
# 1.42 us with its phase origin there, the phase -70 -> -30 deg (tau TM), to 2.68 us (1.26 us after
# it). One record; as the deck writes it, lock_p.txt holds it to the carrier's off and lock_m.txt
# the whole of it. (The phase jumps at the carrier's off so that the - side starts at -70 deg;
# nothing measures that instant.)
# By hand: offset_p = 2.442 - 2.440 = +2.0 MHz, offset_m = 2.438 - 2.4405 = -2.5 MHz (the + side's
# window would give -2.0); each side's record runs L = 1.26 us past its carrier, so its lock time
# is -tau*ln(0.25 + exp(-(L - 50 ns)/tau)): 138.6 ns at tau 100 ns, 69.3 ns at 50 ns, counted from
# its own carrier; phase_p 20, phase_m -30, phase_half_deg = wrap(20 + 30)/2 = 25.0. Read with the
# + side's times (the post before the - side had its own), the - side gives offset -2.0, lock_m_ns
# 1360 + 69.3 = 1429.3 from t_car_s, and the phase against an origin at t_car_s,
# wrap(-30 - 360*frac(2.438e9 * 1.36e-6 = 3315.68)) = wrap(-30 - 244.8) = 85.2 deg, so
# phase_half_deg -32.6 (the old post printed these on this record: -2.0004, 1429.36, 85.200, -32.600).
set one [dict create ff 2.440e9 fp 2.442e9 ffm 2.4405e9 fm 2.438e9 tc 60e-9 toff 1.32e-6 \
    tf0m 1.36e-6 tcm 1.42e-6 tend 2.68e-6]
proc tl_at {tau len} { expr {-$tau * log(0.25 + exp(-($len - 50e-9) / $tau)) * 1e9} }
proc onerun_case {name taup taum {par {}}} {
    set d [folder $name]
    set v [dict merge $::one [dict create taup $taup taum $taum]]
    set e {$t < $tc ? 0.4*sin(2*$pi*$ff*($t - $tc) + 60*$pi/180)
          : $t < $toff ? 0.4*sin(2*$pi*$fp*($t - $tc) + (20 + 40*exp(-($t - $tc)/$taup))*$pi/180)
          : $t < $tcm ? 0.4*sin(2*$pi*$ffm*($t - $tcm) - 70*$pi/180)
          : 0.4*sin(2*$pi*$fm*($t - $tcm) + (-30 - 40*exp(-($t - $tcm)/$taum))*$pi/180)}
    waves::write [file join $d lock_p.txt] {vd} [list $e] 0 [dict get $::one toff] 10e-12 15e-12 $v
    waves::write [file join $d lock_m.txt] {vd} [list $e] 0 [dict get $::one tend] 10e-12 15e-12 $v
    waves::par [file join $d lock.par] [dict merge [dict create f_car_p_hz 2.442e9 f_car_m_hz 2.438e9 \
        t_car_s 60e-9 t_free0_s 20e-9 t_free1_s 60e-9 t_car_m_s [dict get $::one tcm] \
        t_free0_m_s [dict get $::one tf0m] t_free1_m_s [dict get $::one tcm] band 0 vtune_v 0.6] $par]
    return [list $d [waves::run post_lock.tcl $d lock]]
}
proc onerun_figs {r} {
    list [dict get $r code] [fig $r locked_p] [fig $r locked_m] [fig $r f_free_ghz] \
        [near [fig $r offset_p_mhz] 2.0 0.002] [near [fig $r offset_m_mhz] -2.5 0.002] \
        [near [fig $r phase_p_deg] 20 0.2] [near [fig $r phase_m_deg] -30 0.2] \
        [near [fig $r phase_half_deg] 25.0 0.2] [fig $r step_ok]
}

test post-lock-12 {one run, + side slower (tau 100 vs 50 ns): each side's own times, lock_ns the + side's} -body {
    lassign [onerun_case one1 100e-9 50e-9] d r
    list {*}[onerun_figs $r] [near [fig $r lock_p_ns] [tl_at 100e-9 1.26e-6] 0.6] \
        [near [fig $r lock_m_ns] [tl_at 50e-9 1.26e-6] 0.6] [expr {[fig $r lock_ns] == [fig $r lock_p_ns]}] \
        [near [fig $r lock_ns] 138.6 1.0]
} -result {0 1 1 2.440000 1 1 1 1 1 1 1 1 1 1}

test post-lock-13 {one run, - side slower (tau 50 vs 100 ns): lock_ns the - side's} -body {
    lassign [onerun_case one2 50e-9 100e-9] d r
    list {*}[onerun_figs $r] [near [fig $r lock_p_ns] [tl_at 50e-9 1.26e-6] 0.6] \
        [near [fig $r lock_m_ns] [tl_at 100e-9 1.26e-6] 0.6] [expr {[fig $r lock_ns] == [fig $r lock_m_ns]}] \
        [near [fig $r lock_ns] 138.6 1.0]
} -result {0 1 1 2.440000 1 1 1 1 1 1 1 1 1 1}

# On the folder of post-lock-12: t_car_m_s with t_free0_m_s left out fails, naming it; so does
# t_free0_m_s alone; the - side's window reversed, or ending after t_car_m_s, fails.
test post-lock-14 {one run: t_free0_m_s missing, or the - side's window out of order, fails} -body {
    set d [file join $G one1]
    set p [dict create f_car_p_hz 2.442e9 f_car_m_hz 2.438e9 t_car_s 60e-9 t_free0_s 20e-9 \
        t_free1_s 60e-9 band 0 vtune_v 0.6]
    set out {}
    foreach {extra pattern} {
        {t_car_m_s 1.42e-6 t_free1_m_s 1.42e-6} {*t_car_m_s, t_free1_m_s given, t_free0_m_s missing*}
        {t_free0_m_s 1.36e-6} {*t_free0_m_s given, t_car_m_s, t_free1_m_s missing*}
        {t_car_m_s 1.42e-6 t_free0_m_s 1.42e-6 t_free1_m_s 1.36e-6} {*t_free0_m_s (1.42e-6) must come before t_free1_m_s (1.36e-6)*}
        {t_car_m_s 1.40e-6 t_free0_m_s 1.36e-6 t_free1_m_s 1.42e-6} {*ends at t_free1_m_s = 1.42e-6 s, after its carrier's start t_car_m_s = 1.4e-6 s*}
    } {
        waves::par [file join $d lock.par] [dict merge $p $extra]
        lappend out {*}[failed [waves::run post_lock.tcl $d lock] $pattern]
    }
    set out
} -result {1 {} 1 1 {} 1 1 {} 1 1 {} 1}

# keep the generated folders when a case failed, to look at them
if {$tcltest::numTests(Failed) == 0} { file delete -force $G }
cleanupTests
