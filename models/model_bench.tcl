# model_bench.tcl: the command bench "model" (signoff/cicsom.toml): block runs at the corner it
# runs -> the Adler model's parameters -> the model (models/cicsom.sv, in Icarus) against the
# whole macro's locked phase (design-review finding R8: nothing is fitted to that phase).
#   tclsh models/model_bench.tcl        (from the project's root, as signoff starts it)
# signoff sets SIGNOFF_DIR (the run folder), SIGNOFF_HEADER (the corner's models, temperature and
# supply), SIGNOFF_NETLIST (the cells: the core as extracted, the other blocks as schematics) and
# SIGNOFF_VDD, SIGNOFF_CORNER. Each ngspice run gets its own folder under SIGNOFF_DIR with a
# run.sp (header, netlist, the deck) and its run.log; one thread a run.
#
# Block runs (each deck's header says what it does):
#   inbuf  bench/model_inbuf.sp: g_inj at the carrier and at the RF (AC).
#   core   bench/model_core.sp: the core with its coil and loads, a bench current into TP at
#          f_free +- 2 MHz with the -30 dBm carrier's current g_inj*V_c, and the -40 dBm RF's:
#          k_core (lock range per ampere) from the two locked phases, the CS node's IF; pushing;
#          the free-running table.
#   ifamp  bench/ifamp.sp (the IF amplifier's own block bench): its gain from CS to IFOUT at 40 MHz.
# Judged against:
#   macro  bench/model_macro.sp: the whole macro at its channel, -30 dBm carrier at f_free and at
#          f_free + 2 MHz, each settled: the transistors' locked phase offset at 2 MHz.
# Model runs (models/cicsom_run.sv): phase at the macro's channel and offsets; the lock-range
# sweep -45..-15 dBm; the shared-FM record (measured by meas/cicsom_spur.tcl).
# Prints (name = number): phase_err_deg (row model_phase), fm_spur_dbc (row fm_sidebands),
# lock_range_30_mhz (the model's, project row model_lock_range), and the parameters and figures
# behind them. Writes cicsom_params.txt, lockrange.csv and the FM record in SIGNOFF_DIR.
# Exits 1 with a message and no figure when a run fails or a figure cannot be measured.

set root [pwd]
source [file join $root meas cicsom_meas.tcl]
source [file join $root meas cicsom_model.tcl]
source [file join $root meas cicsom_spur.tcl]

namespace eval bench {
    variable root
    variable dir
}
set bench::root $root

# The carrier's and the RF's levels of the locked rows, and the IF.
set P_CAR -30.0
set P_RF -40.0
set F_IF 40e6
set DF 2e6
# A locked side needs at least half the free-running swing (design-review finding R18).
set AMIN 0.5
# The tune's settling time constant (doc/notes 13: the varactor gates' bias RC and the tune level,
# about 40 ns); the model only uses it when BAND or VTUNE move while it runs.
set TAU_TUNE 40e-9

proc vav {pdbm} { expr {sqrt(2*50*1e-3*pow(10, $pdbm/10.0))} }

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc env_need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    return $::env($name)
}

