# post_curve_tune.tcl: the tuning curves, free-running frequency against VTUNE for BAND 0 and
# BAND 1. Run by signoff after the curve_tune bench, with SIGNOFF_DIR set to the run folder.
#   reads  curve_tune_b0.txt, curve_tune_b1.txt (column vd = V(TP)-V(TN), one run a band),
#          curve_tune.par (t_step_s, the pinned step; t_first_s, the first segment's end; t_seg_s,
#          each later segment's length; t_meas_s, the measured part at each segment's end;
#          vt_step_v, VTUNE's step, from 0; n_seg, the number of segments)
#   writes curve_tune.dat: "band vtune_v f_ghz", one line a segment, bands in order
#   prints f_b0_min_ghz f_b0_max_ghz f_b1_min_ghz f_b1_max_ghz f_span_mhz (lowest to highest
#          of both bands)
# Segment k (0 .. n_seg-1) holds VTUNE = k*vt_step_v and ends at t_first_s + k*t_seg_s; its
# frequency is measured over its last t_meas_s (the proc frequency: interpolated rising crossings,
# at least 50 cycles), then the trapezoidal integrator's shift is taken out as in post_tuning.tcl:
# f = tan(pi*f_sim*h)/(pi*h) with the pinned step h. A record that does not reach its last segment's
# end fails with its name. Both records are read before either is measured.

source [file join [file dirname [file normalize [info script]]] cicsom_meas.tcl]
namespace import cicsom::meas::*

post post_curve_tune {
    set dir [run_dir]
    set par [read_par [file join $dir curve_tune.par] {t_step_s t_first_s t_seg_s t_meas_s vt_step_v n_seg}]
    dict with par {}
    if {!($t_step_s > 0 && $t_step_s < 20e-12)} {
        error "curve_tune.par: t_step_s = $t_step_s must be a pinned step above 0 and under 20 ps"
    }
    if {$n_seg != round($n_seg) || $n_seg < 2} { error "curve_tune.par: n_seg = $n_seg, a whole number of at least 2 expected" }
    if {!($t_meas_s > 0 && $t_meas_s < $t_seg_s && $t_meas_s < $t_first_s)} {
        error "curve_tune.par: t_meas_s = $t_meas_s must be positive and shorter than the segments"
    }
    foreach b {0 1} {
        set w($b) [read_wave [file join $dir curve_tune_b$b.txt] {vd}]
    }
    set pi [expr {acos(-1)}]
    set h $t_step_s
    set lines {}
    set all {}
    foreach b {0 1} {
        set T [dict get $w($b) time]
        set V [dict get $w($b) vd]
        set fs {}
        for {set k 0} {$k < int($n_seg)} {incr k} {
            set t1 [expr {$t_first_s + $k * $t_seg_s}]
            # the deck's last segment ends with the run, echoed to a few ps
            if {$k == int($n_seg) - 1 && [lindex $T end] < $t1 && [lindex $T end] > $t1 - 5e-12} {
                set t1 [lindex $T end]
            }
            if {[lindex $T end] < $t1} {
                error "curve_tune_b$b.txt ends at [expr {[lindex $T end]*1e9}] ns, before segment $k's end [expr {$t1*1e9}] ns"
            }
            set fsim [frequency $T $V [expr {$t1 - $t_meas_s}] $t1]
            set f [expr {tan($pi * $fsim * $h) / ($pi * $h)}]
            lappend fs $f
            lappend all $f
            lappend lines [format "%d %.4f %.6f" $b [expr {$k * $vt_step_v}] [expr {$f / 1e9}]]
        }
        figure f_b${b}_min_ghz [expr {[tcl::mathfunc::min {*}$fs] / 1e9}] %.6f
        figure f_b${b}_max_ghz [expr {[tcl::mathfunc::max {*}$fs] / 1e9}] %.6f
    }
    figure f_span_mhz [expr {([tcl::mathfunc::max {*}$all] - [tcl::mathfunc::min {*}$all]) / 1e6}] %.2f
    set f [open [file join $dir curve_tune.dat] w]
    puts $f "band vtune_v f_ghz"
    puts $f [join $lines \n]
    close $f
}
