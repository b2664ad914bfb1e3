# post_curve_startup.tcl: the start-up envelope from the enable edge. Run by signoff after the
# curve_startup bench, with SIGNOFF_DIR set to the run folder.
#   reads  curve_startup.txt (column vd = V(TP)-V(TN)), curve_startup.par (t_en_s, the enable's
#          50 % point; t_stop_s, the deck's intended stop time; t_bin_s, the envelope's bin)
#   writes curve_startup.dat: "t_ns env_v", one line a bin from the enable edge to the record's
#          end: t_ns the bin's end less t_en_s, env_v the largest vd in the bin (the peak of the
#          last cycle or so in it; 2 ns hold about five cycles)
#   prints started (0/1), start_ns (only when started), amp_v (the final amplitude, only when
#          steady): cicsom::meas::start, the definitions' rule, as post_startup.tcl prints them
# A record that ends before t_stop_s (5 ps allowed) fails: it was cut (finding R19).

source [file join [file dirname [file normalize [info script]]] cicsom_meas.tcl]
namespace import cicsom::meas::*

post post_curve_startup {
    set dir [run_dir]
    set par [read_par [file join $dir curve_startup.par] {t_en_s t_stop_s t_bin_s}]
    dict with par {}
    if {!($t_stop_s > $t_en_s)} {
        error "curve_startup.par: t_stop_s ($t_stop_s) must come after t_en_s ($t_en_s)"
    }
    if {!($t_bin_s >= 1e-9 && $t_bin_s <= 10e-9)} {
        error "curve_startup.par: t_bin_s = $t_bin_s, 1 to 10 ns expected"
    }
    set w [read_wave [file join $dir curve_startup.txt] {vd}]
    set T [dict get $w time]
    set V [dict get $w vd]
    set r [start $T $V $t_en_s $t_stop_s]
    puts stderr "post_curve_startup: [dict get $r reason]"
    figure started [dict get $r started] %d
    if {[dict get $r started]} {
        figure start_ns [dict get $r start_ns] %.2f
    }
    if {[dict exists $r amp_v]} {
        figure amp_v [dict get $r amp_v] %.4f
    }
    # the envelope: the largest sample in each bin from the enable edge
    set lines {}
    set i [cicsom::meas::idx_ge $T $t_en_s]
    set n [llength $T]
    set edge [expr {$t_en_s + $t_bin_s}]
    set k 1
    while {$edge <= [lindex $T end] + 1e-15} {
        set m -Inf
        while {$i < $n && [lindex $T $i] <= $edge} {
            set m [expr {max($m, [lindex $V $i])}]
            incr i
        }
        if {$m == -Inf} { error "curve_startup.txt: no sample in the bin ending at [expr {$edge*1e9}] ns" }
        lappend lines [format "%.1f %.5g" [expr {$k * $t_bin_s * 1e9}] $m]
        incr k
        set edge [expr {$t_en_s + $k * $t_bin_s}]
    }
    set f [open [file join $dir curve_startup.dat] w]
    puts $f "t_ns env_v"
    puts $f [join $lines \n]
    close $f
}
