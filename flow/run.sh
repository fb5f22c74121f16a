#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# start clean, so that no report outlives the design it came from
rm -rf "$work"
mkdir -p "$work"

# the flow prints lines that read like figures, so its output goes to a log
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/ct_cal/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: failed, see build/flow/flow.log" >&2
  exit 1
fi

# figures from the routed result
# violations counts the detailed router's DRC errors and antenna nets, and the final
# report's max slew, max capacitance, max fanout, setup and hold violation counts
python3 - "$work/logs/sky130hd/ct_cal/base" <<'PYTHON'
import json
import math
import sys

logs = sys.argv[1]


def metrics(step):
    try:
        with open(f"{logs}/{step}.json") as file:
            return json.load(file)
    except (OSError, ValueError) as error:
        sys.exit(f"flow: cannot read {step}.json ({error})")


def number(data, step, key):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        sys.exit(f"flow: {step}.json has no {key}")
    # an unconstrained design reports an infinite slack
    if not math.isfinite(value) or abs(value) >= 1e29:
        sys.exit(f"flow: {step}.json gives no finite {key}")
    return value


route = metrics("5_2_route")
final = metrics("6_report")

setup = number(final, "6_report", "finish__timing__setup__ws")
hold = number(final, "6_report", "finish__timing__hold__ws")

counts = [number(route, "5_2_route", key) for key in (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)]
counts += [number(final, "6_report", f"finish__timing__drv__{key}") for key in (
    "max_slew",
    "max_cap",
    "max_fanout",
    "setup_violation_count",
    "hold_violation_count",
)]

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {int(sum(counts))}")
PYTHON
