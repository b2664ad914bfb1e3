# all.tcl: runs every tests/test_*.tcl (each in its own tclsh, side by side), prints each failing
# case with its report, the known misses listed in tests/misses.txt, and ends with the line
# "N passed, M failed".
# Exit 1 when a case fails that tests/misses.txt does not list, when a test file breaks (an error
# outside its cases, a skipped case, a summary that does not add up), or when no case ran.
#   tclsh tests/all.tcl

set here [file dirname [file normalize [info script]]]
set broken {}

# misses.txt: "case-name # reason" a line; blank lines and lines starting with # are comments.
set misses [dict create]
set mf [file join $here misses.txt]
if {[file exists $mf]} {
    set f [open $mf]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s*(?:#\s*(.*))?$} $line -> name reason] || $reason eq ""} {
            lappend broken "misses.txt: \"$line\" is not \"case-name # reason\""
            continue
        }
        dict set misses $name $reason
    }
    close $f
} else {
    lappend broken "misses.txt is missing"
}

set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {![llength $files]} {
    lappend broken "no tests/test_*.tcl file"
}

# Start every file, then collect each one's output (stdout and stderr together).
set chans {}
foreach file $files {
    set ch [open |[list [info nameofexecutable] $file 2>@1] r]
    lappend chans $file $ch
}
set passed {}
set failed {}
set reports [dict create]
foreach {file ch} $chans {
    set out [read $ch]
    set status ok
    if {[catch {close $ch} msg]} {
        set status $msg
    }
    set tail [file tail $file]
    set np 0
    set nf 0
    set block {}
    set name ""
    foreach line [split $out \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> n]} {
            lappend passed $n
            incr np
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> n]} {
            # the closing line of a failure report
            lappend block $line
            lappend failed $n
            dict set reports $n [join $block \n]
            set block {}
            set name ""
            incr nf
        } elseif {[regexp {^==== (\S+) .*FAILED$} $line -> n]} {
            set name $n
            set block [list $line]
        } elseif {$name ne ""} {
            lappend block $line
        }
    }
    # tcltest's own summary must agree with the cases seen; a skipped case counts as broken
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
            $out -> total p s fl]} {
        lappend broken "$tail: no tcltest summary (the file broke):\n[string range $out end-2000 end]"
        continue
    }
    if {$s != 0} {
        lappend broken "$tail: $s case(s) skipped; a case that cannot run fails"
    }
    if {$p != $np || $fl != $nf || $total != $p + $s + $fl} {
        lappend broken "$tail: summary $total/$p/$s/$fl does not match the cases seen ($np passed, $nf failed)"
    }
    if {$status ne "ok"} {
        lappend broken "$tail: exited with an error: $status"
    }
}

# case names must be unique across files, or misses.txt could not name one
foreach n [lsort [concat $passed $failed]] {
    if {[info exists seen($n)]} {
        lappend broken "case name $n is used twice"
    }
    set seen($n) 1
}

set unlisted {}
foreach n $failed {
    if {[dict exists $misses $n]} {
        puts "known miss: $n # [dict get $misses $n]"
    } else {
        puts [dict get $reports $n]
        lappend unlisted $n
    }
}
dict for {n reason} $misses {
    if {$n in $passed} {
        puts "listed miss now passes: $n (take it out of tests/misses.txt)"
    } elseif {$n ni $failed} {
        puts "listed miss not run: $n"
    }
}
foreach b $broken {
    puts "BROKEN: $b"
}
if {[llength $passed] + [llength $failed] == 0} {
    puts "BROKEN: no case ran"
    lappend broken "no case ran"
}
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {[llength $unlisted] || [llength $broken] ? 1 : 0}]
