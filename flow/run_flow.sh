#!/usr/bin/env bash
# flow/run_flow.sh: the logic (rtl/*.sv) through the kit's stock OpenROAD flow, then OpenSTA one
# Liberty corner at a time on the routed design. Run from anywhere; writes only under build/flow/.
#   build/flow/orfs/        the flow's work tree (WORK_HOME): logs, reports, results
#   build/flow/flow.log     the flow's own output
#   build/flow/cicsom_bandsel.v   the routed gate netlist (for the logic's gate-level simulation)
#   build/flow/sta_CORNER.rpt     flow/sta.tcl at slow, fast (and typ, for power)
# The flow's make lvs fails as installed and is not used.
# The flow's make is incremental; a change to flow/config.mk, which it does not track, starts it
# afresh. Exits non-zero when a step fails or a result is missing.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$root/build/flow
work=$out/orfs
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow} PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[[ -f $FLOW_HOME/Makefile ]] || { echo "run_flow: no flow at FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
mkdir -p "$out"

results=$work/results/sky130hd/cicsom_bandsel/base
if [[ -e $results/6_final.v && $root/flow/config.mk -nt $results/6_final.v ]]; then
    rm -rf "$work"
fi

make_flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${FLOW_CORES:-4}" "$@"
}
start=$(date +%s)
# finish: the routed design, its SPEF and GDS; drc: KLayout's DRC of that GDS (the platform's deck)
if ! make_flow finish drc > "$out/flow.log" 2>&1; then
    # nothing stale is left for the gate-level bench or the judge
    rm -f "$out/cicsom_bandsel.v" "$out"/sta_*.rpt
    tail -20 "$out/flow.log" >&2
    echo "run_flow: the flow failed; see build/flow/flow.log" >&2
    exit 1
fi
for f in 6_final.v 6_final.spef 6_final.odb; do
    [[ -s $results/$f ]] || { rm -f "$out/cicsom_bandsel.v" "$out"/sta_*.rpt
        echo "run_flow: the flow wrote no $f" >&2; exit 1; }
done
# replaced in one step (a rename), so that a bench reading it never sees half a file
if ! cmp -s "$results/6_final.v" "$out/cicsom_bandsel.v"; then
    cp "$results/6_final.v" "$out/cicsom_bandsel.v.tmp"
    mv "$out/cicsom_bandsel.v.tmp" "$out/cicsom_bandsel.v"
fi

for corner in slow fast typ; do
    rm -f "$out/sta_$corner.rpt"
    if ! STA_CORNER=$corner STA_NETLIST=$results/6_final.v STA_SPEF=$results/6_final.spef \
        STA_SDC=$root/flow/constraint.sdc sta -no_init -no_splash -exit "$root/flow/sta.tcl" \
        > "$out/sta_$corner.log" 2>&1; then
        tail -20 "$out/sta_$corner.log" >&2
        echo "run_flow: OpenSTA failed at $corner; see build/flow/sta_$corner.log" >&2
        exit 1
    fi
    mv "$out/sta_$corner.log" "$out/sta_$corner.rpt"
done
echo "run_flow: done in $(( $(date +%s) - start )) s" >&2
