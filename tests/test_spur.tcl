# test_spur.tcl: the IF-spur measure of the shared-FM record (meas/cicsom_spur.tcl).
# Synthetic IF records with sidebands set by construction (tones at f_if + k f_m of chosen dBc),
# phase modulation (Bessel sidebands), phase and amplitude modulation together (unequal sidebands
# whose larger side follows the sign of the index), a pure IF; the window's choice; the file
# reader's refusals (tests/cases/spur_*.txt, small inputs written for these cases); the entry script.
# Records of the model's size (0.5 ns step, 30 us, 60001 samples) are generated here, in memory or
# into tests/cases/gen/spur/ (every path absolute: the cases do not depend on the folder they run in).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root meas cicsom_spur.tcl]

set G [fresh [file join $waves::gendir spur]]
set C [file join $here cases]
set pi [expr {acos(-1)}]

# rec EXPR ?T_END? ?H? ?VARS? -> {T X}: EXPR, a Tcl expression in $t (and VARS, a dict of
# constants; pi defined), sampled from 0 to T_END at the uniform step H.
proc rec {ex {tend 30e-6} {h 0.5e-9} {vars {}}} {
    dict set vars pi $::pi
    set body ""
    dict for {k v} $vars { append body "set $k [list $v]\n" }
    append body "set T {}\nset X {}\nset n \[expr {round($tend / $h)}\]\n"
    append body "for {set i 0} {\$i <= \$n} {incr i} {\n set t \[expr {\$i * $h}\]\n"
    append body " lappend T \$t\n lappend X \[expr {$ex}\]\n}\nreturn \[list \$T \$X\]\n"
    return [apply [list {} $body]]
}

# write_rec PATH T X: the record as the model writes it, two '#' lines then "t ifout" rows.
proc write_rec {path T X} {
    set f [open $path w]
    puts $f "# cicsom shared-FM record (synthetic, tests/test_spur.tcl)"
    puts $f "# t ifout"
    foreach t $T x $X { puts $f [format "%.10e %.10e" $t $x] }
    close $f
    return $path
}

# tones A0 ORDERS -> the expression of an IF of amplitude A0 at 40 MHz on a 0.6 V level, with its
# second harmonic (at 80 MHz, 10 % of A0), plus one tone a sideband: ORDERS is a list of
# {k dBc phase}, the tone at 40 MHz + k 100 kHz with amplitude A0 10^(dBc/20).
proc tones {a0 orders {fif 40e6} {fm 100e3}} {
    set e "0.6 + $a0*cos(2*\$pi*$fif*\$t + 0.4) + 0.1*$a0*cos(2*\$pi*2*$fif*\$t)"
    foreach o $orders {
        lassign $o k d ph
        append e " + $a0*pow(10, $d/20.0)*cos(2*\$pi*($fif + $k*$fm)*\$t + $ph)"
    }
    return $e
}

# sb R: the sidebands' dBc keyed by order, each to 0.001 dB; wo R: {worst_order worst_dbc to 0.001}
proc sb {r} {
    set out {}
    dict for {o s} [dict get $r sidebands] { lappend out $o [format %.3f [dict get $s dbc]] }
    return $out
}
proc wo {r} { list [dict get $r worst_order] [format %.3f [dict get $r worst_dbc]] }

# J N X: the Bessel function of the first kind, by its series.
proc J {n x} {
    set s 0.0
    for {set m 0} {$m < 40} {incr m} {
        set s [expr {$s + (($m % 2) ? -1.0 : 1.0) * pow($x / 2.0, 2 * $m + $n) / ([fact $m] * [fact [expr {$m + $n}]])}]
    }
    return $s
}
proc fact {n} { set p 1.0; for {set i 2} {$i <= $n} {incr i} { set p [expr {$p * $i}] }; return $p }

# ---------------------------------------------------------------------------------------------
# Known answers

# Upper sideband at -26 dBc, lower at -32, +2 at -40, -3 at -45; the IF 0.2 V. A factor of 2 on
# either amplitude is 6 dB; a sideband read at the other sign, or another order, moves its dBc.
test spur-1 {sidebands set by construction, upper larger: worst +1 at -26 dBc; each order at its own dBc} -body {
    lassign [rec [tones 0.2 {{1 -26 1.0} {-1 -32 -2.0} {2 -40 0.3} {-3 -45 2.5}}]] T X
    set r [cicsom::spur::sidebands $T $X 40e6 100e3 3]
    set s [sb $r]
    list [wo $r] [format %.9f [dict get $r if_amp]] [dict get $s 1] [dict get $s -1] [dict get $s 2] \
        [dict get $s -3] [expr {[dict get $s -2] < -200 && [dict get $s 3] < -200}]
} -result {{1 -26.000} 0.200000000 -26.000 -32.000 -40.000 -45.000 1}

