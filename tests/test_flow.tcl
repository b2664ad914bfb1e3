# test_flow.tcl: flow/flow_bench.tcl: its readers of the flow's and OpenSTA's reports (flowrep) and
# its judge, on typed-in reports in the formats that the installed tools print.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root flow flow_bench.tcl]
set G [file join $here cases gen flow]
file delete -force $G

# ---- report_power's Total row ----
set power_text {Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           3.977406e-05 2.270599e-07 5.821265e-10 4.000170e-05  41.6%
Combinational        3.113887e-07 1.107283e-06 5.559564e-10 1.419227e-06   1.5%
Clock                3.912783e-05 1.568409e-05 1.144328e-10 5.481203e-05  57.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                7.921326e-05 1.701843e-05 1.252515e-09 9.623294e-05 100.0%
                            82.3%        17.7%         0.0%
}

test flow-power-1 {the Total row's four columns, each under its own name; known answer} -body {
    flowrep::power_total $power_text
} -result {internal 7.921326e-05 switching 1.701843e-05 leakage 1.252515e-09 total 9.623294e-05}

test flow-power-2 {no Total row is an error} -body {
    flowrep::power_total [regsub -line {^Total .*$} $power_text {}]
} -returnCodes error -match glob -result {report_power: 0 Total rows*}

test flow-power-3 {a Total row short of a column is an error} -body {
    flowrep::power_total [string map {{1.252515e-09 } {}} $power_text]
} -returnCodes error -match glob -result {report_power: garbled Total row*}

