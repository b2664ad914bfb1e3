# post_curve_ifspec.tcl: the IF output's spectrum from 0 to 200 MHz, locked. Run by signoff after
# the curve_ifspec bench, with SIGNOFF_DIR set to the run folder.
#   reads  curve_ifspec.txt (columns vd = V(TP)-V(TN), ifout = V(IFOUT)), curve_ifspec.par
#          (f_car_hz, t_car_s, t_free0_s, t_free1_s, f_if_hz, v_av_v, w_t0_s, n_if_periods, band,
#          vtune_v)
#   writes curve_ifspec.dat: "f_mhz dbv", 0 to 200 MHz in 0.25 MHz steps, the peak level of a tone
#          at that frequency in dBV (at 0, the mean level)
#   prints f_free_ghz, band, vtune_v, if_dbv (the spectrum at f_if), cg_db (the same window's
#          single-bin conversion gain, dft_amp, for comparison), h2_dbc, h3_dbc (the spectrum at 2 and
#          3 times f_if, relative to f_if)
# The window is [w_t0_s, w_t0_s + n_if_periods/f_if_hz] (at least 2 us); the spectrum is written
# only when locked_over finds the core locked over the whole window (span = the window, TB the IF
# period), which must start after the carrier. The spectrum (proc hann_spectrum): IFOUT averaged
# over each 0.1 ns of the window (exact for IFOUT linear between samples; the average's own
# response is -0.006 dB at 200 MHz, and 2f0 at 4.9 GHz lies below the 5 GHz fold), a Hann window
# w_n = 0.5 - 0.5*cos(2*pi*(n + 1/2)/N), then the DFT at each frequency by the Goertzel recursion;
# level = 2|X(f)|/sum(w) (the window's coherent gain taken out, so a tone of peak A reads A); at 0,
# the window-weighted mean level, which is taken out before the DFT. Over 2 us the bins are 0.5 MHz
# apart and the scan steps every 0.25 MHz: a tone on a bin (the IF and its harmonics, 80 IF
# periods) or halfway between bins falls on a scan point and reads true; one between scan points
# reads at most 0.35 dB low; the Hann window's sidelobes fall off 18 dB an octave.

source [file join [file dirname [file normalize [info script]]] cicsom_meas.tcl]
namespace import cicsom::meas::*

# box_resample T X T0 T1 DT -> the mean of X (linear between samples) over each [T0 + n*DT,
# T0 + (n+1)*DT], n = 0 .. N-1, N = round((T1 - T0)/DT); T0 and T1 inside the record.
proc box_resample {T X t0 t1 dt} {
    window_check $T $t0 $t1 "spectrum"
    set n [expr {int(round(($t1 - $t0) / $dt))}]
    if {$n < 16} { error "spectrum: $n points, at least 16 needed" }
    set i [cicsom::meas::idx_le $T $t0]
    set last [expr {[llength $T] - 1}]
    set out {}
    # running integral from t0 along the piecewise-linear X; one pass over the samples
    set tp $t0
    set xp [cicsom::meas::interp $T $X $i $t0]
    set acc 0.0
    set edge [expr {$t0 + $dt}]
    set k 1
    incr i
    while {$k <= $n} {
        if {$i <= $last && [lindex $T $i] < $edge} {
            set t [lindex $T $i]
            set x [lindex $X $i]
            set acc [expr {$acc + 0.5 * ($t - $tp) * ($x + $xp)}]
            set tp $t
            set xp $x
            incr i
        } else {
            set xe [cicsom::meas::interp $T $X [expr {$i - 1}] $edge]
            set acc [expr {$acc + 0.5 * ($edge - $tp) * ($xe + $xp)}]
            lappend out [expr {$acc / $dt}]
            set acc 0.0
            set tp $edge
            set xp $xe
            incr k
            set edge [expr {$t0 + $k * $dt}]
        }
    }
    return $out
}

