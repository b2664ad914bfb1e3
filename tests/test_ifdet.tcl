# test_ifdet.tcl: the lock detector bench's post script (meas/post_ifdet.tcl): its edge counter, the
# window picker and the start measures as procs, and the whole post run as signoff runs it (a
# subprocess from the project's root with SIGNOFF_DIR on a folder of synthetic waveforms).
# Run alone (tclsh tests/test_ifdet.tcl) or through tests/all.tcl.

source [file join [file dirname [file normalize [info script]]] common.tcl]
uses meas_ns
source [file join $root meas post_ifdet.tcl]

set G [fresh [file join $waves::gendir ifdet]]
set pi [expr {acos(-1)}]
set vdd 1.8
set lo [expr {$vdd / 3}]
set hi [expr {2 * $vdd / 3}]

# A square wave of frequency F between 0 and vdd with 0.2 ns edges, from T0 to T1, as a record on
# 20/30 ps steps (ngspice's uneven steps); zero outside [FROM, TO] (no edges there).
proc square {f from to {t1 1.5e-6}} {
    waves::gen {det} [list "(\$t >= $from && \$t <= $to) ? 1.8 * min(1.0, max(0.0, (fmod(\$t * $f, 1.0) < 0.5 ? fmod(\$t * $f, 1.0) : 1.0 - fmod(\$t * $f, 1.0)) * 2.0 / (2 * 0.2e-9 * $f))) : 0"] \
        0 $t1 20e-12 30e-12
}
proc edges_of {w} {
    cicsom::ifdet::rising_edges [dict get $w time] [dict get $w det] $::lo $::hi
}

# ---------------------------------------------------------------------------------------------
# The edge counter

test ifdet-edges-1 {a 40 MHz square wave over 1 us has 40 rising edges, 25 ns apart} -body {
    set es [edges_of [square 40e6 0 1.5e-6]]
    list [cicsom::ifdet::edges_in $es 0.5e-6 1.5e-6] \
        [format %.3f [expr {[cicsom::ifdet::interval_min $es 0.5e-6 1.5e-6] * 1e9}]]
} -result {40 25.000}

test ifdet-edges-2 {a 37 MHz sine of 0.8 V about mid-supply: 37 edges over 1 us; at 20 MHz, 20} -body {
    set out {}
    foreach f {37e6 20e6} {
        set w [waves::gen {det} [list "0.9 + 0.8 * sin(2 * \$pi * $f * \$t)"] 0 1.5e-6 20e-12 30e-12]
        lappend out [cicsom::ifdet::edges_in [edges_of $w] 0.5e-6 1.5e-6]
    }
    set out
} -result {37 20}

test ifdet-edges-3 {a slow ripple about the upper threshold is one edge, not one a crossing} -body {
    # rises to 1.3 V, then ripples 1.1-1.3 V (crossing 2 vdd/3 = 1.2 V six times) without falling
    # under vdd/3, then falls to 0 and rises once more: two edges
    set w [waves::gen {det} [list {$t < 100e-9 ? 1.3 * $t / 100e-9 : $t < 400e-9 ? 1.2 + 0.1 * cos(2 * $pi * 10e6 * ($t - 100e-9)) : $t < 500e-9 ? 0 : 1.5}] \
        0 600e-9 20e-12 30e-12]
    set es [edges_of $w]
    list [llength $es] [expr {[lindex $es 1] > 499e-9}]
} -result {2 1}

test ifdet-edges-4 {a dip that does not reach vdd/3 makes no second edge; one that does, does} -body {
    set out {}
    foreach dip {0.7 0.5} {
        set w [waves::gen {det} [list "\$t < 100e-9 ? 0 : \$t < 200e-9 ? 1.8 : \$t < 210e-9 ? $dip : 1.8"] \
            0 300e-9 20e-12 30e-12]
        lappend out [llength [edges_of $w]]
    }
    set out
} -result {1 2}

test ifdet-edges-5 {a record that starts high counts no edge at its start} -body {
    set w [waves::gen {det} [list {$t < 50e-9 ? 1.8 : $t < 100e-9 ? 0 : 1.8}] 0 200e-9 20e-12 30e-12]
    set es [edges_of $w]
    list [llength $es] [expr {abs([lindex $es 0] - 100e-9) < 0.1e-9}]
} -result {1 1}

# ---------------------------------------------------------------------------------------------
# The window picker: the most edges in any 0.5 us window inside [0.5, 1.5] us

