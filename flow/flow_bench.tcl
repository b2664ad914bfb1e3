# flow/flow_bench.tcl: the flow's command bench. From the project's root:
#   tclsh flow/flow_bench.tcl            runs flow/run_flow.sh (incremental: only OpenSTA when the
#                                        flow is up to date; the whole flow from clean), then judges
#   tclsh flow/flow_bench.tcl --judge    judges what build/flow holds, running nothing
# Prints route_violations (the router's DRC, the antenna nets and KLayout's DRC of the GDS),
# slack_slow_ns, slack_fast_ns and leakage_ua (the specification's rows), then the parts they come
# from, as "name = value". Exits non-zero, printing no figure, when the flow or OpenSTA failed or a
# report is missing or unreadable.

# The readers of the flow's and OpenSTA's reports (namespace flowrep) serve flow/sta.tcl too, which
# sources this file inside sta. Each takes a report's text and returns what it found, or raises an
# error when the part it reads is missing, repeated or garbled: nothing is ever read as zero.
namespace eval flowrep {
    namespace export current_ua power_total unannotated figures route_drc route_log route_metric gds_drc

    # A number as the reports print it (integer, decimal or exponent form).
    proc number {s} {
        expr {[string is double -strict $s] && ![string match -nocase *n* $s]}
    }

    # current_ua WATTS VDD -> the supply current in uA that a power in W draws from VDD volts.
    proc current_ua {watts vdd} {
        if {![number $watts] || ![number $vdd] || $vdd <= 0} { error "current_ua: \"$watts\" W from \"$vdd\" V" }
        expr {$watts / $vdd * 1e6}
    }

    # power_total TEXT -> dict {internal switching leakage total} in W, from the "Total" row of
    # OpenSTA's report_power (four numbers, then a percentage).
    proc power_total {text} {
        set rows [regexp -all -inline -line {^Total[ \t]+.*$} $text]
        if {[llength $rows] != 1} {
            error "report_power: [llength $rows] Total rows, not one"
        }
        set f [regexp -all -inline {\S+} [lindex $rows 0]]
        if {[llength $f] != 6 || ![string match {*%} [lindex $f 5]]} {
            error "report_power: garbled Total row \"[lindex $rows 0]\""
        }
        set out {}
        foreach key {internal switching leakage total} v [lrange $f 1 4] {
            if {![number $v] || $v < 0} { error "report_power: $key \"$v\" is no power" }
            dict set out $key $v
        }
        set sum [expr {[dict get $out internal] + [dict get $out switching] + [dict get $out leakage]}]
        if {abs($sum - [dict get $out total]) > 1e-3 * max($sum, 1e-15) + 1e-15} {
            error "report_power: the Total row's parts do not add up"
        }
        return $out
    }

    # unannotated TEXT -> the driver pins that report_parasitic_annotation -report_unannotated
    # lists, checked against its own count.
    proc unannotated {text} {
        set lines [split $text \n]
        set i [lsearch -regexp $lines {^Found [0-9]+ unannotated drivers\.$}]
        if {$i < 0 || [lsearch -start [expr {$i + 1}] -regexp $lines {^Found [0-9]+ unannotated drivers\.$}] >= 0} {
            error "parasitic annotation: no single \"Found N unannotated drivers.\" line"
        }
        regexp {^Found ([0-9]+) } [lindex $lines $i] -> n
        set pins {}
        foreach line [lrange $lines [expr {$i + 1}] end] {
            if {[regexp {^Found [0-9]+ partially unannotated drivers\.$} $line]} {
                if {[llength $pins] != $n} {
                    error "parasitic annotation: $n unannotated drivers counted, [llength $pins] listed"
                }
                return $pins
            }
            if {[string trim $line] eq ""} continue
            if {![regexp {^\s+(\S+)\s*$} $line -> pin]} {
                error "parasitic annotation: garbled line \"$line\""
            }
            lappend pins $pin
        }
        error "parasitic annotation: no \"partially unannotated\" line after the list"
    }

