# cicsom_search.tcl: the band-select search's figures from the search deck's own measures (bench
# search; architecture, "Benches"). Sourced by meas/post_search.tcl and tests/test_search.tcl.
#
# search_flags PAR -> dict {lock_rose search_us band_ok lock_flag}, from the parameters the deck
# wrote (search.par): t_en_s (EN's 50 % point), t_lock_s (LOCK's first rise through half the
# supply, or -1 when it never rose), t_end_s (the run's end), lock_min_v (LOCK's lowest level from
# 1 ns after its rise to the end), bsel_min_v and bsel_max_v (the band bit over the same span),
# band (the channel's band that the deck's own search found), start_band (the band the logic started
# from), vdd_v.
#   search_us  EN's edge to LOCK's rise in us; only when LOCK rose (else the key is absent).
#   band_ok    1 when, over the whole span from LOCK's rise to the end, the band bit stayed on the
#              channel's band: above 2/3 of the supply for band 1, under 1/3 for band 0 (the logic
#              boundary's thresholds); 0 otherwise or when LOCK never rose.
#   lock_flag  1 when LOCK rose, stayed above 2/3 of the supply to the end, and was high for at
#              least 0.5 us (the deck stops 0.5 us after the rise); else 0.
# A LOCK rise before EN's edge, an end before the rise, a start band equal to the channel's (the
# bench must start on the wrong band) or a band that is not 0 or 1 is an error.
namespace eval cicsom::search {}

proc cicsom::search::search_flags {par} {
    foreach k {t_en_s t_lock_s t_end_s lock_min_v bsel_min_v bsel_max_v band start_band vdd_v} {
        if {![dict exists $par $k]} { error "search.par: no $k" }
    }
    dict with par {}
    foreach {k v} [list band $band start_band $start_band] {
        if {$v != 0 && $v != 1} { error "search.par: $k = $v, 0 or 1 expected" }
    }
    if {$start_band == $band} {
        error "search.par: the search started on the channel's band $band, not on the wrong one"
    }
    if {!($vdd_v > 1.0)} { error "search.par: vdd_v = $vdd_v" }
    set out [dict create lock_rose 0 band_ok 0 lock_flag 0]
    if {$t_lock_s < 0} { return $out }
    if {!($t_lock_s > $t_en_s)} {
        error "search.par: LOCK rose at $t_lock_s s, not after EN's edge at $t_en_s s"
    }
    if {!($t_end_s > $t_lock_s)} {
        error "search.par: the run ends at $t_end_s s, not after LOCK's rise at $t_lock_s s"
    }
    dict set out lock_rose 1
    dict set out search_us [expr {($t_lock_s - $t_en_s) * 1e6}]
    set hi [expr {2.0 * $vdd_v / 3.0}]
    set lo [expr {$vdd_v / 3.0}]
    if {$band == 1} {
        dict set out band_ok [expr {$bsel_min_v > $hi}]
    } else {
        dict set out band_ok [expr {$bsel_max_v < $lo}]
    }
    dict set out lock_flag [expr {$lock_min_v > $hi && ($t_end_s - $t_lock_s) >= 0.5e-6 * (1 - 1e-6)}]
    return $out
}
