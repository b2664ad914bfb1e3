# test_meas.tcl: the measures of meas/cicsom_meas.tcl on synthetic waveforms with known answers.
# Run alone (tclsh tests/test_meas.tcl) or through tests/all.tcl.

source [file join [file dirname [file normalize [info script]]] common.tcl]
uses meas

set G [fresh [file join $waves::gendir meas]]
set pi [expr {acos(-1)}]

# ---------------------------------------------------------------------------------------------
# Reading

test read-1 {a wrdata file in ngspice's layout: columns by name, values as numbers} -body {
    set w [read_wave [file join $here cases wrdata_sample.txt] {ifout vd}]
    list [llength [dict get $w time]] [lindex [dict get $w time] 2] [lindex [dict get $w vd] 3] \
        [lindex [dict get $w ifout] 0]
} -result {5 5e-12 -0.0428525 0.601234567}

test read-2 {a missing column is an error that names it} -body {
    read_wave [file join $here cases wrdata_sample.txt] {vd iout}
} -returnCodes error -match glob -result {*no column "iout"*}

test read-3 {a missing file is an error} -body {
    read_wave [file join $G nothing.txt] {vd}
} -returnCodes error -match glob -result {*missing*}

test read-4 {a non-numeric field is a garbled row, with its line number} -setup {
    set f [open [file join $G g4.txt] w]
    puts $f " time vd"
    puts $f " 0.0e+00 1.0e-01"
    puts $f " 1.0e-12 0.1x"
    puts $f " 2.0e-12 1.0e-01"
    close $f
} -body {
    read_wave [file join $G g4.txt] {vd}
} -returnCodes error -match glob -result {*line 3: garbled row*}

test read-5 {a row with a field missing is a garbled row} -setup {
    set f [open [file join $G g5.txt] w]
    puts $f " time vd ifout"
    puts $f " 0.0e+00 1.0e-01 2.0e-01"
    puts $f " 1.0e-12 1.0e-01"
    puts $f " 2.0e-12 1.0e-01 2.0e-01"
    close $f
} -body {
    read_wave [file join $G g5.txt] {vd}
} -returnCodes error -match glob -result {*line 3: garbled row (expected 3 fields, got 2)*}

test read-6 {nan or inf in a row is refused} -setup {
    foreach bad {nan inf -Inf} {
        set f [open [file join $G g6$bad.txt] w]
        puts $f " time vd"
        puts $f " 0.0e+00 1.0e-01"
        puts $f " 1.0e-12 $bad"
        puts $f " 2.0e-12 1.0e-01"
        close $f
    }
} -body {
    lmap bad {nan inf -Inf} {
        list [catch {read_wave [file join $G g6$bad.txt] {vd}} msg] [string match {*line 3: garbled row*} $msg]
    }
} -result {{1 1} {1 1} {1 1}}

test read-7 {time that goes back is refused} -setup {
    set f [open [file join $G g7.txt] w]
    puts $f " time vd"
    puts $f " 0.0e+00 1.0e-01"
    puts $f " 2.0e-12 1.0e-01"
    puts $f " 1.0e-12 1.0e-01"
    close $f
} -body {
    read_wave [file join $G g7.txt] {vd}
} -returnCodes error -match glob -result {*line 4: time*does not increase*}

# ngspice repeats a time point while XSPICE's events iterate at one instant (doc/notes 79): the run
# of equal times keeps its last row, in every column; the rows before and after stay.
test read-7b {repeated time points: the last row of each run is kept} -setup {
    set f [open [file join $G g7b.txt] w]
    puts $f " time vd ifout"
    puts $f " 0.0e+00 1.0e-01 5.0e-01"
    puts $f " 1.0e-12 2.0e-01 6.0e-01"
    puts $f " 1.0e-12 3.0e-01 7.0e-01"
    puts $f " 1.0e-12 4.0e-01 8.0e-01"
    puts $f " 2.0e-12 5.0e-01 9.0e-01"
    puts $f " 2.0e-12 6.0e-01 1.0e+00"
    puts $f " 3.0e-12 7.0e-01 1.1e+00"
    close $f
} -body {
    set w [read_wave [file join $G g7b.txt] {vd ifout}]
    list [dict get $w time] [dict get $w vd] [dict get $w ifout]
} -result {{0.0 1e-12 2e-12 3e-12} {0.1 0.4 0.6 0.7} {0.5 0.8 1.0 1.1}}