# spice_run NAME DECK PRE -> the run's folder: writes NAME/run.sp (a title, the header, the netlist,
# the lines PRE, then DECK without its title line and without its own .include of spice/ cells,
# which the netlist supplies) and NAME/.spiceinit (one thread; the same settings as signoff's runs).
proc spice_run {name deck pre} {
    set d [file join $bench::dir $name]
    file mkdir $d
    set f [open [file join $bench::root $deck]]
    set lines [lrange [split [read $f] \n] 1 end]
    close $f
    set out [list "* cicsom model bench: $name ($deck)" \
        ".include [env_need SIGNOFF_HEADER]" ".include [env_need SIGNOFF_NETLIST]"]
    lappend out {*}$pre
    foreach l $lines {
        if {[regexp -nocase {^\s*\.include\s+spice/} $l]} continue
        lappend out {*}[inline $l $d]
    }
    set f [open [file join $d run.sp] w]
    puts $f [join $out \n]
    close $f
    set f [open [file join $d .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    puts $f "setcs sourcepath = ( \$sourcepath '$bench::root' )"
    close $f
    return $d
}

# inline LINE D -> the line, or, for an .include of one of the project's bench files (the frame),
# that file's lines, each included file in turn; an .include of spice/cicsom.spice (the macro,
# which is not a leaf cell) is read in too. $ROOT becomes the project's root, and the logic's image
# that the macro's d_cosim names is linked into the run folder D as cosim.vvp (ngspice lowers the
# case of a path in sim_args), as signoff does for its own decks.
proc inline {line d} {
    if {![regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
        set line [string map [list {$ROOT} $bench::root] $line]
        if {[regexp {sim_args\s*=\s*\[\s*"([^"]+)"} $line -> img]} {
            if {![file exists $img]} { error "the logic's image $img is missing (make logic-cosim)" }
            file delete [file join $d cosim.vvp]
            file link -symbolic [file join $d cosim.vvp] $img
            regsub {sim_args\s*=\s*\[\s*"[^"]+"} $line {sim_args=["./cosim.vvp"} line
        }
        return [list $line]
    }
    if {![regexp {^(bench/.*\.inc|spice/cicsom\.spice|spice/cicsom_coil\.spice)$} $path]} {
        return [list $line]
    }
    set out {}
    foreach l [split [slurp [file join $bench::root $path]] \n] {
        lappend out {*}[inline $l $d]
    }
    return $out
}

# start D -> a channel to ngspice running D/run.sp (output in D/run.log); run.log.cmd marks the start
proc start {d} {
    set f [open [file join $d run.log.cmd] w]
    puts $f "ngspice -b run.sp > run.log 2>&1"
    close $f
    return [open |[list sh -c "cd '$d' && exec ngspice -b run.sp > run.log 2>&1" 2>@1] r]
}

# finish CHAN D: wait for the run; an error if ngspice failed
proc finish {ch d} {
    read $ch
    if {[catch {close $ch} msg]} {
        error "ngspice failed in $d: $msg (see [file join $d run.log])"
    }
}

# vvp ARGS -> the model's output; an error with its output if vvp fails
proc vvp {args} {
    if {[catch {exec vvp -n [file join $bench::dir model cicsom_run.vvp] {*}$args 2>@1} out]} {
        error "the model failed ($args): $out"
    }
    return $out
}

# model_theta ARGS -> the model's locked phase in degrees at one offset; an error if it is not
# locked or not settled
proc model_theta {params band vt vdd df} {
    set out [vvp +cicsom_params=$params +mode=phase +band=$band +vtune=$vt +vdd=$vdd \
        +pdbm=$::P_CAR +df_hz=$df]
    set r [cicsom::model::read_figures $out {locked} "model phase at $df Hz"]
    if {[dict get $r locked] != 1} { error "the model is not locked at $df Hz: $out" }
    return [dict get [cicsom::model::read_figures $out {theta_deg flock_hz ffree_hz} "model phase"] theta_deg]
}

cicsom::meas::post model {
    set bench::dir [cicsom::meas::run_dir]
    set vdd [cicsom::model::num [env_need SIGNOFF_VDD] SIGNOFF_VDD]
    set corner [env_need SIGNOFF_CORNER]
    env_need SIGNOFF_HEADER
    env_need SIGNOFF_NETLIST

    # --- g_inj: the input buffer's AC run ---
    set d [spice_run inbuf bench/model_inbuf.sp {}]
    finish [start $d] $d
    set g [cicsom::model::read_log [file join $d run.log]]
    set ginj [cicsom::model::fig $g g_inj_s "inbuf run"]
    set ginj_rf [cicsom::model::fig $g g_inj_rf_s "inbuf run"]
    set icar [expr {$ginj*[vav $P_CAR]}]
    set irf [expr {$ginj_rf*[vav $P_RF]}]

    # --- the core run, the IF amplifier's bench and the whole macro's phase, side by side ---
    set dc [spice_run core bench/model_core.sp [list .control "let icar = $icar" "let irf = $irf" .endc]]
    set dm [spice_run macro bench/model_macro.sp {}]
    set da [spice_run ifamp bench/ifamp.sp {}]
    set chans [list [start $dc] $dc [start $dm] $dm [start $da] $da]
    set errs {}
    foreach {ch d} $chans {
        if {[catch {finish $ch $d} msg]} { lappend errs $msg }
    }
    if {[llength $errs]} { error [join $errs "; "] }

    # core: k_core, CG at CS, pushing, table
    set c [cicsom::model::read_log [file join $dc run.log]]
    lassign [lindex [cicsom::model::need $c chan 1 "core run"] 0] c_ok c_band c_vt c_ff
    if {$c_ok != 1} { error "core run: no channel found (band $c_band, VTUNE $c_vt V, [format %.6g $c_ff] Hz)" }
    lassign [cicsom::model::need $c iq 2 "core run"] rp rm
    set sp [cicsom::model::side $rp $AMIN]
    set sm [cicsom::model::side $rm $AMIN]
    set dth [cicsom::model::wrap180 [expr {[dict get $sm theta_deg] - [dict get $sp theta_deg]}]]
    set fl_core [cicsom::model::lock_range [dict get $sp df] [dict get $sm df] $dth]
    set kcore [expr {$fl_core/$icar}]
    set a_if [expr {pow(10, [dict get [cicsom::model::read_figures [slurp [file join $da run.log]] \
        {gain40_db} "ifamp run"] gain40_db]/20.0)}]
    set cgs {}
    foreach s [list $sp $sm] {
        # CG at this side: g_inj at the RF, times the CS node's IF per ampere of RF current, times
        # the IF amplifier's gain
        lappend cgs [expr {-[dict get $s df]/$fl_core}] \
            [expr {$ginj_rf*[dict get $s cs_amp]/$irf*$a_if}]
    }
    lassign [cicsom::model::cg_line {*}$cgs] cg0 cg1
    set push [cicsom::model::push_slope [cicsom::model::need $c push 2 "core run"]]
    set tab [cicsom::model::table [cicsom::model::need $c table 8 "core run"]]

    # macro: the transistors' locked phase at 0 and +2 MHz
    set m [cicsom::model::read_log [file join $dm run.log]]
    lassign [lindex [cicsom::model::need $m chan 1 "macro run"] 0] m_ok m_band m_vt m_ff
    if {$m_ok != 1} { error "macro run: no channel found" }
    if {$m_band != 0 && $m_band != 1} { error "macro run: band $m_band is neither 0 nor 1" }
    set m_band [expr {int($m_band)}]
    lassign [cicsom::model::need $m iq 2 "macro run"] r0 r2
    set s0 [cicsom::model::side $r0 $AMIN]
    set s2 [cicsom::model::side $r2 $AMIN]

    # --- the parameters, the model ---
    set params [file join $bench::dir cicsom_params.txt]
    cicsom::model::write_params $params [dict create corner $corner vdd0_v $vdd \
        ffree_vt_v [dict get $tab vt] ffree_b0_hz [dict get $tab b0] ffree_b1_hz [dict get $tab b1] \
        push_hz_per_v $push g_inj_s $ginj g_inj_rf_s $ginj_rf k_core_hz_per_a $kcore \
        cg0_vv $cg0 cg1_vv $cg1 tau_tune_s $TAU_TUNE f_if_hz $F_IF] \
        "cicsom Adler model parameters at corner $corner, written by models/model_bench.tcl from\
        \nthe block runs in this folder (inbuf, core, ifamp); generated, not edited."
    file mkdir [file join $bench::dir model]
    if {[catch {exec iverilog -g2012 -o [file join $bench::dir model cicsom_run.vvp] \
            [file join $root models cicsom.sv] [file join $root models cicsom_run.sv] 2>@1} out]} {
        error "iverilog failed: $out"
    }
    # the model at the macro's own channel and offsets (the carrier's offsets as the macro applied them)
    set th0 [model_theta $params $m_band $m_vt $vdd [dict get $s0 df]]
    set th2 [model_theta $params $m_band $m_vt $vdd [dict get $s2 df]]
    set err [cicsom::model::phase_err [dict get $s0 theta_deg] [dict get $s2 theta_deg] $th0 $th2]

    # the lock-range sweep
    set out [vvp +cicsom_params=$params +mode=range +band=$m_band +vtune=$m_vt +vdd=$vdd \
        +pmin=-45 +pmax=-15 +pstep=2.5]
    set f [open [file join $bench::dir lockrange.csv] w]
    puts $f "# the model's lock range against carrier power at corner $corner (models/model_bench.tcl)"
    puts $f "corner,pdbm,flock_sim_hz,flock_formula_hz"
    set nr 0
    foreach line [split $out \n] {
        if {[regexp {^range\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> p fs ff]} {
            puts $f "$corner,$p,$fs,$ff"
            incr nr
        }
    }
    close $f
    if {$nr < 2} { error "the model's range sweep printed $nr points: $out" }
    set lr30 [dict get [cicsom::model::read_figures $out {lock_range_30_mhz} "model range"] lock_range_30_mhz]

    # the shared-FM record and its IF sidebands
    set rec [file join $bench::dir fm_record.txt]
    set out [vvp +cicsom_params=$params +mode=fm +band=$m_band +vtune=$m_vt +vdd=$vdd \
        +pdbm=$P_CAR +prf=$P_RF +fif=$F_IF +dev=300e3 +rate=100e3 +inside=1e6 \
        +tsettle=2e-6 +trec=30e-6 +dt_out=0.5e-9 +out=$rec]
    set fm [cicsom::model::read_figures $out {fm_points fm_locked} "model fm"]
    if {[dict get $fm fm_locked] != 1} { error "the model's shared-FM record is not locked throughout: $out" }
    set spur [cicsom::spur::measure $rec $F_IF 100e3 3]

    # --- figures ---
    cicsom::meas::figure phase_err_deg $err %.4g
    cicsom::meas::figure fm_spur_dbc [dict get $spur worst_dbc] %.4g
    cicsom::meas::figure lock_range_30_mhz $lr30 %.4g
    cicsom::meas::figure macro_dphase_deg [cicsom::model::wrap180 \
        [expr {[dict get $s2 theta_deg] - [dict get $s0 theta_deg]}]] %.4g
    cicsom::meas::figure model_dphase_deg [cicsom::model::wrap180 [expr {$th2 - $th0}]] %.4g
    cicsom::meas::figure f_free_ghz [expr {$m_ff/1e9}] %.6g
    cicsom::meas::figure core_fl_mhz [expr {$fl_core/1e6}] %.4g
    cicsom::meas::figure g_inj_ms [expr {$ginj*1e3}] %.4g
    cicsom::meas::figure k_core_ghz_per_ma [expr {$kcore/1e12}] %.4g
    cicsom::meas::figure ifamp_gain40_db [expr {20*log10($a_if)}] %.4g
    cicsom::meas::figure cg_model_db [expr {20*log10($cg0 - $cg1*$DF/$fl_core)}] %.4g
    cicsom::meas::figure push_block_mhz_v [expr {$push/1e6}] %.4g
}
