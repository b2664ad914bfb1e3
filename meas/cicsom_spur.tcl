# cicsom_spur.tcl: the IF-spur measure of the shared-FM record (namespace cicsom::spur).
#
# The Adler model's shared-FM record: a text file of "t ifout" lines (seconds, volts), '#' header
# lines first, at a uniform step over >= 30 us, the IF at f_if = 40 MHz with its phase and amplitude
# modulated at f_m = 100 kHz (300 kHz deviation on carrier and RF alike). The figure, fm_spur_dbc, is
# the largest IF sideband at f_if + k f_m, k = +-1 .. +-K, over the IF tone, in dBc (stretch row:
# at most -30 dBc). Order +1 is f_if + f_m, -1 is f_if - f_m.
#
# Each tone is the single-bin DFT by the uniform-sample sum over N samples t_j = t0 + j h,
#   X(f) = (2/N) sum_j x_j exp(-i 2 pi f j h),   amplitude |X|, phase arg X (of a cosine at t0),
# over a window of N samples that holds a whole number M of modulation periods (N h f_m = M) and a
# whole number of IF periods (N h f_if integer). Then every f_if + k f_m is a whole number of
# cycles in the window, the bins are exactly orthogonal on the samples, and neither the IF, nor the
# other sidebands, nor the IF output's DC level or harmonics leak into a sideband's bin: a pure IF
# reads at the rounding floor (below -200 dBc). The window is the longest such one that ends on the
# record's last sample (the model's lock transient at the start is left out as far as the record
# allows); when f_if/f_m is an integer every M fits, otherwise the longest M that fits is taken, and
# none fitting is an error. No baseline is removed: the window is rectangular over whole periods of
# every tone measured, where a constant or periodic level has no projection (the IF output's level
# settles before the record's window; cicsom::meas::tone_fit is for short windows that it cannot).
#
# Every proc raises a Tcl error with a plain message when its input cannot be measured; the entry
# post prints no figure then and exits 1.
#
# Use, from the project's root:
#   tclsh meas/cicsom_spur.tcl RECORD ?F_IF? ?F_M? ?K?     prints fm_spur_dbc = X and detail lines
#   source meas/cicsom_spur.tcl; cicsom::spur::measure RECORD ?F_IF? ?F_M? ?K?   -> the dict

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] cicsom_meas.tcl]

namespace eval cicsom::spur {
    namespace export read_record tone window sidebands dbc measure post
    # a time may sit off the uniform grid by 1 % of a step (5 ps at 0.5 ns): the writer must print
    # times with at least 8 significant digits
    variable step_tol 0.01
    # a window's count of periods may be off a whole number by 1e-4 of a cycle (leakage into the
    # first sideband's bin of about 1e-4 / M of the IF, -90 dBc at M = 3)
    variable cycle_tol 1e-4
    # dBc of a sideband whose amplitude is exactly zero
    variable floor_dbc -300.0
    variable defaults {f_if 40e6 f_m 100e3 k 3}
}

# ---------------------------------------------------------------------------------------------
# Reading

