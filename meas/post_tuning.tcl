# post_tuning.tcl: free-running frequency at BAND 0/1 and VTUNE 0/1.8 V, and the coverage of
# 2.40-2.48 GHz. Run by signoff after the tuning bench, with SIGNOFF_DIR set to the run folder.
#   reads  tuning_bB_tT.txt (column vd = V(TP)-V(TN); B = BAND, T = 0 for VTUNE 0, 1 for 1.8 V),
#          tuning.par (t_settle_s; t_step_s, the deck's pinned step; optionally t_settle_bB_tT_s,
#          the start of that record's own window where the deck runs its cases in one transient)
#   prints f_b0_t0_ghz f_b0_t1_ghz f_b1_t0_ghz f_b1_t1_ghz f_min_ghz f_max_ghz gap_mhz
# Frequency: interpolated rising zero crossings from t_settle_s (or the record's own
# t_settle_bB_tT_s) to the record's end (>= 50 cycles),
# then the trapezoidal integrator's shift taken out: a pinned step h maps an oscillation at f onto
# f_sim = atan(pi*f*h)/(pi*h), so f = tan(pi*f_sim*h)/(pi*h) (at 4 ps and 2.44 GHz, 0.8 MHz; the
# figures are the circuit's, within the shift's share that the tank's nonlinearity changes).
# Band b covers [min, max] of its two frequencies; gap_mhz is the longest stretch of 2.40-2.48 GHz
# that neither band covers (0 when covered, 80 when neither reaches it). All four records are read
# before any is measured, so a missing or garbled one fails the script with its name.

source [file join [file dirname [file normalize [info script]]] cicsom_meas.tcl]
namespace import cicsom::meas::*

post post_tuning {
    set dir [run_dir]
    set own {t_settle_b0_t0_s t_settle_b0_t1_s t_settle_b1_t0_s t_settle_b1_t1_s}
    set par [read_par [file join $dir tuning.par] {t_settle_s t_step_s} $own]
    set h [dict get $par t_step_s]
    if {!($h > 0 && $h < 20e-12)} {
        error "tuning.par: t_step_s = $h must be a pinned step above 0 and under 20 ps"
    }
    foreach b {0 1} {
        foreach t {0 1} {
            set w($b$t) [read_wave [file join $dir tuning_b${b}_t${t}.txt] {vd}]
        }
    }
    set fs {}
    set bands {}
    foreach b {0 1} {
        set band {}
        foreach t {0 1} {
            set T [dict get $w($b$t) time]
            set ts [dict get $par t_settle_s]
            if {[dict exists $par t_settle_b${b}_t${t}_s]} { set ts [dict get $par t_settle_b${b}_t${t}_s] }
            set fsim [frequency $T [dict get $w($b$t) vd] $ts [lindex $T end]]
            set pi [expr {acos(-1)}]
            set f [expr {tan($pi * $fsim * $h) / ($pi * $h)}]
            figure f_b${b}_t${t}_ghz [expr {$f / 1e9}] %.6f
            lappend band $f
            lappend fs $f
        }
        lappend bands $band
    }
    figure f_min_ghz [expr {[tcl::mathfunc::min {*}$fs] / 1e9}] %.6f
    figure f_max_ghz [expr {[tcl::mathfunc::max {*}$fs] / 1e9}] %.6f
    figure gap_mhz [expr {[gap_hz $bands 2.40e9 2.48e9] / 1e6}] %.3f
}
