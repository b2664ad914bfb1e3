# test_cost.tcl: tools/sim_cost.tcl, the report of transient simulated and its ngspice time (R9).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tools sim_cost.tcl]
set G [file join $here cases gen cost]
file delete -force $G

# run BENCH CORNER LOGTEXT SECS: a fake run folder whose log was last written SECS after its start
proc run {bench corner text secs} {
    set d [file join $::G spec $bench $corner]
    file mkdir $d
    set f [open $d/run.log.cmd w]; puts $f "ngspice -b run.sp"; close $f
    set f [open $d/run.log w]; puts -nonewline $f $text; close $f
    file mtime $d/run.log.cmd 1000000
    file mtime $d/run.log [expr {1000000 + $secs}]
}

test cost-1 {sums every sim_us line of a run and the seconds of each run; known answer} -setup {
    file delete -force $G
    run lock tt "x = 1\nsim_us 2.5\nsim_us 1.5\n" 480
    run convert tt "sim_us 2.4\n" 240
} -body {
    set r [cost_of $G/spec]
    list [lsort -index 0 $r] [lindex [split [report $r] \n] end]
} -result {{{convert tt 2.4 240} {lock tt 4.0 480}} {transient simulated: 6.40 us in 2 ngspice runs' 720 s (112.5 s per us, one thread a run)}}

test cost-5 {a command bench's own runs (spec/model/tt/core, .../macro) count under the bench, named by corner and run} -setup {
    file delete -force $G
    run model tt/core "sim_us 3.16\n" 300
    run model tt/macro "sim_us 1.66\n" 180
    run lock tt "sim_us 1\n" 100
} -body {
    set r [cost_of $G/spec]
    list [lsort -index 1 $r] [lindex [split [report $r] \n] end]
} -result {{{lock tt 1.0 100} {model tt/core 3.16 300} {model tt/macro 1.66 180}} {transient simulated: 5.82 us in 3 ngspice runs' 580 s (99.7 s per us, one thread a run)}}

test cost-2 {a garbled sim_us line is an error} -setup {
    file delete -force $G
    run lock tt "sim_us 2.x\n" 10
} -body {
    cost_of $G/spec
} -returnCodes error -match glob -result {garbled sim_us line*}

test cost-3 {a run folder without its start file is an error} -setup {
    file delete -force $G
    run lock tt "sim_us 1\n" 10
    file delete $G/spec/lock/tt/run.log.cmd
} -body {
    cost_of $G/spec
} -returnCodes error -match glob -result {no run.log.cmd*}

test cost-4 {no transient at all is an error, not a zero} -setup {
    file delete -force $G
    run ifamp tt "gain40_db = 5\n" 3
} -body {
    report [cost_of $G/spec]
} -returnCodes error -match glob -result {no transient was simulated*}

file delete -force $G
cleanupTests
