# test_curves.tcl: the post scripts of the datasheet's curve benches (curves/curves.toml, outside CI:
# post_curve_cg, post_curve_tune, post_curve_ifspec with its spectrum procs, post_curve_startup),
# each run as signoff runs it on a folder of synthetic records, and tools/curves.tcl, which turns a
# run's folders into doc/data/*.csv, on a synthetic run. Every input is generated into
# tests/cases/gen/curves/. Run alone (tclsh tests/test_curves.tcl) or through tests/all.tcl.
#
# The core's records are scaled where the post takes every frequency from its parameters: the
# conversion-gain and spectrum records run the core at 1 GHz with 40/60 ps steps (20 samples a
# cycle, as the lock judge needs 8), which keeps them a quarter of the length at 2.44 GHz.

source [file join [file dirname [file normalize [info script]]] common.tcl]
# the spectrum's procs (box_resample, hann_spectrum, level_at) and cicsom::meas imported; the post
# itself runs only when the script is the program
source [file join $root meas post_curve_ifspec.tcl]

set G [fresh [file join $waves::gendir curves]]
set pi [expr {acos(-1)}]

# db20 X: 20*log10(X)
proc db20 {x} { expr {20.0 * log10($x)} }
# slurp PATH -> the file's text
# datlines PATH -> the file's lines, the trailing newline dropped
proc datlines {path} { split [string trimright [slurp $path] \n] \n }
# rows_near ROWS EXPECT TOL: 1 when ROWS (lists of fields) match EXPECT field by field, numbers
# within TOL, words equal
proc rows_near {rows expect tol} {
    if {[llength $rows] != [llength $expect]} { return "[llength $rows] rows" }
    foreach r $rows e $expect {
        if {[llength $r] != [llength $e]} { return "row \"$r\"" }
        foreach x $r y $e {
            if {[string is double -strict $y]} {
                if {![string is double -strict $x] || !(abs($x - $y) <= $tol)} { return "row \"$r\", \"$e\" expected" }
            } elseif {$x ne $y} {
                return "row \"$r\", \"$e\" expected"
            }
        }
    }
    return 1
}
# printed R -> the names of the "name = number" lines of stdout, in order, repeats kept
proc printed {r} {
    set out {}
    foreach line [split [dict get $r out] \n] {
        if {[regexp {^(\S+) = } $line -> n]} { lappend out $n }
    }
    return $out
}
# place SRC DST: the record SRC as DST, a hard link where the file system makes one (the records
# are a few MB and shared by many cases; none is written through its link), else a copy
proc place {src dst} {
    if {[catch {file link -hard $dst $src}]} { file copy $src $dst }
}

# =============================================================================================
# post_curve_cg: conversion gain against carrier power.
#
# The core free-runs at 1.000 GHz until the carrier at t_c = 110 ns (the free window [10, 110] ns),
# then runs at the carrier's 1.002 GHz, its phase 20 deg against the carrier (drift, when asked, in
# level 0 up to 1260 ns or in level 2 from 1760 ns, at 30 deg/us). Three levels laid out as the deck
# lays them: level 0 from t_c, its window [860, 1260] ns ending 1.15 us after the carrier; level 1
# from 1260 ns, window [1360, 1760] ns; level 2 from 1760 ns, window [1860, 2260] ns; t_end 2260 ns,
# the record to 2300 ns. IFOUT: 0.3 V and a 40 MHz tone of 0.5, 1.0 and 2.0 mV in the three levels.
# v_av 3.16228 mV. By hand: cg = 20*log10(A/v_av) = -16.021, -10.000, -3.979 dB.

set cgpar {f_car_hz 1.002e9 t_car_s 110e-9 t_free0_s 10e-9 t_free1_s 110e-9 t_end_s 2260e-9
    f_if_hz 40e6 v_av_v 3.16228e-3 n_if_periods 16 band 1 vtune_v 0.75}
set cglvl "0 -30 110e-9 860e-9\n1 -25 1260e-9 1360e-9\n2 -20 1760e-9 1860e-9\n"

# cg_wave PATH D0 D2: the record above, the phase drifting D0 deg/s in level 0 and D2 in level 2
proc cg_wave {path d0 d2} {
    waves::write $path {vd ifout} \
        {{$t < 110e-9 ? 0.4*sin(2*$pi*1.000e9*($t - 110e-9) + 20*$pi/180)
                      : 0.4*sin(2*$pi*1.002e9*($t - 110e-9)
                          + (20 + $d0*(min($t, 1260e-9) - 110e-9) + $d2*max(0, $t - 1760e-9))*$pi/180)}
         {0.3 + ($t < 1260e-9 ? 0.5e-3 : $t < 1760e-9 ? 1.0e-3 : 2.0e-3)*sin(2*$pi*40e6*$t + 0.5)}} \
        0 2300e-9 40e-12 60e-12 [dict create d0 $d0 d2 $d2]
}
# cg_case NAME ?LVL? ?PAR? ?WAVE?: a run folder; WAVE a record to copy (default: the locked one)
proc cg_case {name {lvl ""} {par {}} {wave ""}} {
    set d [folder $name]
    if {$wave eq ""} { set wave $::cgw_locked }
    if {$wave ne "none"} { place $wave [file join $d curve_cg.txt] }
    waves::par [file join $d curve_cg.par] [dict merge $::cgpar $par]
    if {$lvl ne "none"} { put [file join $d curve_cg.lvl] [expr {$lvl eq "" ? $::cglvl : $lvl}] }
    return $d
}

set cgw_locked [file join $G cg_locked.txt]
cg_wave $cgw_locked 0 0

test curves-cg-1 {locked at every level: a gain a level by its carrier power, and the .dat's rows} -body {
    set d [cg_case cg1]
    set r [waves::run post_curve_cg.tcl $d]
    set l [datlines [file join $d curve_cg.dat]]
    list [dict get $r code] [printed $r] \
        [near [fig $r cg_m30_db] -16.021 0.02] [near [fig $r cg_m25_db] -10.000 0.02] \
        [near [fig $r cg_m20_db] -3.979 0.02] [fig $r f_free_ghz] [fig $r band] [fig $r vtune_v] \
        [lindex $l 0] [rows_near [lrange $l 1 end] {{-30 -16.021} {-25 -10.000} {-20 -3.979}} 0.02]
} -result {0 {f_free_ghz band vtune_v cg_m30_db cg_m25_db cg_m20_db n_locked} 1 1 1 1.000000 1 0.7500 {pdbm cg_db} 1}

# Level 0 still pulling in (30 deg/us up to 1260 ns): level 0 is unlocked, and so is level 1,
# whose 1 us [760, 1760] ns reaches back into level 0's drift; level 2's [1260, 2260] ns holds
# level 1's settled part and its own: locked.
test curves-cg-2 {an unlocked first level: no gain there, nor at the level whose 1 us reaches into it} -body {
    set w [file join $::G cg_drift0.txt]
    cg_wave $w 30e6 0
    set d [cg_case cg2 "" {} $w]
    set r [waves::run post_curve_cg.tcl $d]
    list [dict get $r code] [printed $r] [fig $r n_locked] [near [fig $r cg_m20_db] -3.979 0.02] \
        [rows_near [lrange [datlines [file join $d curve_cg.dat]] 1 end] {{-30 unlocked} {-25 unlocked} {-20 -3.979}} 0.02]
} -result {0 {f_free_ghz band vtune_v cg_m20_db n_locked} 1 1 1}

