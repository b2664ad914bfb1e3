# cicsom_model.tcl: the measures that turn the Adler model's block runs into its parameters, and
# the agreement figure (namespace cicsom::model). Used by models/model_bench.tcl (the command bench
# "model"); every proc raises a Tcl error with a plain message when its input cannot be measured.
#
# The model (models/cicsom.sv):
#   dtheta/dt = 2 pi (f_free - f_c) - 2 pi f_L sin(theta),   f_L = k_core g_inj V_c
#   IF = CG(theta) V_rf cos(phi_rf - phi_c - theta),          CG(theta) = cg0 + cg1 sin(theta)
# theta is the core's phase minus the carrier's: a carrier above f_free locks at
# theta = -asin(df/f_L).
#
# The decks print lines of these shapes (bench/model_core.sp, bench/model_macro.sp,
# bench/model_settle.inc, bench/model_inbuf.sp):
#   chan OK BAND VTUNE FFREE
#   iq TAG DF FCAR T0 T1 SETTLED I Q AMP_FREE IC QC
#   push DV F
#   table BAND VTUNE F
#   NAME = NUMBER
# with I, Q the averages over [T0, T1] of vd cos and vd sin of the carrier's phase, so that for
# vd = A cos(phi_c + theta): I = A/2 cos(theta), Q = -A/2 sin(theta); IC, QC the same of v(CS)
# at the IF.

package require Tcl 8.6

namespace eval cicsom::model {
    variable pi [expr {acos(-1)}]
}

# num S WHAT -> S as a double; an error naming WHAT if S is not a finite number
proc cicsom::model::num {s what} {
    if {![string is double -strict $s] || $s != $s || abs($s) == Inf} {
        error "$what: \"$s\" is not a number"
    }
    return [expr {double($s)}]
}

# read_log PATH -> dict with keys chan, iq, push, table (each a list of records, each record a
# list of numbers) and fig (a dict NAME -> number from the "NAME = NUMBER" lines). A missing or
# empty file, a line of a known kind with the wrong count or a non-number, or an ngspice error
# line ("Error" or "error" at its start) is an error.
proc cicsom::model::read_log {path} {
    if {![file exists $path]} { error "no log $path" }
    set f [open $path]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} { error "$path is empty" }
    set counts {chan 4 iq 11 push 2 table 3}
    set out [dict create chan {} iq {} push {} table {} fig {}]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {[regexp -nocase {^error\M} $line]} {
            error "$path line $n: ngspice: $line"
        }
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {[dict exists $counts $kind]} {
            set vals [lrange $words 1 end]
            if {[llength $vals] != [dict get $counts $kind]} {
                error "$path line $n: \"$kind\" needs [dict get $counts $kind] numbers: $line"
            }
            set rec {}
            foreach v $vals { lappend rec [num $v "$path line $n"] }
            dict lappend out $kind $rec
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name v]} {
            if {[string is double -strict $v]} {
                dict set out fig $name [num $v "$path line $n"]
            }
        }
    }
    return $out
}

# need LOG KIND COUNT WHAT -> the records of KIND; an error unless there are exactly COUNT
proc cicsom::model::need {log kind count what} {
    set recs [dict get $log $kind]
    if {[llength $recs] != $count} {
        error "$what: [llength $recs] \"$kind\" lines, expected $count"
    }
    return $recs
}

# fig LOG NAME WHAT -> the figure NAME printed in the log; an error if it was not
proc cicsom::model::fig {log name what} {
    if {![dict exists $log fig $name]} { error "$what: no line \"$name = number\"" }
    return [dict get $log fig $name]
}

# theta_deg I Q -> the core's phase against the carrier in degrees, (-180, 180], from the I/Q
# averages (I = A/2 cos theta, Q = -A/2 sin theta). Both zero is an error.
proc cicsom::model::theta_deg {i q} {
    variable pi
    if {$i == 0 && $q == 0} { error "no signal at the carrier (I = Q = 0)" }
    return [expr {atan2(-$q, $i)*180/$pi}]
}

# wrap180 D -> D folded into (-180, 180]
proc cicsom::model::wrap180 {d} {
    set d [expr {fmod($d, 360.0)}]
    if {$d > 180} { set d [expr {$d - 360}] }
    if {$d <= -180} { set d [expr {$d + 360}] }
    return $d
}

# side IQREC AMIN -> dict: theta_deg, amp (the fundamental's amplitude, 2 sqrt(I^2 + Q^2)),
# cs_amp (the IF at CS, 2 sqrt(IC^2 + QC^2)), df, fcar, t0, t1. An error unless the record is
# settled (phase within 0.5 degrees over its last two 100 ns windows) and its amplitude is at
# least AMIN times the free-running peak (a stopped core is no lock: design-review finding R18).
proc cicsom::model::side {rec amin} {
    lassign $rec tag df fcar t0 t1 ok i q afree ic qc
    if {$ok != 1} {
        error "side $tag (carrier [format %.6g $fcar] Hz): the phase did not settle within the run"
    }
    set amp [expr {2*hypot($i, $q)}]
    if {$afree <= 0} { error "side $tag: free-running amplitude $afree is not positive" }
    if {$amp < $amin*$afree} {
        error "side $tag: amplitude [format %.3g $amp] V is under [format %g [expr {$amin*100}]] % of the\
            free-running [format %.3g $afree] V"
    }
    return [dict create theta_deg [theta_deg $i $q] amp $amp cs_amp [expr {2*hypot($ic, $qc)}] \
        df $df fcar $fcar t0 $t0 t1 $t1]
}

