# post_search.tcl: the band-select search in the whole circuit (bench search). Run by signoff after
# the search deck, with SIGNOFF_DIR set to the run folder.
#   reads  search_free.txt (column vd = V(TP)-V(TN): the deck's first run, free-running, covering
#          [t_free0_s, t_free1_s]), search.txt (columns vd, ifout: the second run, from t = 0 with
#          the carrier and the RF on from t_car_s = 0, AUTO high, started on the wrong band),
#          search.par (the channel, the carrier, the IF, and the deck's measures of EN, LOCK and the
#          band bit: meas/cicsom_search.tcl)
#   prints f_free_ghz, band, vtune_v (the channel), search_us (EN's edge to LOCK), band_ok,
#          lock_flag, locked_w (0/1) and cg_db = 20*log10(A/v_av) over the last 400 ns (16 IF
#          periods) of the run, only when the search ended (lock_flag 1) and the core is locked
#          over the 1 us that ends with that window (receive's definition: locked_over; findings
#          R5, R17, R18). A run whose channel search failed (channel_found 0) prints nothing.

set here [file dirname [file normalize [info script]]]
source [file join $here cicsom_meas.tcl]
source [file join $here cicsom_search.tcl]
namespace import cicsom::meas::*

post post_search {
    set dir [run_dir]
    set par [read_par [file join $dir search.par] {f_car_hz t_car_s f_if_hz v_av_v n_if_periods \
        t_free0_s t_free1_s band vtune_v channel_found start_band vdd_v t_en_s t_lock_s t_end_s \
        lock_min_v bsel_min_v bsel_max_v}]
    dict with par {}
    if {$channel_found != 1} { error "search.par: channel_found = $channel_found: the deck found no channel" }
    if {!($v_av_v > 0)} { error "search.par: v_av_v = $v_av_v must be positive" }
    free_window $par search.par
    set tw [expr {$n_if_periods / $f_if_hz}]
    if {$tw < 400e-9 * (1 - 1e-9)} {
        error "search.par: window of $n_if_periods IF periods is [expr {$tw*1e9}] ns, under 400 ns"
    }
    set wf [read_wave [file join $dir search_free.txt] {vd}]
    set fr [free_running [dict get $wf time] [dict get $wf vd] $t_free0_s $t_free1_s]
    figure f_free_ghz [expr {[dict get $fr f_hz] / 1e9}] %.6f
    channel $par search.par
    set s [cicsom::search::search_flags $par]
    figure band_ok [dict get $s band_ok] %d
    figure lock_flag [dict get $s lock_flag] %d
    if {[dict get $s lock_rose]} {
        figure search_us [dict get $s search_us] %.4f
    }
    if {[dict get $s lock_flag]} {
        set w [read_wave [file join $dir search.txt] {vd ifout}]
        set T [dict get $w time]
        set w1 [lindex $T end]
        if {abs($w1 - $t_end_s) > 1e-9} {
            error "search.txt ends at $w1 s, search.par's t_end_s is $t_end_s s"
        }
        # the window ends 10 ps before the last sample, inside the record
        set w0 [expr {$w1 - $tw - 1e-11}]
        set lw [locked_over $T [dict get $w vd] $f_car_hz $t_car_s $w0 [expr {$w0 + $tw}] \
            [dict get $fr amp_v] [expr {1.0 / $f_if_hz}]]
        set a [dft_amp $T [dict get $w ifout] $f_if_hz $w0 $n_if_periods]
        puts stderr "post_search: [dict get $lw reason]; IFOUT [format %.4g [expr {$a*1e3}]] mV at $f_if_hz Hz"
        figure locked_w [dict get $lw locked] %d
        if {[dict get $lw locked]} {
            if {!($a > 0)} { error "no IFOUT signal at $f_if_hz Hz" }
            figure cg_db [expr {20.0 * log10($a / $v_av_v)}] %.3f
        }
    }
}
