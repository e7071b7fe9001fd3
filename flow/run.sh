#!/usr/bin/env bash
# Decimator through the stock flow
set -euo pipefail

: "${FLOW_HOME:?must name the flow folder of OpenROAD-flow-scripts}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)/orfs
rm -rf "$work"
mkdir -p "$work"

for tool in yosys openroad klayout make python3; do
  command -v "$tool" >/dev/null || { echo "flow: error: missing tool $tool" >&2; exit 1; }
done

# Run the stock flow on one thread, with every folder in the work folder
echo "running the stock flow on ihp-sg13g2 in $work"
start=$(date +%s)
status=0
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" DECIMATOR_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES=1 finish >"$work/flow.log" 2>&1 || status=$?
times >"$work/cpu_time.txt"
echo "flow took $(( $(date +%s) - start )) s of wall time and $(tail -n 1 "$work/cpu_time.txt") of CPU time (user, system)"
if [ "$status" -ne 0 ]; then
  tail -n 30 "$work/flow.log"
  echo "flow: error: make exited with $status, see $work/flow.log" >&2
  exit 1
fi

# Read the figures from the flow's own reports
python3 - "$work" <<'PYTHON'
import json
import re
import sys
from pathlib import Path

work = Path(sys.argv[1])
logs = work / "logs/ihp-sg13g2/decimator/base"
reports = work / "reports/ihp-sg13g2/decimator/base"


def metric(path, key):
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"flow: error: no {key} in {path}: {error}")
    return float(value)


finish = logs / "6_report.json"
route = logs / "5_2_route.json"
setup = metric(finish, "finish__timing__setup__ws")
hold = metric(finish, "finish__timing__hold__ws")
violations = metric(route, "detailedroute__route__drc_errors")
antennas = metric(route, "detailedroute__antenna__violating__nets")
cell_area = metric(finish, "finish__design__instance__area__stdcell")
die_area = metric(finish, "finish__design__die__area")

# Both corners must be in the final timing
log = (logs / "6_report.log").read_text()
for corner, name in (("slow", "slow_1p08V_125C"), ("fast", "fast_1p32V_m40C")):
    if not re.search(rf"^read_liberty -corner {corner} \S+{name}\.lib$", log, flags=re.MULTILINE):
        sys.exit(f"flow: error: the final report read no {corner} Liberty ({name})")
sdc = (work / "results/ihp-sg13g2/decimator/base/6_final.sdc").read_text()
for edge, factor in (("early", "0.95"), ("late", "1.05")):
    if not re.search(rf"^set_timing_derate -{edge} {factor}0*$", sdc, flags=re.MULTILINE):
        sys.exit(f"flow: error: the final constraints lose the {edge} derate of {factor}")
text = (reports / "6_finish.rpt").read_text()
printed = re.findall(r"^worst slack max (\S+)$", text, flags=re.MULTILINE)
if len(printed) != 1 or abs(float(printed[0]) - setup) > 0.01:
    sys.exit(f"flow: error: 6_finish.rpt gives worst slack max {printed}, the metrics {setup}")

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"route_violations = {violations:.0f}")
print(f"antenna_violations = {antennas:.0f}")
print(f"cell_area_um2 = {cell_area:.1f}")
print(f"die_area_um2 = {die_area:.1f}")
PYTHON
