# test_search.tcl: the search bench's figures (meas/cicsom_search.tcl) and its post script
# (meas/post_search.tcl, run as signoff runs it on synthetic records).
# Run alone (tclsh tests/test_search.tcl) or through tests/all.tcl.

source [file join [file dirname [file normalize [info script]]] common.tcl]
uses meas_ns
source [file join $root meas cicsom_search.tcl]

set G [fresh [file join $waves::gendir search]]

# A search that ended: EN at 20.25 ns, LOCK at 3.50025 us, the run 0.5 us longer; channel on band 1,
# started on band 0; the band bit at 1.79 V from the rise to the end, LOCK no lower than 1.78 V.
set ok [dict create t_en_s 20.25e-9 t_lock_s 3.50025e-6 t_end_s 4.00025e-6 lock_min_v 1.78 \
    bsel_min_v 1.79 bsel_max_v 1.80 band 1 start_band 0 vdd_v 1.8]
proc flags {over} {
    set d [dict merge $::ok $over]
    set s [cicsom::search::search_flags $d]
    set us none
    if {[dict exists $s search_us]} { set us [format %.5f [dict get $s search_us]] }
    list [dict get $s lock_rose] $us [dict get $s band_ok] [dict get $s lock_flag]
}

test search-flags-1 {a search that ended on the channel's band: 3.48 us from EN to LOCK} -body {
    flags {}
} -result {1 3.48000 1 1}

test search-flags-2 {band 0: the band bit low over the locked span is right} -body {
    flags {band 0 start_band 1 bsel_min_v 0.0 bsel_max_v 0.02}
} -result {1 3.48000 1 1}

test search-flags-3 {band 1 wanted, the band bit low: band_ok 0} -body {
    flags {bsel_min_v 0.0 bsel_max_v 0.02}
} -result {1 3.48000 0 1}

test search-flags-4 {band 0 wanted, the band bit high: band_ok 0} -body {
    flags {band 0 start_band 1 bsel_min_v 1.79 bsel_max_v 1.8}
} -result {1 3.48000 0 1}

test search-flags-5 {the band bit moved after LOCK (high at the rise, low for a while): band_ok 0} -body {
    flags {bsel_min_v 0.01 bsel_max_v 1.8}
} -result {1 3.48000 0 1}

test search-flags-6 {LOCK fell after its rise: lock_flag 0} -body {
    flags {lock_min_v 0.2}
} -result {1 3.48000 1 0}

test search-flags-7 {LOCK held only 0.3 us (a cut run): lock_flag 0} -body {
    flags {t_end_s 3.80025e-6}
} -result {1 3.48000 1 0}

test search-flags-8 {LOCK never rose: no search_us, both flags 0} -body {
    flags {t_lock_s -1}
} -result {0 none 0 0}