    # figures TEXT NAMES -> dict NAME value, from the "figures:" section that flow/sta.tcl prints
    # last: "name = value" lines, ending with "sta_done = 1". Every name in NAMES must be there, once,
    # as a number.
    proc figures {text names} {
        set lines [split [string trimright $text] \n]
        set starts [lsearch -all -exact $lines "figures:"]
        if {[llength $starts] != 1} { error "sta report: [llength $starts] \"figures:\" lines, not one" }
        set out {}
        foreach line [lrange $lines [expr {[lindex $starts 0] + 1}] end] {
            if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
                error "sta report: garbled figure line \"$line\""
            }
            if {[dict exists $out $name]} { error "sta report: $name given twice" }
            dict set out $name $value
        }
        if {[lindex $lines end] ne "sta_done = 1"} { error "sta report: it does not end with sta_done = 1" }
        foreach name $names {
            if {![dict exists $out $name]} { error "sta report: no $name" }
            if {![number [dict get $out $name]]} { error "sta report: $name = \"[dict get $out $name]\" is no number" }
        }
        return $out
    }

    # route_log TEXT -> {drc antenna}: the detailed router's last "Number of violations = N." and
    # the last antenna check's "Found N net violations." in the flow's 5_2_route.log.
    proc route_log {text} {
        set drc [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $text]
        if {$drc eq ""} { error "route log: no \"Number of violations = N.\" line" }
        set ant [regexp -all -inline -line {\[INFO ANT-0002\] Found ([0-9]+) net violations\.$} $text]
        if {$ant eq ""} { error "route log: no antenna check (\"Found N net violations.\")" }
        return [list [lindex $drc end] [lindex $ant end]]
    }

    # route_metric TEXT KEY -> the integer under KEY in one of the flow's metrics files (JSON), which
    # must hold it exactly once.
    proc route_metric {text key} {
        set hits [regexp -all -inline "\"[string map {. \\.} $key]\":\\s*(\[^,\}\\s\]+)" $text]
        if {[llength $hits] != 2} { error "metrics: [expr {[llength $hits] / 2}] entries $key, not one" }
        set v [lindex $hits 1]
        if {![string is integer -strict $v] || $v < 0} { error "metrics: $key = \"$v\" is no count" }
        return $v
    }

    # route_drc TEXT -> the number of violations in the detailed router's DRC report (one
    # "violation type:" line each; an empty report is a clean route).
    proc route_drc {text} {
        set n 0
        foreach line [split $text \n] {
            if {[string trim $line] eq ""} continue
            if {[regexp {^\s*violation type:} $line]} { incr n; continue }
            if {$n == 0 || ![regexp {^\s} $line]} {
                error "route DRC report: garbled line \"$line\""
            }
        }
        return $n
    }

    # gds_drc TEXT TOP -> the number of markers in KLayout's DRC report (a report database, the
    # flow's make drc on the final GDS), which must be whole and of the cell TOP.
    proc gds_drc {text top} {
        if {![regexp {<report-database>.*</report-database>\s*$} $text]} {
            error "GDS DRC report: not a whole report database"
        }
        if {![regexp {<top-cell>([^<]*)</top-cell>} $text -> cell] || $cell ne $top} {
            error "GDS DRC report: not of the cell $top"
        }
        set sections [regexp -all -inline {<items>(.*?)</items>|<items/>} $text]
        if {[llength $sections] != 2} { error "GDS DRC report: no single list of items" }
        return [regexp -all {<item>} [lindex $sections 1]]
    }
}

namespace eval flowbench {
    # The flow's folders under WORK_HOME (flow/run_flow.sh).
    variable stem {sky130hd cicsom_bandsel base}
    # What flow/sta.tcl must print at each corner.
    variable sta_names {setup_slack_ns hold_slack_ns drv_violations unannotated_nets cell_count
        cell_area_um2 leakage_ua supply_ua}

    proc slurp {path} {
        if {![file isfile $path]} { error "no [file tail $path] (looked for $path)" }
        set f [open $path]
        set text [read $f]
        close $f
        return $text
    }