# hann_spectrum XS DT FS -> one level a frequency of FS (Hz): XS uniform samples DT apart, Hann
# window, Goertzel DFT; 2|X|/sum(w). At 0 Hz, the window-weighted mean sum(x*w)/sum(w), which is
# taken out of XS before the DFT, so that the level at 0 does not spread over the first 1 MHz.
proc hann_spectrum {xs dt fs} {
    set n [llength $xs]
    set pi [expr {acos(-1)}]
    set ws {}
    set sw 0.0
    set sxw 0.0
    set j 0
    foreach x $xs {
        set wj [expr {0.5 - 0.5 * cos(2.0 * $pi * ($j + 0.5) / $n)}]
        lappend ws $wj
        set sw [expr {$sw + $wj}]
        set sxw [expr {$sxw + $x * $wj}]
        incr j
    }
    set mean [expr {$sxw / $sw}]
    set ys [lmap x $xs wj $ws {expr {($x - $mean) * $wj}}]
    set out {}
    foreach f $fs {
        if {$f == 0} {
            lappend out [expr {abs($mean)}]
            continue
        }
        set c [expr {2.0 * cos(2.0 * $pi * $f * $dt)}]
        set s1 0.0
        set s2 0.0
        foreach y $ys {
            set s [expr {$y + $c * $s1 - $s2}]
            set s2 $s1
            set s1 $s
        }
        set mag [expr {sqrt(max(0.0, $s1 * $s1 + $s2 * $s2 - $c * $s1 * $s2))}]
        lappend out [expr {2.0 * $mag / $sw}]
    }
    return $out
}

# level_at FS LV F -> the level at frequency F in the lists FS, LV (F on the grid, within 1 Hz)
proc level_at {fs lv f} {
    foreach x $fs a $lv {
        if {abs($x - $f) < 1.0} { return $a }
    }
    error "spectrum: $f Hz is not on the grid"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
post post_curve_ifspec {
    set dir [run_dir]
    set par [read_par [file join $dir curve_ifspec.par] {f_car_hz t_car_s t_free0_s t_free1_s f_if_hz \
        v_av_v w_t0_s n_if_periods band vtune_v}]
    dict with par {}
    if {!($v_av_v > 0)} { error "curve_ifspec.par: v_av_v = $v_av_v must be positive" }
    free_window $par curve_ifspec.par $t_car_s
    set tw [expr {$n_if_periods / $f_if_hz}]
    if {$tw < 2e-6 * (1 - 1e-9)} {
        error "curve_ifspec.par: window of $n_if_periods IF periods is [expr {$tw*1e9}] ns, under 2 us"
    }
    set t0 $w_t0_s
    set t1 [expr {$t0 + $tw}]
    set w [read_wave [file join $dir curve_ifspec.txt] {vd ifout}]
    set T [dict get $w time]
    set fr [free_running $T [dict get $w vd] $t_free0_s $t_free1_s]
    figure f_free_ghz [expr {[dict get $fr f_hz] / 1e9}] %.6f
    channel $par curve_ifspec.par
    set lw [locked_over $T [dict get $w vd] $f_car_hz $t_car_s $t0 $t1 [dict get $fr amp_v] [expr {1.0 / $f_if_hz}]]
    puts stderr "post_curve_ifspec: window [format %.1f [expr {$t0*1e9}]]-[format %.1f [expr {$t1*1e9}]] ns: [dict get $lw reason]"
    if {![dict get $lw locked]} {
        error "the core is not locked over the spectrum's window: [dict get $lw reason]"
    }
    set a [dft_amp $T [dict get $w ifout] $f_if_hz $t0 $n_if_periods]
    figure cg_db [expr {20.0 * log10($a / $v_av_v)}] %.3f
    set xs [box_resample $T [dict get $w ifout] $t0 $t1 0.1e-9]
    set fs {}
    for {set k 0} {$k <= 800} {incr k} { lappend fs [expr {$k * 0.25e6}] }
    set lv [hann_spectrum $xs 0.1e-9 $fs]
    set lines {}
    foreach f $fs a $lv {
        lappend lines [format "%.2f %.3f" [expr {$f / 1e6}] [expr {20.0 * log10(max($a, 1e-15))}]]
    }
    set a1 [level_at $fs $lv $f_if_hz]
    figure if_dbv [expr {20.0 * log10($a1)}] %.3f
    figure h2_dbc [expr {20.0 * log10([level_at $fs $lv [expr {2 * $f_if_hz}]] / $a1)}] %.2f
    figure h3_dbc [expr {20.0 * log10([level_at $fs $lv [expr {3 * $f_if_hz}]] / $a1)}] %.2f
    set f [open [file join $dir curve_ifspec.dat] w]
    puts $f "f_mhz dbv"
    puts $f [join $lines \n]
    close $f
}
}