test ifdet-window-1 {25 edges in the first half and 10 in the second: 25 (and the reverse: 25)} -body {
    set a [edges_of [square 50e6 0.5e-6 1.0e-6]]
    set b [edges_of [square 20e6 1.0e-6 1.5e-6]]
    set one [cicsom::ifdet::window_max [concat $a $b] 0.5e-6 1.5e-6 0.5e-6]
    set a [edges_of [square 20e6 0.5e-6 1.0e-6]]
    set b [edges_of [square 50e6 1.0e-6 1.5e-6]]
    set two [cicsom::ifdet::window_max [concat $a $b] 0.5e-6 1.5e-6 0.5e-6]
    list $one $two
} -result {25 25}

test ifdet-window-2 {a burst of 20 edges in 0.4 us straddling the halves is found whole} -body {
    # 50 MHz from 0.8 to 1.2 us: 20 edges, 10 in each half of the record
    set es [edges_of [square 50e6 0.8e-6 1.2e-6]]
    list [llength $es] [cicsom::ifdet::edges_in $es 0.5e-6 1.0e-6] \
        [cicsom::ifdet::window_max $es 0.5e-6 1.5e-6 0.5e-6]
} -result {20 10 20}

test ifdet-window-3 {a span shorter than a window fails} -body {
    cicsom::ifdet::window_max {} 0.5e-6 0.9e-6 0.5e-6
} -returnCodes error -match glob -result {*shorter than a window*}

# ---------------------------------------------------------------------------------------------
# Settling of the limiter's last output (start_ns)

test ifdet-settle-1 {an exponential approach to 0.9 V (tau 50 ns from 100 ns) is within 5 % from 100 + 50 ln(0.4/0.045) ns} -body {
    # from 0.5 V: |0.4 e^(-x/50 ns)| = 0.045 V at x = 50 ln(0.4/0.045) = 109.2 ns
    set w [waves::gen {o4} [list {$t < 100e-9 ? 0.5 : 0.9 - 0.4 * exp(-($t - 100e-9) / 50e-9)}] 0 1.5e-6 20e-12 30e-12]
    format %.1f [expr {[cicsom::ifdet::settled_after [dict get $w time] [dict get $w o4] 100e-9 0.05] * 1e9}]
} -result 209.2

test ifdet-settle-2 {a level still moving in the last 100 ns fails} -body {
    set w [waves::gen {o4} [list {0.9 + 0.3 * sin(2 * $pi * 3e6 * $t)}] 0 1.5e-6 20e-12 30e-12]
    cicsom::ifdet::settled_after [dict get $w time] [dict get $w o4] 100e-9 0.05
} -returnCodes error -match glob -result {*still moving*}

# ---------------------------------------------------------------------------------------------
# The whole post, on a folder laid out as the deck writes it

# ifdet_set DIR ?OVERRIDE?: every case file and ifdet.par; OVERRIDE (a dict case -> DET expression in
# $t) replaces a case's waveform. Defaults: 40 MHz square waves in s1m5 and s50m from 150 ns, DET low
# in quiet and res, two-tone cases with 8 edges at 16 MHz in [0.5, 1.0] us, fm_60 following (60
# edges in 0.5 us), fm_80 at 40 MHz (every other edge), the rest low; o4 in quiet settles to 0.9 V
# from 0.3 V with tau 40 ns from 100 ns (within 5 % from 100 + 40 ln(0.6/0.045) = 203.61 ns, so
# start_ns = 183.36 within a sample).
proc sq {f from to} {
    return "(\$t >= $from && \$t <= $to) ? 1.8 * min(1.0, max(0.0, (fmod(\$t * $f, 1.0) < 0.5 ? fmod(\$t * $f, 1.0) : 1.0 - fmod(\$t * $f, 1.0)) * 2.0 / (2 * 0.2e-9 * $f))) : 0"
}
proc ifdet_set {d {override {}}} {
    file mkdir $d
    set cases [dict create s1m5 [sq 40e6 150e-9 2e-6] s50m [sq 40e6 150e-9 2e-6] res 0]
    foreach c $cicsom::ifdet::twotone { dict set cases $c [sq 16e6 0.5e-6 1.0e-6] }
    foreach f $cicsom::ifdet::fm { dict set cases fm_$f 0 }
    dict set cases fm_60 [sq 60e6 0 2e-6]
    dict set cases fm_80 [sq 40e6 0 2e-6]
    set cases [dict merge $cases $override]
    dict for {c e} $cases {
        set t1 [expr {[string match fm_* $c] ? 1.0e-6 : 1.5e-6}]
        waves::write [file join $d ifdet_$c.txt] {det} [list $e] 0 $t1 20e-12 30e-12
    }
    set q [expr {[dict exists $override quiet] ? [dict get $override quiet] : 0}]
    waves::write [file join $d ifdet_quiet.txt] {det o4} \
        [list $q {$t < 100e-9 ? 0.3 : 0.9 - 0.6 * exp(-($t - 100e-9) / 40e-9)}] 0 1.5e-6 20e-12 30e-12
    waves::par [file join $d ifdet.par] {vdd_v 1.8 t_en_s 20.25e-9 t0_s 0.5e-6 t1_s 1.5e-6 win_s 0.5e-6 t1_fm_s 1.0e-6 idd_ua 125.6 off_ua 0.0248}
    return $d
}

