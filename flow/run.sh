#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
[ -n "$out" ] || { echo "usage: flow/run.sh RUN_DIR (or SIGNOFF_DIR)" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is not set}"
mkdir -p "$out"
out=$(cd "$out" && pwd)

# abc hangs on a long TMPDIR
export TMPDIR=/tmp

fail() {
  echo "flow: $*" >&2
  exit 1
}

work=$out/orfs
rm -rf "$work" "$out/timing.log" "$out/check_setup.rpt" "$out/parasitics.rpt"
mkdir -p "$work"

# stock flow
start=$SECONDS
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 > "$out/flow.log" 2>&1) || {
  tail -n 30 "$out/flow.log" >&2
  fail "the ORFS flow failed, see $out/flow.log"
}
flow_seconds=$((SECONDS - start))

results=$work/results/ihp-sg13g2/ruftia_ctrl/base
logs=$work/logs/ihp-sg13g2/ruftia_ctrl/base
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "no $results/$file"
done

# timing of the routed design, one scene for each corner
platform=$FLOW_HOME/platforms/ihp-sg13g2
cat > "$out/timing.tcl" <<'EOF'
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef

check_setup -verbose > $::env(OUT)/check_setup.rpt
report_parasitic_annotation -report_unannotated > $::env(OUT)/parasitics.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -format full_clock_expanded

# worst_slack_scene gives seconds
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  foreach check {max min} {
    set slack [sta::worst_slack_scene $scene $check]
    puts [format "slack %s %s %.4f" $check $corner [expr {$slack * 1e9}]]
  }
}
EOF
SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
RESULTS=$results SDC=$root/flow/ruftia_ctrl.sdc OUT=$out \
  openroad -no_init -no_splash -exit "$out/timing.tcl" > "$out/timing.log" 2>&1 \
  || fail "the timing run failed, see $out/timing.log"

# every path constrained, every net annotated but the clock tree's dummy loads
[ -f "$out/check_setup.rpt" ] && [ ! -s "$out/check_setup.rpt" ] \
  || fail "check_setup is not clean, see $out/check_setup.rpt"
awk '
  /unannotated drivers/ { if ($0 ~ /^Found 0 partially/) partial = 1; next }
  $1 !~ /^clkload[0-9]+\/Y$/ { bad = 1 }
  END { exit !(partial && !bad) }' "$out/parasitics.rpt" \
  || fail "nets without parasitics, see $out/parasitics.rpt"

slack() {
  awk -v check="$1" '
    $1 == "slack" && $2 == check {
      n++
      if ($4 !~ /^-?[0-9]+\.[0-9]+$/ || $4 > 1e6 || $4 < -1e6) bad = 1
      if (n == 1 || $4 < worst) worst = $4
    }
    END { if (n != 2 || bad) exit 1; printf "%.3f\n", worst }' "$out/timing.log"
}
setup=$(slack max) || fail "no setup slack at both corners in $out/timing.log"
hold=$(slack min) || fail "no hold slack at both corners in $out/timing.log"

# violations left by the detailed router
violations=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
assert isinstance(value, int) and value >= 0
print(value)' "$logs/5_2_route.json") || fail "no detailed-route violation count in $logs/5_2_route.json"

size=$(python3 -c '
import json, sys
report = json.load(open(sys.argv[1]))
print("%d cells, %.0f um2" % (report["finish__design__instance__count__stdcell"],
                             report["finish__design__instance__area__stdcell"]))' "$logs/6_report.json") \
  || size="cell count and area unread"

echo "flow: ORFS flow in $flow_seconds s, $size without fillers"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