test read-7c {a record of one repeated time point is too short} -setup {
    set f [open [file join $G g7c.txt] w]
    puts $f " time vd"
    puts $f " 1.0e-12 1.0e-01"
    puts $f " 1.0e-12 2.0e-01"
    close $f
} -body {
    read_wave [file join $G g7c.txt] {vd}
} -returnCodes error -match glob -result {*1 distinct time point(s), too few samples*}

test read-8 {a header that does not start with time is refused} -setup {
    set f [open [file join $G g8.txt] w]
    puts $f " 0.0e+00 1.0e-01"
    puts $f " 1.0e-12 1.0e-01"
    close $f
} -body {
    read_wave [file join $G g8.txt] {vd}
} -returnCodes error -match glob -result {*header must be*}

test read-9 {a header alone has too few samples} -setup {
    set f [open [file join $G g9.txt] w]
    puts $f " time vd"
    close $f
} -body {
    read_wave [file join $G g9.txt] {vd}
} -returnCodes error -match glob -result {*too few samples*}

test read-10 {a field written as two numbers (1.2.3) with a field missing is a garbled row} -setup {
    set f [open [file join $G g10.txt] w]
    puts $f " time vd ifout"
    puts $f " 0.0e+00 1.0e-01 2.0e-01"
    puts $f " 1.0e-12 1.2.3"
    puts $f " 2.0e-12 1.0e-01 2.0e-01"
    close $f
} -body {
    read_wave [file join $G g10.txt] {vd}
} -returnCodes error -match glob -result {*line 3: garbled row (expected 3 fields, got 2)*}

test read-11 {blank lines at the end are allowed, a blank line inside is not} -setup {
    set f [open [file join $G g11.txt] w]
    puts $f " time vd\n 0.0e+00 1.0e-01\n 1.0e-12 2.0e-01\n\n"
    close $f
    set f [open [file join $G g12.txt] w]
    puts $f " time vd\n 0.0e+00 1.0e-01\n\n 1.0e-12 2.0e-01"
    close $f
} -body {
    list [dict get [read_wave [file join $G g11.txt] {vd}] vd] \
        [catch {read_wave [file join $G g12.txt] {vd}} msg] [string match {*line 4: garbled row*} $msg]
} -result {{0.1 0.2} 1 1}

test par-1 {parameters by name; unknown names ignored} -body {
    set p [read_par [file join $here cases sample.par] {t_car_s f_car_hz n_if_periods}]
    list [dict get $p f_car_hz] [dict get $p t_car_s] [dict get $p n_if_periods] [dict size $p]
} -result {2442000000.0 1e-7 16.0 3}

test par-2 {a missing parameter is an error that names it} -body {
    read_par [file join $here cases sample.par] {t_car_s f_if_hz}
} -returnCodes error -match glob -result {*missing parameter(s) f_if_hz*}

test par-3 {a non-numeric value is an error} -setup {
    waves::par [file join $G p3.par] {t_car_s 1e-7 f_if_hz forty}
} -body {
    read_par [file join $G p3.par] {t_car_s f_if_hz}
} -returnCodes error -match glob -result {*f_if_hz has a non-numeric value*}

test par-4 {a line that is not "name value" is an error} -setup {
    set f [open [file join $G p4.par] w]
    puts $f "t_car_s 1e-7"
    puts $f "f_if_hz 40e6 extra"
    close $f
} -body {
    read_par [file join $G p4.par] {t_car_s}
} -returnCodes error -match glob -result {*line 2: expected "name value"*}

test par-5 {a missing parameter file is an error} -body {
    read_par [file join $G none.par] {t_car_s}
} -returnCodes error -match glob -result {*parameter file*missing*}

# ---------------------------------------------------------------------------------------------
# Frequency

# A 2.44 GHz tone with a small offset and a phase, 2/3 ps steps.
waves::write [file join $G f244.txt] {vd} {{0.02 + 0.4*sin(2*$pi*2.44e9*$t + 0.7)}} \
    0 100e-9 2e-12 3e-12
