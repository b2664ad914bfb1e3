# curves.tcl: writes the datasheet's curve data, doc/data/*.csv, from a `signoff run
# curves/curves.toml` (make curves).
# Usage: tclsh tools/curves.tcl RUN_FOLDER OUT_FOLDER COMMIT
#   RUN_FOLDER  the run's folder (build/signoff/curves), holding spec/BENCH/CORNER/ for each run:
#               the post script's BENCH.dat (a header line of names, then one line of fields a
#               point), post.log (its "name = number" figures) and cells.spice (the netlist that
#               was simulated, whose comment says whether cicsom_core was extracted)
#   OUT_FOLDER  where the CSV files go (doc/data)
#   COMMIT      the commit the run was made from (with " with uncommitted changes" when the tree
#               was not clean)
# Writes cg_vs_carrier.csv (corner,pdbm,cg_db), tuning.csv (corner,band,vtune_v,f_ghz),
# if_spectrum_tt.csv (f_mhz,dbv) and startup.csv (corner,t_ns,env_v). Each starts with '#' lines:
# what it is, the generator and commit, the corners with their conditions, the netlist (the core
# extracted or schematic, the other blocks schematic), and each corner's figures as its post
# printed them. A missing run, file or corner, a garbled line, or a run whose netlist differs from
# the others' is an error, and then no file is written.

namespace eval curves {
    # the corners of curves/curves.toml, in order, with their conditions as the datasheet gives them
    variable corners {
        tt      "tt, 1.8 V, 27 C, typical R and C"
        ss_cold "ss, 1.62 V, -40 C, high R and C"
        ff_hot  "ff, 1.98 V, 85 C, low R and C"
    }
    # file, bench, corners, the dat file's columns, the CSV's columns, and what it holds
    variable sets {
        {cg_vs_carrier.csv curve_cg {tt ss_cold ff_hot} {pdbm cg_db} {corner pdbm cg_db}
         "conversion gain (IF peak at the load over the RF source's available peak voltage) against carrier power; carrier at f_free + 2 MHz stepped from -40 to -5 dBm in one locked run, RF -40 dBm at carrier + 40 MHz, each level settled 100 ns and measured over 400 ns (the first 1.15 us after the carrier); cg_db 'unlocked' where the core is not locked over the 1 us ending with the window; f_free_ghz as simulated at the pinned 8 ps step, about 3 MHz below the circuit's (doc/notes 16) (bench curve_cg)"}
        {tuning.csv curve_tune {tt ss_cold ff_hot} {band vtune_v f_ghz} {corner band vtune_v f_ghz}
         "free-running frequency against VTUNE (source value, through 1 kohm), BAND 0 and BAND 1, each point over the last 40 ns of a 150 ns segment, the integrator's shift at the 8 ps step taken out (bench curve_tune)"}
        {if_spectrum_tt.csv curve_ifspec {tt} {f_mhz dbv} {f_mhz dbv}
         "IFOUT spectrum, peak level of a tone in dBV (the mean level at 0 MHz), locked at the channel: carrier -30 dBm at f_free + 2 MHz, RF -40 dBm at carrier + 40 MHz; Hann window over 2 us (80 IF periods) from 0.5 us after the carrier, IFOUT averaged over each 0.1 ns, Goertzel DFT every 0.25 MHz; f_free_ghz as simulated at the pinned 8 ps step (bench curve_ifspec)"}
        {startup.csv curve_startup {tt ss_cold ff_hot} {t_ns env_v} {corner t_ns env_v}
         "start-up envelope: the largest V(TP)-V(TN) in each 2 ns from the enable edge (EN's 50 % point), no initial condition, BAND 0, VTUNE 0.6 V (bench curve_startup)"}
    }
}

# dat PATH COLUMNS -> list of rows (each a list of fields), the header checked against COLUMNS
proc curves::dat {path columns} {
    if {![file readable $path]} { error "no $path: the run did not finish" }
    set f [open $path]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[lindex $lines 0] ne $columns} { error "$path: header '[lindex $lines 0]', '$columns' expected" }
    set rows {}
    set ln 1
    foreach line [lrange $lines 1 end] {
        incr ln
        if {[catch {llength $line} n] || $n != [llength $columns]} { error "$path line $ln: garbled line '$line'" }
        foreach x $line col $columns {
            # "unlocked" stands only for a conversion gain (the curve_cg post prints no gain where
            # the core is not locked); every other field is a finite number
            if {$x eq "unlocked" && $col eq "cg_db"} continue
            if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
                error "$path line $ln: '$x' is not a number"
            }
        }
        lappend rows $line
    }
    if {![llength $rows]} { error "$path: no data" }
    return $rows
}

# figures PATH -> "name = value" pairs of a post's log, in order
proc curves::figures {path} {
    if {![file readable $path]} { error "no $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> n x] && [string is double -strict $x]} {
            lappend out "$n $x"
        }
    }
    return $out
}

# netlist PATH -> "extracted" when the simulated netlist holds cicsom_core as extracted, else
# "schematic"
proc curves::netlist {path} {
    if {![file readable $path]} { error "no $path" }
    set f [open $path]
    set head [read $f 2000]
    close $f
    if {[regexp -line {^\* cicsom_core, extracted} $head]} { return extracted }
    return schematic
}

proc curves::write {dir out commit} {
    variable corners
    variable sets
    set files {}
    set kinds {}
    foreach set_ $sets {
        lassign $set_ name bench cs dcols ccols what
        set rows {}
        set hdr [list "# $name: $what." \
            "# Generated by tools/curves.tcl (make curves) from `signoff run curves/curves.toml` at commit $commit; outside CI. Do not edit: run `make curves` again."]
        foreach c $cs {
            set run [file join $dir spec $bench $c]
            set kind [netlist [file join $run cells.spice]]
            lappend kinds $kind
            set figs [figures [file join $run post.log]]
            lappend hdr "# corner $c ([dict get $corners $c]): cicsom_core $kind[expr {$kind eq "extracted" ? " from its layout (C only, fingers merged)" : ""}], the other blocks schematic; figures: [join [lmap p $figs {join $p { = }}] {, }]"
            foreach r [dat [file join $run $bench.dat] $dcols] {
                lappend rows [join [expr {[llength $ccols] > [llength $dcols] ? [linsert $r 0 $c] : $r}] ,]
            }
        }
        lappend files $name [join [concat $hdr [list [join $ccols ,]] $rows] \n]
    }
    if {[llength [lsort -unique $kinds]] != 1} {
        error "the runs simulated different netlists ([join [lsort -unique $kinds] { and }]): run make curves again after make layout"
    }
    file mkdir $out
    foreach {name text} $files {
        set f [open [file join $out $name] w]
        puts $f $text
        close $f
        puts "curves: wrote [file join $out $name]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "curves.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tools/curves.tcl RUN_FOLDER OUT_FOLDER COMMIT"
        exit 1
    }
    lassign $argv dir out commit
    if {[catch {curves::write $dir $out $commit} msg]} {
        puts stderr "curves: $msg"
        exit 1
    }
}
