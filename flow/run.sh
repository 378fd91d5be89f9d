#!/usr/bin/env bash
# jiafrac_ctrl through the stock OpenROAD flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export JIAFRAC_ROOT=$root
export TMPDIR=/tmp
started=$(date +%s)
# Route on up to four threads whatever the caller's limit, never more than the machine has.
# signoff sets OMP_NUM_THREADS=1, so plain nproc gave one, and the detailed route then took
# 16 minutes on a full machine. It gives the same route and slack on one thread and on four.
cores=$(nproc --all)
[ "$cores" -le 4 ] || cores=4

# Run the flow from Verilog to a routed design
echo "flow: synthesis to route in $work"
rm -rf "$work" && mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores" \
    OR_SEED=1 >  flow.log 2>&1 || { tail -40 flow.log; echo "flow: the flow failed"; exit 1; }

results=$work/results/ihp-sg13g2/jiafrac_ctrl/base
reports=$work/reports/ihp-sg13g2/jiafrac_ctrl/base
test -s "$results/6_final.odb" || { echo "flow: no final database"; exit 1; }
test -s "$results/6_final.spef" || { echo "flow: no extracted parasitics"; exit 1; }

# Check the route DRC report
drc=$reports/5_route_drc.rpt
test -f "$drc" || { echo "flow: no route DRC report"; exit 1; }
# Time each corner on its own with the derate
echo "flow: timing slow and fast corners"
: > slack.log
for corner in slow fast; do
    FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_SDC=$root/flow/jiafrac_ctrl.sdc \
        openroad -exit -no_init "$root/flow/slack.tcl" >> slack.log 2>&1 || { tail -20 slack.log; exit 1; }
done
python3 "$root/flow/report.py" "$drc" slack.log

# Print the flow's CPU and wall time
times > times.log
python3 "$root/flow/report.py" time times.log "$(( $(date +%s) - started ))"