set w [read_wave [file join $G f244.txt] {vd}]
set fT [dict get $w time]
set fV [dict get $w vd]

test freq-1 {2.44 GHz to 1e-5 relative} -body {
    set f [frequency $fT $fV 5e-9 95e-9]
    expr {abs($f / 2.44e9 - 1) < 1e-5 ? "ok" : $f}
} -result ok

test freq-2 {fewer than 50 cycles in the window is an error} -body {
    frequency $fT $fV 5e-9 25e-9
} -returnCodes error -match glob -result {*cycles*at least 50*}

test freq-3 {a window outside the record is an error} -body {
    frequency $fT $fV 5e-9 120e-9
} -returnCodes error -match glob -result {*outside the record*}

test freq-4 {an undersampled tone is an error, not an aliased frequency} -setup {
    waves::write [file join $G alias.txt] {vd} {{0.4*sin(2*$pi*2.44e9*$t)}} 0 1e-6 250e-12 350e-12
} -body {
    set w2 [read_wave [file join $G alias.txt] {vd}]
    frequency [dict get $w2 time] [dict get $w2 vd] 0 0.99e-6
} -returnCodes error -match glob -result {*too few samples*}

test freq-5 {rising crossings, not falling: a tone starting at a known phase} -body {
    # 0.4*sin(wt - pi/2) rises through zero at t = 1/(4f) + k/f
    set tc [rising_crossings $fT [lmap t $fT {expr {sin(2*$pi*2.44e9*$t - $pi/2)}}] 0 1e-9]
    near [lindex $tc 0] [expr {0.25 / 2.44e9}] 1e-15
} -result 1

test ppn-1 {points per ns: 80 with 10/15 ps steps, 66.7 after the steps grow to 12/18 ps} -setup {
    waves::write [file join $G ppn.txt] {vd} {{0.0}} 0 40e-9 10e-12 15e-12 {} {20e-9 12e-12 18e-12}
} -body {
    set w2 [read_wave [file join $G ppn.txt] {vd}]
    set T [dict get $w2 time]
    list [near [points_per_ns $T 1e-9 19e-9] 80 0.1] [near [points_per_ns $T 21e-9 39e-9] 66.667 0.1]
} -result {1 1}

# ---------------------------------------------------------------------------------------------
# Tone amplitude

# 5 mV at 40 MHz, 100 mV at 4.88 GHz and 0.6 V DC, 2/3 ps steps.
waves::write [file join $G dft.txt] {ifout} \
    {{0.6 + 5e-3*sin(2*$pi*40e6*$t + 0.3) + 0.1*sin(2*$pi*4.88e9*$t + 1.1)}} 0 450e-9 2e-12 3e-12
set w [read_wave [file join $G dft.txt] {ifout}]
set dT [dict get $w time]
set dX [dict get $w ifout]

test dft-1 {5 mV at 40 MHz beside 100 mV at 4.88 GHz and DC, to 1 %} -body {
    set a [dft_amp $dT $dX 40e6 23.7e-9 16]
    expr {abs($a / 5e-3 - 1) < 0.01 ? "ok" : $a}
} -result ok

test dft-2 {the 4.88 GHz tone itself, 100 mV to 1 %} -body {
    set a [dft_amp $dT $dX 4.88e9 23.7e-9 1952]
    expr {abs($a / 0.1 - 1) < 0.01 ? "ok" : $a}
} -result ok

