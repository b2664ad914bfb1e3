# sim_cost.tcl: the transient simulated by a sign-off run and what it cost (design-review finding R9).
# Usage: tclsh tools/sim_cost.tcl RUN_FOLDER   (e.g. build/signoff/cicsom)
# Reads every run.log under RUN_FOLDER/spec (a deck's, or one of a command bench's own runs in a
# folder of its run folder, as the model bench's): the decks write one line "sim_us X" after each transient
# (its simulated length in us); a run's ngspice time is its run.log's last change less the start of
# the run (run.log.cmd, written when ngspice starts). Prints one line a bench and the totals. A run
# folder without run.log.cmd, or a run.log line "sim_us" that is not a number, is an error.
proc cost_of {folder} {
    set rows {}
    foreach log [lsort [exec find $folder -name run.log]] {
        set dir [file dirname $log]
        if {![file exists $dir/run.log.cmd]} { error "no run.log.cmd beside $log" }
        set us 0.0
        set f [open $log]
        foreach line [split [read $f] \n] {
            if {[regexp {^sim_us\s+(\S+)\s*$} $line -> v]} {
                if {![string is double -strict $v]} { error "garbled sim_us line in $log: $line" }
                set us [expr {$us + $v}]
            }
        }
        close $f
        set secs [expr {[file mtime $log] - [file mtime $dir/run.log.cmd]}]
        # FOLDER/BENCH/CORNER/run.log, or a command bench's own runs FOLDER/BENCH/CORNER/RUN/run.log
        set rel [lrange [file split $dir] [llength [file split $folder]] end]
        lappend rows [list [lindex $rel 0] [join [lrange $rel 1 end] /] $us $secs]
    }
    return $rows
}
proc report {rows} {
    set tus 0.0; set tsec 0; set out {}
    foreach r $rows {
        lassign $r bench run us secs
        if {$us > 0} {
            lappend out [format "%-10s %-12s %7.3f us %6d s" $bench $run $us $secs]
            set tus [expr {$tus + $us}]; incr tsec $secs
        }
    }
    if {$tus <= 0} { error "no transient was simulated (no sim_us line in any run.log)" }
    lappend out [format "transient simulated: %.2f us in %d ngspice runs' %d s (%.1f s per us, one thread a run)" \
        $tus [llength $out] $tsec [expr {$tsec / $tus}]]
    return [join $out \n]
}
if {[info exists argv0] && [file tail $argv0] eq "sim_cost.tcl"} {
    if {[llength $argv] != 1 || ![file isdirectory [lindex $argv 0]/spec]} {
        puts stderr "usage: tclsh tools/sim_cost.tcl RUN_FOLDER (with a spec/ folder)"; exit 1
    }
    if {[catch {puts [report [cost_of [lindex $argv 0]/spec]]} err]} { puts stderr "sim_cost: $err"; exit 1 }
}
