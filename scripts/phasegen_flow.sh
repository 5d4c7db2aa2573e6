#!/bin/sh
# Laurel-Balance phase generator flow
set -eu
root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}
platform=$flow_home/platforms/ihp-sg13g2
orfs=$work/orfs
results=$orfs/results/ihp-sg13g2/phasegen/base
logs=$orfs/logs/ihp-sg13g2/phasegen/base
lib_slow=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
lib_fast=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# check the tools
for tool in make openroad sta python3; do
  command -v "$tool" >/dev/null || { echo "phasegen_flow: $tool is not installed" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "phasegen_flow: no ORFS flow under $flow_home" >&2; exit 1; }

# synthesise the phase generator with logic/synth.tcl
echo "phasegen_flow: synthesising with logic/synth.tcl" >&2
make --no-print-directory phasegen >&2

# Run the stock flow from a clean folder, two threads. The flow's own make
# must not inherit the jobs of a make that called this script, because ORFS
# run with -j stopped with no rule for 2_1_floorplan.sdc.
echo "phasegen_flow: running ORFS into $orfs" >&2
rm -rf "$orfs"
mkdir -p "$orfs"
if ! MAKEFLAGS= MFLAGS= LAUREL_ROOT=$root make --no-print-directory -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$orfs" FLOW_HOME="$flow_home" NUM_CORES=2 "$logs/6_report.log" > "$work/orfs.log" 2>&1; then
  grep -E '^\[ERROR|^Error' "$work/orfs.log" | head -n 5 >&2 || true
  echo "phasegen_flow: the flow failed, see $work/orfs.log" >&2
  exit 1
fi

# count what routing left
metrics=$logs/5_2_route.json
violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"] + metrics["detailedroute__antenna__violating__nets"])
' "$metrics") || { echo "phasegen_flow: $metrics lacks the route violations" >&2; exit 1; }
echo "phasegen_flow: $violations violations after routing" >&2

# check the cells and extract both corners
echo "phasegen_flow: checking the routed cells and extracting" >&2
if ! FINAL_ODB=$results/6_final.odb NETLIST=$root/build/phasegen/phasegen.v RCX_RULES=$platform/rcx_patterns.rules \
    SPEF_DIR=$work openroad -no_init -threads 2 -exit "$root/flow/extract.tcl" > "$work/extract.log" 2>&1; then
  grep -E '^extract:|^Error|^\[ERROR' "$work/extract.log" >&2 || true
  exit 1
fi
grep '^extract:' "$work/extract.log" >&2

# time each corner with both cut sets
: > "$work/checks.txt"
for corner in slow fast; do
  [ "$corner" = slow ] && liberty=$lib_slow || liberty=$lib_fast
  for cut in 1 2; do
    log=$work/timing_${corner}_cut$cut.log
    echo "phasegen_flow: timing $corner with cut set $cut" >&2
    if ! CORNER=$corner CUT=$cut LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$work/$corner.spef \
        SDC=$root/flow/phasegen.sdc WORK=$work sta -no_init -exit "$root/flow/timing.tcl" > "$log" 2>&1; then
      grep -E 'Error|error' "$log" | head -n 5 >&2
      exit 1
    fi
    grep '^check ' "$log" >> "$work/checks.txt" || { echo "phasegen_flow: $log has no checks" >&2; exit 1; }
  done
done

# fail if a check that must exist was not timed at some corner
required="rst_n>a:rise:setup rst_n>b:fall:setup"
for output in a b; do
  required="$required clk>$output:rise:setup clk>$output:rise:hold clk>$output:fall:setup clk>$output:fall:hold"
done
for pin in u_a_set/B u_a_reset/B u_b_set/B u_b_reset/B; do
  required="$required $pin:rise:setup $pin:rise:hold $pin:fall:setup $pin:fall:hold"
done
for pin in u_run_set/B u_b_set/C; do
  required="$required $pin:rise:setup $pin:rise:hold"
done
for corner in slow fast; do
  for item in $required; do
    key=$(echo "$item" | tr ':' ' ')
    awk -v corner="$corner" -v key="$key" '$2 == corner && $4 " " $5 " " $6 == key { found = 1 } END { exit !found }' \
      "$work/checks.txt" || { echo "phasegen_flow: $item is not timed at $corner" >&2; exit 1; }
  done
done
echo "phasegen_flow: every latch input, output and reset path is timed at both corners" >&2

# print the figures
echo "route_violations = $violations"
awk '
  !(($2, $6) in worst) || $7 < worst[$2, $6] { worst[$2, $6] = $7 + 0 }
  END {
    split("slow fast", corners)
    for (i = 1; i <= 2; i++) {
      corner = corners[i]
      setup = worst[corner, "setup"]
      hold = worst[corner, "hold"]
      printf "setup_%s_ns = %s\n", corner, setup
      printf "hold_%s_ns = %s\n", corner, hold
      printf "slack_%s_ns = %s\n", corner, setup < hold ? setup : hold
    }
  }
' "$work/checks.txt"
