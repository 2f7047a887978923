#!/usr/bin/env bash
# Decimator through the stock ORFS flow
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/dec/flow}")/orfs
logs=$work/logs/sky130hd/sinc3/base
export TMPDIR=/tmp

[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "no ORFS Makefile under FLOW_HOME" >&2; exit 1; }
[ -f "$root/flow/config.mk" ] || { echo "run from the project's root" >&2; exit 1; }

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the stages
# make runs inside the work folder, because the final extraction writes a file beside its working
# directory and FLOW_HOME must stay untouched.
cd "$work"
for stage in synth floorplan place cts route finish; do
  start=$SECONDS
  if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
       "$stage" >> flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "stage $stage failed, log in $work/flow.log" >&2
    exit 1
  fi
  echo "stage $stage done in $(( SECONDS - start )) s"
done

# Read the figures from the flow's metrics
# Both corners are loaded in one session, so the flow's worst slack is the worse of the two.
python3 - "$logs" <<'EOF'
import json
import math
import pathlib
import sys

logs = pathlib.Path(sys.argv[1])
route = json.loads((logs / "5_2_route.json").read_text())
finish = json.loads((logs / "6_report.json").read_text())
figures = {
    "route_violations": route["detailedroute__route__drc_errors"],
    "antenna_nets": route["detailedroute__antenna__violating__nets"],
    "setup_slack_ns": finish["finish__timing__setup__ws"],
    "hold_slack_ns": finish["finish__timing__hold__ws"],
    "core_area_um2": finish["finish__design__core__area"],
    "instances": finish["finish__design__instance__count__stdcell"],
}
for name, value in figures.items():
    if not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value) >= 1e29:
        sys.exit(f"{name} reads {value!r}: no figure")
for name, value in figures.items():
    print(f"{name} = {value:g}")
EOF
