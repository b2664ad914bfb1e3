# test_lockrange.tcl: tools/lockrange.tcl, which writes doc/data/lockrange.csv from a lock-range run
# (make lockrange, outside CI), on synthetic run folders: each corner's spec/model/CORNER/
# lockrange.csv (the Adler model's sweep) and spec/lockrange_mNN/CORNER/post.log (post_lock's
# figures at -NN dBm). The transistor points are made by Adler's law from a chosen lock range f_L and
# offsets: theta_m - theta_p = asin(df_p/f_L) + asin(-df_m/f_L), phase_half_deg = -(that)/2 (the
# side above f_free lags: post_lock prints wrap(phase_p - phase_m)/2, negative, as the macro's run
# does, -29.672 deg at -30 dBm, tt), so that the tool must give back f_L. Generated into
# tests/cases/gen/lockrange/. Run alone (tclsh tests/test_lockrange.tcl) or through tests/all.tcl.

source [file join [file dirname [file normalize [info script]]] common.tcl]

set G [fresh [file join $waves::gendir lockrange]]
set pi [expr {acos(-1)}]



# half DFP DFM FL (MHz) -> phase_half_deg by Adler's law, the + side lagging
proc half {dfp dfm fl} {
    expr {-(asin(double($dfp) / $fl) + asin(-double($dfm) / $fl)) * 90.0 / $::pi}
}

