# cicsom_meas.tcl: the measures behind the benches' post scripts (namespace cicsom::meas).
#
# Inputs are what the decks write into the run folder:
#   waveforms  ngspice wrdata with wr_singlescale and wr_vecnames: a header of names, the first
#              being "time", then one row of %e numbers per time point, time strictly increasing
#              (non-uniform steps). Columns are found by name.
#   parameters BENCH.par, lines "name value"; unknown names are ignored.
#
# The definitions follow the architecture's bench definitions. Every proc raises a Tcl error with a
# plain message when its input cannot be measured (missing file or column, garbled line, too few
# samples, a window outside the record, a missing parameter); a post script turns that into a
# non-zero exit with no figure printed. A figure is only ever a measured number.

package require Tcl 8.6

namespace eval cicsom::meas {
    namespace export read_par read_wave window_check rising_crossings frequency wrap unwrap \
        circ_mean carrier_phases lock locked_over dft_amp start points_per_ns gap_hz \
        figure post run_dir
    variable figures {}
}

# ---------------------------------------------------------------------------------------------
# Reading

# read_par PATH NAMES -> dict of the named parameters, as doubles.
# Each non-blank line is "name value"; a line of any other shape, a non-numeric value, a needed
# name given twice or missing is an error. Other names are not judged beyond their line's shape.
proc cicsom::meas::read_par {path names} {
    if {![file readable $path]} {
        error "parameter file $path is missing or unreadable"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set found [dict create]
    set ln 0
    foreach line [split $text \n] {
        incr ln
        set line [string trim $line]
        if {$line eq ""} continue
        if {[catch {llength $line} n] || $n != 2} {
            error "$path line $ln: expected \"name value\", got \"$line\""
        }
        lassign $line name value
        if {$name ni $names} continue
        if {![string is double -strict $value] || [catch {expr {double($value)}} v]
                || $v != $v || abs($v) == Inf} {
            error "$path line $ln: parameter $name has a non-numeric value \"$value\""
        }
        if {[dict exists $found $name]} {
            error "$path line $ln: parameter $name is given twice"
        }
        dict set found $name $v
    }
    set missing {}
    foreach name $names {
        if {![dict exists $found $name]} { lappend missing $name }
    }
    if {[llength $missing]} {
        error "$path: missing parameter(s) [join $missing {, }]"
    }
    return $found
}

# read_wave PATH COLUMNS -> dict: key "time" and each named column, lists of doubles.
# Checks every row: the header's number of fields, numbers only, time strictly increasing; blank
# lines only at the end. A 1.5 M-row, 3-column file reads in 8-9 s: the file is read whole,
# each row is taken by one scan in a loop compiled for the file's number of columns, and the
# characters and the total count of fields are checked over the whole text at once.
proc cicsom::meas::read_wave {path columns} {
    if {![file readable $path]} {
        error "waveform file $path is missing or unreadable"
    }
    set f [open $path r]
    fconfigure $f -translation lf -buffersize 4000000
    set data [read $f]
    close $f
    set nl [string first \n $data]
    if {$nl < 0} {
        error "$path: no data rows after the header"
    }
    set hdr [string range $data 0 [expr {$nl - 1}]]
    if {[catch {llength $hdr} n] || $n < 2 || [lindex $hdr 0] ne "time"} {
        error "$path: header must be whitespace-separated names starting with \"time\", got \"[string trim $hdr]\""
    }
    set idx {}
    foreach c [linsert $columns 0 time] {
        set k [lsearch -exact $hdr $c]
        if {$k < 0} {
            error "$path: no column \"$c\" in the header ([string trim $hdr])"
        }
        if {[lsearch -exact -start [expr {$k + 1}] $hdr $c] >= 0} {
            error "$path: column \"$c\" appears twice in the header"
        }
        lappend idx $k
    }
    set lines [split $data \n]
    # Letters other than the exponent's e make a row garbled (this also refuses nan and inf).
    if {[regexp -indices -start $nl {[^-+.0-9eE \t\n\r]} $data bad]} {
        error "$path line [line_of $lines [lindex $bad 0]]: garbled row \"[string trim [lindex $lines [expr {[line_of $lines [lindex $bad 0]] - 1}]]]\""
    }
    # The row loop, compiled for this file: one scan a row must convert exactly n numbers.
    set fmt [string repeat " %e" $n]
    append fmt " %s"
    set vars {}
    for {set k 0} {$k < $n} {incr k} { lappend vars v$k }
    set loop "set ln 0\nset rows 0\nset blank 0\n"
    foreach k $idx { append loop "set c$k {}\n" }
    append loop "foreach line \$lines \{\n incr ln\n if \{\$ln == 1\} continue\n"
    append loop " if \{\[scan \$line [list $fmt] $vars extra\] != $n\} \{\n"
    append loop "  if \{\[string trim \$line\] eq {}\} \{ incr blank; continue \}\n"
    append loop "  return -code error \$ln\n \}\n"
    append loop " if \{\$blank\} \{ return -code error \$ln \}\n"
    append loop " incr rows\n"
    foreach k $idx { append loop " lappend c$k \$v$k\n" }
    append loop "\}\nreturn \[list \$rows"
    foreach k $idx { append loop " \$c$k" }
    append loop "\]"
    if {[catch {apply [list lines $loop] $lines} cols]} {
        set ln $cols
        set line [string trim [lindex $lines [expr {$ln - 1}]]]
        if {[catch {llength $line} k] || $k != $n} {
            error "$path line $ln: garbled row (expected $n fields, got $k): \"$line\""
        }
        error "$path line $ln: garbled row (not a number): \"$line\""
    }
    set rows [lindex $cols 0]
    if {$rows < 2} {
        error "$path: $rows data row(s), too few samples"
    }
    # A field split in two (1.2.3 scans as 1.2 and .3) shows in the total count of fields.
    if {[catch {llength $data} nf] || $nf != $n * ($rows + 1)} {
        set ln 1
        foreach line [lrange $lines 1 end] {
            incr ln
            if {[catch {llength $line} k] || ($k != $n && [string trim $line] ne "")} {
                error "$path line $ln: garbled row (expected $n fields, got $k): \"[string trim $line]\""
            }
        }
        error "$path: garbled data ($nf fields for $rows rows of $n)"
    }
    unset data lines
    set T [lindex $cols 1]
    set tp -Inf
    set ln 1
    foreach t $T {
        incr ln
        if {!($t > $tp)} {
            error "$path line $ln: time $t does not increase (previous $tp)"
        }
        set tp $t
    }
    set out [dict create time $T]
    foreach c $columns v [lrange $cols 2 end] {
        dict set out $c $v
    }
    return $out
}

# line_of LINES AT -> the 1-based line number holding character AT of the text split into LINES.
proc cicsom::meas::line_of {lines at} {
    set pos 0
    set ln 0
    foreach line $lines {
        incr ln
        incr pos [expr {[string length $line] + 1}]
        if {$pos > $at} { return $ln }
    }
    return $ln
}

# ---------------------------------------------------------------------------------------------
# Windows and zero crossings

# window_check T T0 T1 WHAT: error unless T0 <= T1 lie inside the record.
proc cicsom::meas::window_check {T t0 t1 what} {
    set a [lindex $T 0]
    set b [lindex $T end]
    if {!($t0 <= $t1)} {
        error "$what: window \[$t0, $t1\] s is empty or reversed"
    }
    if {$t0 < $a || $t1 > $b} {
        error "$what: window \[$t0, $t1\] s lies outside the record \[$a, $b\] s"
    }
}

# Index of the first sample at or after t (T sorted), and of the last at or before t.
proc cicsom::meas::idx_ge {T t} {
    set i [lsearch -sorted -increasing -real -bisect $T $t]
    if {$i < 0 || [lindex $T $i] < $t} { incr i }
    return $i
}
proc cicsom::meas::idx_le {T t} {
    return [lsearch -sorted -increasing -real -bisect $T $t]
}

# rising_crossings T V T0 T1 -> times of the rising zero crossings of V inside [T0, T1],
# each linearly interpolated between the sample below zero and the one at or above it.
proc cicsom::meas::rising_crossings {T V t0 t1} {
    set i0 [idx_le $T $t0]
    if {$i0 < 0} { set i0 0 }
    set i1 [expr {[idx_ge $T $t1]}]
    if {$i1 >= [llength $T]} { set i1 [expr {[llength $T] - 1}] }
    set out {}
    set tp [lindex $T $i0]
    set vp [lindex $V $i0]
    foreach t [lrange $T $i0+1 $i1] v [lrange $V $i0+1 $i1] {
        if {$vp < 0.0 && $v >= 0.0} {
            set tc [expr {$tp - $vp * ($t - $tp) / ($v - $vp)}]
            if {$tc >= $t0 && $tc <= $t1} { lappend out $tc }
        }
        set tp $t
        set vp $v
    }
    return $out
}

# frequency T V T0 T1 -> Hz: f = (N-1)/(t_last - t_first) over the N rising crossings in the
# window; at least 50 whole cycles, and at least 8 samples a cycle so that the crossings are real.
proc cicsom::meas::frequency {T V t0 t1} {
    window_check $T $t0 $t1 "frequency"
    set tc [rising_crossings $T $V $t0 $t1]
    set n [llength $tc]
    if {$n < 51} {
        error "frequency: [expr {max($n - 1, 0)}] cycles in \[$t0, $t1\] s, at least 50 needed"
    }
    set ta [lindex $tc 0]
    set tb [lindex $tc end]
    set cycles [expr {$n - 1}]
    set samples [expr {[idx_le $T $tb] - [idx_ge $T $ta] + 1}]
    if {$samples < 8 * $cycles} {
        error "frequency: $samples samples over $cycles cycles, too few samples to follow the signal"
    }
    return [expr {$cycles / ($tb - $ta)}]
}

# points_per_ns T A B -> time points per ns inside [A, B] (the step check of finding R7).
proc cicsom::meas::points_per_ns {T a b} {
    window_check $T $a $b "points per ns"
    if {!($b > $a)} { error "points per ns: empty window \[$a, $b\] s" }
    set n [expr {[idx_le $T $b] - [idx_ge $T $a] + 1}]
    return [expr {$n / (($b - $a) * 1e9)}]
}

# ---------------------------------------------------------------------------------------------
# Phase against the carrier

# wrap DEG -> the same angle in (-180, 180].
proc cicsom::meas::wrap {d} {
    set r [expr {fmod($d, 360.0)}]
    if {$r > 180.0} {
        set r [expr {$r - 360.0}]
    } elseif {$r <= -180.0} {
        set r [expr {$r + 360.0}]
    }
    return $r
}

# unwrap PHIS -> the sequence made continuous: each step is the wrapped difference.
proc cicsom::meas::unwrap {phis} {
    if {![llength $phis]} { return {} }
    set u [lindex $phis 0]
    set p $u
    set out [list $u]
    foreach x [lrange $phis 1 end] {
        set u [expr {$u + [wrap [expr {$x - $p}]]}]
        set p $x
        lappend out $u
    }
    return $out
}

# circ_mean PHIS -> circular mean in degrees, in (-180, 180].
proc cicsom::meas::circ_mean {phis} {
    set s 0.0
    set c 0.0
    foreach x $phis {
        set r [expr {$x * acos(-1) / 180.0}]
        set s [expr {$s + sin($r)}]
        set c [expr {$c + cos($r)}]
    }
    return [wrap [expr {atan2($s, $c) * 180.0 / acos(-1)}]]
}

# carrier_phases TCS FC TC -> phi_k = wrap(-360*f_c*(t_k - t_c)) for each crossing t_k.
# The carrier is A*sin(2*pi*f_c*(t - t_c)), so a core that crosses zero before the carrier
# leads it and reads positive.
proc cicsom::meas::carrier_phases {tcs fc tc} {
    set out {}
    foreach t $tcs {
        set cyc [expr {$fc * ($t - $tc)}]
        lappend out [wrap [expr {-360.0 * ($cyc - floor($cyc))}]]
    }
    return $out
}

# The unwrapped phase assumes one crossing per carrier cycle. cycles_seen TCS FC T0 T1 returns ""
# when the crossings cover [T0, T1] with one crossing a carrier cycle, else why not: a cycle lost
# (the core stopped, or slipped 360 degrees between two crossings) is a phase that no unwrap sees.
proc cicsom::meas::cycles_seen {tcs fc t0 t1} {
    set n [llength $tcs]
    if {$n < 2} {
        return "[llength $tcs] zero crossing(s) in \[$t0, $t1\] s"
    }
    set ta [lindex $tcs 0]
    set tb [lindex $tcs end]
    if {($ta - $t0) * $fc > 1.5 || ($t1 - $tb) * $fc > 1.5} {
        return "the crossings do not cover \[$t0, $t1\] s (first [expr {$ta*1e9}] ns, last [expr {$tb*1e9}] ns)"
    }
    set expect [expr {round(($tb - $ta) * $fc)}]
    if {$n - 1 != $expect} {
        return "[expr {$n - 1}] cycles where the carrier has $expect"
    }
    return ""
}

# lock T V FC TC -> dict {locked 0|1 t_L s lock_ns ns phase_deg final reason text}.
# Locked at t_L (the architecture's bench definitions, findings R6): from t_L on, phi stays within
# +-10 deg of its final value (circular mean over the last 100 ns of the record); the unwrapped phi
# drifts < 5 deg over the last 1 us; the record extends >= 1 us past t_c and t_end - t_L >= 1 us.
# t_L is the earliest crossing from which every later phi is within +-10 deg of the final value.
# Not locked: locked 0, and no t_L, lock_ns or phase_deg in the dict.
proc cicsom::meas::lock {T V fc tc} {
    set t_end [lindex $T end]
    if {$tc < [lindex $T 0]} {
        error "lock: the carrier starts at $tc s, before the record ([lindex $T 0] s)"
    }
    if {!($fc > 0)} { error "lock: carrier frequency $fc Hz" }
    set no [dict create locked 0]
    if {$t_end - $tc < 1e-6} {
        return [dict set no reason "the record ends [format %.1f [expr {($t_end-$tc)*1e9}]] ns after the carrier, less than 1 us"]
    }
    set tcs [rising_crossings $T $V $tc $t_end]
    set n [llength $tcs]
    set samples [expr {[llength $T] - [idx_ge $T $tc]}]
    if {$samples < 8 * ($t_end - $tc) * $fc} {
        error "lock: $samples samples over [expr {round(($t_end - $tc) * $fc)}] carrier cycles, too few samples"
    }
    if {$n < 2} {
        return [dict set no reason "no oscillation after the carrier ($n crossings)"]
    }
    set phis [carrier_phases $tcs $fc $tc]
    # final value: circular mean over the last 100 ns
    set k100 [lsearch -sorted -increasing -real -bisect $tcs [expr {$t_end - 100e-9}]]
    if {$k100 < 0 || [lindex $tcs $k100] < $t_end - 100e-9} { incr k100 }
    if {$k100 >= $n} {
        return [dict set no reason "no crossing in the last 100 ns"]
    }
    set final [circ_mean [lrange $phis $k100 end]]
    # t_L: after the last crossing that lies more than 10 deg from the final value
    set kl 0
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        if {abs([wrap [expr {[lindex $phis $k] - $final}]]) > 10.0} {
            set kl [expr {$k + 1}]
            break
        }
    }
    if {$kl >= $n} {
        return [dict set no reason "the phase is not within 10 deg of its final value at the end"]
    }
    set tl [lindex $tcs $kl]
    if {$t_end - $tl < 1e-6} {
        return [dict set no reason "within 10 deg only from [format %.1f [expr {($tl-$tc)*1e9}]] ns, [format %.1f [expr {($t_end-$tl)*1e9}]] ns before the end: not confirmed over 1 us"]
    }
    set why [cycles_seen [lrange $tcs $kl end] $fc $tl $t_end]
    if {$why ne ""} {
        return [dict set no reason "after t_L: $why"]
    }
    # drift over the last 1 us
    set k1 [lsearch -sorted -increasing -real -bisect $tcs [expr {$t_end - 1e-6}]]
    incr k1
    set u [unwrap [lrange $phis $k1 end]]
    set drift [expr {[tcl::mathfunc::max {*}$u] - [tcl::mathfunc::min {*}$u]}]
    if {!($drift < 5.0)} {
        return [dict set no reason "the phase drifts [format %.2f $drift] deg over the last 1 us"]
    }
    return [dict create locked 1 t_L $tl lock_ns [expr {($tl - $tc) * 1e9}] phase_deg $final \
        drift_deg $drift reason "locked"]
}

