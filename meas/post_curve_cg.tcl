# post_curve_cg.tcl: conversion gain against carrier power in one locked run. Run by signoff after
# the curve_cg bench, with SIGNOFF_DIR set to the run folder.
#   reads  curve_cg.txt (columns vd = V(TP)-V(TN), ifout = V(IFOUT)), curve_cg.par (f_car_hz,
#          t_car_s, t_free0_s, t_free1_s, t_end_s, f_if_hz, v_av_v, n_if_periods, band, vtune_v),
#          curve_cg.lvl (one line a carrier level, in order: index from 0, carrier dBm, the level's
#          start, its window's start; level 0 starts at t_car_s)
#   writes curve_cg.dat: "pdbm cg_db", one line a level, cg_db "unlocked" where the core is not
#          locked by the definitions' rules
#   prints f_free_ghz, band, vtune_v, n_locked (levels with a gain), and cg_mNN_db (cg_pNN_db above 0 dBm;
#          NN the carrier's dBm without its sign) at each locked level
# Each window is [w_t0, w_t0 + n_if_periods/f_if_hz] (at least 400 ns); it must start at least
# 100 ns after its level began and end by the next level's start (t_end_s for the last), 20 ps
# allowed for the deck's six-digit echo. The gain and the lock judge are post_convert.tcl's: cg =
# 20*log10(A/v_av), A the IFOUT amplitude at f_if by a single-bin DFT after a fitted baseline is
# removed (dft_amp), printed only when locked_over, told every level step before the window's end,
# finds the core locked over max(1 us, window) ending with the window's end. post_convert.tcl passes
# only the steps strictly inside that span; here each span after the first starts on a step, and a
# step out of an unlocked level (-40 dBm, still pulling in) would otherwise be read as the next
# level's drift (doc/notes/70).

source [file join [file dirname [file normalize [info script]]] cicsom_meas.tcl]
namespace import cicsom::meas::*

proc ns {t} { format %.1f [expr {$t * 1e9}] }

# levels PATH T_CAR -> list of {k pdbm t_start t_w0}, checked: indices 0, 1, .. in order, numbers
# only, level 0 starting at T_CAR, starts increasing
proc levels {path tcar} {
    if {![file readable $path]} { error "level file $path is missing or unreadable" }
    set f [open $path]
    set text [read $f]
    close $f
    set out {}
    set ln 0
    foreach line [split [string trim $text] \n] {
        incr ln
        if {[catch {llength $line} n] || $n != 4} { error "$path line $ln: expected four numbers, got \"$line\"" }
        foreach x $line {
            if {![string is double -strict $x]} { error "$path line $ln: \"$x\" is not a number" }
        }
        lassign $line k p ts tw
        if {$k != $ln - 1} { error "$path line $ln: level index $k, [expr {$ln - 1}] expected" }
        if {[llength $out] && !($ts > [lindex $out end 2])} { error "$path line $ln: the level starts at $ts s, not after the one before" }
        lappend out [list [expr {int($k)}] $p $ts $tw]
    }
    if {[llength $out] < 2} { error "$path: [llength $out] level(s), at least 2 expected" }
    if {abs([lindex $out 0 2] - $tcar) > 20e-12} { error "$path: level 0 starts at [lindex $out 0 2] s, not at the carrier's start $tcar s" }
    return $out
}

post post_curve_cg {
    set dir [run_dir]
    set par [read_par [file join $dir curve_cg.par] {f_car_hz t_car_s t_free0_s t_free1_s t_end_s \
        f_if_hz v_av_v n_if_periods band vtune_v}]
    dict with par {}
    if {!($v_av_v > 0)} { error "curve_cg.par: v_av_v = $v_av_v must be positive" }
    free_window $par curve_cg.par $t_car_s
    set lv [levels [file join $dir curve_cg.lvl] $t_car_s]
    set tw [expr {$n_if_periods / $f_if_hz}]
    if {$tw < 400e-9 * (1 - 1e-9)} {
        error "curve_cg.par: window of $n_if_periods IF periods is [expr {$tw*1e9}] ns, under 400 ns"
    }
    set tol 20e-12
    set n [llength $lv]
    set events {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $lv $i] k p ts t0
        if {$i > 0} { lappend events $ts }
        set next [expr {$i < $n - 1 ? [lindex $lv $i+1 2] : $t_end_s}]
        if {$t0 < $ts + 100e-9 - $tol} {
            error "curve_cg.lvl: level $k's window starts at [ns $t0] ns, [ns [expr {$t0 - $ts}]] ns after the level began; at least 100 ns needed"
        }
        if {$t0 + $tw > $next + $tol} {
            error "curve_cg.lvl: level $k's window ends at [ns [expr {$t0 + $tw}]] ns, after the next level's start [ns $next] ns"
        }
    }
    set w [read_wave [file join $dir curve_cg.txt] {vd ifout}]
    set T [dict get $w time]
    set fr [free_running $T [dict get $w vd] $t_free0_s $t_free1_s]
    figure f_free_ghz [expr {[dict get $fr f_hz] / 1e9}] %.6f
    channel $par curve_cg.par
    set lines {}
    set nl 0
    foreach l $lv {
        lassign $l k p ts t0
        set t1 [expr {$t0 + $tw}]
        # every step before the window's end, those at or before the span's start included: the judge
        # leaves each level's first 100 ns out, and a span that starts on a step (here, after the first
        # window, every span does) must leave out that step's transient too (doc/notes/70)
        set ev {}
        foreach e $events {
            if {$e < $t1} { lappend ev $e }
        }
        set lw [locked_over $T [dict get $w vd] $f_car_hz $t_car_s $t0 $t1 \
            [dict get $fr amp_v] [expr {1.0 / $f_if_hz}] $ev]
        set a [dft_amp $T [dict get $w ifout] $f_if_hz $t0 $n_if_periods]
        set cg [expr {$a > 0 ? 20.0 * log10($a / $v_av_v) : -Inf}]
        set locked [dict get $lw locked]
        puts stderr "post_curve_cg: level $k ([format %g $p] dBm): [dict get $lw reason]; IFOUT [format %.4g [expr {$a*1e3}]] mV, [format %.2f $cg] dB[expr {$locked ? "" : ", not printed"}]"
        if {$locked} {
            figure cg_[expr {$p < 0 ? "m" : "p"}][expr {abs(int(round($p)))}]_db $cg %.3f
            lappend lines [format "%g %.3f" $p $cg]
            incr nl
        } else {
            lappend lines [format "%g unlocked" $p]
        }
    }
    figure n_locked $nl %d
    set f [open [file join $dir curve_cg.dat] w]
    puts $f "pdbm cg_db"
    puts $f [join $lines \n]
    close $f
}