# The run: each corner's model sweep {pdbm flock_sim_hz flock_formula_hz} and transistor points
# {NN {df_p df_m f_L}} (MHz), the offsets unequal and the lock ranges different at every point.
set model {
    tt      {{-45 1.449148e+06 1.448794e+06} {-40 2.576989e+06 2.576360e+06} {-30 8.15e+06 8.14e+06}}
    ss_cold {{-45 1.2e+06 1.2e+06} {-30 6.5e+06 6.4e+06}}
    ff_hot  {{-42.5 2.2e+06 2.1e+06} {-20 2.0e+07 1.99e+07}}
}
set trans {
    tt      {40 {2 -2 4} 30 {3 -5 10} 20 {4 -4 16}}
    ss_cold {40 {2 -2 2.5} 30 {2 -3 6} 20 {2 -2 20}}
    ff_hot  {40 {1 -3 5} 30 {2 -2 8} 20 {4 -4 40}}
}
# lr_make NAME -> the run folder NAME/run
proc lr_make {name} {
    set d [folder $name]
    set run [file join $d run]
    dict for {c rows} $::model {
        set t "# the model's lock range against carrier power at corner $c (models/model_bench.tcl)\ncorner,pdbm,flock_sim_hz,flock_formula_hz\n"
        foreach r $rows { append t [join [linsert $r 0 $c] ,] \n }
        put_mkdir [file join $run spec model $c lockrange.csv] $t
    }
    dict for {c pts} $::trans {
        foreach {p v} $pts {
            lassign $v dfp dfm fl
            lr_log $run $c $p $dfp $dfm [half $dfp $dfm $fl]
        }
    }
    return $run
}
# lr_log RUN CORNER NN DFP DFM HALF: post_lock's log at -NN dBm; HALF "" leaves phase_half_deg out
# (a side that did not lock)
proc lr_log {run c p dfp dfm h} {
    set t "post_lock: inj p side: free-running 0.6114 V; locked\nf_free_ghz = 2.442072\nband = 0\n"
    append t "offset_p_mhz = $dfp\noffset_m_mhz = $dfm\nlocked_p = 1\nlocked_m = 1\n"
    if {$h ne ""} { append t "phase_half_deg = $h\n" }
    append t "step_ok = 1\n"
    put_mkdir [file join $run spec lockrange_m$p $c post.log] $t
}
proc rows {path} { lsearch -all -inline -not -glob [split [string trim [slurp $path]] \n] #* }

# By hand: the transistor points give back their f_L; the Adler estimate f_L = f0/(2Q) *
# (gm V_c/2) / ((2/pi) I_tail) with V_c = sqrt(100 * 1 mW * 10^(P/10)): at -30 dBm V_c = 10 mV,
# 122 MHz * 1.25e-4 / 1.909859e-3 = 7.9849 MHz, and in proportion to V_c: -40 dBm 2.5250, -45 dBm
# 1.4199, -42.5 dBm 1.8935, -20 dBm 25.2504 MHz. The model's points are its sweep's simulated column, in MHz.
test lockrange-1 {a whole run: each corner's model, transistor and Adler rows, in order} -body {
    set run [lr_make l1]
    set out [file join $::G l1 lockrange.csv]
    set r [tool lockrange.tcl $run $out abc1234]
    list [dict get $r code] [rows $out]
} -result {0 {corner,pdbm,source,flock_mhz tt,-45,model,1.4491 tt,-40,model,2.5770 tt,-30,model,8.1500 tt,-40,transistor,4.0000 tt,-30,transistor,10.0000 tt,-20,transistor,16.0000 tt,-45,adler,1.4199 tt,-40,adler,2.5250 tt,-30,adler,7.9849 ss_cold,-45,model,1.2000 ss_cold,-30,model,6.5000 ss_cold,-40,transistor,2.5000 ss_cold,-30,transistor,6.0000 ss_cold,-20,transistor,20.0000 ss_cold,-45,adler,1.4199 ss_cold,-30,adler,7.9849 ff_hot,-42.5,model,2.2000 ff_hot,-20,model,20.0000 ff_hot,-40,transistor,5.0000 ff_hot,-30,transistor,8.0000 ff_hot,-20,transistor,40.0000 ff_hot,-42.5,adler,1.8935 ff_hot,-20,adler,25.2504}}

test lockrange-2 {the '#' lines name the commit and the sources} -body {
    set run [lr_make l2]
    set out [file join $::G l2 lockrange.csv]
    tool lockrange.tcl $run $out "abc1234 with uncommitted changes"
    set h [lsearch -all -inline -glob [split [slurp $out] \n] #*]
    list [llength $h] [string match {*at commit abc1234 with uncommitted changes. model: the Adler model*} [join $h " "]]
} -result {5 1}

# The same point read from the macro's own log (tt, -30 dBm): offsets +4.0083 / -4.0042 MHz, half
# the phase difference -29.672 deg. By hand: asin(4.0083/f) + asin(4.0042/f) = 59.344 deg; with
# offsets this close each asin is half of it, f = 4.00625 MHz / sin(29.672 deg) = 8.0929 MHz.
test lockrange-3 {the macro's logged point at -30 dBm, tt: f_L 8.0929 MHz} -body {
    set run [lr_make l3]
    lr_log $run tt 30 4.0083 -4.0042 -29.672
    set out [file join $::G l3 lockrange.csv]
    set r [tool lockrange.tcl $run $out abc1234]
    list [dict get $r code] [lsearch -inline [rows $out] tt,-30,transistor,*]
} -result {0 tt,-30,transistor,8.0929}

# Both orders of the sides: the offsets given the wrong way round (the + side below f_free) fail.
test lockrange-4 {offsets swapped (+ side negative, - side positive) fail, writing nothing} -body {
    set run [lr_make l4]
    lr_log $run ss_cold 20 -2 2 [half 2 -2 20]
    set out [file join $::G l4 lockrange.csv]
    set r [tool lockrange.tcl $run $out abc1234]
    list [dict get $r code] [string match {*offsets -2000000.0 and 2000000.0 are not above and below zero*} [dict get $r err]] \
        [file exists $out]
} -result {1 1 0}

# The sign of the phase difference: by Adler's law the side above f_free lags, so phase_half_deg =
# wrap(phase_p - phase_m)/2 is negative (cicsom::model::lock_range refuses a difference outside
# (0, 180) deg). A positive one (sides swapped or the phase's sign reversed) must fail, not pass as
# the same lock range (it did while the tool took 2*abs(phase_half_deg)).
test lockrange-5 {a phase difference of the wrong sign (phase_half_deg > 0) fails} -body {
    set run [lr_make l5]
    lr_log $run tt 30 3 -5 [expr {-[half 3 -5 10]}]
    set out [file join $::G l5 lockrange.csv]
    set r [tool lockrange.tcl $run $out abc1234]
    list [expr {[dict get $r code] != 0}] [file exists $out]
} -result {1 0}

test lockrange-6 {a side that did not lock (no phase_half_deg), a phase of 0, or one beyond what the offsets allow fails} -body {
    set out {}
    foreach {k h pat} {
        a "" {*post.log: no line "phase_half_deg = number"*}
        b 0 {*phase difference 0.0 deg is not in (0, 180)*}
        c -65 {*130.0 deg is more than the offsets allow*}
    } {
        set run [lr_make l6$k]
        lr_log $run ff_hot 40 4 -2 $h
        set o [file join $::G l6$k lockrange.csv]
        set r [tool lockrange.tcl $run $o abc1234]
        lappend out [list [dict get $r code] [string match $pat [dict get $r err]] [file exists $o]]
    }
    set out
} -result {{1 1 0} {1 1 0} {1 1 0}}

test lockrange-7 {a missing model sweep or post.log, or a figure that is not a number, fails naming it} -body {
    set out {}
    foreach {k pat} {
        a {*no */spec/model/ff_hot/lockrange.csv: the lock-range run did not finish*}
        b {*no */spec/lockrange_m20/ss_cold/post.log: the lock-range run did not finish*}
        c {*offset_m_mhz: "4.0x" is not a number*}
    } {
        set run [lr_make l7$k]
        switch $k {
            a { file delete [file join $run spec model ff_hot lockrange.csv] }
            b { file delete [file join $run spec lockrange_m20 ss_cold post.log] }
            c { lr_log $run tt 40 2 4.0x -30 }
        }
        set o [file join $::G l7$k lockrange.csv]
        set r [tool lockrange.tcl $run $o abc1234]
        lappend out [list [dict get $r code] [string match $pat [dict get $r err]] [file exists $o]]
    }
    set out
} -result {{1 1 0} {1 1 0} {1 1 0}}

# An old CSV stays as it was when the run is incomplete.
test lockrange-8 {an incomplete run leaves the old CSV untouched} -body {
    set run [lr_make l8]
    file delete [file join $run spec lockrange_m40 tt post.log]
    set o [file join $::G l8 lockrange.csv]
    put $o "old\n"
    set r [tool lockrange.tcl $run $o abc1234]
    list [dict get $r code] [slurp $o]
} -result {1 {old
}}

test lockrange-9 {a garbled model sweep fails: another corner's row, a field too many, a word for the lock range, one point} -body {
    set out {}
    foreach {k text pat} {
        a "corner,pdbm,flock_sim_hz,flock_formula_hz\ntt,-45,1.4e6,1.4e6\nss_cold,-40,2.5e6,2.5e6\n" {*garbled line "ss_cold,-40,2.5e6,2.5e6"*}
        b "corner,pdbm,flock_sim_hz,flock_formula_hz\ntt,-45,1.4e6,1.4e6,1\ntt,-40,2.5e6,2.5e6\n" {*garbled line "tt,-45,1.4e6,1.4e6,1"*}
        c "corner,pdbm,flock_sim_hz,flock_formula_hz\ntt,-45,1.4e6,1.4e6\ntt,-40,nan,2.5e6\n" {*"nan" is not a number*}
        d "corner,pdbm,flock_sim_hz,flock_formula_hz\ntt,-45,1.4e6,1.4e6\n" {*fewer than two points*}
    } {
        set run [lr_make l9$k]
        put [file join $run spec model tt lockrange.csv] $text
        set o [file join $::G l9$k lockrange.csv]
        set r [tool lockrange.tcl $run $o abc1234]
        lappend out [list [dict get $r code] [string match $pat [dict get $r err]] [file exists $o]]
    }
    set out
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0}}

# The sweep's fourth column (the model's formula, beside its simulation) is read but never checked:
# a word there passes.
test lockrange-10 {a garbled formula column in the model sweep fails} -body {
    set run [lr_make l10]
    put [file join $run spec model ss_cold lockrange.csv] \
        "corner,pdbm,flock_sim_hz,flock_formula_hz\nss_cold,-45,1.2e6,x\nss_cold,-30,6.5e6,6.4e6\n"
    set o [file join $::G l10 lockrange.csv]
    list [expr {[dict get [tool lockrange.tcl $run $o abc1234] code] != 0}] [file exists $o]
} -result {1 0}

test lockrange-11 {the wrong number of arguments: usage, exit 2} -body {
    set r [tool lockrange.tcl a b]
    list [dict get $r code] [string match {usage: tclsh tools/lockrange.tcl RUN_FOLDER OUT.csv COMMIT*} [dict get $r err]]
} -result {2 1}

# keep the generated folders when a case failed, to look at them
if {$tcltest::numTests(Failed) == 0} { file delete -force $G }
cleanupTests