    # sta OUT CORNER -> the figures of build/flow/sta_CORNER.rpt, which must be a clean session of
    # flow/sta.tcl at that corner.
    proc sta {out corner} {
        variable sta_names
        set text [slurp [file join $out sta_$corner.rpt]]
        foreach line [split $text \n] {
            if {[regexp {^(Error|Warning)} $line]} { error "sta_$corner.rpt: \"$line\"" }
        }
        set figs [flowrep::figures $text $sta_names]
        if {![dict exists $figs sta_corner] || [dict get $figs sta_corner] ne $corner} {
            error "sta_$corner.rpt: not a run at the $corner corner"
        }
        return $figs
    }

    # route WORK -> {drc antenna gds}: the detailed router's violations, read from its log, its
    # metrics and its DRC report, which must agree; the antenna check after routing; KLayout's DRC of
    # the final GDS.
    proc route {work} {
        variable stem
        set logs [file join $work logs {*}$stem]
        lassign [flowrep::route_log [slurp [file join $logs 5_2_route.log]]] drc antenna
        set metric [flowrep::route_metric [slurp [file join $logs 5_2_route.json]] \
            detailedroute__route__drc_errors]
        set report [flowrep::route_drc [slurp [file join $work reports {*}$stem 5_route_drc.rpt]]]
        if {$drc != $metric || $drc != $report} {
            error "route: the log says $drc violations, the metrics $metric, the DRC report $report"
        }
        set gds [flowrep::gds_drc [slurp [file join $work reports {*}$stem 6_drc.lyrdb]] cicsom_bandsel]
        return [list $drc $antenna $gds]
    }

    # judge ROOT -> the bench's lines, figures first.
    proc judge {root} {
        variable stem
        set out [file join $root build flow]
        set work [file join $out orfs]
        foreach f {6_final.v 6_final.spef} {
            if {![file isfile [file join $work results {*}$stem $f]]} { error "the flow wrote no $f" }
        }
        if {![file isfile [file join $out cicsom_bandsel.v]]} { error "no build/flow/cicsom_bandsel.v" }
        lassign [route $work] drc antenna gds
        set slow [sta $out slow]
        set fast [sta $out fast]
        set typ  [sta $out typ]
        foreach {name figs} [list slow $slow fast $fast typ $typ] {
            if {[dict get $figs unannotated_nets] != 0} {
                error "$name: [dict get $figs unannotated_nets] loaded nets without parasitics"
            }
        }
        set worst [dict create]
        foreach {name figs} [list slow $slow fast $fast] {
            dict set worst $name [expr {min([dict get $figs setup_slack_ns], [dict get $figs hold_slack_ns])}]
        }
        set lines {}
        lappend lines "route_violations = [expr {$drc + $antenna + $gds}]"
        lappend lines [format "slack_slow_ns = %.4f" [dict get $worst slow]]
        lappend lines [format "slack_fast_ns = %.4f" [dict get $worst fast]]
        lappend lines [format "leakage_ua = %.4f" [dict get $fast leakage_ua]]
        lappend lines "drc_violations = $drc"
        lappend lines "antenna_violations = $antenna"
        lappend lines "gds_drc_violations = $gds"
        foreach {name figs} [list slow $slow fast $fast typ $typ] {
            lappend lines "setup_slack_${name}_ns = [dict get $figs setup_slack_ns]"
            lappend lines "hold_slack_${name}_ns = [dict get $figs hold_slack_ns]"
            lappend lines "drv_violations_$name = [dict get $figs drv_violations]"
        }
        # the mean supply current at 16 MHz (edet at 40 MHz), each Liberty corner at its own supply
        foreach {name figs} [list typ $typ slow $slow fast $fast] {
            lappend lines [format "supply_ua_%s = %.2f" $name [dict get $figs supply_ua]]
        }
        lappend lines "cell_count = [dict get $typ cell_count]"
        lappend lines "cell_area_um2 = [dict get $typ cell_area_um2]"
        return $lines
    }

    proc main {argv} {
        set root [file dirname [file dirname [file normalize [info script]]]]
        if {$argv ni {{} --judge}} { error "usage: tclsh flow/flow_bench.tcl ?--judge?" }
        if {$argv eq ""} {
            # its messages to stderr: stdout carries only the figures
            exec [file join $root flow run_flow.sh] >@ stderr 2>@ stderr
        }
        puts [join [judge $root] \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flowbench::main $argv} msg]} {
        puts stderr "flow bench: $msg"
        exit 1
    }
}