# read_record PATH -> {T X}: the times and the IF output, lists of doubles.
# '#' lines (comments, the header) only before the first data row; blank lines only at the end.
# Each data row: at least two fields, every field a finite decimal number; t and ifout are the first
# two. At least two rows; the time strictly increasing, on a uniform step h = (t_last - t_first) /
# (rows - 1) to within 1 % of h at every row.
proc cicsom::spur::read_record {path} {
    variable step_tol
    if {![file readable $path] || ![file isfile $path]} {
        error "record file $path is missing or unreadable"
    }
    set f [open $path r]
    fconfigure $f -translation auto -buffersize 1000000
    set text [read $f]
    close $f
    set num {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set T {}
    set X {}
    set L {}
    set ln 0
    set blank 0
    foreach line [split $text \n] {
        incr ln
        set s [string trim $line]
        if {$s eq ""} {
            if {[llength $T]} { set blank $ln }
            continue
        }
        if {[string index $s 0] eq "#"} {
            if {[llength $T]} {
                error "$path line $ln: a '#' line after the data rows: \"$s\""
            }
            continue
        }
        if {$blank} {
            error "$path line $blank: a blank line inside the data rows"
        }
        if {[catch {llength $s} n]} {
            error "$path line $ln: garbled row \"$s\""
        }
        if {$n < 2} {
            error "$path line $ln: $n field(s), at least two (t ifout) expected: \"$s\""
        }
        foreach v $s {
            if {![regexp $num $v] || [catch {expr {double($v)}} d] || abs($d) == Inf} {
                error "$path line $ln: garbled row (not a number: \"$v\"): \"$s\""
            }
        }
        lappend T [expr {double([lindex $s 0])}]
        lappend X [expr {double([lindex $s 1])}]
        lappend L $ln
    }
    set rows [llength $T]
    if {$rows == 0} {
        error "$path: no data rows (an empty record)"
    }
    if {$rows < 2} {
        error "$path: $rows data row, too few samples"
    }
    set t0 [lindex $T 0]
    set h [expr {([lindex $T end] - $t0) / ($rows - 1)}]
    set tp -Inf
    foreach t $T ln $L {
        if {!($t > $tp)} {
            error "$path line $ln: time $t does not increase (previous $tp)"
        }
        set tp $t
    }
    set j 0
    foreach t $T ln $L {
        set off [expr {($t - $t0 - $j * $h) / $h}]
        if {abs($off) > $step_tol} {
            error "$path line $ln: time $t is [format %.3g $off] steps off the uniform step of [format %.6g $h] s (1 % allowed): a non-uniform time step"
        }
        incr j
    }
    return [list $T $X]
}

# ---------------------------------------------------------------------------------------------
# Tones

# step T -> the uniform step of the times T (at least two).
proc cicsom::spur::step {T} {
    if {[llength $T] < 2} { error "record: [llength $T] sample(s), too few" }
    return [expr {([lindex $T end] - [lindex $T 0]) / ([llength $T] - 1)}]
}

# tone T X F T0 N -> dict {amp A phase_deg P}: the single-bin DFT of X at F over exactly N whole
# periods of F from T0, by the uniform-sample sum over the samples t0 + j h, j = 0 .. N/(F h) - 1.
# T0 must be a sample's time and N/(F h) a whole number of samples (both to 1 % of a step), and the
# window must lie inside the record. x = A cos(2 pi F (t - T0) + P) gives A and P (degrees).
proc cicsom::spur::tone {T X f t0 n} {
    variable step_tol
    if {!($f > 0)} { error "tone: frequency $f Hz" }
    if {$n != round($n) || $n < 1} {
        error "tone at $f Hz: $n periods, a whole number of at least 1 is needed"
    }
    set h [step $T]
    set a [expr {($t0 - [lindex $T 0]) / $h}]
    set i0 [expr {round($a)}]
    if {abs($a - $i0) > $step_tol} {
        error "tone at $f Hz: the window's start $t0 s is not a sample's time"
    }
    set ns [expr {$n / ($f * $h)}]
    set nn [expr {round($ns)}]
    if {abs($ns - $nn) > $step_tol} {
        error "tone at $f Hz: $n periods are [format %.6g $ns] steps of [format %.6g $h] s, not a whole number of samples"
    }
    if {$i0 < 0 || $i0 + $nn > [llength $X]} {
        error "tone at $f Hz: the window of $n periods from $t0 s lies outside the record"
    }
    if {$nn < 4 * $n} {
        error "tone at $f Hz: $nn samples over $n periods, too few samples"
    }
    # the phase of sample j, 2 pi frac(f h j), taken from the cycle count so that it stays exact
    set fh [expr {$f * $h}]
    set w [expr {2.0 * acos(-1)}]
    set re 0.0
    set im 0.0
    set j 0
    foreach x [lrange $X $i0 [expr {$i0 + $nn - 1}]] {
        set c [expr {$fh * $j}]
        set p [expr {$w * ($c - floor($c))}]
        set re [expr {$re + $x * cos($p)}]
        set im [expr {$im - $x * sin($p)}]
        incr j
    }
    set re [expr {2.0 * $re / $nn}]
    set im [expr {2.0 * $im / $nn}]
    return [dict create amp [expr {hypot($re, $im)}] phase_deg [expr {atan2($im, $re) * 180.0 / acos(-1)}]]
}

# dbc A AREF -> 20 log10(A / AREF), or the floor (-300 dBc) when A is zero.
proc cicsom::spur::dbc {a aref} {
    variable floor_dbc
    if {!($aref > 0)} { error "dBc: reference amplitude $aref" }
    if {!($a > 0)} { return $floor_dbc }
    return [expr {max($floor_dbc, 20.0 * log10($a / $aref))}]
}

# window T F_IF F_M -> dict {t0 s t1 s samples N periods M if_periods P}: the longest window of
# whole modulation periods that ends on the record's last sample and also holds whole IF periods
# and whole samples (each to 1e-4 of a cycle). t1 is the end of the window (the last sample plus one
# step: the window is N samples, N steps long). An error when the record is shorter than one
# modulation period or when no count of periods fits.
proc cicsom::spur::window {T f_if f_m} {
    variable cycle_tol
    if {!($f_m > 0)} { error "window: modulation frequency $f_m Hz" }
    if {!($f_if > 0)} { error "window: IF $f_if Hz" }
    set h [step $T]
    set rows [llength $T]
    set span [expr {$rows * $h}]
    set mmax [expr {int(floor($span * $f_m + $cycle_tol))}]
    if {$mmax < 1} {
        error "the record holds [format %.4g [expr {$span * 1e6}]] us, shorter than one modulation period ([format %.4g [expr {1e6 / $f_m}]] us)"
    }
    for {set m $mmax} {$m >= 1} {incr m -1} {
        set nn [expr {round($m / ($f_m * $h))}]
        if {$nn > $rows} continue
        set cm [expr {$nn * $h * $f_m}]
        set ci [expr {$nn * $h * $f_if}]
        if {abs($cm - $m) <= $cycle_tol && abs($ci - round($ci)) <= $cycle_tol} {
            set i0 [expr {$rows - $nn}]
            return [dict create t0 [lindex $T $i0] t1 [expr {[lindex $T end] + $h}] samples $nn \
                periods $m if_periods [expr {round($ci)}]]
        }
    }
    error "no window of 1 to $mmax modulation periods at the record's [format %.6g $h] s step holds a whole number of IF periods (f_if / f_m = [format %.6g [expr {double($f_if) / $f_m}]])"
}

# sidebands T X F_IF F_M ?K? -> dict
#   if_amp      the IF's amplitude, V
#   sidebands   a dict keyed by the signed order k (1 -1 2 -2 .. K -K; +k is f_if + k f_m), each
#               {f_hz F amp A dbc D}
#   worst_dbc   the largest sideband's dBc, worst_order its order (on an exact tie, the first in the
#               order above)
#   window      the window (proc window)
# F_IF - K F_M must be above zero and F_IF + K F_M below half the sampling rate.
proc cicsom::spur::sidebands {T X f_if f_m {k 3}} {
    if {$k != round($k) || $k < 1} { error "sidebands: K = $k, a whole number of at least 1 is needed" }
    set k [expr {int(round($k))}]
    if {[llength $T] != [llength $X]} { error "sidebands: [llength $T] times against [llength $X] values" }
    set w [window $T $f_if $f_m]
    set h [step $T]
    if {!($f_if - $k * $f_m > 0)} {
        error "sidebands: f_if - K f_m = [expr {$f_if - $k * $f_m}] Hz, not above zero"
    }
    if {!($f_if + $k * $f_m < 0.5 / $h)} {
        error "sidebands: f_if + K f_m = [expr {$f_if + $k * $f_m}] Hz, not below half the sampling rate ([expr {0.5 / $h}] Hz)"
    }
    set t0 [dict get $w t0]
    set nn [dict get $w samples]
    set tw [expr {$nn * $h}]
    set aif [dict get [tone $T $X $f_if $t0 [expr {round($f_if * $tw)}]] amp]
    if {!($aif > 0)} { error "sidebands: no IF at $f_if Hz (amplitude $aif V)" }
    set sb [dict create]
    set worst ""
    set wdbc -Inf
    for {set i 1} {$i <= $k} {incr i} {
        foreach o [list $i [expr {-$i}]] {
            set fo [expr {$f_if + $o * $f_m}]
            set a [dict get [tone $T $X $fo $t0 [expr {round($fo * $tw)}]] amp]
            set d [dbc $a $aif]
            dict set sb $o [dict create f_hz $fo amp $a dbc $d]
            if {$d > $wdbc} {
                set wdbc $d
                set worst $o
            }
        }
    }
    return [dict create if_amp $aif sidebands $sb worst_dbc $wdbc worst_order $worst window $w]
}

# ---------------------------------------------------------------------------------------------
# Entry

# measure PATH ?F_IF? ?F_M? ?K? -> the dict of sidebands, from the record file PATH.
proc cicsom::spur::measure {path {f_if 40e6} {f_m 100e3} {k 3}} {
    foreach {name v} [list F_IF $f_if F_M $f_m K $k] {
        if {![string is double -strict $v]} { error "$name \"$v\" is not a number" }
    }
    lassign [read_record $path] T X
    return [sidebands $T $X $f_if $f_m $k]
}

# post PATH ?F_IF? ?F_M? ?K?: print the figures as a post script does (cicsom::meas::post and
# figure: all or none, exit 0 or 1):
#   fm_spur_dbc      the largest sideband over the IF, dBc
#   fm_spur_order    its signed order (+1 = f_if + f_m)
#   fm_if_amp_v      the IF's amplitude, V
#   fm_window_us     the window's length, us
#   fm_sb_p1_dbc, fm_sb_m1_dbc, .. fm_sb_pK_dbc, fm_sb_mK_dbc   each sideband, dBc
proc cicsom::spur::post {path {f_if 40e6} {f_m 100e3} {k 3}} {
    cicsom::meas::post fm_spur [list apply {{path f_if f_m k} {
        set r [cicsom::spur::measure $path $f_if $f_m $k]
        cicsom::meas::figure fm_spur_dbc [dict get $r worst_dbc] %.3f
        cicsom::meas::figure fm_spur_order [dict get $r worst_order] %d
        cicsom::meas::figure fm_if_amp_v [dict get $r if_amp] %.6g
        set w [dict get $r window]
        cicsom::meas::figure fm_window_us [expr {1e6 * ([dict get $w t1] - [dict get $w t0])}] %.6g
        dict for {o s} [dict get $r sidebands] {
            set tag [expr {$o > 0 ? "p$o" : "m[expr {-$o}]"}]
            cicsom::meas::figure fm_sb_${tag}_dbc [dict get $s dbc] %.3f
        }
    }} $path $f_if $f_m $k]
}

# Run as a script: tclsh meas/cicsom_spur.tcl RECORD ?F_IF? ?F_M? ?K?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 4} {
        puts stderr "usage: tclsh meas/cicsom_spur.tcl RECORD ?F_IF? ?F_M? ?K?"
        exit 1
    }
    cicsom::spur::post {*}$::argv
}
