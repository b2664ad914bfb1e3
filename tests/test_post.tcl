# test_post.tcl: the benches' post scripts (meas/post_*.tcl), each run as signoff runs it: a
# subprocess from the project's root with SIGNOFF_DIR on a folder of synthetic waveforms.
# Run alone (tclsh tests/test_post.tcl) or through tests/all.tcl.

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {pass} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here waves.tcl]
source [file join $waves::root meas cicsom_meas.tcl]

set G [file join $waves::gendir post]
file delete -force $G
file mkdir $G
set pi [expr {acos(-1)}]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# fig R NAME: a printed figure, or "none"
proc fig {r name} {
    set f [dict get $r figs]
    if {[dict exists $f $name]} { return [dict get $f $name] }
    return none
}
# names R: the figures printed, sorted
proc names {r} { lsort [dict keys [dict get $r figs]] }
# failed R PATTERN: exited non-zero, printed nothing on stdout, said PATTERN on stderr
proc failed {r pattern} {
    list [expr {[dict get $r code] != 0}] [string trim [dict get $r out]] \
        [string match $pattern [dict get $r err]]
}
# folder NAME: a fresh run folder
proc folder {name} {
    set d [file join $::G $name]
    file delete -force $d
    file mkdir $d
    return $d
}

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
    waves::par [file join $d tuning.par] {t_settle_s 5e-9}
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
    waves::par [file join $d tuning.par] {t_settle_s 25e-9}
    failed [waves::run post_tuning.tcl $d] {*at least 50*}
} -result {1 {} 1}

# ---------------------------------------------------------------------------------------------
# Start-up: enable at 20 ns, a glitch peak at 50 ns, the envelope rising from 100 ns (tau 20 ns).

set std [folder start]
waves::write [file join $std startup.txt] {vd} \
    {{(1e-3 + ($t > 100e-9 ? 0.8*(1 - exp(-($t - 100e-9)/20e-9)) : 0)) * sin(2*$pi*2.44e9*$t)
      + 1.0*exp(-pow(($t - 50e-9)/0.1e-9, 2))}} 0 500e-9 4e-12 6e-12
waves::par [file join $std startup.par] {t_en_s 20e-9 vdd_v 1.8}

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
        t_car_s [dict get $::lk tc] t_free0_s [dict get $::lk tf0] p_dbm -30]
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
        [fig $r step_ok]
} -result {0 1 1 1 1 1 1 1 1 2.440000 1 1 1}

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
        t_car_s 60e-9 t_free0_s -10e-9]
    failed [waves::run post_lock.tcl $d lock] {*outside the record*}
} -result {1 {} 1}

# ---------------------------------------------------------------------------------------------
# Convert: carrier 2.442 GHz from 50 ns; the core's phase settles 40 -> 10 deg (tau 20 ns); three
# 400 ns windows (16 periods of 40 MHz) from 200, 650 and 1100 ns, with the IF amplitude set in
# each; RF -40 dBm, v_av 3.1623 mV. IFOUT carries 0.3 V DC and 20 mV at twice the carrier.

