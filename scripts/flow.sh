#!/usr/bin/env bash
# =============================================================================
# flow.sh  Place, route and time the band-select or loop logic
# =============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
for tool in make openroad yosys; do
  command -v $tool >/dev/null || { echo "flow.sh: missing tool $tool" >&2; exit 1; }
done

root=$PWD
case "${1:-raglo_trim}" in
  raglo_trim)
    work=$root/build/flow
    config=flow/config.mk
    constraints=flow/raglo_trim.sdc
    design=raglo_trim_production
    sources="rtl/raglo_trim.sv flow/raglo_trim_production.sv"
    ;;
  raglo_synth_logic)
    work=$root/build/flow_synth_logic
    config=flow/raglo_synth_logic.mk
    constraints=flow/raglo_synth_logic.sdc
    design=raglo_synth_logic
    sources="rtl/raglo_trim.sv rtl/raglo_sdm.sv rtl/mmd_back.sv rtl/raglo_synth_ctl.sv rtl/raglo_synth_logic.sv"
    ;;
  *)
    echo "flow.sh: unknown design $1 (raglo_trim or raglo_synth_logic)" >&2
    exit 1
    ;;
esac

for file in $sources $config $constraints; do
  test -f "$file" || { echo "flow.sh: missing $file" >&2; exit 1; }
done

variant=raglo
platform=ihp-sg13g2
logs=$work/logs/$platform/$design/$variant
results=$work/results/$platform/$design/$variant
timing=$work/timing
liberty=$FLOW_HOME/platforms/$platform/lib

# Every run starts empty, so no stage is taken from an earlier RTL.
rm -rf "$work"
mkdir -p "$timing"

# -----------------------------------------------------------------------------
# Stock flow, through detailed routing and the final report
# -----------------------------------------------------------------------------

# The time line also goes to flow_time.txt, where flow_bench.py reads the
# CPU time of the stock flow.
TIMEFORMAT='flow time: %R s wall, %U s user, %S s system'
{ time make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/$config" \
    WORK_HOME="$work" \
    FLOW_VARIANT=$variant \
    NUM_CORES=1 \
    "$logs/6_report.log" "$results/6_final.sdc" \
    > "$work/flow.log" 2>&1 ; } 2> "$work/flow_time.txt" \
  || { tail -n 40 "$work/flow.log"; echo "flow.sh: the stock flow failed, see $work/flow.log" >&2; exit 1; }
cat "$work/flow_time.txt"

for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
  test -s "$file" || { echo "flow.sh: missing $file" >&2; exit 1; }
done

# -----------------------------------------------------------------------------
# Timing, one Liberty corner at a time
# -----------------------------------------------------------------------------

declare -A corner_lib=(
  [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  FLOW_ODB="$results/6_final.odb" \
  FLOW_SPEF="$results/6_final.spef" \
  FLOW_SDC="$root/$constraints" \
  FLOW_LIBERTY="$liberty/${corner_lib[$corner]}" \
  FLOW_CORNER=$corner \
  FLOW_TIMING="$timing" \
    openroad -exit -no_init -no_splash -threads 1 "$root/flow/timing.tcl" \
    > "$timing/$corner.rpt" 2>&1 \
    || { tail -n 20 "$timing/$corner.rpt"; echo "flow.sh: timing at $corner failed" >&2; exit 1; }
  awk -v corner=$corner '
    /^worst slack max/ { setup = $4 }
    /^worst slack min/ { hold = $4 }
    END { printf "%s: worst setup slack %s ns, worst hold slack %s ns\n", corner, setup, hold }
  ' "$timing/$corner.rpt"
done

# -----------------------------------------------------------------------------
# Detailed-routing violations
# -----------------------------------------------------------------------------

awk '/Number of violations/ { count = $NF } END { sub(/\.$/, "", count); print "route violations: " count }' \
  "$logs/5_2_route.log"
