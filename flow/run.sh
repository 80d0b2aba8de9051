#!/usr/bin/env bash
# SAR logic through the OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
config=$PWD/flow/config.mk
rc_rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

orfs() {
  make -s --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" "$@"
}

setting() {
  orfs "print-$1" | sed -n "s/^$1: //p"
}

# Use at most four cores, and never more than the machine has
cores=$(nproc)
if [ "$cores" -gt 4 ]; then
  cores=4
fi

# Clear the flow outputs of an earlier run
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run the stock flow to the final report
echo "flow: synthesis to final report on sky130hd, $cores cores, in $work"
started=$(date +%s)
if ! orfs NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: routed in $(( $(date +%s) - started )) s"

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)
sed -n '/^Cell type report/,/^  Total/s/^/flow: /p' "$logs/6_report.log"

# Time the routed design one corner at a time, slow with maximum and fast with minimum RC
for corner in slow fast; do
  case $corner in
    slow) rc=max ;;
    fast) rc=min ;;
  esac
  liberty=$(setting "${corner^^}_LIB_FILES")
  echo "flow: timing at $corner, $(basename "$liberty"), $rc RC"
  if ! FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_RC_RULES=$rc_rules.$rc.calibre \
       FLOW_ODB=$results/6_final.odb FLOW_SDC=$PWD/flow/constraint.sdc FLOW_SPEF=$work/6_final_$corner.spef \
       openroad -no_init -no_splash -exit flow/slack.tcl > "$work/slack_$corner.rpt" 2>&1; then
    tail -n 20 "$work/slack_$corner.rpt"
    echo "flow: timing at $corner failed" >&2
    exit 1
  fi
done

# Figures
python3 tools/flow_figures.py --drc-report "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  "$work/slack_slow.rpt" "$work/slack_fast.rpt"