test spur-2 {the same, lower larger: worst -1 at -26 dBc; +3 and -2 where they were put} -body {
    lassign [rec [tones 0.2 {{1 -32 1.0} {-1 -26 -2.0} {-2 -40 0.3} {3 -45 2.5}}]] T X
    set r [cicsom::spur::sidebands $T $X 40e6 100e3 3]
    set s [sb $r]
    list [wo $r] [dict get $s 1] [dict get $s -1] [dict get $s -2] [dict get $s 3] \
        [expr {[dict get $s 2] < -200 && [dict get $s -3] < -200}]
} -result {{-1 -26.000} -32.000 -26.000 -40.000 -45.000 1}

# The worst is not always a first-order sideband; with K = 1 the second orders are not looked at.
test spur-3 {worst at order -2 (-20 dBc) over +1 (-30) and -1 (-35); with K = 1 the worst is +1} -body {
    lassign [rec [tones 0.05 {{1 -30 0} {-1 -35 0} {-2 -20 0}}]] T X
    set r3 [cicsom::spur::sidebands $T $X 40e6 100e3 3]
    set r1 [cicsom::spur::sidebands $T $X 40e6 100e3 1]
    list [wo $r3] [wo $r1] [lsort -integer [dict keys [dict get $r1 sidebands]]]
} -result {{-2 -20.000} {1 -30.000} {-1 1}}

# Phase modulation of index 0.5: sideband k at J_k(0.5)/J_0(0.5) (-11.76, -29.66, -47.66 dBc), both
# sides equal; to 0.1 dB (the measure gives them to rounding).
test spur-4 {phase modulation, index 0.5: orders 1, 2, 3 at J_k/J_0 to 0.1 dB on both sides} -body {
    lassign [rec {0.6 + 0.1*cos(2*$pi*40e6*$t + 0.5*sin(2*$pi*100e3*$t))}] T X
    set r [cicsom::spur::sidebands $T $X 40e6 100e3 3]
    set out {}
    foreach k {1 2 3} {
        set want [expr {20*log10(abs([J $k 0.5] / [J 0 0.5]))}]
        lappend out [expr {[near [dict get $r sidebands $k dbc] $want 0.1] && [near [dict get $r sidebands -$k dbc] $want 0.1]}]
    }
    lappend out [format %.2f [expr {20*log10([J 1 0.5] / [J 0 0.5])}]] [format %.2f [dict get $r worst_dbc]] \
        [expr {abs([dict get $r worst_order])}] [format %.6f [expr {[dict get $r if_amp] / (0.1 * [J 0 0.5])}]]
} -result {1 1 1 -11.76 -11.76 1 1.000000}

# Phase and amplitude modulation together, in phase: A (1 + m cos wm t) cos(wif t + beta sin wm t)
# puts J_k + (m/2)(J_k-1 + J_k+1) at order k, so |+1| = J1 + (m/2)(J0 + J2) and
# |-1| = |-J1 + (m/2)(J0 + J2)| over J0: beta = 0.2, m = 0.1 give -16.43 and -25.98 dBc; beta = -0.2
# swaps the sides. A measure that labels f_if - f_m as +1 fails one of the two.
proc pmam {beta m} {
    lassign [rec "0.6 + 0.1*(1 + $m*cos(2*\$pi*100e3*\$t))*cos(2*\$pi*40e6*\$t + $beta*sin(2*\$pi*100e3*\$t))"] T X
    return [cicsom::spur::sidebands $T $X 40e6 100e3 3]
}
test spur-5 {phase and amplitude modulation: unequal sidebands, the larger on the side of the index's sign} -body {
    set b 0.2
    set m 0.1
    set up [expr {20*log10(([J 1 $b] + $m/2*([J 0 $b] + [J 2 $b])) / [J 0 $b])}]
    set lo [expr {20*log10(abs(-[J 1 $b] + $m/2*([J 0 $b] + [J 2 $b])) / [J 0 $b])}]
    set rp [pmam $b $m]
    set rn [pmam -$b $m]
    list [format %.2f $up] [format %.2f $lo] \
        [wo $rp] [near [dict get $rp sidebands 1 dbc] $up 0.01] [near [dict get $rp sidebands -1 dbc] $lo 0.01] \
        [wo $rn] [near [dict get $rn sidebands -1 dbc] $up 0.01] [near [dict get $rn sidebands 1 dbc] $lo 0.01]
} -result {-16.43 -25.98 {1 -16.435} 1 1 {-1 -16.435} 1 1}

