# test_model.tcl: the measures that turn the Adler model's block runs into its parameters and the
# agreement figure (meas/cicsom_model.tcl), on answers worked by hand and on synthetic run logs.
# Run alone (tclsh tests/test_model.tcl) or through tests/all.tcl.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root meas cicsom_model.tcl]

set G [fresh [file join $waves::gendir model]]
set pi [expr {acos(-1)}]
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc logfile {name text} {
    set p [file join $::G $name]
    set f [open $p w]
    puts -nonewline $f $text
    close $f
    return $p
}
# iq A THETA_DEG -> {I Q} of vd = A cos(phi_c + theta)
proc iq {a th} {
    set r [expr {$th*$::pi/180}]
    list [expr {$a/2*cos($r)}] [expr {-$a/2*sin($r)}]
}

# --- the phase from I/Q ---
test model-theta-quadrants {each quadrant and the sign: Q > 0 is a negative phase} -body {
    set out {}
    foreach th {30 120 -45 -150 0 180} {
        lassign [iq 0.6 $th] i q
        lappend out [format %.6f [cicsom::model::theta_deg $i $q]]
    }
    set out
} -result {30.000000 120.000000 -45.000000 -150.000000 0.000000 180.000000}

test model-theta-no-signal {I = Q = 0 is no phase} -body {
    cicsom::model::theta_deg 0 0
} -returnCodes error -match glob -result {*no signal*}

test model-wrap180 {folding into (-180, 180]} -body {
    list [cicsom::model::wrap180 190] [cicsom::model::wrap180 -190] [cicsom::model::wrap180 180] \
        [cicsom::model::wrap180 -180] [cicsom::model::wrap180 725]
} -result {-170.0 170.0 180.0 180.0 5.0}

# --- lock range from two locked sides (Adler) ---
# f_L = 8 MHz, offsets +2.0 and -2.1 MHz: asin(0.25) + asin(0.2625) = 29.692 deg
test model-lock-range-known {recovers 8 MHz from unequal offsets (a factor of 2 or a lost side fails)} -body {
    set dth [expr {(asin(2.0/8) + asin(2.1/8))*180/$pi}]
    format %.1f [cicsom::model::lock_range 2.0e6 -2.1e6 $dth]
} -result 8000000.0

test model-lock-range-symmetric {+-2 MHz, half difference 14.4775 deg -> 2/sin(14.4775 deg) = 8 MHz} -body {
    set fl [cicsom::model::lock_range 2e6 -2e6 [expr {2*asin(0.25)*180/$pi}]]
    near $fl 8e6 1
} -result 1

test model-lock-range-larger-phase-smaller-range {a larger phase difference is a smaller lock range} -body {
    expr {[cicsom::model::lock_range 2e6 -2e6 40] < [cicsom::model::lock_range 2e6 -2e6 20]}
} -result 1

test model-lock-range-swapped-offsets {offsets on the wrong sides are an error} -body {
    cicsom::model::lock_range -2e6 2e6 28
} -returnCodes error -match glob -result {*not above and below zero*}

test model-lock-range-negative-phase {a negative phase difference (sides swapped) is an error} -body {
    cicsom::model::lock_range 2e6 -2e6 -28
} -returnCodes error -match glob -result {*not in (0, 180)*}

test model-lock-range-beyond {more phase than the offsets allow (an unlocked side) is an error} -body {
    # +2 and -1 MHz allow at most asin(1) + asin(0.5) = 120 deg, at f_L = 2 MHz
    cicsom::model::lock_range 2e6 -1e6 150
} -returnCodes error -match glob -result {*more than the offsets allow*}

# --- CG(theta) through two points ---
test model-cg-line {CG = 1.95 + 0.2 sin(theta) through (-0.25, 1.90) and (0.25, 2.00), both orders} -body {
    set a [cicsom::model::cg_line -0.25 1.90 0.25 2.00]
    set b [cicsom::model::cg_line 0.25 2.00 -0.25 1.90]
    list [format %.4f [lindex $a 0]] [format %.4f [lindex $a 1]] \
        [format %.4f [lindex $b 0]] [format %.4f [lindex $b 1]]
} -result {1.9500 0.2000 1.9500 0.2000}