# locked_over T V FC TC W0 W1 ?TB? -> dict {locked 0|1 drift_deg d reason text}: the core is locked
# over the window when the unwrapped phase against the carrier drifts < 5 deg in it (finding R5).
# TB, when given and above 0, is the period of a modulation that the bench itself puts on the phase
# (the IF in convert and receive: the RF sideband wobbles the locked core's phase at f_IF by a few
# degrees; the ripple in the ripple bench): the drift is then the spread of the phase's means over
# the window's whole blocks of TB, so a wobble at that rate is not read as drift while a slip or a
# beat still is. Without TB the drift is the spread of the phase at every crossing.
proc cicsom::meas::locked_over {T V fc tc w0 w1 {tb 0}} {
    window_check $T $w0 $w1 "locked over the window"
    if {$w0 < $tc} {
        error "locked over the window: the window starts at $w0 s, before the carrier ($tc s)"
    }
    set samples [expr {[idx_le $T $w1] - [idx_ge $T $w0] + 1}]
    if {$samples < 8 * ($w1 - $w0) * $fc} {
        error "locked over the window: $samples samples over [expr {round(($w1 - $w0) * $fc)}] carrier cycles, too few samples"
    }
    set tcs [rising_crossings $T $V $w0 $w1]
    if {[llength $tcs] < 2} {
        return [dict create locked 0 reason "[llength $tcs] zero crossing(s) in the window"]
    }
    set u [unwrap [carrier_phases $tcs $fc $tc]]
    if {$tb > 0} {
        set nb [expr {int(floor(($w1 - $w0) / $tb + 1e-9))}]
        if {$nb < 2} {
            error "locked over the window: the window holds $nb block(s) of $tb s, at least 2 needed"
        }
        set means {}
        for {set b 0} {$b < $nb} {incr b} {
            set ta [expr {$w0 + $b * $tb}]
            set tz [expr {$ta + $tb}]
            set sum 0.0
            set cnt 0
            foreach t $tcs p $u {
                if {$t >= $ta && $t < $tz} {
                    set sum [expr {$sum + $p}]
                    incr cnt
                }
            }
            if {$cnt == 0} {
                return [dict create locked 0 reason "no crossing in block $b of the window"]
            }
            lappend means [expr {$sum / $cnt}]
        }
        set u $means
    }
    set drift [expr {[tcl::mathfunc::max {*}$u] - [tcl::mathfunc::min {*}$u]}]
    set d [format %.2f $drift]
    if {!($drift < 5.0)} {
        return [dict create locked 0 drift_deg $drift reason "the phase drifts $d deg over the window"]
    }
    set why [cycles_seen $tcs $fc $w0 $w1]
    if {$why ne ""} {
        return [dict create locked 0 drift_deg $drift reason "drift $d deg, but $why"]
    }
    return [dict create locked 1 drift_deg $drift reason "locked over the window, drift $d deg"]
}