# A pure IF on a level, with its second harmonic, written to a file at 11 digits: every sideband far
# below -100 dBc, and the floor for an amplitude of exactly zero (no log of zero).
test spur-6 {a pure IF: worst below -100 dBc; a zero sideband reads at the -300 dBc floor} -body {
    lassign [rec [tones 0.1 {}]] T X
    set r [cicsom::spur::measure [write_rec [file join $::G pure.txt] $T $X]]
    list [expr {[dict get $r worst_dbc] < -100}] [expr {[dict get $r worst_order] in {1 -1 2 -2 3 -3}}] \
        [format %.6f [dict get $r if_amp]] [cicsom::spur::dbc 0.0 0.1] [cicsom::spur::dbc 0 1]
} -result {1 1 0.100000 -300.0 -300.0}

# ---------------------------------------------------------------------------------------------
# The window

# 32 us of record: three periods ending on the last sample, from 2 us on; a tone at the lower
# sideband's frequency for the first 1.9 us (a lock transient) is outside the window and not seen.
test spur-7 {the longest whole number of modulation periods, ending on the record's last sample} -body {
    set e "[tones 0.2 {{1 -26 0} {-1 -32 0}}] + (\$t < 1.9e-6 ? 0.2*cos(2*\$pi*39.9e6*\$t) : 0.0)"
    lassign [rec $e 32e-6] T X
    set r [cicsom::spur::sidebands $T $X 40e6 100e3 3]
    set w [dict get $r window]
    list [dict get $w periods] [dict get $w samples] [dict get $w if_periods] \
        [format %.4f [expr {[dict get $w t0] * 1e6}]] [format %.4f [expr {[dict get $w t1] * 1e6}]] [wo $r] \
        [format %.3f [dict get $r sidebands -1 dbc]]
} -result {3 60000 1200 2.0005 32.0005 {1 -26.000} -32.000}

# f_if / f_m = 400.5: whole IF periods need an even count of modulation periods, so a 30 us record
# gives 2; f_if / f_m = 400.25 needs 4, which a 30 us record does not hold: an error.
test spur-8 {f_if / f_m not whole: the longest count that fits (2 of 3), and none fitting is an error} -body {
    lassign [rec [tones 0.2 {{1 -28 0} {-1 -33 0}} 40.05e6]] T X
    set r [cicsom::spur::sidebands $T $X 40.05e6 100e3 3]
    set w [dict get $r window]
    list [dict get $w periods] [dict get $w if_periods] [wo $r] [format %.3f [dict get $r sidebands -1 dbc]] \
        [catch {cicsom::spur::sidebands $T $X 40.025e6 100e3 3} msg] \
        [string match "no window of 1 to 3 modulation periods*f_if / f_m = 400.25)" $msg]
} -result {2 801 {1 -28.000} -33.000 1 1}

# ---------------------------------------------------------------------------------------------
# One tone

test spur-9 {tone: amplitude and phase of a cosine and of a sine over whole periods from a sample} -body {
    lassign [rec {0.3 + 0.25*cos(2*$pi*40e6*($t - 1e-6) + 30*$pi/180) + 0.05*sin(2*$pi*40.5e6*$t)} 3e-6] T X
    set a [cicsom::spur::tone $T $X 40e6 1e-6 80]
    set b [cicsom::spur::tone $T $X 40.5e6 0 81]
    list [format %.9f [dict get $a amp]] [format %.6f [dict get $a phase_deg]] \
        [format %.9f [dict get $b amp]] [format %.6f [dict get $b phase_deg]]
} -result {0.250000000 30.000000 0.050000000 -90.000000}

