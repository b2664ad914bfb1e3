# post_startup.tcl: start-up from the enable edge. Run by signoff after the startup bench, with
# SIGNOFF_DIR set to the run folder.
#   reads  startup.txt (column vd = V(TP)-V(TN)), startup.par (t_en_s, the enable's 50 % point)
#   prints started (0/1), start_ns (only when started), amp_v (final amplitude, when measured)
# Start: the first peak of vd from which every later peak stays above 0.3 V and 80 % of the final
# amplitude (mean of the peaks in the last 100 ns); start_ns counts from the enable edge.

source [file join [file dirname [file normalize [info script]]] cicsom_meas.tcl]
namespace import cicsom::meas::*

post post_startup {
    set dir [run_dir]
    set par [read_par [file join $dir startup.par] {t_en_s}]
    set w [read_wave [file join $dir startup.txt] {vd}]
    set r [start [dict get $w time] [dict get $w vd] [dict get $par t_en_s]]
    puts stderr "post_startup: [dict get $r reason]"
    figure started [dict get $r started] %d
    if {[dict get $r started]} {
        figure start_ns [dict get $r start_ns] %.2f
    }
    if {[dict exists $r amp_v]} {
        figure amp_v [dict get $r amp_v] %.4f
    }
}
