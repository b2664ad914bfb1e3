# test_drift.tcl: locked_over with a block period (the phase wobble that the bench's own RF or
# ripple puts on a locked core is not drift; a beat or a slip still is; finding R5).
package require tcltest 2.5
namespace import tcltest::*
configure -verbose {pass} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here waves.tcl]
source [file join $waves::root meas cicsom_meas.tcl]
namespace import cicsom::meas::*
set G [file join $waves::gendir drift]
file delete -force $G

# A core at FC+DF whose phase also wobbles by +-WOB degrees at 40 MHz, 0.5 us at 2/3 ps steps.
proc core {name df wob} {
    set p [file join $::G $name.txt]
    waves::write $p {vd} [list "0.4*sin(2*\$pi*(2.44e9+$df)*\$t + $wob*\$pi/180*sin(2*\$pi*40e6*\$t))"] \
        0 500e-9 2e-12 3e-12
    return [read_wave $p {vd}]
}

test drift-1 {a locked core with a +-3 deg wobble at f_IF: unlocked per crossing, locked by IF blocks} -body {
    set w [core wobble 0 3]
    set a [locked_over [dict get $w time] [dict get $w vd] 2.44e9 0 50e-9 450e-9]
    set b [locked_over [dict get $w time] [dict get $w vd] 2.44e9 0 50e-9 450e-9 25e-9]
    list [dict get $a locked] [expr {[dict get $a drift_deg] > 5.5}] \
        [dict get $b locked] [expr {[dict get $b drift_deg] < 0.5}]
} -result {0 1 1 1}

test drift-2 {a core 2 MHz off the carrier (the IF at 42 MHz) is unlocked by IF blocks too} -body {
    set w [core beat 2e6 0]
    set b [locked_over [dict get $w time] [dict get $w vd] 2.44e9 0 50e-9 450e-9 25e-9]
    list [dict get $b locked] [expr {[dict get $b drift_deg] > 200}]
} -result {0 1}

test drift-3 {a slow drift of 0.1 MHz (14 deg over 400 ns) is unlocked by IF blocks} -body {
    set w [core slow 1e5 3]
    set b [locked_over [dict get $w time] [dict get $w vd] 2.44e9 0 50e-9 450e-9 25e-9]
    list [dict get $b locked] [expr {[dict get $b drift_deg] > 10 && [dict get $b drift_deg] < 15}]
} -result {0 1}

test drift-4 {a block period longer than half the window is an error} -body {
    set w [core wobble2 0 3]
    locked_over [dict get $w time] [dict get $w vd] 2.44e9 0 50e-9 450e-9 250e-9
} -returnCodes error -match glob -result {*at least 2 needed*}

if {$tcltest::numTests(Failed) == 0} { file delete -force $G }
cleanupTests
