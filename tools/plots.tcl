# plots.tcl: draws the datasheet's plots, doc/plots/*.png, from doc/data/*.csv with gnuplot
# (pngcairo, 640 x 400) (make plots).
# Usage: tclsh tools/plots.tcl DATA_FOLDER PLOT_FOLDER ?NAME ...?
#   NAME  cg_vs_carrier, tuning, if_spectrum_tt, startup, lockrange (default: all five); each reads
#         DATA_FOLDER/NAME.csv and writes PLOT_FOLDER/NAME.png
# A CSV is '#' comment lines, one header line of column names, then rows of comma-separated
# fields. The first four come from tools/curves.tcl, whose comments name the commit and say whether
# the core was extracted: the plot's caption says so. lockrange.csv (corner,pdbm,source,flock_mhz)
# holds the lock range against carrier power from three sources, each drawn its own way: model
# (lines), transistor (points), adler (the hand estimate, dashed); its '#' lines must say whether the
# transistor figures come from the extracted core ("core extracted") or the schematic, and may name
# the commit ("commit abc1234"). Every plot whose CSV is there is
# drawn; a missing CSV, a garbled row or an unknown corner or source is reported, and then the
# script exits 1 after the others are drawn. gnuplot missing is an error before anything is drawn.

namespace eval plots {
    variable colour {tt "#1f5fbf" ss_cold "#2a9d3a" ff_hot "#d0312d"}
    variable order {tt ss_cold ff_hot}
    variable all {cg_vs_carrier tuning if_spectrum_tt startup lockrange}
    variable columns {
        cg_vs_carrier {corner pdbm cg_db}
        tuning {corner band vtune_v f_ghz}
        if_spectrum_tt {f_mhz dbv}
        startup {corner t_ns env_v}
        lockrange {corner pdbm source flock_mhz}
    }
}

# csv PATH COLUMNS -> dict {comments LINES rows ROWS}; rows are lists of fields
proc plots::csv {path columns} {
    if {![file readable $path]} {
        error "$path is missing ([expr {[file tail $path] eq "lockrange.csv" ? "the lock range against carrier power: model, transistors and Adler, written with the model" : "make curves writes it"}])"
    }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    set comments {}
    set rows {}
    set hdr ""
    set ln 0
    foreach line $lines {
        incr ln
        set line [string trim $line]
        if {[string index $line 0] eq "#"} {
            if {$hdr eq ""} { lappend comments $line }
            continue
        }
        if {$line eq ""} continue
        if {$hdr eq ""} {
            set hdr $line
            if {$hdr ne [join $columns ,]} { error "$path line $ln: header '$hdr', '[join $columns ,]' expected" }
            continue
        }
        set r [split $line ,]
        if {[llength $r] != [llength $columns]} { error "$path line $ln: garbled row '$line'" }
        lappend rows $r
    }
    if {![llength $rows]} { error "$path: no rows" }
    return [dict create comments $comments rows $rows]
}

# num PATH X WHAT: X must be a finite number
proc plots::num {path x what} {
    if {![string is double -strict $x] || $x != $x || abs($x) == Inf} { error "$path: $what '$x' is not a number" }
    return $x
}

