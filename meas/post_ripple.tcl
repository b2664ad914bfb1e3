# post_ripple.tcl: supply ripple at the IF output while locked. Run by signoff after the ripple
# bench, with SIGNOFF_DIR set to the run folder.
#   reads  ripple.txt (columns vd = V(TP)-V(TN), ifout = V(IFOUT)), ripple.par (f_car_hz, t_car_s,
#          f_rip_hz, v_rip_v, w_t0_s, w_len_s)
#   prints locked_w (0/1), rip_out_mv (IFOUT amplitude at f_rip over the window, mV),
#          rej_db = 20*log10(v_rip/A) (only when locked over the window)
# The window [w_t0_s, w_t0_s + w_len_s] is a whole number of ripple periods and at least 1 us; the
# core is locked over it when its phase against the carrier drifts < 5 deg (finding R5).

source [file join [file dirname [file normalize [info script]]] cicsom_meas.tcl]
namespace import cicsom::meas::*

post post_ripple {
    set dir [run_dir]
    set par [read_par [file join $dir ripple.par] {f_car_hz t_car_s f_rip_hz v_rip_v w_t0_s w_len_s}]
    dict with par {}
    if {!($v_rip_v > 0)} { error "ripple.par: v_rip_v = $v_rip_v must be positive" }
    if {$w_len_s < 1e-6 * (1 - 1e-9)} {
        error "ripple.par: window of [expr {$w_len_s*1e9}] ns, under 1 us"
    }
    set n [expr {$w_len_s * $f_rip_hz}]
    if {abs($n - round($n)) > 1e-6 * $n} {
        error "ripple.par: the window holds $n ripple periods, not a whole number"
    }
    set n [expr {round($n)}]
    set w [read_wave [file join $dir ripple.txt] {vd ifout}]
    set T [dict get $w time]
    set lw [locked_over $T [dict get $w vd] $f_car_hz $t_car_s $w_t0_s [expr {$w_t0_s + $n / $f_rip_hz}] [expr {1.0 / $f_rip_hz}]]
    set a [dft_amp $T [dict get $w ifout] $f_rip_hz $w_t0_s $n]
    puts stderr "post_ripple: [dict get $lw reason]; IFOUT [format %.4g [expr {$a*1e3}]] mV at $f_rip_hz Hz"
    figure locked_w [dict get $lw locked] %d
    figure rip_out_mv [expr {$a * 1e3}] %.5f
    if {[dict get $lw locked]} {
        if {!($a > 0)} { error "no IFOUT signal at $f_rip_hz Hz to compare with the ripple" }
        figure rej_db [expr {20.0 * log10($v_rip_v / $a)}] %.3f
    }
}
