#!/usr/bin/env bash
# sar_cal place and route
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sar_cal/base
reports=$work/reports/sky130hd/sar_cal/base
checks=$work/checks
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Keep TMPDIR short because Yosys's abc hangs under a long one.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-$(nproc)}

fail() {
  echo "Error: $*" >&2
  exit 1
}

flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "$@"
}

start=$(date +%s)

# Start from an empty build
rm -rf "$work"
mkdir -p "$checks"

# Run the stock flow stage by stage
for stage in synth floorplan place cts route finish; do
  echo "running $stage on $NUM_CORES cores"
  if ! flow "$stage" > "$work/make_$stage.log" 2>&1; then
    tail -n 30 "$work/make_$stage.log" >&2
    fail "the flow stopped in $stage (log in build/flow/make_$stage.log)"
  fi
done

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || fail "the flow left no $(basename "$file")"
done

# Count routing violations in the database and in the router's report
echo "counting routing violations"
cat > "$checks/route.tcl" <<EOF
read_db $results/6_final.odb
if {![design_is_routed]} { puts "unrouted nets remain"; exit 1 }
set markers -1
foreach category [[ord::get_db_block] getMarkerCategories] {
  if {[\$category getName] eq "DRC"} { set markers [\$category getMarkerCount] }
}
puts "route markers: \$markers"
EOF
openroad -no_init -exit "$checks/route.tcl" > "$checks/route.log" 2>&1 \
  || fail "the route check failed (build/flow/checks/route.log)"
markers=$(sed -n 's/^route markers: \([0-9][0-9]*\)$/\1/p' "$checks/route.log")
[ -n "$markers" ] || fail "6_final.odb holds no DRC marker category from the detailed router"
reported=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
echo "  $markers in 6_final.odb, $reported in 5_route_drc.rpt"
violations=$(( markers > reported ? markers : reported ))

# Time each corner alone
cat > "$checks/timing.tcl" <<EOF
read_liberty \$env(CORNER_LIB)
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_parasitic_annotation
check_setup -verbose
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay min_max -group_path_count 5 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
EOF

setup_worst=""
hold_worst=""
for name in slow fast; do
  key=${name^^}_LIB_FILES
  lib=$(flow -s "print-$key" | sed -n "s/^$key: //p")
  [ -f "$lib" ] || fail "the flow names no single Liberty file for the $name corner"
  echo "timing the $name corner with $(basename "$lib")"
  CORNER_LIB=$lib openroad -no_init -exit "$checks/timing.tcl" > "$checks/timing_$name.log" 2>&1 \
    || fail "timing at the $name corner failed (build/flow/checks/timing_$name.log)"

  number='-\?[0-9][0-9]*\.[0-9]*'
  setup=$(sed -n "s/^worst slack max \($number\)$/\1/p" "$checks/timing_$name.log")
  hold=$(sed -n "s/^worst slack min \($number\)$/\1/p" "$checks/timing_$name.log")
  [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack was read at the $name corner"
  echo "  setup slack $setup ns, hold slack $hold ns"

  # Keep the worst of both corners
  setup_worst=$(awk -v a="$setup" -v b="${setup_worst:-$setup}" 'BEGIN { print (a < b ? a : b) }')
  hold_worst=$(awk -v a="$hold" -v b="${hold_worst:-$hold}" 'BEGIN { print (a < b ? a : b) }')
done

echo "flow and checks took $(( $(date +%s) - start )) s"
echo "route_violations = $violations"
echo "setup_slack_ns = $setup_worst"
echo "hold_slack_ns = $hold_worst"
