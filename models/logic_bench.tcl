# logic_bench.tcl: the command bench "logic" (no_corners): the band-select logic's self-checking
# bench around the model (models/tb_bandsel.sv with models/cicsom.sv, Icarus) and its reset test,
# on the RTL (rtl/, the sources RTL_SRCS of rtl/rtl.mk) and on the flow's gate netlist of
# cicsom_bandsel with the kit's cell models (FUNCTIONAL, UNIT_DELAY #1, as their headers say).
#   tclsh models/logic_bench.tcl          (from the project's root, as signoff starts it: figures only)
#   tclsh models/logic_bench.tcl -check   (make logic-test: as above, then exits 1 when a check
#                                          failed or an output was unknown, so that a test or a
#                                          planted fault's command fails with it)
# Writes under $SIGNOFF_DIR when set, else build/logic/. The gate netlist is $LOGIC_NETLIST when
# set, else build/flow/cicsom_bandsel.v (the flow's); the parameter file is
# tests/cases/logic_params_tt.txt.
# Prints (name = number): failures (failed checks, RTL and gates), reset_unknowns (BSEL or LOCK
# unknown at a CLK edge in the reset test, three runs each on RTL and gates), each part's own,
# and the search's CLK counts. Exits 1 with a message and no figure when a simulation cannot run
# (a compile error, a crash, a run without its closing line) or the gate netlist is missing.

set root [pwd]
if {$argv ni {{} -check}} {
    puts "logic bench: unknown arguments '$argv' (none, or -check)"
    exit 1
}
set check [expr {$argv eq "-check"}]
set dir [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $dir
set params [file join $root tests cases logic_params_tt.txt]
set netlist [expr {[info exists env(LOGIC_NETLIST)] && $env(LOGIC_NETLIST) ne "" ? $env(LOGIC_NETLIST) : "build/flow/cicsom_bandsel.v"}]
set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
set celldir [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
set reset_modes {auto1 auto0 toggle}

proc die {msg} {
    puts "logic bench: $msg"
    exit 1
}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# The RTL's sources: the one line "RTL_SRCS := ..." of rtl/rtl.mk.
proc rtl_srcs {} {
    set mk [file join $::root rtl rtl.mk]
    if {![file exists $mk]} { die "$mk is missing" }
    if {![regexp -line {^RTL_SRCS\s*:=\s*(.*\S)\s*$} [slurp $mk] -> srcs]} {
        die "no RTL_SRCS line in $mk"
    }
    foreach s $srcs {
        if {![file exists [file join $::root $s]]} { die "RTL_SRCS names $s, which is missing" }
    }
    return $srcs
}

# compile NAME ARGS: iverilog into DIR/NAME.vvp, its messages in DIR/NAME.compile.log
proc compile {name args} {
    set vvp [file join $::dir $name.vvp]
    set log [file join $::dir $name.compile.log]
    file delete $vvp
    if {[catch {exec iverilog -g2012 -o $vvp {*}$args >& $log}] || ![file exists $vvp]} {
        puts [slurp $log]
        die "$name: the compile failed (see $log)"
    }
    return $vvp
}

# simulate VVP LOG ARGS -> the log's text; dies when vvp exits non-zero
proc simulate {vvp log args} {
    if {[catch {exec vvp -n $vvp +cicsom_params=$::params {*}$args >& $log} err]} {
        puts [slurp $log]
        die "[file tail $log]: the simulation did not run to its end ($err)"
    }
    return [slurp $log]
}

# One netlist (rtl or gates): the cases, then the reset test's runs. Returns {failures unknowns}.
proc run_part {part vvp} {
    set log [file join $::dir tb_bandsel_$part.log]
    set text [simulate $vvp $log]
    foreach line [split $text \n] {
        if {[regexp {^(FAIL|case |limitation:|unknown:|tb_bandsel: f_L)} $line]} { puts "$part: $line" }
        if {[regexp {^figure (\w+) = (-?\d+)$} $line -> name value]} { puts "${name}_$part = $value" }
    }
    if {![regexp -line {^tb_bandsel: (\d+) checks passed, (\d+) failed$} $text -> npass nfail]} {
        die "$part: the bench printed no summary (see $log)"
    }
    if {$npass == 0} { die "$part: the bench passed no check (see $log)" }
    puts "$part: $npass checks passed, $nfail failed"
    set unknowns 0
    foreach mode $::reset_modes {
        set rlog [file join $::dir reset_${mode}_$part.log]
        set text [simulate $vvp $rlog +reset_test=$mode]
        if {![regexp -line {^tb_bandsel: reset_unknowns = (\d+)$} $text -> n]} {
            die "$part: reset test $mode printed no count (see $rlog)"
        }
        foreach line [split $text \n] {
            if {[regexp {^(unknown:|tb_bandsel: reset_test)} $line]} { puts "$part: $line" }
        }
        incr unknowns $n
    }
    puts "failures_$part = $nfail"
    puts "reset_unknowns_$part = $unknowns"
    return [list $nfail $unknowns]
}

set srcs [rtl_srcs]
set model [file join models cicsom.sv]
set tb [file join models tb_bandsel.sv]

# RTL
set vvp [compile tb_bandsel_rtl -Wall $tb $model {*}$srcs]
lassign [run_part rtl $vvp] f_rtl u_rtl

# gates: the flow's netlist (or LOGIC_NETLIST), never skipped
if {![file exists $netlist]} {
    die "the gate netlist $netlist is missing (the flow writes it; make logic-dev-netlist makes one by Yosys alone for LOGIC_NETLIST): no figures"
}
foreach f {primitives.v sky130_fd_sc_hd.v} {
    if {![file exists [file join $celldir $f]]} { die "the kit's cell models [file join $celldir $f] are missing" }
}
puts "gates: $netlist"
set vvp [compile tb_bandsel_gates -DFUNCTIONAL -DUNIT_DELAY=#1 $tb $model $netlist \
    [file join $celldir primitives.v] [file join $celldir sky130_fd_sc_hd.v]]
lassign [run_part gates $vvp] f_gates u_gates

puts "failures = [expr {$f_rtl + $f_gates}]"
puts "reset_unknowns = [expr {$u_rtl + $u_gates}]"
if {$check && ($f_rtl + $f_gates + $u_rtl + $u_gates) > 0} {
    puts "logic bench: FAILED ([expr {$f_rtl + $f_gates}] failed checks, [expr {$u_rtl + $u_gates}] unknown outputs)"
    exit 1
}
