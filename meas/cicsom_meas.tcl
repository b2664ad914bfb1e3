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
        free_running channel free_window figure post run_dir
    variable figures {}
}

# ---------------------------------------------------------------------------------------------
# Reading

# read_par PATH NAMES ?OPTIONAL? -> dict of the named parameters, as doubles.
# Each non-blank line is "name value"; a line of any other shape, a non-numeric value, a needed
# name given twice or missing is an error. The names in OPTIONAL are read with the same checks when
# present and left out of the dict when absent. Other names are not judged beyond their line's
# shape.
proc cicsom::meas::read_par {path names {optional {}}} {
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
        if {$name ni $names && $name ni $optional} continue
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
# Checks every row: the header's number of fields, numbers only, time never decreasing; blank
# lines only at the end. Rows that repeat the time before them (ngspice writes XSPICE's event
# iterations at one instant as repeated time points, doc/notes 79) are dropped but the last of the
# run, so the time returned strictly increases. A 1.5 M-row, 3-column file reads in 8-9 s: the file is read whole,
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
    set dup {}
    set i -1
    foreach t $T {
        incr ln
        incr i
        if {$t == $tp} {
            # a repeated time point (XSPICE's event iterations at one instant): the later row wins
            lappend dup [expr {$i - 1}]
        } elseif {!($t > $tp)} {
            error "$path line $ln: time $t does not increase (previous $tp)"
        }
        set tp $t
    }
    set vals [lrange $cols 1 end]
    if {[llength $dup]} {
        set vals [lmap v $vals {
            set keep {}
            set j 0
            set k [lindex $dup 0]
            set d 0
            foreach x $v {
                if {$j == $k} {
                    incr d
                    set k [lindex $dup $d]
                    if {$k eq ""} { set k -1 }
                } else {
                    lappend keep $x
                }
                incr j
            }
            set keep
        }]
        if {[llength [lindex $vals 0]] < 2} {
            error "$path: [llength [lindex $vals 0]] distinct time point(s), too few samples"
        }
    }
    set out [dict create time [lindex $vals 0]]
    foreach c $columns v [lrange $vals 1 end] {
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
# Cycle peaks and the free-running reference

# cycle_peaks T V TCS -> one value per pair of successive crossings in TCS: the largest sample of V
# between them. A core that stops while the carrier's feed-through still crosses zero at the
# carrier's rate keeps its crossings but not its peaks (finding R18).
proc cicsom::meas::cycle_peaks {T V tcs} {
    set out {}
    if {[llength $tcs] < 2} { return $out }
    set ia [idx_ge $T [lindex $tcs 0]]
    foreach tb [lrange $tcs 1 end] {
        set ib [idx_le $T $tb]
        lappend out [tcl::mathfunc::max {*}[lrange $V $ia [expr {max($ia, $ib)}]]]
        set ia [expr {$ib + 1}]
    }
    return $out
}

# free_running T V T0 T1 -> dict {f_hz F amp_v A}: the free-running frequency over [T0, T1] (the
# proc frequency: interpolated rising crossings, >= 50 cycles) and amplitude, the mean of the cycle
# peaks between those crossings. A is the reference of the lock judge's amplitude rule.
proc cicsom::meas::free_running {T V t0 t1} {
    set f [frequency $T $V $t0 $t1]
    set pk [cycle_peaks $T $V [rising_crossings $T $V $t0 $t1]]
    set a [expr {[tcl::mathop::+ {*}$pk] / [llength $pk]}]
    if {!($a > 0)} {
        error "free-running amplitude over \[$t0, $t1\] s is $a V"
    }
    return [dict create f_hz $f amp_v $a]
}

# channel PAR FILE: the channel that the deck's own search chose (finding R10), echoed as the
# figures band and vtune_v; PAR holds band and vtune_v as read from FILE. band must be 0 or 1.
proc cicsom::meas::channel {par file} {
    set b [dict get $par band]
    if {$b != 0 && $b != 1} {
        error "$file: band = $b, 0 or 1 expected"
    }
    figure band [expr {int($b)}] %d
    figure vtune_v [dict get $par vtune_v] %.4f
}

# free_window PAR FILE ?TC?: the free-running window [t_free0_s, t_free1_s] of PAR must be ordered
# and, when TC is given, end by the carrier's start TC (the reference is the core before the carrier).
proc cicsom::meas::free_window {par file {tc ""}} {
    set a [dict get $par t_free0_s]
    set b [dict get $par t_free1_s]
    if {!($a < $b)} {
        error "$file: t_free0_s ($a) must come before t_free1_s ($b)"
    }
    if {$tc ne "" && !($b <= $tc)} {
        error "$file: the free-running window ends at t_free1_s = $b s, after the carrier's start $tc s"
    }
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

# slope XS YS -> the least-squares slope of YS against XS (at least two distinct XS).
proc cicsom::meas::slope {xs ys} {
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set dx [expr {$x - $mx}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($y - $my)}]
    }
    return [expr {$sxy / $sxx}]
}

# The lock rules of the architecture's definitions (findings R6, R17, R18), shared by lock and
# locked_over: the phase within +-10 deg of its final value, its least-squares slope over at least
# 1 us under 5 deg/us, every cycle's peak at least 50 % of the free-running amplitude.
namespace eval cicsom::meas {
    variable band_deg 10.0
    variable slope_max 5.0
    variable amp_min 0.5
    variable span_min 1e-6
}

# lock T V FC TC AFREE -> dict {locked 0|1 t_L s lock_ns ns phase_deg final slope_deg_us s
# amp_ratio r reason text}. Locked at t_L: from t_L on, every phase phi_k (at the rising crossings,
# against the carrier) stays within +-10 deg of the final value (circular mean over the last 100 ns
# of the record), every cycle's peak stays >= 50 % of AFREE (the free-running amplitude), no
# carrier cycle passes without its crossing, and t_end - t_L >= 1 us; and the least-squares slope
# of the unwrapped phase over the last 1 us is under 5 deg/us. t_L is the crossing after the last
# one that breaks the phase or the amplitude rule, so a phase that enters the band, overshoots out
# of it and comes back is locked from its last entry, not its first. lock_ns = (t_L - TC) in ns.
# Not locked: locked 0, a reason, and no t_L, lock_ns or phase_deg.
proc cicsom::meas::lock {T V fc tc afree} {
    variable band_deg
    variable slope_max
    variable amp_min
    variable span_min
    set t_end [lindex $T end]
    if {$tc < [lindex $T 0]} {
        error "lock: the carrier starts at $tc s, before the record ([lindex $T 0] s)"
    }
    if {!($fc > 0)} { error "lock: carrier frequency $fc Hz" }
    if {!($afree > 0)} { error "lock: free-running amplitude $afree V" }
    set no [dict create locked 0]
    if {$t_end - $tc < $span_min} {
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
    set k100 [idx_ge $tcs [expr {$t_end - 100e-9}]]
    if {$k100 >= $n} {
        return [dict set no reason "no crossing in the last 100 ns"]
    }
    set final [circ_mean [lrange $phis $k100 end]]
    # peak k belongs to the cycle from crossing k to crossing k + 1 (the last crossing has none)
    set pk [cycle_peaks $T $V $tcs]
    set athr [expr {$amp_min * $afree}]
    # t_L: the crossing after the last one whose phase, or whose cycle's peak, is out
    set kl 0
    set out ""
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set dp [wrap [expr {[lindex $phis $k] - $final}]]
        set at [format %.1f [expr {([lindex $tcs $k] - $tc) * 1e9}]]
        if {abs($dp) > $band_deg} {
            set kl [expr {$k + 1}]
            set out "the phase is [format %.1f $dp] deg from its final value at $at ns after the carrier"
            break
        }
        if {$k < $n - 1 && [lindex $pk $k] < $athr} {
            set kl [expr {$k + 1}]
            set out "the cycle peak [format %.4f [lindex $pk $k]] V is under [expr {round($amp_min*100)}] % of the free-running [format %.4f $afree] V at $at ns after the carrier"
            break
        }
    }
    if {$kl >= $n} {
        return [dict set no reason "not locked at the end: $out, the last crossing"]
    }
    set tl [lindex $tcs $kl]
    if {$t_end - $tl < $span_min} {
        set left [format %.1f [expr {($t_end-$tl)*1e9}]]
        return [dict set no reason "not confirmed over 1 us: $out, and the next crossing $left ns before the end"]
    }
    set why [cycles_seen [lrange $tcs $kl end] $fc $tl $t_end]
    if {$why ne ""} {
        return [dict set no reason "after t_L: $why"]
    }
    # slope over the last 1 us
    set k1 [idx_ge $tcs [expr {$t_end - $span_min}]]
    set u [unwrap [lrange $phis $k1 end]]
    set sl [expr {[slope [lrange $tcs $k1 end] $u] * 1e-6}]
    if {!(abs($sl) < $slope_max)} {
        return [dict set no reason "the phase's fitted line drifts [format %.2f $sl] deg over the last 1 us, under 5 needed"]
    }
    set amin [tcl::mathfunc::min {*}[lrange $pk $kl end]]
    return [dict create locked 1 t_L $tl lock_ns [expr {($tl - $tc) * 1e9}] phase_deg $final \
        slope_deg_us $sl amp_ratio [expr {$amin / $afree}] reason "locked"]
}

# locked_over T V FC TC W0 W1 AFREE ?TB? ?EVENTS? -> dict {locked 0|1 slope_deg_us s dev_deg d
# amp_ratio r seg_slopes_deg_us {..} reason text}: the lock judge of a measuring window [W0, W1]
# (findings R5, R17, R18). The judge spans max(1 us, W1 - W0) ending at W1; over that span the core
# is locked when no carrier cycle passes without its crossing, every cycle's peak is >= 50 % of
# AFREE (the free-running amplitude), the unwrapped phase stays within +-10 deg of its final value
# and its least-squares slope is under 5 deg/us. A span that reaches back before the carrier (or
# the record) is not locked: the record does not hold 1 us of lock before the window's end.
# EVENTS, a list of times, are the deck's own known changes (the convert bench's carrier-level
# steps): each moves the locked phase by a few degrees and settles in tens of ns. The events inside
# the span cut it into segments, and the slope is fitted over the whole span with a free offset
# for each segment and one common slope (phase = a_k + b*t on segment k), so that a genuine drift
# is still seen across the whole span while a step at a known time is not taken for one. Besides,
# within each segment, the least-squares slope of the part after its first 100 ns must be under
# 5 deg/us too when that part is at least 300 ns long, so that a drift confined to one segment is
# not hidden by the flat others. With events given, the +-10 deg band is about each segment's own final
# value (each carrier level is a locked state of its own; Adler moves the phase by asin(df/f_L),
# which at a weak corner's -30 dBm can exceed 10 deg between levels), over the segment less the
# first 100 ns after the latest step at or before its start. Without events the span is one segment. An event inside the window
# or less than 100 ns before its start is an error (the window would hold the step's transient).
# Event times within 20 ps are taken as equal: the decks echo times to six digits (10 ps at us).
# TB, when given and above 0, is the period of a modulation that the bench itself puts on the phase
# (the IF in convert and receive: the RF sideband wobbles the locked core's phase at f_IF; the
# ripple in the ripple bench): the phase is then taken as its means over each segment's whole
# blocks of TB counted back from the segment's end (W1 for the last), at the blocks' centres, the
# final value being the last block's mean, so that a wobble at that rate is neither slope nor
# excursion (a block never straddles an event; a segment's leading part shorter than TB is not
# judged). Without TB the phase is taken at every crossing and its final value is the mean over the
# last 100 ns.
namespace eval cicsom::meas {
    variable settle_min 100e-9
    variable part_min 300e-9
    variable t_tol 20e-12
}
proc cicsom::meas::locked_over {T V fc tc w0 w1 afree {tb 0} {events {}}} {
    variable band_deg
    variable slope_max
    variable amp_min
    variable span_min
    variable settle_min
    variable part_min
    variable t_tol
    window_check $T $w0 $w1 "locked over the window"
    if {$w0 < $tc} {
        error "locked over the window: the window starts at $w0 s, before the carrier ($tc s)"
    }
    if {!($fc > 0)} { error "locked over the window: carrier frequency $fc Hz" }
    if {!($afree > 0)} { error "locked over the window: free-running amplitude $afree V" }
    set span [expr {max($span_min, $w1 - $w0)}]
    set s0 [expr {$w1 - $span}]
    # the segments' bounds: the events strictly inside the span
    set cuts {}
    foreach e $events {
        if {![string is double -strict $e] || $e != $e || abs($e) == Inf} {
            error "locked over the window: event time \"$e\" is not a number"
        }
        if {$e > $w0 - $settle_min + $t_tol && $e < $w1 - $t_tol} {
            error "locked over the window: the window \[$w0, $w1\] s starts [format %.1f [expr {($w0 - $e)*1e9}]] ns after the step at $e s; at least 100 ns needed"
        }
        if {$e > $s0 && $e < $w1 - $t_tol} { lappend cuts $e }
    }
    set bounds [concat [list $s0] [lsort -real -unique $cuts] [list $w1]]
    set held [expr {$w1 - max($tc, [lindex $T 0])}]
    if {$held < $span * (1 - 1e-9)} {
        return [dict create locked 0 reason "the record holds [format %.1f [expr {$held*1e9}]] ns of carrier before the window's end, [format %.1f [expr {$span*1e9}]] ns needed"]
    }
    set samples [expr {[idx_le $T $w1] - [idx_ge $T $s0] + 1}]
    if {$samples < 8 * $span * $fc} {
        error "locked over the window: $samples samples over [expr {round($span * $fc)}] carrier cycles, too few samples"
    }
    set tcs [rising_crossings $T $V $s0 $w1]
    set why [cycles_seen $tcs $fc $s0 $w1]
    if {$why ne ""} {
        return [dict create locked 0 reason "over \[[format %.1f [expr {$s0*1e9}]], [format %.1f [expr {$w1*1e9}]]\] ns: $why"]
    }
    set pk [cycle_peaks $T $V $tcs]
    set ratio [expr {[tcl::mathfunc::min {*}$pk] / $afree}]
    set u [unwrap [carrier_phases $tcs $fc $tc]]
    # the phase's points: x (s), y (deg), the segment's index, and where the point's data start
    set xs {}
    set ys {}
    set ks {}
    set ss {}
    set nseg [expr {[llength $bounds] - 1}]
    if {$tb > 0} {
        set nb 0
        for {set k 0} {$k < $nseg} {incr k} {
            set a [lindex $bounds $k]
            set z [lindex $bounds $k+1]
            set nbk [expr {int(floor(($z - $a) / $tb + 1e-9))}]
            for {set b [expr {$nbk - 1}]} {$b >= 0} {incr b -1} {
                set tz [expr {$z - $b * $tb}]
                set ta [expr {$tz - $tb}]
                set sum 0.0
                set cnt 0
                foreach t $tcs p $u {
                    if {$t >= $ta && $t < $tz} {
                        set sum [expr {$sum + $p}]
                        incr cnt
                    }
                }
                if {$cnt == 0} {
                    error "locked over the window: no crossing in a block of $tb s"
                }
                lappend xs [expr {$ta + 0.5 * $tb}]
                lappend ys [expr {$sum / $cnt}]
                lappend ks $k
                lappend ss $ta
            }
            incr nb $nbk
        }
        if {$nb < 2} {
            error "locked over the window: the span holds $nb block(s) of $tb s, at least 2 needed"
        }
        set final [lindex $ys end]
    } else {
        set k 0
        foreach t $tcs p $u {
            while {$k < $nseg - 1 && $t >= [lindex $bounds $k+1]} { incr k }
            lappend xs $t
            lappend ys $p
            lappend ks $k
            lappend ss $t
        }
        set k100 [idx_ge $tcs [expr {$w1 - 100e-9}]]
        set tail [lrange $u $k100 end]
        set final [expr {[tcl::mathop::+ {*}$tail] / double([llength $tail])}]
    }
    # the +-10 deg band: about the final value, or with steps about each segment's own final value
    # (each carrier level is a locked state of its own), leaving out the first 100 ns after each
    # step, the level's own transient, as the windows do
    set dev 0.0
    if {![llength $events]} {
        foreach y $ys {
            set dev [expr {max($dev, abs($y - $final))}]
        }
    } else {
        for {set k 0} {$k < $nseg} {incr k} {
            # the segment's start, or 100 ns after the latest step at or before it (a span may
            # start on a step, or within 100 ns after one)
            set a [lindex $bounds $k]
            foreach e $events {
                if {$e <= [lindex $bounds $k] + $t_tol} { set a [expr {max($a, $e + $settle_min)}] }
            }
            set z [lindex $bounds $k+1]
            set py {}
            set px {}
            foreach x $xs y $ys kk $ks st $ss {
                if {$kk == $k && $st >= $a - $t_tol} {
                    lappend px $x
                    lappend py $y
                }
            }
            if {![llength $py]} continue
            if {$tb > 0} {
                set fk [lindex $py end]
            } else {
                set tail {}
                foreach x $px y $py {
                    if {$x >= $z - 100e-9} { lappend tail $y }
                }
                if {![llength $tail]} { set tail [list [lindex $py end]] }
                set fk [expr {[tcl::mathop::+ {*}$tail] / double([llength $tail])}]
            }
            foreach y $py {
                set dev [expr {max($dev, abs($y - $fk))}]
            }
        }
    }
    # one common slope, a free offset a segment; with events given, over each segment less the first
    # 100 ns after the latest step at or before its start (a level's own transient, which would
    # otherwise bias the slope by degrees a microsecond)
    if {[llength $events]} {
        set fx {}
        set fy {}
        set fk {}
        foreach x $xs y $ys kk $ks st $ss {
            set a [lindex $bounds $kk]
            foreach e $events {
                if {$e <= [lindex $bounds $kk] + $t_tol} { set a [expr {max($a, $e + $settle_min)}] }
            }
            if {$st >= $a - $t_tol} {
                lappend fx $x
                lappend fy $y
                lappend fk $kk
            }
        }
        set sl [expr {[seg_slope $fx $fy $fk] * 1e-6}]
    } else {
        set sl [expr {[seg_slope $xs $ys $ks] * 1e-6}]
    }
    # each segment's own slope over its part after its first 100 ns, when that part is >= 300 ns
    set segsl {}
    set segbad {}
    for {set k 0} {$k < $nseg} {incr k} {
        set a [expr {[lindex $bounds $k] + $settle_min}]
        set z [lindex $bounds $k+1]
        if {$z - $a < $part_min * (1 - 1e-9)} continue
        set px {}
        set py {}
        foreach x $xs y $ys kk $ks st $ss {
            if {$kk == $k && $st >= $a - $t_tol} {
                lappend px $x
                lappend py $y
            }
        }
        if {[llength $px] < 2} {
            error "locked over the window: [llength $px] point(s) of the phase over \[$a, $z\] s, at least 2 needed"
        }
        set s [expr {[slope $px $py] * 1e-6}]
        lappend segsl $s
        if {!(abs($s) < $slope_max)} {
            lappend segbad "[format %.2f $s] deg/us over \[[format %.1f [expr {$a*1e9}]], [format %.1f [expr {$z*1e9}]]\] ns"
        }
    }
    set r [dict create slope_deg_us $sl dev_deg $dev amp_ratio $ratio seg_slopes_deg_us $segsl]
    set what "slope [format %.2f $sl] deg/us, within [format %.2f $dev] deg of the final value[expr {$nseg > 1 ? { (each segment's, after its step's first 100 ns)} : {}}], least peak [format %.1f [expr {$ratio*100}]] % of free-running, over [format %.1f [expr {$span*1e9}]] ns"
    if {$nseg > 1} {
        append what " in $nseg segments cut at the steps at [join [lmap e [lrange $bounds 1 end-1] {format %.1f [expr {$e*1e9}]}] {, }] ns (segment slopes [join [lmap s $segsl {format %.2f $s}] {, }] deg/us)"
    }
    set bad {}
    if {!($ratio >= $amp_min)} { lappend bad "peak under [expr {round($amp_min*100)}] %" }
    if {!(abs($sl) < $slope_max)} { lappend bad "slope not under 5 deg/us" }
    if {[llength $segbad]} { lappend bad "a segment's slope not under 5 deg/us: [join $segbad {; }]" }
    if {!($dev <= $band_deg)} { lappend bad "phase outside +-10 deg" }
    if {[llength $bad]} {
        return [dict merge $r [dict create locked 0 reason "not locked ([join $bad {, }]): $what"]]
    }
    return [dict merge $r [dict create locked 1 reason "locked: $what"]]
}

# seg_slope XS YS KS -> the least-squares slope b of YS = a_k + b*XS, with a free offset a_k for
# each segment index in KS and one common slope: b = sum_k Sxy_k / sum_k Sxx_k, each sum about the
# segment's own means (a segment of one point adds nothing).
proc cicsom::meas::seg_slope {xs ys ks} {
    foreach x $xs y $ys k $ks {
        dict lappend gx $k $x
        dict lappend gy $k $y
    }
    set sxx 0.0
    set sxy 0.0
    dict for {k gxs} $gx {
        set gys [dict get $gy $k]
        set n [llength $gxs]
        set mx [expr {[tcl::mathop::+ {*}$gxs] / double($n)}]
        set my [expr {[tcl::mathop::+ {*}$gys] / double($n)}]
        foreach x $gxs y $gys {
            set dx [expr {$x - $mx}]
            set sxx [expr {$sxx + $dx * $dx}]
            set sxy [expr {$sxy + $dx * ($y - $my)}]
        }
    }
    if {!($sxx > 0)} { error "locked over the window: no segment holds two points of the phase" }
    return [expr {$sxy / $sxx}]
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

# solve A B -> x with A x = B (A a list of rows), by Gaussian elimination with partial pivoting.
proc cicsom::meas::solve {a b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} {
        lset a $i [concat [lindex $a $i] [lindex $b $i]]
    }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $p $c])} { set p $r }
        }
        if {[lindex $a $p $c] == 0.0} { error "tone amplitude: singular baseline fit" }
        set tmp [lindex $a $c]
        lset a $c [lindex $a $p]
        lset a $p $tmp
        set piv [lindex $a $c $c]
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set m [expr {[lindex $a $r $c] / $piv}]
            if {$m == 0.0} continue
            set row {}
            foreach x [lindex $a $r] y [lindex $a $c] { lappend row [expr {$x - $m * $y}] }
            lset a $r $row
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set s [lindex $a $r $n]
        for {set c [expr {$r + 1}]} {$c < $n} {incr c} {
            set s [expr {$s - [lindex $a $r $c] * [lindex $x $c]}]
        }
        lset x $r [expr {$s / [lindex $a $r $r]}]
    }
    return $x
}