# lock_range DFP DFM DTHETA_DEG -> f_L (Hz) from two locked sides: offsets DFP > 0 and DFM < 0
# (carrier minus free-running) and the phase of the DFM side minus that of the DFP side
# (DTHETA_DEG > 0). Adler with an unknown injection phase theta0: theta = theta0 - asin(df/f_L), so
# DTHETA = asin(DFP/f_L) + asin(-DFM/f_L), solved for f_L by bisection. An error if the sides are
# not on opposite sides of zero or DTHETA is outside (0, 180) or too small for the offsets.
proc cicsom::model::lock_range {dfp dfm dth} {
    variable pi
    if {!($dfp > 0 && $dfm < 0)} { error "lock_range: offsets $dfp and $dfm are not above and below zero" }
    if {!($dth > 0 && $dth < 180)} { error "lock_range: phase difference $dth deg is not in (0, 180)" }
    set target [expr {$dth*$pi/180}]
    set lo [expr {max($dfp, -$dfm)}]
    set g [expr {asin($dfp/$lo) + asin(-$dfm/$lo)}]
    if {$g < $target} {
        error "lock_range: $dth deg is more than the offsets allow (unlocked side?)"
    }
    set hi [expr {$lo*1e6}]
    for {set k 0} {$k < 200} {incr k} {
        set mid [expr {0.5*($lo + $hi)}]
        set g [expr {asin($dfp/$mid) + asin(-$dfm/$mid)}]
        if {$g > $target} { set lo $mid } else { set hi $mid }
        if {$hi - $lo < 1e-9*$hi} break
    }
    return [expr {0.5*($lo + $hi)}]
}

# cg_line SINP CGP SINM CGM -> {cg0 cg1} with CG = cg0 + cg1 sin(theta) through the two sides'
# points (sin theta, CG). An error if the two sin theta are equal.
proc cicsom::model::cg_line {sp cp sm cm} {
    if {$sp == $sm} { error "cg_line: both sides at sin(theta) = $sp" }
    set cg1 [expr {($cp - $cm)/($sp - $sm)}]
    return [list [expr {$cp - $cg1*$sp}] $cg1]
}

# table RECS -> dict: vt (ascending VTUNE points common to both bands), b0, b1 (frequencies at them).
# An error unless both bands have the same points, at least two, each once.
proc cicsom::model::table {recs} {
    set by [dict create 0 {} 1 {}]
    foreach r $recs {
        lassign $r b vt f
        if {$b != 0 && $b != 1} { error "table: band $b is neither 0 nor 1" }
        set b [expr {int($b)}]
        set vt [format %.6g $vt]
        if {[dict exists $by $b $vt]} { error "table: band $b, VTUNE $vt twice" }
        dict set by $b $vt $f
    }
    set v0 [lsort -real [dict keys [dict get $by 0]]]
    set v1 [lsort -real [dict keys [dict get $by 1]]]
    if {$v0 ne $v1} { error "table: the bands' VTUNE points differ ($v0 / $v1)" }
    if {[llength $v0] < 2} { error "table: fewer than two VTUNE points" }
    set b0 {}; set b1 {}
    foreach v $v0 {
        lappend b0 [dict get $by 0 $v]
        lappend b1 [dict get $by 1 $v]
    }
    return [dict create vt $v0 b0 $b0 b1 $b1]
}

# push_slope RECS -> df/dVDD (Hz/V) from the two "push DV F" records (DV -50 mV and +50 mV)
proc cicsom::model::push_slope {recs} {
    if {[llength $recs] != 2} { error "push_slope: [llength $recs] points, expected 2" }
    lassign [lsort -real -index 0 $recs] a b
    lassign $a dva fa
    lassign $b dvb fb
    if {$dvb - $dva < 1e-3} { error "push_slope: supply steps $dva and $dvb V are not apart" }
    return [expr {($fb - $fa)/($dvb - $dva)}]
}

# write_params PATH PARAMS: the model's parameter file (the keys of models/cicsom.sv), from a dict
# with every key; list values are written space-separated. An error if a key is missing.
proc cicsom::model::write_params {path params {comment {}}} {
    set keys {corner vdd0_v ffree_vt_v ffree_b0_hz ffree_b1_hz push_hz_per_v g_inj_s g_inj_rf_s
        k_core_hz_per_a cg0_vv cg1_vv tau_tune_s f_if_hz}
    set f [open $path w]
    foreach line [split $comment \n] { puts $f "# $line" }
    foreach k $keys {
        if {![dict exists $params $k]} { close $f; error "write_params: no $k" }
        set vals {}
        foreach v [dict get $params $k] {
            if {$k eq "corner"} { lappend vals $v } else { lappend vals [format %.10g $v] }
        }
        puts $f "$k [join $vals { }]"
    }
    close $f
}

# phase_err MACRO0 MACRO2 MODEL0 MODEL2 -> |(MODEL2 - MODEL0) - (MACRO2 - MACRO0)| in degrees, each
# difference folded into (-180, 180]: the locked phase offset at 2 MHz, model against transistors.
proc cicsom::model::phase_err {t0 t2 m0 m2} {
    set dt [wrap180 [expr {$t2 - $t0}]]
    set dm [wrap180 [expr {$m2 - $m0}]]
    return [expr {abs([wrap180 [expr {$dm - $dt}]])}]
}

# read_figures TEXT NAMES -> dict of the "name = number" lines of TEXT for each of NAMES; an error
# naming the first one missing or not a number
proc cicsom::model::read_figures {text names what} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> n v]} {
            dict set out $n $v
        }
    }
    set res [dict create]
    foreach n $names {
        if {![dict exists $out $n]} { error "$what: no line \"$n = number\"" }
        dict set res $n [num [dict get $out $n] "$what: $n"]
    }
    return $res
}
