# flow/sta.tcl: OpenSTA, one Liberty corner at a time, on the routed cicsom_bandsel with the flow's
# parasitics; run by flow/run_flow.sh as
#   STA_CORNER=slow|fast|typ STA_NETLIST=... STA_SPEF=... STA_SDC=... sta -no_init -exit flow/sta.tcl
# Prints the worst paths, then its figures as "name = value" lines and "sta_done = 1" last.
foreach v {STA_CORNER STA_NETLIST STA_SPEF STA_SDC} {
    if {![info exists ::env($v)]} { error "sta.tcl: $v is not set" }
}
set corner $::env(STA_CORNER)
set libdir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
# Each corner's Liberty and its supply (for the current), as the file names say.
set liberty [dict create \
    slow {sky130_fd_sc_hd__ss_n40C_1v60.lib 1.60} \
    fast {sky130_fd_sc_hd__ff_100C_1v95.lib 1.95} \
    typ  {sky130_fd_sc_hd__tt_025C_1v80.lib 1.80}]
if {![dict exists $liberty $corner]} { error "sta.tcl: no corner \"$corner\" (slow, fast, typ)" }
lassign [dict get $liberty $corner] libname vdd
foreach f [list [file join $libdir $libname] $::env(STA_NETLIST) $::env(STA_SPEF) $::env(STA_SDC)] {
    if {![file readable $f]} { error "sta.tcl: cannot read $f" }
}

# the report readers (flowrep); the bench's own main runs only when it is the script run
source [file join [file dirname [file normalize [info script]]] flow_bench.tcl]

read_liberty [file join $libdir $libname]
read_verilog $::env(STA_NETLIST)
link_design cicsom_bandsel
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
# The flow's SPEF (OpenRCX, the platform's one set of extraction rules).
read_spef $::env(STA_SPEF)
# Sign-off's derate (the SDC sets it too; set here so that it can't be lost).
set_timing_derate -late  1.05
set_timing_derate -early 0.95

puts "== corner $corner: $libname"
# Drivers with no parasitics: the flow leaves some outputs unconnected (an adder's unused sum, the
# clock tree's dummy loads, a tie cell's other output); a driver whose net has a load must have them.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set text [sta::redirect_string_end]
puts -nonewline $text
set unannotated 0
foreach name [flowrep::unannotated $text] {
    # an input port drives logic (an unused one would be removed by synthesis): always counted
    set loaded [expr {[get_ports -quiet $name] ne ""}]
    if {!$loaded} {
        set pin [get_pins -quiet $name]
        if {$pin eq ""} { error "sta.tcl: no pin or port $name, which the annotation report lists" }
        set net [$pin net]
        if {$net ne "NULL"} {
            set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
            set loaded [expr {[llength $loads] + [llength [get_ports -quiet -of_objects $net]] > 0}]
        }
    }
    if {$loaded} {
        puts "unannotated loaded net at $name"
        incr unannotated
    }
}
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold  [worst_slack -min]
set drv [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
    + [sta::max_fanout_violation_count]}]
set cells [get_cells *]
set area 0.0
foreach cell $cells { set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}] }

# Power at 16 MHz: CLK as constrained, edet at 40 MHz (the IF's rate when locked), EN, AUTO and
# BAND steady.
create_clock -name edet -period 25 [get_ports edet]
set_power_activity -input_ports [get_ports {en auto band}] -activity 0
sta::redirect_string_begin
report_power -digits 6
set text [sta::redirect_string_end]
puts -nonewline $text
set power [flowrep::power_total $text]
set leakage [dict get $power leakage]
set total [dict get $power total]

puts "figures:"
puts "sta_corner = $corner"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "drv_violations = $drv"
puts "unannotated_nets = $unannotated"
puts "cell_count = [llength $cells]"
puts [format "cell_area_um2 = %.2f" $area]
puts [format "leakage_ua = %.6f" [flowrep::current_ua $leakage $vdd]]
puts [format "supply_ua = %.6f" [flowrep::current_ua $total $vdd]]
puts "sta_done = 1"