# source_of PATH COMMENTS -> {caption commit}: the caption's words on where the figures come from,
# and the commit, from tools/curves.tcl's comment lines (the core extracted or schematic at every
# corner)
proc plots::source_of {path comments} {
    set commit ""
    set kinds {}
    foreach c $comments {
        regexp {at commit ([^;]+);} $c -> commit
        if {[regexp {^# corner \S+ .*: cicsom_core (extracted|schematic)} $c -> k]} { lappend kinds $k }
    }
    if {$commit eq "" || ![llength $kinds]} { error "$path: no generator comment naming the commit and the netlist" }
    set kinds [lsort -unique $kinds]
    if {[llength $kinds] != 1} { error "$path: corners on different netlists ($kinds)" }
    if {$kinds eq "extracted"} {
        return [list "transistors: core extracted from its layout (C only), other blocks schematic" $commit]
    }
    return [list "transistors: schematic (core not extracted)" $commit]
}

# the corner's key name and colour
proc plots::corner {path c} {
    variable colour
    if {![dict exists $colour $c]} { error "$path: unknown corner '$c'" }
    return [dict get $colour $c]
}

# the gnuplot preamble: terminal, output, title, the caption (where the figures come from) under
# it, and the commit in the bottom right corner
proc plots::head {png title caption {commit ""}} {
    set g [list \
        "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced" \
        "set output '$png'" \
        "set title \"$title\\n$caption\"" \
        "set grid lc rgb '#dddddd'" \
        "set key top left box opaque samplen 2 spacing 1.1 font ',8'" \
        "set bmargin 4" \
        "set border lw 1"]
    if {$commit ne ""} {
        lappend g "set label 99 'commit $commit' at screen 0.99, screen 0.02 right font ',7' tc rgb '#666666'"
    }
    return [join $g \n]
}

proc plots::block {name rows} {
    return "\$$name << EOD\n[join $rows \n]\nEOD"
}

proc plots::cg_vs_carrier {d png path} {
    variable order
    set src [source_of $path [dict get $d comments]]
    set g [list [head $png "Conversion gain vs carrier power (RF -40 dBm at carrier + 40 MHz, carrier at f_free + 2 MHz)" {*}$src]]
    lappend g "set xlabel 'carrier power (dBm)'" "set ylabel 'conversion gain (dB)'" "set xrange \[-42:-3\]" "set xtics 5" \
        "set key bottom left" "set offsets 0, 0, 1, 1"
    set plots {}
    foreach c $order {
        set pts {}
        set off {}
        foreach r [dict get $d rows] {
            lassign $r rc p g_
            if {$rc ne $c} continue
            num $path $p pdbm
            if {$g_ eq "unlocked"} { lappend off [format %g $p]; continue }
            lappend pts "$p [num $path $g_ cg_db]"
        }
        if {![llength $pts] && ![llength $off]} continue
        set col [corner $path $c]
        set key $c
        if {[llength $off]} { append key " (not locked at [join $off {, }] dBm)" }
        if {[llength $pts]} {
            lappend g [block cg_$c $pts]
            lappend plots "\$cg_$c using 1:2 with linespoints lw 2 pt 7 ps 0.8 lc rgb '$col' title '$key'"
        }
    }
    if {![llength $plots]} { error "$path: no locked point at any corner" }
    lappend g "plot [join $plots {, }]"
    return [join $g \n]
}

proc plots::tuning {d png path} {
    variable order
    set src [source_of $path [dict get $d comments]]
    set g [list [head $png "Free-running frequency vs VTUNE, BAND 0 (solid) and BAND 1 (dashed)" {*}$src]]
    lappend g "set xlabel 'VTUNE (V)'" "set ylabel 'frequency (GHz)'" "set xrange \[0:1.8\]" "set xtics 0.3" \
        "set key top left maxrows 2 width -1" "set offsets 0.03, 0.03, 0.15, 0" \
        "set object 1 rect from graph 0, first 2.40 to graph 1, first 2.48 fc rgb '#eeeeee' fs solid noborder behind" \
        "set label 1 'specified 2.40-2.48 GHz' at graph 0.02, first 2.47 font ',8'"
    set plots {}
    foreach c $order {
        foreach b {0 1} {
            set pts {}
            foreach r [dict get $d rows] {
                lassign $r rc rb v f
                if {$rc ne $c || $rb ne $b} continue
                lappend pts "[num $path $v vtune_v] [num $path $f f_ghz]"
            }
            if {![llength $pts]} continue
            set col [corner $path $c]
            lappend g [block t_${c}_$b $pts]
            lappend plots "\$t_${c}_$b using 1:2 with linespoints lw 2 pt 7 ps 0.5 dt [expr {$b ? 2 : 1}] lc rgb '$col' title '$c BAND $b'"
        }
    }
    if {![llength $plots]} { error "$path: no rows" }
    lappend g "plot [join $plots {, }]"
    return [join $g \n]
}

proc plots::if_spectrum_tt {d png path} {
    set src [source_of $path [dict get $d comments]]
    set pts {}
    set peak -Inf
    foreach r [dict get $d rows] {
        lassign $r f l
        lappend pts "[num $path $f f_mhz] [num $path $l dbv]"
        if {$f > 30 && $f < 50 && $l > $peak} { set peak $l }
    }
    set g [list [head $png "IFOUT spectrum at tt, locked (carrier -30 dBm, RF -40 dBm at +40 MHz; Hann, 2 us)" {*}$src]]
    lappend g "set xlabel 'frequency (MHz)'" "set ylabel 'peak level (dBV)'" "set xrange \[0:200\]" "set xtics 20" \
        "set key top right" "set yrange \[-160:0\]"
    lappend g [block s $pts]
    lappend g "plot \$s using 1:2 with lines lw 1.5 lc rgb '#1f5fbf' title 'IFOUT (IF [format %.1f $peak] dBV)'"
    return [join $g \n]
}

proc plots::startup {d png path} {
    variable order
    set src [source_of $path [dict get $d comments]]
    set g [list [head $png "Start-up from the EN edge, no initial condition: V(TP)-V(TN), largest in each 2 ns" {*}$src]]
    lappend g "set xlabel 'time from the EN edge (ns)'" "set ylabel 'envelope (V)'" "set key bottom right"
    set starts {}
    foreach c [dict get $d comments] {
        if {[regexp {^# corner (\S+) .*start_ns = ([-0-9.eE+]+)} $c -> cc s]} { dict set starts $cc $s }
    }
    set plots {}
    foreach c $order {
        set pts {}
        foreach r [dict get $d rows] {
            lassign $r rc t e
            if {$rc ne $c} continue
            lappend pts "[num $path $t t_ns] [num $path $e env_v]"
        }
        if {![llength $pts]} continue
        set key $c
        if {[dict exists $starts $c]} { append key " (starts at [format %.0f [dict get $starts $c]] ns)" }
        lappend g [block e_$c $pts]
        lappend plots "\$e_$c using 1:2 with lines lw 2 lc rgb '[corner $path $c]' title '$key'"
    }
    if {![llength $plots]} { error "$path: no rows" }
    lappend g "plot [join $plots {, }]"
    return [join $g \n]
}

proc plots::lockrange {d png path} {
    variable order
    # the transistor points' netlist and the commit, from the file's own comment lines
    set commit ""
    set kind ""
    foreach c [dict get $d comments] {
        regexp {commit ([0-9a-f]{7,40}( with uncommitted changes)?)} $c -> commit
        if {[regexp {core extracted|cicsom_core extracted} $c]} { set kind "core extracted (C only), other blocks schematic" }
        if {$kind eq "" && [regexp {schematic} $c]} { set kind "schematic" }
    }
    if {$kind eq "" && [lsearch -index 2 [dict get $d rows] transistor] >= 0} {
        error "$path: no '#' line says whether the transistor figures come from the extracted core or the schematic"
    }
    set g [list [head $png "Lock range vs carrier power: model (lines), transistors (points), Adler (dashed)" \
        "model: the Adler model[expr {$kind ne "" ? "; transistors: $kind" : ""}]" $commit]]
    lappend g "set xlabel 'carrier power (dBm)'" "set ylabel 'lock range (MHz)'" "set logscale y" "set key top left"
    set plots {}
    foreach r [dict get $d rows] {
        lassign $r c p s f
        corner $path $c
        num $path $p pdbm
        num $path $f flock_mhz
        if {$s ni {model transistor adler}} { error "$path: unknown source '$s' (model, transistor or adler)" }
        if {!($f > 0)} { error "$path: lock range '$f' MHz is not positive (log scale)" }
    }
    foreach c $order {
        foreach s {model adler transistor} {
            set pts {}
            foreach r [dict get $d rows] {
                lassign $r rc p rs f
                if {$rc eq $c && $rs eq $s} { lappend pts [list $p $f] }
            }
            if {![llength $pts]} continue
            set pts [lmap x [lsort -real -index 0 $pts] {join $x " "}]
            set col [corner $path $c]
            lappend g [block l_${c}_$s $pts]
            switch $s {
                model { lappend plots "\$l_${c}_$s using 1:2 with lines lw 2 lc rgb '$col' title '$c model'" }
                adler { lappend plots "\$l_${c}_$s using 1:2 with lines lw 1 dt 2 lc rgb '$col' title '$c Adler'" }
                transistor { lappend plots "\$l_${c}_$s using 1:2 with points pt 7 ps 1 lc rgb '$col' title '$c transistors'" }
            }
        }
    }
    lappend g "plot [join $plots {, }]"
    return [join $g \n]
}

proc plots::draw {data out names} {
    variable all
    variable columns
    if {[catch {exec which gnuplot}]} { error "gnuplot is missing (Debian: apt-get install gnuplot-nox)" }
    file mkdir $out
    set failed {}
    foreach n $names {
        if {$n ni $all} { error "unknown plot '$n' (one of: $all)" }
        set path [file join $data $n.csv]
        set png [file join $out $n.png]
        if {[catch {
            set d [csv $path [dict get $columns $n]]
            set script [$n $d $png $path]
            set gp [file join $out .$n.gp]
            set f [open $gp w]
            puts $f $script
            close $f
            set rc [catch {exec gnuplot $gp 2>@1} msg]
            file delete $gp
            if {$rc} { error "gnuplot failed on $n: $msg" }
            puts "plots: wrote $png ([file size $png] bytes)"
        } msg]} {
            lappend failed $msg
        }
    }
    if {[llength $failed]} { error [join $failed "\nplots: "] }
}

if {[info exists argv0] && [file tail $argv0] eq "plots.tcl"} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tools/plots.tcl DATA_FOLDER PLOT_FOLDER ?NAME ...?"
        exit 1
    }
    set names [lrange $argv 2 end]
    if {![llength $names]} { set names $plots::all }
    if {[catch {plots::draw [lindex $argv 0] [lindex $argv 1] $names} msg]} {
        puts stderr "plots: $msg"
        exit 1
    }
}