set cv [dict create fc 2.442e9 tc 50e-9 fif 40e6 vav 3.16228e-3]
proc convwave {path a1 a2 a3 {slip 0}} {
    # slip = 1: the core runs 2 MHz fast from 600 to 1075 ns, across window 2 only
    set ph {(10 + 30*exp(-($t - $tc)/20e-9) + $slip*720e6*(min(max($t, 600e-9), 1075e-9) - 600e-9))}
    waves::write $path {vd ifout} \
        [list "0.4*sin(2*\$pi*\$fc*(\$t - \$tc) + $ph*\$pi/180)" \
              {0.3 + ($t < 625e-9 ? $a1 : $t < 1075e-9 ? $a2 : $a3)*sin(2*$pi*40e6*$t + 0.5)
               + 0.02*sin(4*$pi*$fc*$t)}] \
        [dict get $::cv tc] 1.55e-6 10e-12 15e-12 \
        [dict create tc [dict get $::cv tc] fc [dict get $::cv fc] a1 $a1 a2 $a2 a3 $a3 slip $slip]
}
proc conv_case {name a1 a2 a3 {slip 0} {w3 1100e-9}} {
    set d [folder $name]
    convwave [file join $d convert.txt] $a1 $a2 $a3 $slip
    waves::par [file join $d convert.par] [dict create f_car_hz [dict get $::cv fc] \
        t_car_s [dict get $::cv tc] f_if_hz 40e6 v_av_v [dict get $::cv vav] n_if_periods 16 \
        w1_t0_s 200e-9 w2_t0_s 650e-9 w3_t0_s $w3 p1_dbm -30 p2_dbm -25 p3_dbm -20]
    return [waves::run post_convert.tcl $d]
}
proc db {a} { expr {20 * log10($a / [dict get $::cv vav])} }
# conv_figs R EXPECT: for each of cg_w1_db .. cg_spread_db, 1 when within 0.1 dB of its expected
# value (0.1 dB: the rectangular window leaks about 3 uV of the 2f tone into the IF bin), "none"
# when not printed
proc conv_figs {r expect} {
    lmap n {cg_w1_db cg_w2_db cg_w3_db cg_min_db cg_spread_db} e $expect {
        set v [fig $r $n]
        if {$v eq "none"} { set v } else { near $v $e 0.1 }
    }
}

test post-convert-1 {gains by window, the low window first} -body {
    set r [conv_case cv1 0.5e-3 1.0e-3 1.1e-3]
    list [dict get $r code] [fig $r locked_w1] [fig $r locked_w2] [fig $r locked_w3] \
        {*}[conv_figs $r {-16.02 -10.00 -9.17 -16.02 6.85}] \
        [expr {[fig $r cg_min_db] == [fig $r cg_w1_db]}]
} -result {0 1 1 1 1 1 1 1 1 1}

test post-convert-2 {gains by window, the low window last} -body {
    set r [conv_case cv2 1.1e-3 1.0e-3 0.5e-3]
    list [dict get $r code] {*}[conv_figs $r {-9.17 -10.00 -16.02 -16.02 6.85}] \
        [expr {[fig $r cg_min_db] == [fig $r cg_w3_db]}]
} -result {0 1 1 1 1 1 1}

test post-convert-3 {the core slips during window 2: no cg_w2_db, no cg_min_db or spread (R5)} -body {
    set r [conv_case cv3 1.0e-3 1.0e-3 1.0e-3 1]
    list [dict get $r code] [fig $r locked_w1] [fig $r locked_w2] [fig $r locked_w3] \
        {*}[conv_figs $r {-10 0 -10 0 0}]
} -result {0 1 0 1 1 none 1 none none}

test post-convert-4 {a window past the record's end fails, printing nothing} -body {
    failed [conv_case cv4 1.0e-3 1.0e-3 1.0e-3 0 1200e-9] {*outside the record*}
} -result {1 {} 1}

# ---------------------------------------------------------------------------------------------
# Ripple: carrier 2.442 GHz from 50 ns, phase settled (20 deg); 0.2 mV of 5 MHz at IFOUT beside a
# 3 mV IF and DC; window 1 us from 150 ns. Rejection 20*log10(10/0.2) = 33.98 dB.

proc rip_case {name fcore} {
    set d [folder $name]
    waves::write [file join $d ripple.txt] {vd ifout} \
        {{0.4*sin(2*$pi*$fk*($t - 50e-9) + 20*$pi/180)}
         {0.3 + 0.2e-3*sin(2*$pi*5e6*$t + 0.2) + 3e-3*sin(2*$pi*40e6*$t)}} \
        50e-9 1.2e-6 10e-12 15e-12 [dict create fk $fcore]
    waves::par [file join $d ripple.par] {f_car_hz 2.442e9 t_car_s 50e-9 f_rip_hz 5e6 v_rip_v 0.01
        w_t0_s 150e-9 w_len_s 1e-6}
    return [waves::run post_ripple.tcl $d]
}