# The bin before the baseline is removed (tone_fit's raw) against its closed form; the amplitude after
# it (dft_amp) within 1 % of that: the baseline, fitted to one-period means of the window, takes
# only the 0.8-period remainder of the 42 MHz tone (about 0.5 % of the bin).
test dft-3 {a 42 MHz tone seen at 40 MHz over 400 ns: the exact single-bin value} -setup {
    waves::write [file join $G dft42.txt] {ifout} {{0.01*sin(2*$pi*42e6*$t + 0.4)}} \
        0 450e-9 2e-12 3e-12
} -body {
    set w2 [read_wave [file join $G dft42.txt] {ifout}]
    set t0 23.7e-9
    set fit [cicsom::meas::tone_fit [dict get $w2 time] [dict get $w2 ifout] 40e6 $t0 16]
    set a [dict get $fit raw]
    # (2/T)|int A sin(w1 t + th) e^(-j w0 t) dt| in closed form
    set T 400e-9
    set w0 [expr {2*$pi*40e6}]
    set w1 [expr {2*$pi*42e6}]
    set re 0.0
    set im 0.0
    foreach {s d th} [list 1 [expr {$w1 - $w0}] 0.4 -1 [expr {-$w1 - $w0}] -0.4] {
        # s * e^(j th) * (e^(j d t1) - e^(j d t0)) / (j d) / (2j)
        set t1 [expr {$t0 + $T}]
        set cr [expr {cos($d*$t1) - cos($d*$t0)}]
        set ci [expr {sin($d*$t1) - sin($d*$t0)}]
        # divide by (j d)(2j) = -2d
        set cr [expr {-$cr / (2*$d)}]
        set ci [expr {-$ci / (2*$d)}]
        set re [expr {$re + $s * (cos($th)*$cr - sin($th)*$ci)}]
        set im [expr {$im + $s * (cos($th)*$ci + sin($th)*$cr)}]
    }
    set exact [expr {2.0 / $T * 0.01 * hypot($re, $im)}]
    list [expr {abs($a / $exact - 1) < 0.005}] [expr {abs($a / 0.01 - 0.234) < 0.02}] \
        [expr {abs([dict get $fit amp] / $exact - 1) < 0.01}]
} -result {1 1 1}

test dft-4 {a window past the record's end is an error} -body {
    dft_amp $dT $dX 40e6 100e-9 16
} -returnCodes error -match glob -result {*outside the record*}

test dft-5 {a fractional number of periods is an error} -body {
    dft_amp $dT $dX 40e6 0 15.5
} -returnCodes error -match glob -result {*whole number*}