# The other order: the core drifts away in the last level only (30 deg/us from 1760 ns).
test curves-cg-3 {an unlocked last level: the levels before it keep their gains} -body {
    set w [file join $::G cg_drift2.txt]
    cg_wave $w 0 30e6
    set d [cg_case cg3 "" {} $w]
    set r [waves::run post_curve_cg.tcl $d]
    list [dict get $r code] [printed $r] [fig $r n_locked] [near [fig $r cg_m30_db] -16.021 0.02] \
        [near [fig $r cg_m25_db] -10.000 0.02] \
        [rows_near [lrange [datlines [file join $d curve_cg.dat]] 1 end] {{-30 -16.021} {-25 -10.000} {-20 unlocked}} 0.02]
} -result {0 {f_free_ghz band vtune_v cg_m30_db cg_m25_db n_locked} 2 1 1 1}

# The figure's name drops the power's sign ("cg_mNN_db, NN the carrier's dBm without its sign"): a
# level at +10 dBm is printed as cg_m10_db, the name of the -10 dBm level, and the two collide.
test curves-cg-4 {levels at -10 and +10 dBm print two different figure names} -body {
    set d [cg_case cg4 "0 -10 110e-9 860e-9\n1 10 1260e-9 1360e-9\n2 -20 1760e-9 1860e-9\n"]
    set r [waves::run post_curve_cg.tcl $d]
    set n [printed $r]
    list [dict get $r code] [expr {[llength $n] == [llength [lsort -unique $n]]}]
} -result {0 1}