test flow-power-4 {a Total row whose parts do not add up (a swapped or misread column) is an error} -body {
    flowrep::power_total [string map {9.623294e-05 1.9246588e-04} $power_text]
} -returnCodes error -result {report_power: the Total row's parts do not add up}

test flow-power-5 {a non-number in the Total row is an error} -body {
    flowrep::power_total [string map {1.252515e-09 -nan} $power_text]
} -returnCodes error -match glob -result {report_power: leakage "-nan" is no power}

test flow-current-1 {a power in W from the corner's supply, in uA; known answer} -body {
    list [format %.4f [flowrep::current_ua 3.409314e-06 1.95]] [format %.4f [flowrep::current_ua 9.623294e-05 1.80]]
} -result {1.7484 53.4627}

test flow-current-2 {no supply or no number is an error} -body {
    list [catch {flowrep::current_ua 1e-6 0}] [catch {flowrep::current_ua nan 1.8}] [catch {flowrep::current_ua 1e-6 {}}]
} -result {1 1 1}

# ---- report_parasitic_annotation -report_unannotated ----
set ann_text "Found 3 unannotated drivers.\n _257_/SUM\n clkload0/Y\n u_rst.meta\$_DFF_PN0__1/LO\nFound 0 partially unannotated drivers.\n"

test flow-ann-1 {the listed drivers, as many as counted; known answer} -body {
    flowrep::unannotated $ann_text
} -result [list _257_/SUM clkload0/Y {u_rst.meta$_DFF_PN0__1/LO}]

test flow-ann-2 {none at all} -body {
    flowrep::unannotated "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
} -result {}

test flow-ann-3 {a count that the list does not match is an error} -body {
    flowrep::unannotated [string map {{Found 3 } {Found 4 }} $ann_text]
} -returnCodes error -result {parasitic annotation: 4 unannotated drivers counted, 3 listed}

test flow-ann-4 {no count line is an error} -body {
    flowrep::unannotated [string map {{Found 3 unannotated drivers.} {}} $ann_text]
} -returnCodes error -match glob -result {parasitic annotation: no single*}

test flow-ann-5 {a report cut before its last line is an error} -body {
    flowrep::unannotated [string map {{Found 0 partially unannotated drivers.} {}} $ann_text]
} -returnCodes error -match glob -result {parasitic annotation: no "partially unannotated" line*}

# ---- flow/sta.tcl's figures ----
proc sta_text {corner setup hold leak args} {
    set lines [list "== corner $corner" "   0.451   slack (MET)" "figures:" "sta_corner = $corner" \
        "setup_slack_ns = $setup" "hold_slack_ns = $hold" "drv_violations = 0" "unannotated_nets = 0" \
        "cell_count = 211" "cell_area_um2 = 2621.26" "leakage_ua = $leak" "supply_ua = 53.462744" {*}$args \
        "sta_done = 1"]
    return "[join $lines \n]\n"
}

test flow-fig-1 {every figure after "figures:", by name; known answer} -body {
    set f [flowrep::figures [sta_text slow -2.0472 0.4515 0.000150] {setup_slack_ns hold_slack_ns leakage_ua}]
    list [dict get $f setup_slack_ns] [dict get $f hold_slack_ns] [dict get $f leakage_ua] [dict get $f sta_corner]
} -result {-2.0472 0.4515 0.000150 slow}

test flow-fig-2 {a figure asked for and not printed is an error} -body {
    flowrep::figures [sta_text slow 1 2 3] {setup_slack_ns power_uw}
} -returnCodes error -result {sta report: no power_uw}

test flow-fig-3 {a report that does not end with sta_done = 1 (a session cut short) is an error} -body {
    flowrep::figures [string map {"sta_done = 1" ""} [sta_text slow 1 2 3]] {setup_slack_ns}
} -returnCodes error -result {sta report: it does not end with sta_done = 1}

test flow-fig-4 {a garbled figure line is an error} -body {
    flowrep::figures [string map {"hold_slack_ns = 2" "hold_slack_ns: 2"} [sta_text slow 1 2 3]] {setup_slack_ns}
} -returnCodes error -match glob -result {sta report: garbled figure line "hold_slack_ns: 2"}

test flow-fig-5 {a figure that is no number (OpenSTA's INF for an unconstrained design) is an error} -body {
    flowrep::figures [sta_text slow INF 2 3] {setup_slack_ns}
} -returnCodes error -match glob -result {sta report: setup_slack_ns = "INF" is no number}

test flow-fig-6 {a figure printed twice is an error} -body {
    flowrep::figures [sta_text slow 1 2 3 "setup_slack_ns = 5"] {setup_slack_ns}
} -returnCodes error -result {sta report: setup_slack_ns given twice}

test flow-fig-7 {no "figures:" section is an error} -body {
    flowrep::figures [string map {"figures:\n" ""} [sta_text slow 1 2 3]] {setup_slack_ns}
} -returnCodes error -match glob -result {sta report: 0 "figures:" lines*}

# ---- the router's log, metrics and DRC report ----
set route_log {[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 11 violations.
[INFO DRT-0199]   Number of violations = 11.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
Repair antennas...
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
}

test flow-route-1 {the last iteration's violations and the last antenna check's nets; known answer} -body {
    flowrep::route_log $route_log
} -result {2 1}

test flow-route-2 {a log without the router's count is an error} -body {
    flowrep::route_log [regsub -all -line {^.*DRT-0199.*$} $route_log {}]
} -returnCodes error -match glob -result {route log: no "Number of violations*}

test flow-route-3 {a log without the antenna check is an error} -body {
    flowrep::route_log [regsub -all -line {^.*ANT-0002.*$} $route_log {}]
} -returnCodes error -match glob -result {route log: no antenna check*}

test flow-metric-1 {an integer metric; known answer} -body {
    flowrep::route_metric "{\n  \"detailedroute__route__wirelength\": 2754,\n  \"detailedroute__route__drc_errors\": 7,\n  \"x\": 1\n}" detailedroute__route__drc_errors
} -result 7

test flow-metric-2 {a metric that is missing, twice there, or not a count is an error} -body {
    set r {}
    foreach text [list "{\"a\": 1}" "{\"k\": 1, \"k\": 2}" "{\"k\": 1.5}" "{\"k\": \"NaN\"}"] {
        lappend r [catch {flowrep::route_metric $text k}]
    }
    set r
} -result {1 1 1 1}

test flow-drc-1 {an empty DRC report is a clean route; one "violation type" line each} -body {
    list [flowrep::route_drc ""] \
        [flowrep::route_drc "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\nviolation type: EOL\n\tsrcs: net3\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met2\n"]
} -result {0 2}

test flow-drc-2 {a line that is no part of a violation is an error} -body {
    flowrep::route_drc "something else\n"
} -returnCodes error -match glob -result {route DRC report: garbled line*}

proc lyrdb {top items} {
    set body ""
    foreach cat $items {
        append body "  <item>\n   <tags/>\n   <category>'$cat'</category>\n   <cell>$top</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>polygon: (0,0;0,1;1,1;1,0)</value>\n   </values>\n  </item>\n"
    }
    return "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <description>SKY130 DRC runset</description>\n <top-cell>$top</top-cell>\n <categories>\n  <category>\n   <name>npc.2</name>\n  </category>\n </categories>\n <items>\n$body </items>\n</report-database>\n"
}

test flow-gds-1 {KLayout's markers, one <item> each; an empty list is clean; known answer} -body {
    list [flowrep::gds_drc [lyrdb cicsom_bandsel {}] cicsom_bandsel] \
        [flowrep::gds_drc [lyrdb cicsom_bandsel {npc.2 npc.2 li.3}] cicsom_bandsel]
} -result {0 3}

test flow-gds-2 {a report cut short is an error} -body {
    flowrep::gds_drc [string range [lyrdb cicsom_bandsel {npc.2}] 0 end-40] cicsom_bandsel
} -returnCodes error -result {GDS DRC report: not a whole report database}

test flow-gds-3 {a report of another cell is an error} -body {
    flowrep::gds_drc [lyrdb gcd {}] cicsom_bandsel
} -returnCodes error -result {GDS DRC report: not of the cell cicsom_bandsel}

test flow-gds-4 {a report with no list of items is an error} -body {
    flowrep::gds_drc [regsub {<items>.*</items>} [lyrdb cicsom_bandsel {}] {}] cicsom_bandsel
} -returnCodes error -result {GDS DRC report: no single list of items}

# ---- the bench's judge, on a fake build/flow tree ----
# tree ROOT SLOW FAST TYP: sta reports (texts), a route log with DRC 0 and antenna 0, its metrics,
# an empty DRC report, and the result files
proc tree {dir slow fast typ} {
    set out [fresh [file join $::G $dir]]
    set b [file join $out build flow]
    set logs [file join $b orfs logs sky130hd cicsom_bandsel base]
    set reps [file join $b orfs reports sky130hd cicsom_bandsel base]
    set res [file join $b orfs results sky130hd cicsom_bandsel base]
    put_mkdir [file join $logs 5_2_route.log] "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO ANT-0002\] Found 0 net violations.\n"
    put [file join $logs 5_2_route.json] "{\"detailedroute__route__drc_errors\": 0}"
    put_mkdir [file join $reps 5_route_drc.rpt] ""
    put [file join $reps 6_drc.lyrdb] [lyrdb cicsom_bandsel {}]
    put_mkdir [file join $res 6_final.v] "module cicsom_bandsel; endmodule\n"
    put [file join $res 6_final.spef] "*SPEF\n"
    put [file join $b cicsom_bandsel.v] "module cicsom_bandsel; endmodule\n"
    put [file join $b sta_slow.rpt] $slow
    put [file join $b sta_fast.rpt] $fast
    put [file join $b sta_typ.rpt] $typ
    return $out
}
proc line {lines name} {
    set i [lsearch -glob $lines "$name = *"]
    if {$i < 0} { return none }
    lindex [lindex $lines $i] 2
}

test flow-judge-1 {the worse of setup and hold at each corner (setup worse at slow, hold at fast), leakage at fast; known answer} -body {
    set r [flowbench::judge [tree j1 [sta_text slow -0.5 0.45 0.0001] [sta_text fast 1.2 0.11 1.75] [sta_text typ 0.4 0.2 0.0007]]]
    list [lrange $r 0 3] [line $r setup_slack_fast_ns] [line $r hold_slack_slow_ns]
} -result {{{route_violations = 0} {slack_slow_ns = -0.5000} {slack_fast_ns = 0.1100} {leakage_ua = 1.7500}} 1.2 0.45}

test flow-judge-2 {the same with the worst the other way round (hold worse at slow, setup at fast)} -body {
    set r [flowbench::judge [tree j2 [sta_text slow 3.0 0.25 0.0001] [sta_text fast 0.08 0.9 2.5] [sta_text typ 0.4 0.2 0.0007]]]
    lrange $r 0 3
} -result {{route_violations = 0} {slack_slow_ns = 0.2500} {slack_fast_ns = 0.0800} {leakage_ua = 2.5000}}

test flow-judge-3 {route violations add the router's DRC count, the antenna nets and the GDS's DRC markers} -body {
    set d [tree j3 [sta_text slow 1 1 1] [sta_text fast 1 1 1] [sta_text typ 1 1 1]]
    set logs [file join $d build flow orfs logs sky130hd cicsom_bandsel base]
    put [file join $logs 5_2_route.log] "\[INFO DRT-0199\]   Number of violations = 2.\n\[INFO ANT-0002\] Found 3 net violations.\n"
    put [file join $logs 5_2_route.json] "{\"detailedroute__route__drc_errors\": 2}"
    put [file join $d build flow orfs reports sky130hd cicsom_bandsel base 5_route_drc.rpt] \
        "violation type: Short\n  srcs: a b\nviolation type: Short\n  srcs: c d\n"
    put [file join $d build flow orfs reports sky130hd cicsom_bandsel base 6_drc.lyrdb] [lyrdb cicsom_bandsel {npc.2 npc.2 npc.2 npc.2}]
    set r [flowbench::judge $d]
    list [lindex $r 0] [line $r drc_violations] [line $r antenna_violations] [line $r gds_drc_violations]
} -result {{route_violations = 9} 2 3 4}

test flow-judge-4 {a missing corner's report is an error} -body {
    set d [tree j4 [sta_text slow 1 1 1] [sta_text fast 1 1 1] [sta_text typ 1 1 1]]
    file delete [file join $d build flow sta_fast.rpt]
    flowbench::judge $d
} -returnCodes error -match glob -result {no sta_fast.rpt*}

test flow-judge-5 {a report from the wrong corner is an error} -body {
    flowbench::judge [tree j5 [sta_text slow 1 1 1] [sta_text slow 1 1 1] [sta_text typ 1 1 1]]
} -returnCodes error -result {sta_fast.rpt: not a run at the fast corner}

test flow-judge-6 {a warning in an OpenSTA session is an error} -body {
    flowbench::judge [tree j6 [sta_text slow 1 1 1] "Warning: cicsom_bandsel.v line 3, module x not found.\n[sta_text fast 1 1 1]" [sta_text typ 1 1 1]]
} -returnCodes error -match glob -result {sta_fast.rpt: "Warning*}

test flow-judge-7 {the router's log, metrics and DRC report disagreeing is an error} -body {
    set d [tree j7 [sta_text slow 1 1 1] [sta_text fast 1 1 1] [sta_text typ 1 1 1]]
    put [file join $d build flow orfs logs sky130hd cicsom_bandsel base 5_2_route.json] "{\"detailedroute__route__drc_errors\": 4}"
    flowbench::judge $d
} -returnCodes error -result {route: the log says 0 violations, the metrics 4, the DRC report 0}

test flow-judge-8 {loaded nets without parasitics are an error} -body {
    flowbench::judge [tree j8 [sta_text slow 1 1 1] [string map {"unannotated_nets = 0" "unannotated_nets = 3"} [sta_text fast 1 1 1]] [sta_text typ 1 1 1]]
} -returnCodes error -result {fast: 3 loaded nets without parasitics}

test flow-judge-9 {no routed netlist (the flow did not finish) is an error} -body {
    set d [tree j9 [sta_text slow 1 1 1] [sta_text fast 1 1 1] [sta_text typ 1 1 1]]
    file delete [file join $d build flow orfs results sky130hd cicsom_bandsel base 6_final.spef]
    flowbench::judge $d
} -returnCodes error -result {the flow wrote no 6_final.spef}

test flow-judge-11 {no GDS DRC report is an error} -body {
    set d [tree j11 [sta_text slow 1 1 1] [sta_text fast 1 1 1] [sta_text typ 1 1 1]]
    file delete [file join $d build flow orfs reports sky130hd cicsom_bandsel base 6_drc.lyrdb]
    flowbench::judge $d
} -returnCodes error -match glob -result {no 6_drc.lyrdb*}

test flow-judge-10 {no route log is an error} -body {
    set d [tree j10 [sta_text slow 1 1 1] [sta_text fast 1 1 1] [sta_text typ 1 1 1]]
    file delete [file join $d build flow orfs logs sky130hd cicsom_bandsel base 5_2_route.log]
    flowbench::judge $d
} -returnCodes error -match glob -result {no 5_2_route.log*}

file delete -force $G
cleanupTests