test dft-6 {fewer than 4 periods is an error (the baseline needs the window's one-period means)} -body {
    dft_amp $dT $dX 40e6 0 3
} -returnCodes error -match glob -result {*at least 4 is needed*}

# ---------------------------------------------------------------------------------------------
# Phase against the carrier

test wrap-1 {wrap into (-180, 180]} -body {
    lmap d {190 -180 180 540 -190 0 -359} {wrap $d}
} -result {-170.0 180.0 180.0 180.0 170.0 0.0 1.0}

test unwrap-1 {unwrap across the +-180 seam} -body {
    unwrap {170 -170 -150 175}
} -result {170 190.0 210.0 175.0}

test cmean-1 {the circular mean of 179 and -179 is 180, not 0} -body {
    near [expr {abs([circ_mean {179 -179 179 -179}])}] 180 1e-9
} -result 1

# Core leads or lags a 2.442 GHz carrier starting at 10 ns by 30 degrees.
foreach {name ph} {lead 30 lag -30} {
    waves::write [file join $G $name.txt] {vd} \
        [list "0.4*sin(2*\$pi*2.442e9*(\$t - 10e-9) + $ph*\$pi/180)"] 0 60e-9 10e-12 15e-12
}
test phase-1 {a core that leads the carrier reads +30 deg, one that lags -30 deg} -body {
    lmap name {lead lag} {
        set w2 [read_wave [file join $G $name.txt] {vd}]
        set tc [rising_crossings [dict get $w2 time] [dict get $w2 vd] 10e-9 60e-9]
        format %.1f [circ_mean [carrier_phases $tc 2.442e9 10e-9]]
    }
} -result {30.0 -30.0}

test cycles-1 {a lost cycle between two crossings is seen} -body {
    set tc {}
    for {set k 0} {$k < 100} {incr k} {
        if {$k != 40} { lappend tc [expr {1e-7 + $k / 2.442e9}] }
    }
    list [cicsom::meas::cycles_seen [lrange $tc 0 38] 2.442e9 1e-7 [lindex $tc 38]] \
        [cicsom::meas::cycles_seen $tc 2.442e9 1e-7 [lindex $tc end]]
} -result {{} {98 cycles where the carrier has 99}}

# Lock: free-running at 2.440 GHz, carrier 2.442 GHz from t_c = 100 ns; the phase settles from
# 60 deg to 20 deg as exp(-(t - t_c)/tau), tau = 100 ns; record to t_c + 1.4 us.
set tcar 100e-9
set fcar 2.442e9
set tau 100e-9
set tend [expr {$tcar + 1.4e-6}]
waves::write [file join $G settle.txt] {vd} \
    {{$t < $tc ? 0.4*sin(2*$pi*$ff*($t - $tc) + 60*$pi/180)
               : 0.4*sin(2*$pi*$fc*($t - $tc) + (20 + 40*exp(-($t - $tc)/$tau))*$pi/180)}} \
    0 $tend 10e-12 15e-12 [dict create tc $tcar fc $fcar ff 2.440e9 tau $tau]
set w [read_wave [file join $G settle.txt] {vd}]
set sT [dict get $w time]
set sV [dict get $w vd]

test lock-1 {lock time of a phase settling 60 -> 20 deg, tau = 100 ns} -body {
    set r [lock $sT $sV $fcar $tcar 0.4]
    # within 10 deg of the final value (the phase at 50 ns before the end, to 0.01 deg)
    set fin [expr {40*exp(-($tend - 50e-9 - $tcar)/$tau)}]
    set expect [expr {-$tau * log(0.25 + $fin/40) * 1e9}]
    list [dict get $r locked] [near [dict get $r lock_ns] $expect 0.6] \
        [near [dict get $r phase_deg] 20 0.2] [format %.1f $expect]
} -result {1 1 1 138.6}

# locked_over judges max(1 us, window) ending with the window's end (R17): a 400 ns window ending
# 1.4 us after the carrier is judged over [0.4, 1.4] us after it, where the phase is 20 deg plus at
# most 40*exp(-4) = 0.7 deg.
test lock-2 {locked over a window 1 us after the lock: slope and excursion under 1} -body {
    set r [locked_over $sT $sV $fcar $tcar 1100e-9 1500e-9 0.4]
    list [dict get $r locked] [expr {abs([dict get $r slope_deg_us]) < 1}] [expr {[dict get $r dev_deg] < 1}]
} -result {1 1 1}

# The window [700, 1100] ns is judged over [100, 1100] ns, 1 us from the carrier: the phase moves
# 40 deg in it (60 -> 20), outside +-10 deg of its final value.
test lock-3 {not locked over a window whose 1 us judge still holds the phase moving 40 deg} -body {
    set r [locked_over $sT $sV $fcar $tcar 700e-9 1100e-9 0.4]
    list [dict get $r locked] [expr {[dict get $r dev_deg] > 35}] [string match {*phase outside +-10 deg*} [dict get $r reason]]
} -result {0 1 1}

test lock-4 {a window that starts before the carrier is an error} -body {
    locked_over $sT $sV $fcar $tcar 50e-9 450e-9 0.4
} -returnCodes error -match glob -result {*before the carrier*}

# 2 MHz off over the 1 us judge: two cycles more than the carrier's (2.444 vs 2.442 GHz).
test lock-5 {a core free-running 2 MHz off the carrier is not locked over its 1 us judge} -setup {
    waves::write [file join $G free.txt] {vd} {{0.4*sin(2*$pi*2.444e9*$t)}} \
        0 1.2e-6 10e-12 15e-12
} -body {
    set w2 [read_wave [file join $G free.txt] {vd}]
    set r [locked_over [dict get $w2 time] [dict get $w2 vd] 2.442e9 0 700e-9 1100e-9 0.4]
    list [dict get $r locked] [regexp {(\d+) cycles where the carrier has (\d+)} [dict get $r reason] -> nc nk] \
        [expr {$nc - $nk}]
} -result {0 1 2}

# Slow cycle slip (finding R6): Adler's equation just outside the lock range, offset 2.0 MHz,
# lock range 1.9 MHz, beat period 1/sqrt(2.0^2 - 1.9^2) MHz = 1.6 us; the phase lingers near
# 90 deg for about 0.5 us of each slip. The record ends 3 us after the carrier, 0.2 us after the
# middle of a lingering stretch.
set D 2.0e6
set L 1.9e6
set S [expr {sqrt($D*$D - $L*$L)}]
set tendslip [expr {$tcar + 3e-6}]
# the lingering middle (phase 90 deg) is at S*(t - t0) = atan((D - L)/S)/pi + k
set t0slip [expr {$tendslip - 0.2e-6 - (atan(($D - $L)/$S)/$pi + 4) / $S}]
set slipexpr {2*atan($L/$D + $S/$D*tan($pi*$S*($t - $t0))) + 2*$pi*floor($S*($t - $t0) + 0.5)}
waves::write [file join $G slip.txt] {vd} \
    [list "0.4*sin(2*\$pi*\$fc*(\$t - \$tc) + $slipexpr)"] \
    0 $tendslip 10e-12 15e-12 [dict create tc $tcar fc $fcar D $D L $L S $S t0 $t0slip]

test lock-6 {a slow cycle slip is not locked and gives no lock time (R6)} -body {
    set w2 [read_wave [file join $G slip.txt] {vd}]
    set T [dict get $w2 time]
    set V [dict get $w2 vd]
    set r [lock $T $V $fcar $tcar 0.4]
    # the case is a real trap: over the last 300 ns the phase stays within 10 deg of its mean
    set tc [rising_crossings $T $V [expr {$tendslip - 300e-9}] $tendslip]
    set ph [carrier_phases $tc $fcar $tcar]
    set m [circ_mean $ph]
    set dev [tcl::mathfunc::max {*}[lmap p $ph {expr {abs([wrap [expr {$p - $m}]])}}]]
    list [dict get $r locked] [dict exists $r lock_ns] [dict exists $r phase_deg] [expr {$dev < 10}]
} -result {0 0 0 1}

test lock-7 {a record that ends 0.6 us after the carrier is not locked} -setup {
    waves::write [file join $G short.txt] {vd} \
        {{0.4*sin(2*$pi*$fc*($t - $tc) + (20 + 40*exp(-($t - $tc)/20e-9))*$pi/180)}} \
        $tcar [expr {$tcar + 0.6e-6}] 10e-12 15e-12 [dict create tc $tcar fc $fcar]
} -body {
    set w2 [read_wave [file join $G short.txt] {vd}]
    set r [lock [dict get $w2 time] [dict get $w2 vd] $fcar $tcar 0.4]
    list [dict get $r locked] [dict exists $r lock_ns] [string match {*less than 1 us*} [dict get $r reason]]
} -result {0 0 1}

test lock-8 {lock confirmed over less than 1 us before the end is not locked} -body {
    # the settling record cut 1.1 us after the carrier: within 10 deg from 138 ns, 0.96 us before the end
    set k [lsearch -sorted -increasing -real -bisect $sT [expr {$tcar + 1.1e-6}]]
    set r [lock [lrange $sT 0 $k] [lrange $sV 0 $k] $fcar $tcar 0.4]
    list [dict get $r locked] [string match {*not confirmed over 1 us*} [dict get $r reason]]
} -result {0 1}

# The fitted slope is 8/1.2 = 6.67 deg/us, over 5.
test lock-9 {a phase that creeps 8 deg over 1.2 us stays within 10 deg but drifts: not locked} -setup {
    waves::write [file join $G creep.txt] {vd} \
        {{0.4*sin(2*$pi*$fc*($t - $tc) + (20 + 8*($t - $tc)/1.2e-6)*$pi/180)}} \
        $tcar [expr {$tcar + 1.25e-6}] 10e-12 15e-12 [dict create tc $tcar fc $fcar]
} -body {
    set w2 [read_wave [file join $G creep.txt] {vd}]
    set r [lock [dict get $w2 time] [dict get $w2 vd] $fcar $tcar 0.4]
    list [dict get $r locked] [dict exists $r lock_ns] [string match {*drifts 6.6* deg over the last 1 us*} [dict get $r reason]]
} -result {0 0 1}

# ---------------------------------------------------------------------------------------------
# Start-up

# Enable at 20 ns; a 1 V glitch peak at 50 ns; 1 mV of oscillation until 100 ns, then the envelope
# rises as 0.8*(1 - exp(-(t - 100 ns)/20 ns)) V; 4/6 ps steps. The first peak above 80 % of the
# final 0.8 V comes after 100 + 20*ln(5) = 132.2 ns.
set stexpr {(1e-3 + ($t > 100e-9 ? 0.8*(1 - exp(-($t - 100e-9)/20e-9)) : 0)) * sin(2*$pi*2.44e9*$t)
            + 1.0*exp(-pow(($t - 50e-9)/0.1e-9, 2))}
waves::write [file join $G start.txt] {vd} [list $stexpr] 0 500e-9 4e-12 6e-12

test start-1 {start time from a rising envelope, the glitch before it not counted} -body {
    set w2 [read_wave [file join $G start.txt] {vd}]
    set r [start [dict get $w2 time] [dict get $w2 vd] 20e-9 500e-9]
    # first crest (k + 1/4)/f whose envelope exceeds 0.8 * 0.801
    set f 2.44e9
    for {set k 0} {1} {incr k} {
        set tk [expr {($k + 0.25) / $f}]
        if {$tk > 100e-9 && 1e-3 + 0.8*(1 - exp(-($tk - 100e-9)/20e-9)) > 0.8 * 0.801} break
    }
    set expect [expr {($tk - 20e-9) * 1e9}]
    list [dict get $r started] [near [dict get $r start_ns] $expect 0.3] \
        [near [dict get $r amp_v] 0.801 0.003] [format %.1f $expect]
} -result {1 1 1 112.5}

test start-2 {an oscillation that settles at 0.25 V never starts} -setup {
    waves::write [file join $G weak.txt] {vd} \
        {{($t > 100e-9 ? 0.25*(1 - exp(-($t - 100e-9)/20e-9)) : 1e-3) * sin(2*$pi*2.44e9*$t)}} \
        0 400e-9 10e-12 15e-12
} -body {
    set w2 [read_wave [file join $G weak.txt] {vd}]
    set r [start [dict get $w2 time] [dict get $w2 vd] 20e-9 400e-9]
    list [dict get $r started] [dict exists $r start_ns] [near [dict get $r amp_v] 0.25 0.005]
} -result {0 0 1}

test start-3 {an enable edge outside the record is an error} -body {
    start $sT $sV 2e-6 [lindex $sT end]
} -returnCodes error -match glob -result {*outside the record*}

# ---------------------------------------------------------------------------------------------
# Tuning coverage

test gap-1 {a 30 MHz gap, bands and tune ends in either order} -body {
    lmap b {
        {{2.45e9 2.55e9} {2.30e9 2.42e9}}
        {{2.42e9 2.30e9} {2.55e9 2.45e9}}
    } { format %.3f [expr {[gap_hz $b 2.40e9 2.48e9] / 1e6}] }
} -result {30.000 30.000}

test gap-2 {full coverage reads 0, either order} -body {
    lmap b {
        {{2.43e9 2.55e9} {2.30e9 2.45e9}}
        {{2.45e9 2.30e9} {2.55e9 2.43e9}}
    } { gap_hz $b 2.40e9 2.48e9 }
} -result {0.0 0.0}

test gap-3 {neither band reaches the range: the whole 80 MHz} -body {
    lmap b {
        {{2.50e9 2.60e9} {2.20e9 2.30e9}}
        {{2.20e9 2.30e9} {2.50e9 2.60e9}}
    } { format %.3f [expr {[gap_hz $b 2.40e9 2.48e9] / 1e6}] }
} -result {80.000 80.000}

test gap-4 {gaps at either edge of the range, the longer one counts} -body {
    lmap b {
        {{2.44e9 2.55e9} {2.30e9 2.39e9}}
        {{2.30e9 2.46e9} {2.47e9 2.50e9}}
        {{2.41e9 2.43e9} {2.45e9 2.47e9}}
    } { format %.3f [expr {[gap_hz $b 2.40e9 2.48e9] / 1e6}] }
} -result {40.000 10.000 20.000}

# keep the generated folders when a case failed, to look at them
if {$tcltest::numTests(Failed) == 0} { file delete -force $G }
cleanupTests
