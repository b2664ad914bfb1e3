# post_ifdet.tcl: the lock detector's front end alone (bench ifdet). Run by signoff after the deck,
# with SIGNOFF_DIR set to the run folder.
#   reads  ifdet.par (vdd_v, t_en_s: EN's 50 % point, t0_s and t1_s: the measured window of each case,
#          win_s: the logic's window, t1_fm_s: the end of the window of the edge-rate cases, idd_ua,
#          off_ua: the deck's supply currents), and one waveform a case, ifdet_CASE.txt (column det =
#          V(DET); the quiet case also o4, the limiter's last output):
#            s1m5, s50m     40 MHz at 1.5 and 50 mV peak at IFOUT
#            quiet, res     no input; a residue (the deck's res_mv, at 40 MHz)
#            tt150_L, tt250_L  the wrong band's two tones, S = 150 or 250 MHz at L mV peak and S + 40 MHz
#                           10 dB lower, L = 1 3 10 30 60
#            fm_F           one tone of 60 mV at F MHz, F = 60 80 100 150 200 300 500 800, window [t0_s, t1_fm_s]
#   prints edges_1m5_per_us, edges_50m_per_us, edges_quiet_per_us, edges_res_per_us (rising edges per
#          us over [t0_s, t1_s]), twotone_max_per_window (the most rising edges in any window of win_s
#          inside [t0_s, t1_s], over every two-tone case), fmax_follow_mhz (the highest F whose edges DET
#          follows one for one, within 2 %; 0 when none), fmax_edge_mhz (the fastest edge rate DET
#          shows in any case: the inverse of the shortest interval between two rising edges, or
#          fmax_follow_mhz if that is higher), start_ns (quiet case: from EN's 50 % point to the last
#          time o4 lies more than 5 % away from its final level, the mean of its last 100 ns),
#          edges_start_ns (1.5 mV case: from EN to the first rising edge from which every interval is
#          within 10 % of 25 ns), idd_ua, off_ua (as the deck measured them).
# An edge is the logic's: ngspice's adc_bridge reads DET low below vdd/3 and high above 2 vdd/3, so a
# rising edge is a crossing of 2 vdd/3 after DET was last below vdd/3 (a ripple about one threshold
# is not counted twice). Any file missing or garbled, or a record that does not cover its window,
# fails the post with no figure printed.

source [file join [file dirname [file normalize [info script]]] cicsom_meas.tcl]

namespace eval cicsom::ifdet {
    variable twotone {tt150_1 tt150_3 tt150_10 tt150_30 tt150_60 tt250_1 tt250_3 tt250_10 tt250_30 tt250_60}
    variable fm {60 80 100 150 200 300 500 800}
}

# rising_edges T V LO HI -> times of the rising edges of V: each crossing of HI (interpolated) made
# after V was last below LO. V starting between LO and HI counts as neither state until it leaves.
proc cicsom::ifdet::rising_edges {T V lo hi} {
    if {!($lo < $hi)} { error "rising_edges: thresholds $lo, $hi not in order" }
    set out {}
    set state unknown
    set tp [lindex $T 0]
    set vp [lindex $V 0]
    if {$vp < $lo} { set state low } elseif {$vp > $hi} { set state high }
    foreach t [lrange $T 1 end] v [lrange $V 1 end] {
        if {$state ne "high" && $v > $hi} {
            if {$state eq "low"} {
                lappend out [expr {$tp + ($hi - $vp) * ($t - $tp) / ($v - $vp)}]
            }
            set state high
        } elseif {$state ne "low" && $v < $lo} {
            set state low
        }
        set tp $t
        set vp $v
    }
    return $out
}

# edges_in ES T0 T1 -> the number of edge times in [T0, T1]
proc cicsom::ifdet::edges_in {es t0 t1} {
    set n 0
    foreach e $es { if {$e >= $t0 && $e <= $t1} { incr n } }
    return $n
}

# window_max ES T0 T1 W -> the most edges in any window [a, a + W) inside [T0, T1] (half-open, as
# the logic's windows follow one another without a gap). Windows starting at T0, at each edge and
# ending at T1 are enough: any other can slide forward to the next edge without losing one.
proc cicsom::ifdet::window_max {es t0 t1 w} {
    if {!($t1 - $t0 >= $w * (1 - 1e-9))} { error "window_max: \[$t0, $t1\] is shorter than a window of $w s" }
    set starts [list $t0 [expr {$t1 - $w}]]
    foreach e $es {
        if {$e >= $t0 && $e + $w <= $t1} { lappend starts $e }
    }
    set best 0
    foreach a $starts {
        set n 0
        foreach e $es { if {$e >= $a && $e < $a + $w} { incr n } }
        if {$n > $best} { set best $n }
    }
    return $best
}

# interval_min ES T0 T1 -> the shortest interval between successive edges inside [T0, T1] (Inf with
# fewer than two there)
proc cicsom::ifdet::interval_min {es t0 t1} {
    set in [lmap e $es { expr {$e >= $t0 && $e <= $t1 ? $e : [continue]} }]
    set m Inf
    foreach a [lrange $in 0 end-1] b [lrange $in 1 end] {
        if {$b - $a < $m} { set m [expr {$b - $a}] }
    }
    return $m
}

