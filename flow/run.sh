#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

fail() {
  echo "flow/run.sh: $*" >&2
  exit 1
}

# TOOLS AND FOLDERS
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
if [ -n "${SIGNOFF_DIR:-}" ]; then
  run=$SIGNOFF_DIR/flow
else
  run=$root/build/flow
fi
results=$run/results/sky130hd/dr_seq/base
logs=$run/logs/sky130hd/dr_seq/base
reports=$run/reports/sky130hd/dr_seq/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

for tool in make yosys openroad sta klayout; do
  command -v "$tool" > /dev/null || fail "missing tool: $tool"
done
test -f "$FLOW_HOME/Makefile" || fail "no OpenROAD-flow-scripts Makefile in FLOW_HOME ($FLOW_HOME)"

# STOCK FLOW
# Every run starts from an empty work area, so no stage is taken from an earlier run.
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/sta"
mkdir -p "$run/sta"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" FLOW_VARIANT=base NUM_CORES=2)
start=$SECONDS
"${flow[@]}" finish > "$run/flow.log" 2>&1 || fail "the flow failed; see $run/flow.log"
"${flow[@]}" drc > "$run/drc.log" 2>&1 || fail "the flow's DRC failed; see $run/drc.log"
flow_seconds=$((SECONDS - start))

for file in "$results/6_final.v" "$results/6_final.spef" "$logs/5_2_route.json" "$reports/6_drc_count.rpt"; do
  test -s "$file" || fail "missing $file"
done

# ROUTING AND DRC
# Detailed routing's violations, the antenna checker's nets and pins, and KLayout's DRC markers.
route_counts=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
keys = ["detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__nets",
        "detailedroute__antenna__violating__pins"]
missing = [key for key in keys if not isinstance(metrics.get(key), int)]
if missing:
    sys.exit("no figure for " + ", ".join(missing))
print(" ".join(str(metrics[key]) for key in keys))
EOF
) || fail "unreadable routing metrics in $logs/5_2_route.json"
read -r route_drc antenna_nets antenna_pins <<< "$route_counts"
klayout_drc=$(tr -d '[:space:]' < "$reports/6_drc_count.rpt")
[[ $klayout_drc =~ ^[0-9]+$ ]] || fail "unreadable KLayout DRC count: '$klayout_drc'"

# TIMING AT EACH CORNER
declare -A figure
for corner in ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95; do
  STA_LIBERTY=$liberty/sky130_fd_sc_hd__$corner.lib \
  STA_NETLIST=$results/6_final.v \
  STA_SPEF=$results/6_final.spef \
  STA_SDC=$root/flow/constraint.sdc \
  STA_OUT=$run/sta/$corner \
    sta -no_init -exit flow/sta.tcl > "$run/sta/$corner.log" 2>&1 || fail "timing at $corner failed; see $run/sta/$corner.log"

  test -s "$run/sta/$corner.figures" || fail "no figures from timing at $corner"
  if [ -s "$run/sta/$corner.check.rpt" ]; then
    fail "check_setup at $corner is not clean; see $run/sta/$corner.check.rpt"
  fi
  for name in setup_ns hold_ns cmp0_setup_ns cmp1_setup_ns unannotated_nets; do
    value=$(awk -v name="$name" '$1 == name { print $2 }' "$run/sta/$corner.figures")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $name at $corner"
    figure[$corner,$name]=$value
  done
  [ "${figure[$corner,unannotated_nets]}" = 0 ] || fail "${figure[$corner,unannotated_nets]} nets without parasitics at $corner"
done

# FIGURES
minimum() { printf '%s\n' "$@" | sort -g | head -n 1; }
short() { sed -E 's/_1v[0-9]+$//' <<< "$1"; }

for corner in ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95; do
  echo "setup_slack_$(short "$corner")_ns = ${figure[$corner,setup_ns]}"
  echo "hold_slack_$(short "$corner")_ns = ${figure[$corner,hold_ns]}"
done
for corner in ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95; do
  echo "cmp0_setup_slack_$(short "$corner")_ns = ${figure[$corner,cmp0_setup_ns]}"
  echo "cmp1_setup_slack_$(short "$corner")_ns = ${figure[$corner,cmp1_setup_ns]}"
done
echo "detailed_route_drc = $route_drc"
echo "antenna_violations = $((antenna_nets + antenna_pins))"
echo "klayout_drc = $klayout_drc"

echo "setup_slack_ns = $(minimum "${figure[ss_100C_1v60,setup_ns]}" "${figure[ss_n40C_1v60,setup_ns]}" "${figure[ff_n40C_1v95,setup_ns]}")"
echo "hold_slack_ns = $(minimum "${figure[ss_100C_1v60,hold_ns]}" "${figure[ss_n40C_1v60,hold_ns]}" "${figure[ff_n40C_1v95,hold_ns]}")"
echo "route_violations = $((route_drc + antenna_nets + antenna_pins + klayout_drc))"
echo "flow and DRC took ${flow_seconds} s; reports in $run"
