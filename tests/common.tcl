# common.tcl: the start of every tests/test_*.tcl file and the small helpers that several share.
# A test file begins with
#   source [file join [file dirname [file normalize [info script]]] common.tcl]
# which loads tcltest (each case's pass printed, the command line's options passed on, so that the
# file runs alone, tclsh tests/test_X.tcl, or through tests/all.tcl), sets here (tests/) and root
# (the project), and sources waves.tcl (synthetic waveforms, parameter files, waves::run).

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {pass} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here waves.tcl]

# uses WHAT...: loads, into the global scope, what a test file needs besides waves.tcl:
#   judge_waves  tests/judge_waves.tcl, the synthetic cores of the lock judge (namespace jw)
#   meas         meas/cicsom_meas.tcl with its procs imported (read_wave, locked_over, ...)
#   meas_ns      meas/cicsom_meas.tcl, its procs called by their full name cicsom::meas::NAME
proc uses {args} {
    foreach what $args {
        switch -- $what {
            judge_waves { uplevel #0 [list source [file join $::here judge_waves.tcl]] }
            meas {
                uplevel #0 [list source [file join $::root meas cicsom_meas.tcl]]
                uplevel #0 {namespace import cicsom::meas::*}
            }
            meas_ns { uplevel #0 [list source [file join $::root meas cicsom_meas.tcl]] }
            default { error "uses: no \"$what\" (judge_waves, meas or meas_ns)" }
        }
    }
}

# fresh PATH -> PATH, an empty folder (what stood there is deleted first)
proc fresh {path} {
    file delete -force $path
    file mkdir $path
    return $path
}
# folder NAME -> a fresh run folder NAME in the test file's folder $::G
proc folder {name} { fresh [file join $::G $name] }

# put PATH TEXT: TEXT, as it is, as the file PATH, whose folder must exist
proc put {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
}
# put_mkdir PATH TEXT: put, making PATH's folder first where it is missing
proc put_mkdir {path text} {
    file mkdir [file dirname $path]
    put $path $text
}

# ---------------------------------------------------------------------------------------------
# Numbers and the results of waves::run

# near A B TOL: |A - B| <= TOL
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# fig R NAME: a figure that the post printed, or "none"
proc fig {r name} {
    set f [dict get $r figs]
    if {[dict exists $f $name]} { return [dict get $f $name] }
    return none
}
# names R: the figures printed, sorted
proc names {r} { lsort [dict keys [dict get $r figs]] }
# failed R PATTERN: exited non-zero, printed nothing on stdout, said PATTERN on stderr
proc failed {r pattern} {
    list [expr {[dict get $r code] != 0}] [string trim [dict get $r out]] \
        [string match $pattern [dict get $r err]]
}

# slurp PATH -> the file's text
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# tool SCRIPT ARGS -> dict {code out err}: a tools/ script run from the project's root
proc tool {script args} {
    set of [file join $::waves::gendir tool[pid].out]
    set ef [file join $::waves::gendir tool[pid].err]
    set here [pwd]
    cd $::root
    set code 0
    if {[catch {exec [info nameofexecutable] [file join tools $script] {*}$args > $of 2> $ef} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    cd $here
    set out [slurp $of]
    set err [slurp $ef]
    file delete $of $ef
    return [dict create code $code out $out err $err]
}