# settled_after T V TAIL FRAC -> the last time at which V lies more than FRAC of its final level away
# from it (final: V's mean over the record's last TAIL seconds, by sample); the record's first time
# if it never does
proc cicsom::ifdet::settled_after {T V tail frac} {
    set tend [lindex $T end]
    set s 0.0
    set n 0
    foreach t $T v $V { if {$t >= $tend - $tail} { set s [expr {$s + $v}]; incr n } }
    if {$n < 10} { error "settled_after: $n samples in the last $tail s, too few" }
    set fin [expr {$s / $n}]
    if {!(abs($fin) > 0)} { error "settled_after: final level $fin" }
    set last [lindex $T 0]
    foreach t $T v $V { if {abs($v - $fin) > $frac * abs($fin)} { set last $t } }
    if {$last >= $tend - $tail} { error "settled_after: still moving in the last $tail s (final level $fin)" }
    return $last
}

# case_edges DIR CASE T0 T1 LO HI -> the rising edges of DET in ifdet_CASE.txt, after checking that
# the record covers [T0, T1]
proc cicsom::ifdet::case_edges {dir name t0 t1 lo hi} {
    set w [cicsom::meas::read_wave [file join $dir ifdet_$name.txt] {det}]
    set T [dict get $w time]
    cicsom::meas::window_check $T $t0 $t1 "ifdet_$name.txt"
    return [rising_edges $T [dict get $w det] $lo $hi]
}

proc cicsom::ifdet::main {} {
    variable twotone
    variable fm
    set dir [cicsom::meas::run_dir]
    set par [cicsom::meas::read_par [file join $dir ifdet.par] {vdd_v t_en_s t0_s t1_s win_s t1_fm_s idd_ua off_ua}]
    dict with par {}
    if {!($vdd_v > 1.0 && $vdd_v < 2.5)} { error "ifdet.par: vdd_v = $vdd_v" }
    if {!($t1_s > $t0_s && $t0_s > $t_en_s && $t1_fm_s > $t0_s)} { error "ifdet.par: windows out of order" }
    set lo [expr {$vdd_v / 3.0}]
    set hi [expr {2.0 * $vdd_v / 3.0}]
    set us [expr {($t1_s - $t0_s) * 1e6}]
    set tmin Inf
    foreach {name fig} {s1m5 edges_1m5_per_us s50m edges_50m_per_us quiet edges_quiet_per_us res edges_res_per_us} {
        set es [case_edges $dir $name $t0_s $t1_s $lo $hi]
        cicsom::meas::figure $fig [expr {[edges_in $es $t0_s $t1_s] / $us}] %.3f
        set tmin [expr {min($tmin, [interval_min $es $t0_s $t1_s])}]
        if {$name eq "s1m5"} { set es1m5 $es }
    }
    set most 0
    foreach name $twotone {
        set es [case_edges $dir $name $t0_s $t1_s $lo $hi]
        set n [window_max $es $t0_s $t1_s $win_s]
        puts stderr "post_ifdet: $name: [edges_in $es $t0_s $t1_s] edges, at most $n in a window"
        if {$n > $most} { set most $n }
        set tmin [expr {min($tmin, [interval_min $es $t0_s $t1_s])}]
    }
    cicsom::meas::figure twotone_max_per_window $most %d
    set follow 0
    foreach f $fm {
        set es [case_edges $dir fm_$f $t0_s $t1_fm_s $lo $hi]
        set n [edges_in $es $t0_s $t1_fm_s]
        set expect [expr {$f * 1e6 * ($t1_fm_s - $t0_s)}]
        puts stderr "post_ifdet: fm_$f: $n edges against $expect"
        if {abs($n - $expect) <= 0.02 * $expect && $f > $follow} { set follow $f }
        set tmin [expr {min($tmin, [interval_min $es $t0_s $t1_fm_s])}]
    }
    cicsom::meas::figure fmax_follow_mhz $follow %d
    set fast [expr {$tmin == Inf ? 0.0 : 1e-6 / $tmin}]
    cicsom::meas::figure fmax_edge_mhz [expr {max($fast, $follow)}] %.1f
    # start: the limiter's last output settled (quiet case), and the 40 MHz edges regular (1.5 mV)
    set w [cicsom::meas::read_wave [file join $dir ifdet_quiet.txt] {o4}]
    set ts [settled_after [dict get $w time] [dict get $w o4] 100e-9 0.05]
    cicsom::meas::figure start_ns [expr {max(0.0, ($ts - $t_en_s) * 1e9)}] %.1f
    set first ""
    set k [expr {[llength $es1m5] - 1}]
    while {$k > 0} {
        set d [expr {[lindex $es1m5 $k] - [lindex $es1m5 $k-1]}]
        if {abs($d - 25e-9) > 2.5e-9} break
        incr k -1
    }
    if {[llength $es1m5] < 2 || $k >= [llength $es1m5] - 1} { error "s1m5: no regular 40 MHz edges" }
    cicsom::meas::figure edges_start_ns [expr {([lindex $es1m5 $k] - $t_en_s) * 1e9}] %.1f
    cicsom::meas::figure idd_ua $idd_ua %.2f
    cicsom::meas::figure off_ua $off_ua %.4f
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cicsom::meas::post post_ifdet { cicsom::ifdet::main }
}