# ---------------------------------------------------------------------------------------------
# Tone amplitude

# Linear interpolation of V at time t, with i the index of the last sample at or before t.
proc cicsom::meas::interp {T V i t} {
    set ta [lindex $T $i]
    if {$ta == $t || $i + 1 >= [llength $T]} { return [lindex $V $i] }
    set tb [lindex $T $i+1]
    set va [lindex $V $i]
    set vb [lindex $V $i+1]
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# dft_amp T X F T0 N -> amplitude of X at F over [T0, T0 + N/F]: A = (2/T)*|int x(t) e^(-j2pi f t) dt|
# by the trapezoidal rule over the samples, the window's ends interpolated.
proc cicsom::meas::dft_amp {T X f t0 n} {
    if {!($f > 0)} { error "tone amplitude: frequency $f Hz" }
    if {$n != round($n) || $n < 1} {
        error "tone amplitude: $n periods, a whole number of at least 1 is needed"
    }
    set tw [expr {$n / $f}]
    set t1 [expr {$t0 + $tw}]
    window_check $T $t0 $t1 "tone amplitude at $f Hz"
    set i0 [idx_le $T $t0]
    set i1 [idx_le $T $t1]
    set ts [list $t0]
    set xs [list [interp $T $X $i0 $t0]]
    set j0 [idx_ge $T $t0]
    if {[lindex $T $j0] == $t0} { incr j0 }
    set j1 $i1
    if {[lindex $T $j1] == $t1} { incr j1 -1 }
    if {$j1 - $j0 + 1 < 8 * $n} {
        error "tone amplitude at $f Hz: [expr {$j1 - $j0 + 1}] samples over $n periods, too few samples"
    }
    lappend ts {*}[lrange $T $j0 $j1] $t1
    lappend xs {*}[lrange $X $j0 $j1] [interp $T $X $i1 $t1]
    set w [expr {2.0 * acos(-1) * $f}]
    set re 0.0
    set im 0.0
    set tp $t0
    set xp [lindex $xs 0]
    set cp $xp
    set sp 0.0
    foreach t [lrange $ts 1 end] x [lrange $xs 1 end] {
        set a [expr {$w * ($t - $t0)}]
        set c [expr {$x * cos($a)}]
        set s [expr {$x * sin($a)}]
        set h [expr {0.5 * ($t - $tp)}]
        set re [expr {$re + $h * ($c + $cp)}]
        set im [expr {$im + $h * ($s + $sp)}]
        set cp $c
        set sp $s
        set tp $t
    }
    return [expr {2.0 / $tw * hypot($re, $im)}]
}

# ---------------------------------------------------------------------------------------------
# Start-up

# start T V TEN -> dict {started 0|1 t_start s start_ns ns amp_v V reason text}.
# Peaks are the local maxima of V after the enable's 50 % point TEN; the final amplitude is the
# mean of the peaks in the last 100 ns; start is the first peak from which every later peak stays
# above both 0.3 V and 80 % of the final amplitude. No peak in the last 100 ns: no amp_v.
proc cicsom::meas::start {T V ten} {
    set t_end [lindex $T end]
    if {$ten < [lindex $T 0] || $ten >= $t_end} {
        error "start: enable edge at $ten s lies outside the record \[[lindex $T 0], $t_end\] s"
    }
    if {$t_end - $ten < 100e-9} {
        error "start: the record ends [expr {($t_end-$ten)*1e9}] ns after the enable edge, less than 100 ns"
    }
    set i [idx_ge $T $ten]
    if {$i < 1} { set i 1 }
    set pt {}
    set pv {}
    set vp [lindex $V $i-1]
    set v [lindex $V $i]
    foreach t [lrange $T $i end-1] vn [lrange $V $i+1 end] {
        if {$v > $vp && $v >= $vn} {
            lappend pt $t
            lappend pv $v
        }
        set vp $v
        set v $vn
    }
    set tail {}
    foreach t $pt v $pv {
        if {$t >= $t_end - 100e-9} { lappend tail $v }
    }
    if {![llength $tail]} {
        return [dict create started 0 reason "no peak in the last 100 ns"]
    }
    set amp [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
    set thr [expr {max(0.3, 0.8 * $amp)}]
    set ks [llength $pv]
    for {set k [expr {[llength $pv] - 1}]} {$k >= 0} {incr k -1} {
        if {!([lindex $pv $k] > $thr)} break
        set ks $k
    }
    if {$ks >= [llength $pv]} {
        return [dict create started 0 amp_v $amp reason "the last peaks stay below [format %.3f $thr] V"]
    }
    set ts [lindex $pt $ks]
    return [dict create started 1 t_start $ts start_ns [expr {($ts - $ten) * 1e9}] amp_v $amp \
        reason "started"]
}

# ---------------------------------------------------------------------------------------------
# Tuning coverage

# gap_hz BANDS LO HI -> the longest stretch of [LO, HI] covered by no band; BANDS is a list of
# {fa fb} pairs, each band covering [min, max] of its pair. 0 when covered, HI - LO when no band
# reaches the range.
proc cicsom::meas::gap_hz {bands lo hi} {
    set iv {}
    foreach b $bands {
        set a [tcl::mathfunc::min {*}$b]
        set z [tcl::mathfunc::max {*}$b]
        lappend iv [list $a $z]
    }
    set cur $lo
    set gap 0.0
    foreach b [lsort -real -index 0 $iv] {
        lassign $b a z
        if {$z <= $cur} continue
        if {$a > $cur} {
            set gap [expr {max($gap, min($a, $hi) - $cur)}]
        }
        set cur [expr {max($cur, $z)}]
        if {$cur >= $hi} break
    }
    if {$cur < $hi} {
        set gap [expr {max($gap, $hi - $cur)}]
    }
    return $gap
}

# ---------------------------------------------------------------------------------------------
# Post-script frame

# run_dir -> the run folder named by SIGNOFF_DIR.
proc cicsom::meas::run_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR $::env(SIGNOFF_DIR) is not a folder"
    }
    return $::env(SIGNOFF_DIR)
}

# figure NAME VALUE ?FMT?: keep a figure; post prints them all only once the whole script ran.
proc cicsom::meas::figure {name value {fmt %.6g}} {
    variable figures
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "figure $name: \"$value\" is not a finite number"
    }
    lappend figures $name [format $fmt $value]
}

# post NAME BODY: run a post script's body; on any error print it to stderr and exit 1 with no
# figure on stdout, else print "name = number" for each figure kept.
proc cicsom::meas::post {name body} {
    variable figures
    set figures {}
    if {[catch {uplevel #0 $body} msg]} {
        puts stderr "$name: error: $msg"
        exit 1
    }
    if {![llength $figures]} {
        puts stderr "$name: error: no figure measured"
        exit 1
    }
    foreach {n v} $figures {
        puts "$n = $v"
    }
    exit 0
}