# The deck's six-digit echo: a level 0 start 10 ps off the carrier's start is taken, 30 ps is not.
test curves-cg-5 {level 0 must start at the carrier's start, 20 ps allowed} -body {
    set ok [cg_case cg5a "0 -30 110.01e-9 860e-9\n1 -25 1260e-9 1360e-9\n2 -20 1760e-9 1860e-9\n"]
    set bad [cg_case cg5b "0 -30 110.03e-9 860e-9\n1 -25 1260e-9 1360e-9\n2 -20 1760e-9 1860e-9\n" {} none]
    list [dict get [waves::run post_curve_cg.tcl $ok] code] \
        {*}[failed [waves::run post_curve_cg.tcl $bad] {*level 0 starts at*not at the carrier's start*}]
} -result {0 1 {} 1}

# A window must start 100 ns after its level (20 ps allowed) and end by the next level's start, the
# last by t_end_s. These fail on the level file alone, before the record is read (no record here).
test curves-cg-6 {a window 99.9 ns after its level's start fails; 99.99 ns is taken} -body {
    set bad [cg_case cg6a "0 -30 110e-9 860e-9\n1 -25 1260e-9 1359.9e-9\n2 -20 1760e-9 1860e-9\n" {} none]
    set ok [cg_case cg6b "0 -30 110e-9 860e-9\n1 -25 1260e-9 1359.99e-9\n2 -20 1760e-9 1860e-9\n"]
    list {*}[failed [waves::run post_curve_cg.tcl $bad] {*level 1's window starts at 1359.9 ns, 99.9 ns after*}] \
        [dict get [waves::run post_curve_cg.tcl $ok] code]
} -result {1 {} 1 0}

test curves-cg-7 {a window ending after the next level's start, or the last after t_end_s, fails} -body {
    set a [cg_case cg7a "0 -30 110e-9 860e-9\n1 -25 1260e-9 1360e-9\n2 -20 1700e-9 1860e-9\n" {} none]
    set b [cg_case cg7b "" {t_end_s 2200e-9} none]
    list {*}[failed [waves::run post_curve_cg.tcl $a] {*level 1's window ends at 1760.0 ns, after the next level's start 1700.0 ns*}] \
        {*}[failed [waves::run post_curve_cg.tcl $b] {*level 2's window ends at 2260.0 ns, after the next level's start 2200.0 ns*}]
} -result {1 {} 1 1 {} 1}

test curves-cg-8 {a garbled level file fails: three fields, a word, indices out of order, starts not increasing, one level} -body {
    set out {}
    foreach {k lvl pat} {
        a "0 -30 110e-9 860e-9\n1 -25 1260e-9\n2 -20 1760e-9 1860e-9\n" {*line 2: expected four numbers*}
        b "0 -30 110e-9 860e-9\n1 -25 x 1360e-9\n2 -20 1760e-9 1860e-9\n" {*line 2: "x" is not a number*}
        c "0 -30 110e-9 860e-9\n2 -20 1760e-9 1860e-9\n1 -25 1260e-9 1360e-9\n" {*line 2: level index 2, 1 expected*}
        d "0 -30 110e-9 860e-9\n1 -25 1760e-9 1860e-9\n2 -20 1260e-9 1360e-9\n" {*line 3: the level starts at*not after the one before*}
        e "0 -30 110e-9 860e-9\n" {*1 level(s), at least 2 expected*}
    } {
        lappend out [failed [waves::run post_curve_cg.tcl [cg_case cg8$k $lvl {} none]] $pat]
    }
    set out
} -result {{1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1}}

test curves-cg-9 {a missing level file, parameter or record, a zero v_av or a band of 2 fails} -body {
    set d1 [cg_case cg9a none {} none]
    set d2 [cg_case cg9b "" {} none]
    waves::par [file join $d2 curve_cg.par] [dict remove $::cgpar t_end_s]
    set d3 [cg_case cg9c "" {} none]
    set d4 [cg_case cg9d "" {v_av_v 0}]
    set d5 [cg_case cg9e "" {band 2}]
    list {*}[failed [waves::run post_curve_cg.tcl $d1] {*curve_cg.lvl is missing*}] \
        {*}[failed [waves::run post_curve_cg.tcl $d2] {*missing parameter(s) t_end_s*}] \
        {*}[failed [waves::run post_curve_cg.tcl $d3] {*curve_cg.txt is missing*}] \
        {*}[failed [waves::run post_curve_cg.tcl $d4] {*v_av_v = 0.0 must be positive*}] \
        {*}[failed [waves::run post_curve_cg.tcl $d5] {*band = 2.0, 0 or 1 expected*}]
} -result {1 {} 1 1 {} 1 1 {} 1 1 {} 1 1 {} 1}

test curves-cg-10 {a record without its ifout column fails} -body {
    set d [cg_case cg10 "" {} none]
    waves::write [file join $d curve_cg.txt] {vd} {{0.4*sin(2*$pi*1.0e9*$t)}} 0 2300e-9 40e-12 60e-12
    failed [waves::run post_curve_cg.tcl $d] {*no column "ifout"*}
} -result {1 {} 1}

# =============================================================================================
# post_curve_tune: free-running frequency against VTUNE. Four segments a band (t_first 100 ns,
# t_seg 60 ns, the last 40 ns measured, VTUNE steps of 0.15 V), the record ending at 280 ns with
# the last segment; the core's frequency F0 + k*DF in segment k, its phase continuous across the
# steps. The integrator's shift at the pinned 8 ps step: f = tan(pi f_sim h)/(pi h); by hand (as
# in test_post.tcl) 2.44 GHz as simulated is the circuit's 2.443063 GHz.

set tunepar {t_step_s 8e-12 t_first_s 100e-9 t_seg_s 60e-9 t_meas_s 40e-9 vt_step_v 0.15 n_seg 4}
proc tshift {f} { expr {tan($::pi * $f * 8e-12) / ($::pi * 8e-12)} }
# tune_wave PATH F0 DF ?TEND?
proc tune_wave {path f0 df {tend 280e-9}} {
    waves::write $path {vd} \
        {{0.4*sin(2*$pi*($f0*$t + $df*(max(0, $t - 100e-9) + max(0, $t - 160e-9) + max(0, $t - 220e-9))))}} \
        0 $tend 10e-12 15e-12 [dict create f0 $f0 df $df]
}
proc tune_case {name f0 df0 f1 df1 {par {}} {tend0 280e-9} {tend1 280e-9}} {
    set d [folder $name]
    if {$f0 ne ""} { tune_wave [file join $d curve_tune_b0.txt] $f0 $df0 $tend0 }
    if {$f1 ne ""} { tune_wave [file join $d curve_tune_b1.txt] $f1 $df1 $tend1 }
    waves::par [file join $d curve_tune.par] [dict merge $::tunepar $par]
    return $d
}
# tune_rows F0 DF0 F1 DF1 -> the .dat rows expected
proc tune_rows {f0 df0 f1 df1} {
    set out {}
    foreach b {0 1} f [list $f0 $f1] df [list $df0 $df1] {
        for {set k 0} {$k < 4} {incr k} {
            lappend out [list $b [format %.4f [expr {0.15 * $k}]] [expr {[tshift [expr {$f + $k * $df}]] / 1e9}]]
        }
    }
    return $out
}

# Band 0 rising 2.41 -> 2.44 GHz, band 1 rising 2.30 -> 2.33 GHz: the span from band 1's first
# point to band 0's last. By hand: 2.44 -> 2.443063, 2.41 -> 2.412952, 2.30 -> 2.302565 GHz
# (tan(x)/x = 1 + x^2/3 + 2x^4/15, x = pi f h), span 140.50 MHz.
test curves-tune-1 {both bands rising: each band's lowest first, highest last; the span across the bands} -body {
    set d [tune_case tu1 2.41e9 10e6 2.30e9 10e6]
    set r [waves::run post_curve_tune.tcl $d]
    set l [datlines [file join $d curve_tune.dat]]
    list [dict get $r code] [names $r] \
        [near [fig $r f_b0_min_ghz] 2.412952 2e-6] [near [fig $r f_b0_max_ghz] 2.443063 2e-6] \
        [near [fig $r f_b1_min_ghz] 2.302565 2e-6] [near [fig $r f_b1_max_ghz] [expr {[tshift 2.33e9]/1e9}] 2e-6] \
        [near [fig $r f_span_mhz] 140.50 0.02] \
        [lindex $l 0] [rows_near [lrange $l 1 end] [tune_rows 2.41e9 10e6 2.30e9 10e6] 2e-6]
} -result {0 {f_b0_max_ghz f_b0_min_ghz f_b1_max_ghz f_b1_min_ghz f_span_mhz} 1 1 1 1 1 {band vtune_v f_ghz} 1}

# The other order: band 0 falling 2.44 -> 2.41 GHz (its lowest last), band 1 above it, rising
# 2.45 -> 2.48 GHz: the span from band 0's last point to band 1's last, 2483.217 - 2412.952 MHz.
test curves-tune-2 {band 0 falling and band 1 the higher: the other orders of lowest and highest} -body {
    set d [tune_case tu2 2.44e9 -10e6 2.45e9 10e6]
    set r [waves::run post_curve_tune.tcl $d]
    list [dict get $r code] \
        [near [fig $r f_b0_min_ghz] 2.412952 2e-6] [near [fig $r f_b0_max_ghz] 2.443063 2e-6] \
        [near [fig $r f_b1_min_ghz] [expr {[tshift 2.45e9]/1e9}] 2e-6] \
        [near [fig $r f_b1_max_ghz] [expr {[tshift 2.48e9]/1e9}] 2e-6] \
        [near [fig $r f_span_mhz] [expr {([tshift 2.48e9] - [tshift 2.41e9])/1e6}] 0.02] \
        [format %.2f [expr {([tshift 2.48e9] - [tshift 2.41e9])/1e6}]] \
        [rows_near [lrange [datlines [file join $d curve_tune.dat]] 1 end] [tune_rows 2.44e9 -10e6 2.45e9 10e6] 2e-6]
} -result {0 1 1 1 1 1 70.27 1}

# The deck's last segment ends with the run, its end echoed to a few ps: band 1's record ending
# 3 ps short of 280 ns is measured to its end; 10 ps short, or in segment 2, it fails, named.
test curves-tune-3 {a record cut short of its last segment's end: 3 ps allowed, 10 ps or a segment fail, named} -body {
    set ok [tune_case tu3a 2.41e9 10e6 2.30e9 10e6 {} 280e-9 279.997e-9]
    set cut [tune_case tu3b 2.41e9 10e6 2.30e9 10e6 {} 280e-9 279.990e-9]
    set seg [tune_case tu3c 2.41e9 10e6 2.30e9 10e6 {} 200e-9 280e-9]
    set r [waves::run post_curve_tune.tcl $ok]
    list [dict get $r code] [near [fig $r f_b1_max_ghz] [expr {[tshift 2.33e9]/1e9}] 2e-6] \
        {*}[failed [waves::run post_curve_tune.tcl $cut] {*curve_tune_b1.txt ends at 279.99 ns, before segment 3's end*}] \
        {*}[failed [waves::run post_curve_tune.tcl $seg] {*curve_tune_b0.txt ends at 200.0 ns, before segment 2's end*}]
} -result {0 1 1 {} 1 1 {} 1}

test curves-tune-4 {a missing or garbled record fails: band 1's missing, band 0's without vd, a garbled row} -body {
    set a [tune_case tu4a 2.41e9 10e6 "" 0]
    set b [tune_case tu4b "" 0 2.30e9 10e6]
    waves::write [file join $b curve_tune_b0.txt] {vx} {{sin(2*$pi*2.4e9*$t)}} 0 280e-9 10e-12 15e-12
    set c [tune_case tu4c 2.41e9 10e6 2.30e9 10e6]
    set f [open [file join $c curve_tune_b1.txt] a]; puts $f " 2.81000000e-07 0.1 0.2"; close $f
    list {*}[failed [waves::run post_curve_tune.tcl $a] {*curve_tune_b1.txt is missing*}] \
        {*}[failed [waves::run post_curve_tune.tcl $b] {*no column "vd"*}] \
        {*}[failed [waves::run post_curve_tune.tcl $c] {*curve_tune_b1.txt line*garbled row*}]
} -result {1 {} 1 1 {} 1 1 {} 1}

test curves-tune-5 {parameters out of range or missing fail: a 20 ps step, 2.5 or 1 segments, t_meas as long as a segment, no t_seg_s} -body {
    set out {}
    foreach {k par pat} {
        a {t_step_s 20e-12} {*t_step_s = 2e-11 must be a pinned step*}
        b {n_seg 2.5} {*n_seg = 2.5, a whole number of at least 2 expected*}
        c {n_seg 1} {*n_seg = 1.0, a whole number*}
        d {t_meas_s 60e-9} {*t_meas_s = 6e-8 must be positive and shorter than the segments*}
    } {
        lappend out [failed [waves::run post_curve_tune.tcl [tune_case tu5$k "" 0 "" 0 $par]] $pat]
    }
    set d [tune_case tu5e "" 0 "" 0]
    waves::par [file join $d curve_tune.par] [dict remove $::tunepar t_seg_s]
    lappend out [failed [waves::run post_curve_tune.tcl $d] {*missing parameter(s) t_seg_s*}]
} -result {{1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1}}

# =============================================================================================
# The spectrum's procs, on uniform samples 0.1 ns apart over 2 us (N = 20000, bins 0.5 MHz apart),
# as the post hands them after box_resample.

# uniform EXPR ?N? ?DT? -> the samples of EXPR (in $t, the centre of each 0.1 ns) as a list
proc uniform {expr {n 20000} {dt 0.1e-9}} {
    set body "set pi $::pi\nset out {}\nfor {set j 0} {\$j < $n} {incr j} {\n set t \[expr {(\$j + 0.5)*$dt}\]\n lappend out \[expr {$expr}\]\n}\nreturn \$out"
    apply [list {} $body]
}

test curves-hann-1 {a tone on a bin reads its peak amplitude, whatever its phase; the mean at 0 Hz} -body {
    set a [hann_spectrum [uniform {0.5 + 0.01*sin(2*$pi*40e6*$t)}] 0.1e-9 {0 40e6}]
    set b [hann_spectrum [uniform {0.5 + 0.01*sin(2*$pi*40e6*$t + 1.2)}] 0.1e-9 {0 40e6}]
    list [near [lindex $a 0] 0.5 1e-9] [near [lindex $a 1] 0.01 1e-9] [near [lindex $b 1] 0.01 1e-9] \
        [format %.3f [db20 [lindex $a 1]]]
} -result {1 1 1 -40.000}

# The Hann window's own shape: a tone on a bin reads half its amplitude one bin away (-6.02 dB),
# nothing two bins away; the largest level of a 50-55 MHz scan lies at the tone, 52.5 MHz.
test curves-hann-2 {a tone at 52.5 MHz: the scan's peak at 52.5 MHz, half one bin away, nothing two bins away} -body {
    set fs {}
    for {set k 0} {$k <= 20} {incr k} { lappend fs [expr {50e6 + $k * 0.25e6}] }
    set lv [hann_spectrum [uniform {2e-3*cos(2*$pi*52.5e6*$t + 0.3)}] 0.1e-9 $fs]
    set peak [lindex $fs [lsearch -exact $lv [tcl::mathfunc::max {*}$lv]]]
    list [expr {$peak / 1e6}] [near [level_at $fs $lv 52.5e6] 2e-3 1e-9] \
        [near [level_at $fs $lv 52.0e6] 1e-3 1e-9] [near [level_at $fs $lv 53.0e6] 1e-3 1e-9] \
        [expr {[level_at $fs $lv 51.5e6] < 1e-9}] [expr {[level_at $fs $lv 53.5e6] < 1e-9}]
} -result {52.5 1 1 1 1 1}

# Scanned every 0.25 MHz, half a bin: a tone halfway between bins (40.25 MHz) lies on the scan and
# reads true; half a bin from it, at 40.0 and 40.5 MHz, the Hann window reads 1.42 dB low. The
# scan's worst is a tone halfway between its points (40.125 MHz), 0.35 dB low at both. (The script's
# header says a tone halfway between bins reads 1.4 dB low: true at the bins, not on this scan.)
test curves-hann-3 {a tone halfway between bins reads true on the scan, 1.42 dB low half a bin off; 0.35 dB low between scan points} -body {
    set lv [hann_spectrum [uniform {0.01*sin(2*$pi*40.25e6*$t)}] 0.1e-9 {40e6 40.25e6 40.5e6}]
    lappend lv {*}[hann_spectrum [uniform {0.01*sin(2*$pi*40.125e6*$t)}] 0.1e-9 {40e6 40.25e6}]
    lmap a $lv { format %.2f [expr {round(100 * [db20 [expr {$a / 0.01}]]) / 100.0}] }
} -result {-1.42 0.00 -1.42 -0.35 -0.35}

# The DC removal: 1 V of DC beside a 1 mV tone. Left in, the Hann window would put the whole 1 V
# at 0.5 MHz (one bin: half the window's transform, doubled as a peak level) and 1.7 V at 0.25 MHz;
# taken out, under 1 uV shows there (what does is the 40 MHz tone's far sidelobes, about 1 nV). The
# level at 0 is the mean's size, a negative mean read positive.
test curves-hann-4 {the mean is taken out before the DFT: nothing of 1 V DC at 0.25 or 0.5 MHz; |mean| at 0} -body {
    set a [hann_spectrum [uniform {1.0 + 1e-3*sin(2*$pi*40e6*$t)}] 0.1e-9 {0 0.25e6 0.5e6 40e6}]
    set b [hann_spectrum [uniform {-0.3 + 1e-3*sin(2*$pi*40e6*$t)}] 0.1e-9 {0}]
    list [near [lindex $a 0] 1.0 1e-12] [expr {[lindex $a 1] < 1e-6}] [expr {[lindex $a 2] < 1e-6}] \
        [near [lindex $a 3] 1e-3 1e-9] [near [lindex $b 0] 0.3 1e-12]
} -result {1 1 1 1 1}

# The window-weighted mean: a DC step in the record's last quarter (weights small there). The mean
# that the window sees is sum(x w)/sum(w), not the plain mean: 1 V over the last quarter of a Hann
# window weighs int_{3/4}^{1} (1/2 - cos(2 pi u)/2) du / (1/2) = (1/8 - 1/(4 pi))/(1/2) = 0.09085 of
# the whole, the plain mean 0.25.
test curves-hann-5 {the level at 0 is the window-weighted mean (0.0908 V), not the plain mean (0.25 V)} -body {
    set lv [hann_spectrum [uniform {$t >= 1.5e-6 ? 1.0 : 0.0}] 0.1e-9 {0}]
    format %.4f [lindex $lv 0]
} -result 0.0908

test curves-hann-6 {level_at: a frequency off the scan's grid is an error} -body {
    level_at {0 0.25e6 0.5e6} {1 2 3} 0.3e6
} -returnCodes error -result {spectrum: 0.3e6 Hz is not on the grid}

# box_resample: the mean of the piecewise-linear record over each DT. A record of 1 V with one
# sample of 3 V at 1.0 ns (samples every 0.25 ns): a triangle of 2 V over [0.75, 1.25] ns, 0.5 V ns.
# Boxes of 0.5 ns from 0: [0.5, 1.0] and [1.0, 1.5] ns each hold half, 1 + 0.25/0.5 = 1.5 V (the
# sample on the edge counted once). From 0.1 ns: [0.6, 1.1] ns holds 0.25 + 0.1*(2 + 1.2)/2 = 0.41
# V ns, 1.82 V; [1.1, 1.6] ns the other 0.09 V ns, 1.18 V.
test curves-box-1 {box means of a triangle: the boxes on its peak, from 0 and from 0.1 ns} -body {
    set T {}
    set X {}
    for {set i 0} {$i <= 41} {incr i} {
        lappend T [expr {$i * 0.25e-9}]
        lappend X [expr {$i == 4 ? 3.0 : 1.0}]
    }
    set a [box_resample $T $X 0 10e-9 0.5e-9]
    set b [box_resample $T $X 0.1e-9 10.1e-9 0.5e-9]
    list [llength $a] [lmap x [lrange $a 0 4] {format %.6f $x}] [llength $b] \
        [lmap x [lrange $b 0 4] {format %.6f $x}] [format %.6f [tcl::mathop::+ {*}[lrange $a 5 end]]]
} -result {20 {1.000000 1.500000 1.500000 1.000000 1.000000} 20 {1.000000 1.820000 1.180000 1.000000 1.000000} 15.000000}

# A ramp x = 2 t/ns + 1 on the alternating 10/15 ps grid: each box's mean is its centre's value.
test curves-box-2 {box means of a ramp on a non-uniform grid are the ramp at the boxes' centres} -body {
    set w [waves::gen {x} {{2*$t/1e-9 + 1}} 0 30e-9 10e-12 15e-12]
    set xs [box_resample [dict get $w time] [dict get $w x] 1.234e-9 21.234e-9 1e-9]
    set worst 0.0
    set k 0
    foreach x $xs {
        set worst [expr {max($worst, abs($x - (2*(1.234 + $k + 0.5) + 1)))}]
        incr k
    }
    list [llength $xs] [expr {$worst < 1e-9}]
} -result {20 1}

test curves-box-3 {box_resample: a window past the record's end, or fewer than 16 boxes, is an error} -body {
    set w [waves::gen {x} {{$t}} 0 30e-9 10e-12 15e-12]
    list [catch {box_resample [dict get $w time] [dict get $w x] 10e-9 31e-9 0.1e-9} m1] \
        [string match {*outside the record*} $m1] \
        [catch {box_resample [dict get $w time] [dict get $w x] 10e-9 11.5e-9 0.1e-9} m2] $m2
} -result {1 1 1 {spectrum: 15 points, at least 16 needed}}

# =============================================================================================
# post_curve_ifspec: the spectrum over [t_c + 0.5 us, t_c + 2.5 us] (80 IF periods). The core free-
# runs at 1.000 GHz until t_c = 110 ns, then runs locked at the carrier's 1.002 GHz (or, unlocked,
# at 1.004 GHz). IFOUT: 0.5 V, 10 mV at 40 MHz, 1 mV at 80 MHz, 0.1 mV at 120 MHz. By hand: if_dbv
# -40.000, h2 -20.00 dBc, h3 -40.00 dBc, cg = 20*log10(10/3.16228) = 10.000 dB, the level at 0
# 20*log10(0.5) = -6.021 dBV, at 80 and 120 MHz -60.000 and -80.000 dBV.

set ifpar {f_car_hz 1.002e9 t_car_s 110e-9 t_free0_s 10e-9 t_free1_s 110e-9 f_if_hz 40e6
    v_av_v 3.16228e-3 w_t0_s 610e-9 n_if_periods 80 band 0 vtune_v 0.9}
proc if_wave {path fcore} {
    waves::write $path {vd ifout} \
        {{$t < 110e-9 ? 0.4*sin(2*$pi*1.000e9*($t - 110e-9) + 0.3)
                      : 0.4*sin(2*$pi*$fk*($t - 110e-9) + 0.3)}
         {0.5 + 10e-3*sin(2*$pi*40e6*$t + 0.5) + 1e-3*sin(2*$pi*80e6*$t + 1.0)
              + 0.1e-3*sin(2*$pi*120e6*$t + 2.0)}} \
        0 2650e-9 40e-12 60e-12 [dict create fk $fcore]
}
proc if_case {name {par {}} {wave ""}} {
    set d [folder $name]
    if {$wave eq ""} { set wave $::ifw_locked }
    if {$wave ne "none"} { place $wave [file join $d curve_ifspec.txt] }
    waves::par [file join $d curve_ifspec.par] [dict merge $::ifpar $par]
    return $d
}
set ifw_locked [file join $G if_locked.txt]
if_wave $ifw_locked 1.002e9

test curves-ifspec-1 {locked: the IF level, its harmonics and the gain; the .dat's 801 rows, 0 to 200 MHz} -body {
    set d [if_case if1]
    set r [waves::run post_curve_ifspec.tcl $d]
    set l [datlines [file join $d curve_ifspec.dat]]
    set at {}
    foreach row [lrange $l 1 end] { dict set at [lindex $row 0] [lindex $row 1] }
    list [dict get $r code] [names $r] [near [fig $r if_dbv] -40.000 0.005] \
        [near [fig $r h2_dbc] -20.00 0.01] [near [fig $r h3_dbc] -40.00 0.01] \
        [near [fig $r cg_db] 10.000 0.005] [fig $r f_free_ghz] [fig $r band] [fig $r vtune_v] \
        [lindex $l 0] [llength $l] [lindex $l 1 0] [lindex $l end 0] \
        [near [dict get $at 0.00] -6.021 0.002] [near [dict get $at 40.00] -40.000 0.005] \
        [near [dict get $at 80.00] -60.000 0.01] [near [dict get $at 120.00] -80.000 0.02] \
        [expr {[dict get $at 60.00] < -120}]
} -result {0 {band cg_db f_free_ghz h2_dbc h3_dbc if_dbv vtune_v} 1 1 1 1 1.000000 0 0.9000 {f_mhz dbv} 802 0.00 200.00 1 1 1 1 1}

test curves-ifspec-2 {a core 2 MHz off the carrier: no spectrum, the post fails printing nothing} -body {
    set w [file join $::G if_unlocked.txt]
    if_wave $w 1.004e9
    set d [if_case if2 {} $w]
    list {*}[failed [waves::run post_curve_ifspec.tcl $d] {*not locked over the spectrum's window*}] \
        [file exists [file join $d curve_ifspec.dat]]
} -result {1 {} 1 0}

test curves-ifspec-3 {a window under 2 us, one past the record, or one before the carrier fails} -body {
    set a [if_case if3a {n_if_periods 79} none]
    set b [if_case if3b {w_t0_s 700e-9}]
    set c [if_case if3c {w_t0_s 100e-9}]
    list {*}[failed [waves::run post_curve_ifspec.tcl $a] {*window of 79.0 IF periods is 1975* ns, under 2 us*}] \
        {*}[failed [waves::run post_curve_ifspec.tcl $b] {*outside the record*}] \
        {*}[failed [waves::run post_curve_ifspec.tcl $c] {*before the carrier*}]
} -result {1 {} 1 1 {} 1 1 {} 1}

test curves-ifspec-4 {a missing parameter or record, a free window past the carrier, a garbled row fails} -body {
    set a [if_case if4a {} none]
    waves::par [file join $a curve_ifspec.par] [dict remove $::ifpar w_t0_s]
    set b [if_case if4b {} none]
    set c [if_case if4c {t_free1_s 120e-9} none]
    set d [if_case if4d {} none]
    put [file join $d curve_ifspec.txt] "[slurp $::ifw_locked] 2.65100000e-06 0.1\n"
    list {*}[failed [waves::run post_curve_ifspec.tcl $a] {*missing parameter(s) w_t0_s*}] \
        {*}[failed [waves::run post_curve_ifspec.tcl $b] {*curve_ifspec.txt is missing*}] \
        {*}[failed [waves::run post_curve_ifspec.tcl $c] {*after the carrier's start*}] \
        {*}[failed [waves::run post_curve_ifspec.tcl $d] {*garbled row*}]
} -result {1 {} 1 1 {} 1 1 {} 1 1 {} 1}

# =============================================================================================
# post_curve_startup: the envelope and the start time. Enable's 50 % point at 20.25 ns, as the deck
# writes it; 2.44 GHz, 10/15 ps steps; bins of 2 ns.

set ten 20.25e-9
proc su_case {name env tend par} {
    set d [folder $name]
    waves::write [file join $d curve_startup.txt] {vd} [list "($env) * sin(2*\$pi*2.44e9*\$t)"] \
        0 $tend 10e-12 15e-12
    waves::par [file join $d curve_startup.par] [dict merge [dict create t_en_s $::ten t_bin_s 2e-9] $par]
    return $d
}
# first_crest ENV LEVEL: the first crest (k + 1/4)/f after the enable at which ENV exceeds LEVEL, ns
# after the enable
proc first_crest {env level} {
    for {set k 0} {1} {incr k} {
        set t [expr {($k + 0.25) / 2.44e9}]
        if {$t > $::ten && [expr $env] > $level} break
    }
    expr {($t - $::ten) * 1e9}
}

# A logistic envelope 0.6 V / (1 + exp(-(t - 120.25 ns)/10 ns)), the deck stopping at 500 ns. By
# hand: amp 0.6 V, the threshold max(0.3, 0.8 * 0.6) = 0.48 V, reached 100 + 10 ln 4 = 113.86 ns
# after the enable (then the next crest). The envelope from the enable edge: 239 bins of 2 ns (the
# last 1.75 ns, no whole bin, left out); the bin ending 100 ns after the enable holds the crest
# before 120.25 ns, a little under 0.3 V.
set logistic {0.6/(1 + exp(-($t - 120.25e-9)/10e-9))}
test curves-startup-1 {a known envelope: start time, amplitude, and the envelope's bins} -body {
    set d [su_case su1 $logistic 500e-9 {t_stop_s 500e-9}]
    set r [waves::run post_curve_startup.tcl $d]
    set l [datlines [file join $d curve_startup.dat]]
    set exp [first_crest $logistic 0.48]
    set row [lindex $l 50]
    list [dict get $r code] [printed $r] [format %.1f $exp] [near [fig $r start_ns] $exp 0.5] \
        [near [fig $r amp_v] 0.6 0.002] [lindex $l 0] [llength $l] [lindex $l end 0] \
        [lindex $row 0] [expr {[lindex $row 1] < 0.3 && [lindex $row 1] > 0.29}]
} -result {0 {started start_ns amp_v} 113.9 1 1 {t_ns env_v} 240 478.0 100.0 1}

# A ramp of 1 mV/ns from t = 0, no oscillation (no peak: started 0, no start_ns or amp_v): each
# bin's largest sample is the ramp at the bin's end, (20.25 + 2k) mV for the bin ending 2k ns after
# the enable (within a 15 ps step: 15 uV); a bin counted from 0 would read 20 mV less, its start
# 2 mV less. The record ends at 261 ns: 120 whole bins.
test curves-startup-2 {the envelope of a ramp: each bin's largest sample, counted from the enable edge} -body {
    set d [folder su2]
    waves::write [file join $d curve_startup.txt] {vd} {{$t * 1e6}} 0 261e-9 10e-12 15e-12
    waves::par [file join $d curve_startup.par] [dict create t_en_s $::ten t_stop_s 261e-9 t_bin_s 2e-9]
    set r [waves::run post_curve_startup.tcl $d]
    set rows {}
    foreach line [lrange [datlines [file join $d curve_startup.dat]] 1 end] { lappend rows [split $line] }
    set expect {}
    for {set k 1} {$k <= 120} {incr k} { lappend expect [list [format %.1f [expr {2.0 * $k}]] [expr {(20.25 + 2*$k)*1e-3}]] }
    list [dict get $r code] [printed $r] [fig $r started] [rows_near $rows $expect 2e-5]
} -result {0 started 0 1}

test curves-startup-3 {steady below 0.3 V: started 0 and amp_v; still rising: neither start_ns nor amp_v} -body {
    set a [su_case su3a {0.25/(1 + exp(-($t - 120.25e-9)/10e-9))} 500e-9 {t_stop_s 500e-9}]
    set b [su_case su3b {0.6*$t/500e-9} 500e-9 {t_stop_s 500e-9}]
    set ra [waves::run post_curve_startup.tcl $a]
    set rb [waves::run post_curve_startup.tcl $b]
    list [dict get $ra code] [printed $ra] [near [fig $ra amp_v] 0.25 0.002] \
        [dict get $rb code] [printed $rb] [file exists [file join $b curve_startup.dat]]
} -result {0 {started amp_v} 1 0 started 1}

# The record must reach t_stop_s, 5 ps allowed (finding R19).
test curves-startup-4 {a record 3 ps short of the stop time is taken; 10 ps short fails, printing nothing} -body {
    set ok [su_case su4a $logistic 499.997e-9 {t_stop_s 500e-9}]
    set cut [su_case su4b $logistic 499.990e-9 {t_stop_s 500e-9}]
    list [dict get [waves::run post_curve_startup.tcl $ok] code] \
        {*}[failed [waves::run post_curve_startup.tcl $cut] {*before the deck's stop time*the run was cut*}]
} -result {0 1 {} 1}

test curves-startup-5 {bad parameters fail: a bin of 0.5 or 20 ns, t_stop before t_en, no t_bin_s} -body {
    set src [su_case su5 $logistic 300e-9 {t_stop_s 300e-9}]
    set out {}
    foreach {k par pat} {
        a {t_en_s 20.25e-9 t_stop_s 300e-9 t_bin_s 0.5e-9} {*t_bin_s = 5e-10, 1 to 10 ns expected*}
        b {t_en_s 20.25e-9 t_stop_s 300e-9 t_bin_s 20e-9} {*t_bin_s = 2e-8, 1 to 10 ns expected*}
        c {t_en_s 20.25e-9 t_stop_s 10e-9 t_bin_s 2e-9} {*t_stop_s (1e-8) must come after t_en_s*}
        d {t_en_s 20.25e-9 t_stop_s 300e-9} {*missing parameter(s) t_bin_s*}
    } {
        set d [folder su5$k]
        place [file join $src curve_startup.txt] [file join $d curve_startup.txt]
        waves::par [file join $d curve_startup.par] $par
        lappend out [failed [waves::run post_curve_startup.tcl $d] $pat]
    }
    set out
} -result {{1 {} 1} {1 {} 1} {1 {} 1} {1 {} 1}}

test curves-startup-6 {a missing record, one without vd, or a bin holding no sample (3 ns steps) fails} -body {
    set a [folder su6a]
    waves::par [file join $a curve_startup.par] [dict create t_en_s $::ten t_stop_s 300e-9 t_bin_s 2e-9]
    set b [folder su6b]
    waves::write [file join $b curve_startup.txt] {vx} {{sin(2*$pi*2.44e9*$t)}} 0 300e-9 10e-12 15e-12
    waves::par [file join $b curve_startup.par] [dict create t_en_s $::ten t_stop_s 300e-9 t_bin_s 2e-9]
    set c [folder su6c]
    waves::write [file join $c curve_startup.txt] {vd} {{0.6*sin(2*$pi*2.44e9*$t)}} 0 500e-9 10e-12 15e-12 \
        {} {300e-9 3e-9 3e-9}
    waves::par [file join $c curve_startup.par] [dict create t_en_s $::ten t_stop_s 500e-9 t_bin_s 2e-9]
    list {*}[failed [waves::run post_curve_startup.tcl $a] {*curve_startup.txt is missing*}] \
        {*}[failed [waves::run post_curve_startup.tcl $b] {*no column "vd"*}] \
        {*}[failed [waves::run post_curve_startup.tcl $c] {*no sample in the bin ending at*}]
} -result {1 {} 1 1 {} 1 1 {} 1}

# =============================================================================================
# tools/curves.tcl on a synthetic run folder: spec/BENCH/CORNER/{BENCH.dat, post.log, cells.spice}.

# tfailed R PATTERN: exited non-zero, said PATTERN on stderr
proc tfailed {r pattern} {
    list [expr {[dict get $r code] != 0}] [string match $pattern [dict get $r err]]
}

# the run's contents: bench -> corner -> {dat text, figures}
set crun {
    curve_cg {
        tt      {"pdbm cg_db\n-40 unlocked\n-35 5.183\n-30 5.451\n" "f_free_ghz = 2.442072\nband = 0\nn_locked = 2"}
        ss_cold {"pdbm cg_db\n-40 7.1\n-35 7.015\n-30 6.988\n" "f_free_ghz = 2.440016\nband = 0\nn_locked = 3"}
        ff_hot  {"pdbm cg_db\n-40 0.533\n-35 0.612\n-30 unlocked\n" "f_free_ghz = 2.439435\nband = 1\nn_locked = 2"}
    }
    curve_tune {
        tt      {"band vtune_v f_ghz\n0 0.0000 2.381800\n1 0.0000 2.234474\n" "f_span_mhz = 425.13"}
        ss_cold {"band vtune_v f_ghz\n0 0.0000 2.282159\n1 0.0000 2.135831\n" "f_span_mhz = 400.92"}
        ff_hot  {"band vtune_v f_ghz\n0 0.0000 2.488082\n1 0.0000 2.340558\n" "f_span_mhz = 446.30"}
    }
    curve_ifspec {
        tt      {"f_mhz dbv\n0.00 -5.968\n0.25 -73.644\n40.00 -44.551\n" "if_dbv = -44.551\nh2_dbc = -30.65"}
    }
    curve_startup {
        tt      {"t_ns env_v\n2.0 4.2055e-08\n4.0 5.1935e-08\n" "started = 1\nstart_ns = 104.41"}
        ss_cold {"t_ns env_v\n2.0 3.1e-08\n" "started = 1\nstart_ns = 121.18"}
        ff_hot  {"t_ns env_v\n2.0 5.5e-08\n" "started = 0"}
    }
}
# crun_make NAME ?KIND?: the run above as NAME/run, every netlist KIND (extracted or schematic); each
# post.log also holds the post's stderr lines and a figure that is not a number, which are left out
proc crun_make {name {kind extracted}} {
    set d [folder $name]
    dict for {bench cs} $::crun {
        dict for {c v} $cs {
            lassign $v dat figs
            set r [file join $d run spec $bench $c]
            put_mkdir [file join $r $bench.dat] [subst -nocommands -novariables $dat]
            put [file join $r post.log] "${bench}: a line of the post's reasons = 1 2\n[subst -nocommands -novariables $figs]\nnote = none\n"
            cells [file join $r cells.spice] $bench $kind
        }
    }
    return $d
}
proc cells {path bench kind} {
    set head [expr {$kind eq "extracted" ? "* cicsom_core, extracted by the project" : "* cicsom_core"}]
    put $path "* The cells of bench $bench\n$head\n.subckt cicsom_core TP TN CS VTI VBD BAND VTG VDD VSS\n.ends\n"
}
proc csv {d name} { datlines [file join $d out $name] }
proc data_lines {lines} { lsearch -all -inline -not -glob $lines #* }
proc hash_lines {lines} { lsearch -all -inline -glob $lines #* }

test curves-tool-1 {a whole run: four CSVs, the corner column, every corner's rows in order, nothing else} -body {
    set d [crun_make t1]
    set r [tool curves.tcl [file join $d run] [file join $d out] abc1234]
    list [dict get $r code] [lsort [glob -tails -directory [file join $d out] *]] \
        [llength [split [string trim [dict get $r out]] \n]] \
        [data_lines [csv $d cg_vs_carrier.csv]] [data_lines [csv $d tuning.csv]] \
        [data_lines [csv $d if_spectrum_tt.csv]] [data_lines [csv $d startup.csv]]
} -result {0 {cg_vs_carrier.csv if_spectrum_tt.csv startup.csv tuning.csv} 4 {corner,pdbm,cg_db tt,-40,unlocked tt,-35,5.183 tt,-30,5.451 ss_cold,-40,7.1 ss_cold,-35,7.015 ss_cold,-30,6.988 ff_hot,-40,0.533 ff_hot,-35,0.612 ff_hot,-30,unlocked} {corner,band,vtune_v,f_ghz tt,0,0.0000,2.381800 tt,1,0.0000,2.234474 ss_cold,0,0.0000,2.282159 ss_cold,1,0.0000,2.135831 ff_hot,0,0.0000,2.488082 ff_hot,1,0.0000,2.340558} {f_mhz,dbv 0.00,-5.968 0.25,-73.644 40.00,-44.551} {corner,t_ns,env_v tt,2.0,4.2055e-08 tt,4.0,5.1935e-08 ss_cold,2.0,3.1e-08 ff_hot,2.0,5.5e-08}}

test curves-tool-2 {the '#' lines: what, the commit, each corner's conditions, netlist and numeric figures only} -body {
    set d [crun_make t2]
    tool curves.tcl [file join $d run] [file join $d out] "abc1234 with uncommitted changes"
    set h [hash_lines [csv $d cg_vs_carrier.csv]]
    list [llength $h] [string match {# cg_vs_carrier.csv: conversion gain * (bench curve_cg).} [lindex $h 0]] \
        [string match {*at commit abc1234 with uncommitted changes; outside CI.*} [lindex $h 1]] \
        [lrange $h 2 end] [lrange [hash_lines [csv $d if_spectrum_tt.csv]] 2 end]
} -result {5 1 1 {{# corner tt (tt, 1.8 V, 27 C, typical R and C): cicsom_core extracted from its layout (C only, fingers merged), the other blocks schematic; figures: f_free_ghz = 2.442072, band = 0, n_locked = 2} {# corner ss_cold (ss, 1.62 V, -40 C, high R and C): cicsom_core extracted from its layout (C only, fingers merged), the other blocks schematic; figures: f_free_ghz = 2.440016, band = 0, n_locked = 3} {# corner ff_hot (ff, 1.98 V, 85 C, low R and C): cicsom_core extracted from its layout (C only, fingers merged), the other blocks schematic; figures: f_free_ghz = 2.439435, band = 1, n_locked = 2}} {{# corner tt (tt, 1.8 V, 27 C, typical R and C): cicsom_core extracted from its layout (C only, fingers merged), the other blocks schematic; figures: if_dbv = -44.551, h2_dbc = -30.65}}}

test curves-tool-3 {every run schematic: the corner lines say so} -body {
    set d [crun_make t3 schematic]
    set r [tool curves.tcl [file join $d run] [file join $d out] abc1234]
    list [dict get $r code] [string match {# corner tt (*): cicsom_core schematic, the other blocks schematic; figures: *} \
        [lindex [hash_lines [csv $d startup.csv]] 2]]
} -result {0 1}

# Runs of different netlists, in both orders: the first run schematic and the rest extracted, and
# the last run schematic and the rest extracted. No file is written, an old one left as it was.
test curves-tool-4 {runs of different netlists fail, in either order, writing nothing} -body {
    set out {}
    foreach {k bench c} {a curve_cg tt b curve_startup ff_hot} {
        set d [crun_make t4$k]
        cells [file join $d run spec $bench $c cells.spice] $bench schematic
        put_mkdir [file join $d out tuning.csv] "old\n"
        set r [tool curves.tcl [file join $d run] [file join $d out] abc1234]
        lappend out {*}[tfailed $r {*different netlists (extracted and schematic)*}] \
            [glob -tails -directory [file join $d out] *] [string trim [slurp [file join $d out tuning.csv]]]
    }
    set out
} -result {1 1 tuning.csv old 1 1 tuning.csv old}

test curves-tool-5 {a missing corner, .dat, post.log or cells.spice fails, naming it, writing nothing} -body {
    set out {}
    foreach {k what pat} {
        a corner {*no */spec/curve_startup/ff_hot/cells.spice*}
        b dat {*no */spec/curve_tune/ss_cold/curve_tune.dat: the run did not finish*}
        c log {*no */spec/curve_ifspec/tt/post.log*}
        d cells {*no */spec/curve_cg/tt/cells.spice*}
    } {
        set d [crun_make t5$k]
        set s [file join $d run spec]
        switch $what {
            corner { file delete -force [file join $s curve_startup ff_hot] }
            dat { file delete [file join $s curve_tune ss_cold curve_tune.dat] }
            log { file delete [file join $s curve_ifspec tt post.log] }
            cells { file delete [file join $s curve_cg tt cells.spice] }
        }
        set r [tool curves.tcl [file join $d run] [file join $d out] abc1234]
        lappend out [list {*}[tfailed $r $pat] [file exists [file join $d out]]]
    }
    set out
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0}}

test curves-tool-6 {a garbled .dat fails: columns swapped in the header, a field too many, a word, no data} -body {
    set out {}
    foreach {k text pat} {
        a "cg_db pdbm\n-40 5.1\n" {*curve_cg.dat: header 'cg_db pdbm', 'pdbm cg_db' expected*}
        b "pdbm cg_db\n-40 5.1 3\n" {*curve_cg.dat line 2: garbled line '-40 5.1 3'*}
        c "pdbm cg_db\n-40 5.1\n-35 5.1x\n" {*curve_cg.dat line 3: '5.1x' is not a number*}
        d "pdbm cg_db\n" {*curve_cg.dat: no data*}
    } {
        set d [crun_make t6$k]
        put [file join $d run spec curve_cg ss_cold curve_cg.dat] $text
        lappend out [tfailed [tool curves.tcl [file join $d run] [file join $d out] abc1234] $pat]
    }
    set out
} -result {{1 1} {1 1} {1 1} {1 1}}

# The measures refuse NaN and Inf everywhere (read_par, read_wave, figure); the .dat check takes
# them, since Tcl's "string is double" does.
test curves-tool-7 {a .dat holding nan or inf fails} -body {
    set out {}
    foreach {k v} {a nan b inf} {
        set d [crun_make t7$k]
        put [file join $d run spec curve_tune tt curve_tune.dat] "band vtune_v f_ghz\n0 0.0000 $v\n"
        lappend out [expr {[dict get [tool curves.tcl [file join $d run] [file join $d out] abc1234] code] != 0}]
    }
    set out
} -result {1 1}

# "unlocked" is the conversion gain's word for a level without a gain; the check takes it in any
# column of any curve, so a tuning point or a carrier power reading "unlocked" passes into the CSV.
test curves-tool-8 {"unlocked" anywhere but the conversion gain's cg_db fails} -body {
    set out {}
    foreach {k bench text} {
        a curve_tune "band vtune_v f_ghz\n0 0.0000 unlocked\n"
        b curve_cg "pdbm cg_db\nunlocked 5.1\n"
    } {
        set d [crun_make t8$k]
        put [file join $d run spec $bench tt $bench.dat] $text
        lappend out [expr {[dict get [tool curves.tcl [file join $d run] [file join $d out] abc1234] code] != 0}]
    }
    set out
} -result {1 1}

test curves-tool-9 {the wrong number of arguments: usage, exit 1} -body {
    set r [tool curves.tcl a b]
    list [dict get $r code] [string match {usage: tclsh tools/curves.tcl RUN_FOLDER OUT_FOLDER COMMIT*} [dict get $r err]]
} -result {1 1}

# keep the generated folders when a case failed, to look at them
if {$tcltest::numTests(Failed) == 0} { file delete -force $G }
cleanupTests
