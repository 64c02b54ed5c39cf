#!/usr/bin/env bash
# Reads the routed lna_seq of `make flow`: violations and cells from the flow's reports and metrics, and
# the worst setup and hold slack from a timing run on 6_final.odb with its SPEF, at the flow's slow and
# fast Liberty, under the flow's final SDC and its derates.
set -euo pipefail

results=build/flow/results/ihp-sg13g2/lna_seq/base
reports=build/flow/reports/ihp-sg13g2/lna_seq/base
logs=build/flow/logs/ihp-sg13g2/lna_seq/base
work=${SIGNOFF_DIR:-$(mktemp -d /tmp/flow-bench.XXXXXX)}

fail() { echo "flow: $*" >&2; exit 1; }

metric() {
  python3 -c '
import json, sys
path, key = sys.argv[1:]
value = json.load(open(path)).get(key)
if not isinstance(value, int):
    sys.exit(f"flow: {path} has no integer {key}")
print(value)' "$1" "$2"
}

for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.sdc" \
            "$logs/5_2_route.json" "$logs/6_report.json" "$logs/6_report.log"; do
  [ -s "$file" ] || fail "$file is missing or empty (make flow)"
done

# the detailed router leaves its report empty when it ends clean
[ -f "$reports/5_route_drc.rpt" ] || fail "$reports/5_route_drc.rpt is missing (make flow)"

# route violations and cells
drc_listed=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
drc_counted=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors) || fail "route metrics unreadable"
antenna_nets=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets) || fail "route metrics unreadable"
cells=$(metric "$logs/6_report.json" finish__design__instance__count__stdcell) || fail "final metrics unreadable"
[ "$drc_listed" -eq "$drc_counted" ] \
  || fail "$reports/5_route_drc.rpt lists $drc_listed violations, $logs/5_2_route.json counts $drc_counted"

# derates as the flow wrote them
grep -Eq '^set_timing_derate -early 0\.950*$' "$results/6_final.sdc" || fail "no early derate of 0.95 in $results/6_final.sdc"
grep -Eq '^set_timing_derate -late 1\.050*$' "$results/6_final.sdc" || fail "no late derate of 1.05 in $results/6_final.sdc"

# the Liberty that the flow's final report read
slow_lib=$(sed -n 's/^read_liberty -corner slow \(.*\)$/\1/p' "$logs/6_report.log" | head -1)
fast_lib=$(sed -n 's/^read_liberty -corner fast \(.*\)$/\1/p' "$logs/6_report.log" | head -1)
[ -f "$slow_lib" ] && [ -f "$fast_lib" ] || fail "no slow and fast Liberty in $logs/6_report.log"

# slack at each corner
cat > "$work/flow_sta.tcl" <<EOF
read_db $PWD/$results/6_final.odb
define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_sdc $PWD/$results/6_final.sdc
read_spef $PWD/$results/6_final.spef
foreach corner {slow fast} {
  puts "slack \$corner [sta::worst_slack -corner \$corner -max] [sta::worst_slack -corner \$corner -min]"
}
EOF
openroad -no_init -no_splash -exit "$work/flow_sta.tcl" > "$work/flow_sta.log" 2>&1 \
  || fail "openroad failed, see $work/flow_sta.log"
grep -q '^\[ERROR' "$work/flow_sta.log" && fail "openroad reported an error, see $work/flow_sta.log"

awk -v log_file="$work/flow_sta.log" -v violations=$((drc_counted + antenna_nets)) -v cells="$cells" '
  $1 == "slack" && NF == 4 {
    for (i = 3; i <= 4; i++) if ($i !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ || $i > 1e6 || $i < -1e6) bad = 1
    setup[$2] = $3; hold[$2] = $4; corners++
  }
  END {
    if (bad || corners != 2 || !("slow" in setup) || !("fast" in setup)) {
      print "flow: no finite slack at both corners in " log_file > "/dev/stderr"; exit 1
    }
    printf "setup_slack_slow_ns = %.3f\nsetup_slack_fast_ns = %.3f\n", setup["slow"], setup["fast"]
    printf "hold_slack_slow_ns = %.3f\nhold_slack_fast_ns = %.3f\n", hold["slow"], hold["fast"]
    printf "cells = %d\n", cells
    printf "route_violations = %d\n", violations
    printf "setup_slack_ns = %.3f\n", (setup["slow"] < setup["fast"] ? setup["slow"] : setup["fast"])
    printf "hold_slack_ns = %.3f\n", (hold["slow"] < hold["fast"] ? hold["slow"] : hold["fast"])
  }' "$work/flow_sta.log"