test spur-10 {tone: a start between samples, or periods that are not whole samples, are errors} -body {
    lassign [rec {cos(2*$pi*40e6*$t)} 1e-6] T X
    list [catch {cicsom::spur::tone $T $X 40e6 0.25e-9 10} m1] [string match "*is not a sample's time" $m1] \
        [catch {cicsom::spur::tone $T $X 40.1e6 0 10} m2] [string match "*not a whole number of samples" $m2] \
        [catch {cicsom::spur::tone $T $X 40e6 0.5e-6 40} m3] [string match "*lies outside the record" $m3]
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------------------------------------
# Records that cannot be measured

test spur-11 {a missing record file is an error} -body {
    cicsom::spur::measure [file join $G no_such_record.txt]
} -returnCodes error -match glob -result "record file */spur/no_such_record.txt is missing or unreadable"

test spur-12 {a garbled line is an error, with its line number} -body {
    cicsom::spur::read_record [file join $C spur_garbled.txt]
} -returnCodes error -match glob -result {*spur_garbled.txt line 4: garbled row (not a number: "0.0x9")*}

test spur-13 {a value that is not a finite number (nan) is an error} -body {
    cicsom::spur::read_record [file join $C spur_nan.txt]
} -returnCodes error -match glob -result {*spur_nan.txt line 5: garbled row (not a number: "nan")*}

test spur-14 {a row of fewer than two columns is an error} -body {
    cicsom::spur::read_record [file join $C spur_onecol.txt]
} -returnCodes error -match glob -result {*spur_onecol.txt line 4: 1 field(s), at least two (t ifout) expected*}

test spur-15 {a time that goes back is an error} -body {
    cicsom::spur::read_record [file join $C spur_backwards.txt]
} -returnCodes error -match glob -result {*spur_backwards.txt line 6: time 9e-10 does not increase (previous 1e-9)}

test spur-16 {a non-uniform time step (one row 0.3 steps late) is an error} -body {
    cicsom::spur::read_record [file join $C spur_nonuniform.txt]
} -returnCodes error -match glob -result {*spur_nonuniform.txt line 6: time 1.65e-9 is 0.3 steps off the uniform step of 5e-10 s*non-uniform time step}

test spur-17 {a record shorter than one modulation period is an error} -body {
    cicsom::spur::measure [file join $C spur_short.txt]
} -returnCodes error -result {the record holds 0.004 us, shorter than one modulation period (10 us)}

test spur-18 {an empty record (a header and no rows) is an error} -body {
    cicsom::spur::read_record [file join $C spur_empty.txt]
} -returnCodes error -match glob -result {*spur_empty.txt: no data rows (an empty record)}

test spur-19 {a '#' line among the data rows is an error} -body {
    cicsom::spur::read_record [file join $C spur_late_comment.txt]
} -returnCodes error -match glob -result {*spur_late_comment.txt line 5: a '#' line after the data rows*}

# The step's tolerance, 1 % of a step, from both sides: times that wander by up to 0.4 % of the step
# (a writer's rounding; 8 significant digits of a time near 30 us are good to 0.005 ps) read back
# sample for sample; the same record wandering by 3 % is refused.
proc jitter {name frac} {
    set p [file join $::G $name]
    set f [open $p w]
    puts $f "# t ifout"
    for {set i 0} {$i <= 400} {incr i} {
        puts $f [format "%.10e %.6e" [expr {29.8e-6 + ($i + $frac * sin($i)) * 0.5e-9}] [expr {0.001 * $i}]]
    }
    close $f
    return $p
}
test spur-20 {a time off the uniform grid by 0.4 % of a step is read; by 3 % it is refused} -body {
    lassign [cicsom::spur::read_record [jitter ok.txt 0.004]] T X
    list [llength $T] [format %.6e [lindex $T end]] [lindex $X 7] \
        [catch {cicsom::spur::read_record [jitter bad.txt 0.03]} msg] [string match "*bad.txt line *: a non-uniform time step" $msg]
} -result {401 3.000000e-05 0.007 1 1}

# ---------------------------------------------------------------------------------------------
# The entry script, as the model's command bench runs it

test spur-21 {tclsh meas/cicsom_spur.tcl RECORD: the figures of spur-2 from its file, exit 0} -body {
    lassign [rec [tones 0.2 {{1 -32 1.0} {-1 -26 -2.0} {-2 -40 0.3} {3 -45 2.5}}]] T X
    set d [folder run21]
    set r [waves::run cicsom_spur.tcl $d [write_rec [file join $d fm_record.txt] $T $X]]
    list [dict get $r code] [fig $r fm_spur_dbc] [fig $r fm_spur_order] [fig $r fm_if_amp_v] \
        [fig $r fm_window_us] [fig $r fm_sb_p1_dbc] [fig $r fm_sb_m1_dbc] [fig $r fm_sb_m2_dbc] \
        [fig $r fm_sb_p3_dbc] [names $r]
} -result {0 -26.000 -1 0.2 30 -32.000 -26.000 -40.000 -45.000 {fm_if_amp_v fm_sb_m1_dbc fm_sb_m2_dbc fm_sb_m3_dbc fm_sb_p1_dbc fm_sb_p2_dbc fm_sb_p3_dbc fm_spur_dbc fm_spur_order fm_window_us}}

test spur-22 {the entry script on a missing and on a garbled record: exit 1, no figure, the reason on stderr} -body {
    set d [folder run22]
    set a [waves::run cicsom_spur.tcl $d [file join $d none.txt]]
    set b [waves::run cicsom_spur.tcl $d [file join $C spur_garbled.txt]]
    list [failed $a "fm_spur: error: record file *none.txt is missing or unreadable*"] \
        [failed $b "fm_spur: error: *spur_garbled.txt line 4: garbled row*"]
} -result {{1 {} 1} {1 {} 1}}

cleanupTests