test search-flags-9 {LOCK before EN (swapped edges) is an error} -body {
    flags {t_en_s 3.6e-6}
} -returnCodes error -match glob -result {*not after EN's edge*}

test search-flags-10 {a search started on the channel's own band is an error} -body {
    flags {start_band 1}
} -returnCodes error -match glob -result {*started on the channel's band*}

test search-flags-11 {a band of 2 is an error} -body {
    flags {band 2}
} -returnCodes error -match glob -result {*band = 2*}

test search-flags-12 {a missing parameter is an error} -body {
    cicsom::search::search_flags [dict remove $ok lock_min_v]
} -returnCodes error -match glob -result {*no lock_min_v*}

# ---------------------------------------------------------------------------------------------
# The post: the free-running run (2.440 GHz over [0, 100] ns, free window [10, 100] ns), then the
# search run from t = 0 to 1.62 us with the carrier from t = 0 (phase origin); the core settles
# 80 -> 25 deg (tau 40 ns); 2 mV of IF at 40 MHz; the window is the last 400 ns, the lock judged over
# the 1 us ending there. cg = 20*log10(2/3.16228) = -3.98 dB. LOCK at 1.12 us, EN at 20.25 ns.

proc search_case {name vdexpr ifexpr over} {
    set d [folder $name]
    waves::write [file join $d search_free.txt] {vd} {{0.4*sin(2*$pi*2.440e9*$t)}} \
        0 100e-9 10e-12 15e-12
    waves::write [file join $d search.txt] {vd ifout} [list $vdexpr $ifexpr] 0 1.62e-6 10e-12 15e-12
    waves::par [file join $d search.par] [dict merge {f_car_hz 2.442e9 t_car_s 0 f_if_hz 40e6
        v_av_v 3.16228e-3 n_if_periods 16 t_free0_s 10e-9 t_free1_s 100e-9 band 1 vtune_v 1.2
        channel_found 1 start_band 0 vdd_v 1.8 t_en_s 20.25e-9 t_lock_s 1.12e-6 t_end_s 1.62e-6
        lock_min_v 1.78 bsel_min_v 1.79 bsel_max_v 1.8} $over]
    return [list $d [waves::run post_search.tcl $d]]
}
set locked_vd {0.4*sin(2*$pi*2.442e9*$t + (25 + 55*exp(-$t/40e-9))*$pi/180)}
set if40 {0.5 + 2e-3*sin(2*$pi*40e6*$t + 1.0)}

test post-search-1 {a search that ended, locked: every figure} -body {
    lassign [search_case ps1 $locked_vd $if40 {}] d r
    list [dict get $r code] [names $r] [fig $r search_us] [fig $r band_ok] [fig $r lock_flag] \
        [fig $r locked_w] [near [fig $r cg_db] -3.98 0.05] [near [fig $r f_free_ghz] 2.44 5e-6]
} -result {0 {band band_ok cg_db f_free_ghz lock_flag locked_w search_us vtune_v} 1.0998 1 1 1 1 1}

test post-search-2 {an unlocked core (IF at 42 MHz) with LOCK high prints no cg_db (R5)} -body {
    lassign [search_case ps2 {0.4*sin(2*$pi*2.444e9*$t)} {0.5 + 10e-3*sin(2*$pi*42e6*$t + 1.0)} {}] d r
    list [dict get $r code] [names $r] [fig $r locked_w]
} -result {0 {band band_ok f_free_ghz lock_flag locked_w search_us vtune_v} 0}

test post-search-3 {LOCK never rose: no search_us and no cg_db, though the core is locked} -body {
    lassign [search_case ps3 $locked_vd $if40 {t_lock_s -1}] d r
    list [dict get $r code] [names $r] [fig $r lock_flag] [fig $r band_ok]
} -result {0 {band band_ok f_free_ghz lock_flag vtune_v} 0 0}

test post-search-4 {a run whose channel search failed prints nothing} -body {
    lassign [search_case ps4 $locked_vd $if40 {channel_found 0}] d r
    failed $r {*channel_found = 0*}
} -result {1 {} 1}

test post-search-5 {a missing parameter fails, printing nothing} -body {
    set d [file join $G ps1]
    set f [open [file join $d search.par]]; set t [read $f]; close $f
    regsub -line {^t_lock_s .*$} $t {} t
    put [file join $d search.par] $t
    failed [waves::run post_search.tcl $d] {*missing parameter(s) t_lock_s*}
} -result {1 {} 1}

test post-search-6 {a record that ends before the deck's end time fails} -body {
    lassign [search_case ps6 $locked_vd $if40 {t_end_s 1.7e-6 t_lock_s 1.2e-6}] d r
    failed $r {*search.txt ends at*}
} -result {1 {} 1}

test post-search-7 {a garbled record fails} -body {
    lassign [search_case ps7 $locked_vd $if40 {}] d r
    set f [open [file join $d search.txt] a]; puts $f " 1.7e-6 0.1 zz"; close $f
    failed [waves::run post_search.tcl $d] {*garbled*}
} -result {1 {} 1}

if {$tcltest::numTests(Failed) == 0} { file delete -force $G }
cleanupTests