# tone_fit T X F T0 N -> dict {amp A raw R baseline {b0 .. b5}} over the window [T0, T0 + N/F],
# N >= 4 whole periods of F, the window's ends interpolated, every integral over the samples by the
# trapezoidal rule (exact for X linear between samples).
#   raw  the single-bin DFT of X as it is, (2/T_w)*|int x(t) e^(-j 2 pi F (t - T0)) dt|;
#   amp  the same bin of X minus a baseline b(u) = b0 + b1 u + .. + b5 u^5, u = 2(t - T0)/T_w - 1
#        (finding R16): a level that settles across the window is a ramp (and a curve) whose
#        projection on the bin, 2s/(2 pi F) for a slope s over whole periods, reads as tone.
# The baseline is fitted by least squares to the moving mean of X over one period of F, taken at
# 128 points from P/2 to T_w - P/2 (P = 1/F), against the same moving mean of each power of u. The
# mean over a whole period holds none of the tone at F, nor of its harmonics (the 40 MHz IF is the
# 8th of the 5 MHz ripple), so the fit takes nothing of the tone: for X a quintic plus tones at
# whole multiples of F, amp is the tone's amplitude to rounding. A polynomial fitted to X itself
# would also take a part of any strong tone beside the one measured, which the removal then puts
# into the bin; a tapered window would change the bin's response to every neighbouring tone. The
# degree, 5, is what follows a level settling by 1.4 mV (tau 400 ns) from the start of a 1 us
# window of 5 periods to 0.1 % of a 54 uV tone (tests/test_baseline.tcl).
proc cicsom::meas::tone_fit {T X f t0 n} {
    if {!($f > 0)} { error "tone amplitude: frequency $f Hz" }
    if {$n != round($n) || $n < 4} {
        error "tone amplitude: $n periods, a whole number of at least 4 is needed"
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
    set k2 [expr {2.0 / $tw}]
    # one pass: the running integral of x (for the moving means), and the bins of x and of u^k;
    # the sums of h*cos(a)*u^j and h*sin(a)*u^j for j = 0..5 (c0..c5, s0..s5) are written out term by
    # term below, each power from the last by one multiplication by u
    foreach v {xc xs_ c0 c1 c2 c3 c4 c5 s0 s1 s2 s3 s4 s5} { set $v 0.0 }
    set cum [list 0.0]
    set acc 0.0
    set nt [llength $ts]
    set tp [lindex $ts 0]
    set xp [lindex $xs 0]
    for {set k 0} {$k < $nt} {incr k} {
        set t [lindex $ts $k]
        set x [lindex $xs $k]
        if {$k == 0} {
            set h [expr {0.5 * ([lindex $ts 1] - $t)}]
        } else {
            if {$k == $nt - 1} {
                set h [expr {0.5 * ($t - $tp)}]
            } else {
                set h [expr {0.5 * ([lindex $ts $k+1] - $tp)}]
            }
            set acc [expr {$acc + 0.5 * ($t - $tp) * ($x + $xp)}]
            lappend cum $acc
        }
        set tp $t
        set xp $x
        set u [expr {$k2 * ($t - $t0) - 1.0}]
        set a [expr {$w * ($t - $t0)}]
        set c [expr {$h * cos($a)}]
        set s [expr {$h * sin($a)}]
        set xc [expr {$xc + $c * $x}]
        set xs_ [expr {$xs_ + $s * $x}]
        set c0 [expr {$c0 + $c}]
        set s0 [expr {$s0 + $s}]
        set c [expr {$c * $u}]
        set s [expr {$s * $u}]
        set c1 [expr {$c1 + $c}]
        set s1 [expr {$s1 + $s}]
        set c [expr {$c * $u}]
        set s [expr {$s * $u}]
        set c2 [expr {$c2 + $c}]
        set s2 [expr {$s2 + $s}]
        set c [expr {$c * $u}]
        set s [expr {$s * $u}]
        set c3 [expr {$c3 + $c}]
        set s3 [expr {$s3 + $s}]
        set c [expr {$c * $u}]
        set s [expr {$s * $u}]
        set c4 [expr {$c4 + $c}]
        set s4 [expr {$s4 + $s}]
        set c5 [expr {$c5 + $c * $u}]
        set s5 [expr {$s5 + $s * $u}]
    }
    # moving means over one period at 128 points, and the normal equations of the baseline
    set p [expr {1.0 / $f}]
    set deg 5
    set G [lrepeat [expr {$deg + 1}] [lrepeat [expr {$deg + 1}] 0.0]]
    set r [lrepeat [expr {$deg + 1}] 0.0]
    set m 128
    for {set j 0} {$j < $m} {incr j} {
        set tc [expr {$t0 + 0.5 * $p + ($tw - $p) * $j / ($m - 1.0)}]
        set ta [expr {$tc - 0.5 * $p}]
        set tb [expr {$tc + 0.5 * $p}]
        set mean [expr {([integral_to $ts $xs $cum $tb] - [integral_to $ts $xs $cum $ta]) / $p}]
        set ua [expr {$k2 * ($ta - $t0) - 1.0}]
        set ub [expr {$k2 * ($tb - $t0) - 1.0}]
        set bs {}
        for {set i 0} {$i <= $deg} {incr i} {
            lappend bs [expr {(pow($ub, $i + 1) - pow($ua, $i + 1)) / (($i + 1) * ($ub - $ua))}]
        }
        for {set i 0} {$i <= $deg} {incr i} {
            set bi [lindex $bs $i]
            lset r $i [expr {[lindex $r $i] + $bi * $mean}]
            for {set l 0} {$l <= $deg} {incr l} {
                lset G $i $l [expr {[lindex $G $i $l] + $bi * [lindex $bs $l]}]
            }
        }
    }
    set b [solve $G $r]
    set re $xc
    set im $xs_
    foreach bk $b ck [list $c0 $c1 $c2 $c3 $c4 $c5] sk [list $s0 $s1 $s2 $s3 $s4 $s5] {
        set re [expr {$re - $bk * $ck}]
        set im [expr {$im - $bk * $sk}]
    }
    return [dict create amp [expr {2.0 / $tw * hypot($re, $im)}] \
        raw [expr {2.0 / $tw * hypot($xc, $xs_)}] baseline $b]
}

# integral_to TS XS CUM T -> the integral of x from TS's first time to T, x linear between samples
# (CUM holds the integral up to each sample).
proc cicsom::meas::integral_to {ts xs cum t} {
    set i [idx_le $ts $t]
    if {$i < 0} { set i 0 }
    if {$i >= [llength $ts] - 1} { set i [expr {[llength $ts] - 2}] }
    set ta [lindex $ts $i]
    set tb [lindex $ts $i+1]
    set xa [lindex $xs $i]
    set xt [expr {$xa + ([lindex $xs $i+1] - $xa) * ($t - $ta) / ($tb - $ta)}]
    return [expr {[lindex $cum $i] + 0.5 * ($t - $ta) * ($xa + $xt)}]
}

# dft_amp T X F T0 N -> the amplitude of X at F over [T0, T0 + N/F], N whole periods: the
# single-bin DFT after the fitted baseline is removed (tone_fit, above; finding R16).
proc cicsom::meas::dft_amp {T X f t0 n} {
    return [dict get [tone_fit $T $X $f $t0 $n] amp]
}

# ---------------------------------------------------------------------------------------------
# Start-up

# start T V TEN TSTOP -> dict {started 0|1 t_start s start_ns ns amp_v V reason text}.
# The record must reach TSTOP, the deck's intended stop time (5 ps allowed for rounding), or it is
# an error: the last 100 ns of a cut record would stand in for the final amplitude (finding R19).
# Peaks are the local maxima of V after the enable's 50 % point TEN. The final amplitude is steady
# when the means of the peaks over the last 100 ns and over the 100 ns before it differ by at most
# 3 % of the last; amp_v is then the last mean, and start is the first peak from which every later
# peak stays above both 0.3 V and 80 % of amp_v. An envelope that is not steady (still rising, or
# still falling) gives started 0 with the two means in the reason, and no start_ns or amp_v.
proc cicsom::meas::start {T V ten tstop} {
    set t_end [lindex $T end]
    if {$t_end < $tstop - 5e-12} {
        error "start: the record ends at [format %.3f [expr {$t_end*1e9}]] ns, before the deck's stop time [format %.3f [expr {$tstop*1e9}]] ns: the run was cut"
    }
    if {$ten < [lindex $T 0] || $ten >= $t_end} {
        error "start: enable edge at $ten s lies outside the record \[[lindex $T 0], $t_end\] s"
    }
    if {$t_end - $ten < 200e-9} {
        error "start: the record ends [expr {($t_end-$ten)*1e9}] ns after the enable edge, less than 200 ns"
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
    set last {}
    set prev {}
    foreach t $pt v $pv {
        if {$t >= $t_end - 100e-9} {
            lappend last $v
        } elseif {$t >= $t_end - 200e-9} {
            lappend prev $v
        }
    }
    if {![llength $last] || ![llength $prev]} {
        return [dict create started 0 reason "no peak in one of the last two 100 ns blocks"]
    }
    set amp [expr {[tcl::mathop::+ {*}$last] / [llength $last]}]
    set amp0 [expr {[tcl::mathop::+ {*}$prev] / [llength $prev]}]
    if {!(abs($amp - $amp0) <= 0.03 * $amp)} {
        return [dict create started 0 reason "the envelope is not steady: peak means [format %.4f $amp0] V and [format %.4f $amp] V over the last two 100 ns differ by [format %.1f [expr {100*abs($amp-$amp0)/$amp}]] %, 3 % allowed"]
    }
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