test model-cg-line-equal {two points at one sin(theta) are an error} -body {
    cicsom::model::cg_line 0.2 1 0.2 2
} -returnCodes error -match glob -result {*both sides*}

# --- pushing and the table ---
test model-push-slope {+-50 mV, +1.8 / -1.9 MHz -> 37 MHz/V in either order; a falling one is negative} -body {
    list [format %.1f [cicsom::model::push_slope {{-0.05 -1.9e6} {0.05 1.8e6}}]] \
        [format %.1f [cicsom::model::push_slope {{0.05 1.8e6} {-0.05 -1.9e6}}]] \
        [format %.1f [cicsom::model::push_slope {{0.05 -1.8e6} {-0.05 1.9e6}}]]
} -result {37000000.0 37000000.0 -37000000.0}

test model-push-one-point {one point is no slope} -body {
    cicsom::model::push_slope {{0.05 1e6}}
} -returnCodes error -match glob -result {*expected 2*}

test model-table {two bands out of order sort by VTUNE} -body {
    cicsom::model::table {{0 1.2 2.65e9} {0 0 2.38e9} {1 1.2 2.5e9} {1 0 2.2e9} {0 0.6 2.4e9} {1 0.6 2.3e9}}
} -result {vt {0 0.6 1.2} b0 {2.38e9 2.4e9 2.65e9} b1 {2.2e9 2.3e9 2.5e9}}

test model-table-bands-differ {bands with different points are an error} -body {
    cicsom::model::table {{0 0 2.38e9} {0 0.6 2.4e9} {1 0 2.2e9} {1 1.2 2.5e9}}
} -returnCodes error -match glob -result {*points differ*}

test model-table-twice {a point given twice is an error} -body {
    cicsom::model::table {{0 0 2.38e9} {0 0 2.39e9} {1 0 2.2e9}}
} -returnCodes error -match glob -result {*twice*}

test model-table-one-point {one point a band is no table} -body {
    cicsom::model::table {{0 0 2.38e9} {1 0 2.2e9}}
} -returnCodes error -match glob -result {*fewer than two*}

# --- a locked side ---
test model-side-known {theta, amplitude and the IF at CS from one record} -body {
    lassign [iq 0.65 -14.5] i q
    lassign [iq 0.0032 40] ic qc
    set s [cicsom::model::side [list 0 2e6 2.444e9 1e-6 1.2e-6 1 $i $q 0.61 $ic $qc] 0.5]
    list [format %.3f [dict get $s theta_deg]] [format %.4f [dict get $s amp]] \
        [format %.5f [dict get $s cs_amp]]
} -result {-14.500 0.6500 0.00320}

test model-side-unsettled {a record that did not settle is no lock} -body {
    cicsom::model::side {0 2e6 2.444e9 1e-6 1.2e-6 0 0.3 -0.1 0.61 0 0} 0.5
} -returnCodes error -match glob -result {*did not settle*}

test model-side-stopped-core {a settled phase with the swing under half the free-running is no lock (R18)} -body {
    lassign [iq 0.29 10] i q
    cicsom::model::side [list 1 -2e6 2.44e9 1e-6 1.2e-6 1 $i $q 0.61 0 0] 0.5
} -returnCodes error -match glob -result {*under 50 %*}

# --- the agreement figure ---
test model-phase-err-known {transistors -14.53 deg, model -14.20: 0.33 deg} -body {
    format %.2f [cicsom::model::phase_err 91.42 76.89 -3.0 -17.2]
} -result 0.33

test model-phase-err-orders {unequal differences in both orders give the same error} -body {
    list [format %.2f [cicsom::model::phase_err 0 -20 0 -14]] [format %.2f [cicsom::model::phase_err 0 -14 0 -20]]
} -result {6.00 6.00}