test post-ripple-1 {ripple at IFOUT and its rejection, locked} -body {
    set r [rip_case rp1 2.442e9]
    list [dict get $r code] [names $r] [fig $r locked_w] [near [fig $r rip_out_mv] 0.2 0.002] \
        [near [fig $r rej_db] 33.98 0.09]
} -result {0 {locked_w rej_db rip_out_mv} 1 1 1}

test post-ripple-2 {a core 2 MHz off the carrier: no rej_db} -body {
    set r [rip_case rp2 2.444e9]
    list [dict get $r code] [names $r] [fig $r locked_w]
} -result {0 {locked_w rip_out_mv} 0}

# ---------------------------------------------------------------------------------------------
# Receive: carrier phase origin at 0; the core settles 80 -> 25 deg (tau 40 ns); 2 mV of IF;
# window 400 ns from 400 ns. cg = 20*log10(2/3.16228) = -3.98 dB.

proc recv_case {name vdexpr ifexpr} {
    set d [folder $name]
    waves::write [file join $d receive.txt] {vd ifout} [list $vdexpr $ifexpr] 0 820e-9 10e-12 15e-12
    waves::par [file join $d receive.par] {f_car_hz 2.442e9 t_car_s 0 f_if_hz 40e6 v_av_v 3.16228e-3
        w_t0_s 400e-9 n_if_periods 16 power_w 0.016}
    return [list $d [waves::run post_receive.tcl $d]]
}

test post-receive-1 {conversion gain while locked} -body {
    lassign [recv_case rc1 {0.4*sin(2*$pi*2.442e9*$t + (25 + 55*exp(-$t/40e-9))*$pi/180)} \
        {0.5 + 2e-3*sin(2*$pi*40e6*$t + 1.0)}] d r
    list [dict get $r code] [names $r] [fig $r locked_w] [near [fig $r cg_db] -3.98 0.05]
} -result {0 {cg_db locked_w} 1 1}

test post-receive-2 {an unlocked core (IF at 42 MHz) prints no cg_db, though the 40 MHz bin would pass (R5)} -body {
    lassign [recv_case rc2 {0.4*sin(2*$pi*2.444e9*$t)} {0.5 + 10e-3*sin(2*$pi*42e6*$t + 1.0)}] d r
    # what the 40 MHz bin alone reads: about -2.6 dB, far above the -25 dB row
    set w [cicsom::meas::read_wave [file join $d receive.txt] {ifout}]
    set a [cicsom::meas::dft_amp [dict get $w time] [dict get $w ifout] 40e6 400e-9 16]
    list [dict get $r code] [names $r] [fig $r locked_w] [expr {20*log10($a/3.16228e-3) > -25}]
} -result {0 locked_w 0 1}

test post-receive-3 {a missing parameter fails, printing nothing} -body {
    set d [file join $G rc1]
    waves::par [file join $d receive.par] {f_car_hz 2.442e9 t_car_s 0 f_if_hz 40e6 w_t0_s 400e-9
        n_if_periods 16}
    failed [waves::run post_receive.tcl $d] {*missing parameter(s) v_av_v*}
} -result {1 {} 1}

test post-receive-4 {a window shorter than 400 ns fails, printing nothing} -body {
    set d [file join $G rc1]
    waves::par [file join $d receive.par] {f_car_hz 2.442e9 t_car_s 0 f_if_hz 40e6 v_av_v 3.16228e-3
        w_t0_s 400e-9 n_if_periods 8}
    failed [waves::run post_receive.tcl $d] {*under 400 ns*}
} -result {1 {} 1}

# keep the generated folders when a case failed, to look at them
if {$tcltest::numTests(Failed) == 0} { file delete -force $G }
cleanupTests