set base [ifdet_set [file join $G base]]
test ifdet-post-1 {the figures of a complete set, each by hand} -body {
    set r [waves::run post_ifdet.tcl $base]
    list [dict get $r code] [fig $r edges_1m5_per_us] [fig $r edges_50m_per_us] [fig $r edges_quiet_per_us] \
        [fig $r edges_res_per_us] [fig $r twotone_max_per_window] [fig $r fmax_follow_mhz] \
        [fig $r fmax_edge_mhz] [near [fig $r start_ns] 183.36 0.05] [fig $r idd_ua] [fig $r off_ua]
} -result {0 40.000 40.000 0.000 0.000 8 60 60.0 1 125.60 0.0248}

test ifdet-post-2 {edges_start_ns: the first of the regular 40 MHz edges, 25 ns apart} -body {
    # 150 ns is six whole periods; the ramp (0.2 ns to the rail) passes 2 vdd/3 at 0.133 ns into the
    # period: 150.133 ns, less EN's 20.25 ns
    fig [waves::run post_ifdet.tcl $base] edges_start_ns
} -result 129.9

test ifdet-post-3 {a two-tone case with 20 edges in one window is the worst, in either half} -body {
    set out {}
    foreach {from to} {0.5e-6 1.0e-6 1.0e-6 1.5e-6} {
        set d [ifdet_set [file join $G tt_$from] [dict create tt250_30 [sq 40e6 $from $to]]]
        lappend out [fig [waves::run post_ifdet.tcl $d] twotone_max_per_window]
    }
    set out
} -result {20 20}

test ifdet-post-4 {edges in the quiet case count; a 300 MHz burst sets the fastest edge rate} -body {
    set d [ifdet_set [file join $G quiet] [dict create quiet [sq 300e6 1.0e-6 1.01e-6]]]
    set r [waves::run post_ifdet.tcl $d]
    list [fig $r edges_quiet_per_us] [fig $r fmax_edge_mhz]
} -result {3.000 300.0}

test ifdet-post-5 {a missing case file fails, printing nothing} -body {
    set d [ifdet_set [file join $G missing]]
    file delete [file join $d ifdet_tt150_10.txt]
    failed [waves::run post_ifdet.tcl $d] {*ifdet_tt150_10.txt*missing*}
} -result {1 {} 1}

test ifdet-post-6 {a garbled row fails, printing nothing} -body {
    set d [ifdet_set [file join $G garbled]]
    set f [open [file join $d ifdet_s50m.txt] a]
    puts $f " 1.6e-06 1.8 x"
    close $f
    failed [waves::run post_ifdet.tcl $d] {*ifdet_s50m.txt*garbled*}
} -result {1 {} 1}

test ifdet-post-7 {a record cut short of its window fails} -body {
    set d [ifdet_set [file join $G cut]]
    waves::write [file join $d ifdet_s1m5.txt] {det} [list [sq 40e6 150e-9 2e-6]] 0 1.2e-6 20e-12 30e-12
    failed [waves::run post_ifdet.tcl $d] {*outside the record*}
} -result {1 {} 1}

test ifdet-post-8 {a parameter file without idd_ua fails} -body {
    set d [ifdet_set [file join $G nopar]]
    waves::par [file join $d ifdet.par] {vdd_v 1.8 t_en_s 20.25e-9 t0_s 0.5e-6 t1_s 1.5e-6 win_s 0.5e-6 t1_fm_s 1.0e-6 off_ua 0.0248}
    failed [waves::run post_ifdet.tcl $d] {*missing parameter*idd_ua*}
} -result {1 {} 1}

test ifdet-post-9 {no SIGNOFF_DIR fails} -body {
    failed [waves::run post_ifdet.tcl ""] {*SIGNOFF_DIR*}
} -result {1 {} 1}

cleanupTests