test model-phase-err-sign {a model phase of the wrong sign is twice the phase off, not zero} -body {
    format %.2f [cicsom::model::phase_err 0 -14.5 0 14.5]
} -result 29.00

test model-phase-err-wrap {differences across +-180 deg fold before they are compared} -body {
    format %.2f [cicsom::model::phase_err 175 -170 -170 -155]
} -result 0.00

# --- the run logs ---
set good "channel step 0: band 0 vtune 0.71 V, 2.43117E+09 Hz at 2.6E-07 s
chan 1 0 0.713719 2.44207E+09
iq 0 2002 2.44407E+09 1.06E-06 1.26E-06 1 0.0280786 0.324611 0.611786 0.00138441 0.000814162
push -0.05 -1.86E+06
table 0 0 2.38223E+09
g_inj_s = 0.0249908
tf1                 =  7.600583e-07
"
test model-read-log {records by kind, the figures, other lines ignored} -body {
    set l [cicsom::model::read_log [logfile good.log $good]]
    list [llength [dict get $l chan]] [lindex [dict get $l iq] 0 6] [dict get $l push] \
        [dict get $l fig g_inj_s] [dict exists $l fig tf1]
} -result {1 0.0280786 {{-0.05 -1860000.0}} 0.0249908 1}

test model-read-log-missing {no log is an error} -body {
    cicsom::model::read_log [file join $G none.log]
} -returnCodes error -match glob -result {*no log*}

test model-read-log-empty {an empty log is an error} -body {
    cicsom::model::read_log [logfile empty.log "\n"]
} -returnCodes error -match glob -result {*empty*}

test model-read-log-short-iq {an iq line with a number missing is an error} -body {
    cicsom::model::read_log [logfile short.log "iq 0 2002 2.44407E+09 1.06E-06 1.26E-06 1 0.028 0.32 0.61 0.0013\n"]
} -returnCodes error -match glob -result {*needs 11 numbers*}

test model-read-log-garbled {a non-number in a record is an error} -body {
    cicsom::model::read_log [logfile garbled.log "push -0.05 nan\n"]
} -returnCodes error -match glob -result {*not a number*}

test model-read-log-ngspice-error {an ngspice error line fails the run} -body {
    cicsom::model::read_log [logfile err.log "$good\nError: measure tf2 failed\n"]
} -returnCodes error -match glob -result {*ngspice: Error*}

test model-need-count {the wrong number of records of a kind is an error} -body {
    cicsom::model::need [cicsom::model::read_log [logfile good2.log $good]] iq 2 "core run"
} -returnCodes error -match glob -result {*1 "iq" lines, expected 2*}

test model-read-figures {figures by name; a missing one is an error} -body {
    set r [cicsom::model::read_figures "theta_deg = -14.2\nlocked = 1\n" {theta_deg locked} x]
    list [dict get $r theta_deg] [catch {cicsom::model::read_figures "locked = 1" {theta_deg} x} m] $m
} -result {-14.2 1 {x: no line "theta_deg = number"}}

test model-write-params {every key written; a missing key is an error} -body {
    set p [file join $G params.txt]
    set d [dict create corner tt vdd0_v 1.8 ffree_vt_v {0 0.6} ffree_b0_hz {2.3e9 2.4e9} \
        ffree_b1_hz {2.2e9 2.3e9} push_hz_per_v 3.7e7 g_inj_s 0.025 g_inj_rf_s 0.025 \
        k_core_hz_per_a 3.2e10 cg0_vv 1.9 cg1_vv 0.1 tau_tune_s 4e-8 f_if_hz 4e7]
    cicsom::model::write_params $p $d "a test"
    set f [open $p]; set text [read $f]; close $f
    dict unset d cg1_vv
    list [regexp -line {^ffree_vt_v 0 0.6$} $text] [regexp -line {^corner tt$} $text] \
        [catch {cicsom::model::write_params $p $d} m] $m
} -result {1 1 1 {write_params: no cg1_vv}}

cleanupTests
