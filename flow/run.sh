#!/usr/bin/env bash
# Step decoder through the stock ORFS flow, timed afterwards at the slow and fast corners
set -euo pipefail

work=build/flow
design=ihp-sg13g2/ruflex_decoder/base
results=$work/results/$design
liberty=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "error: $*"
  exit 1
}

[[ -f flow/config.mk ]] || fail "run from the project root"
[[ -n ${FLOW_HOME:-} ]] || fail "FLOW_HOME is not set"
[[ -d $liberty ]] || fail "no Liberty under $liberty, is PDK_ROOT set?"

# Every run starts from an empty work folder, so no report is left over from an earlier one.
rm -rf "$work"
mkdir -p "$work/sta"

# Flow
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" \
    WORK_HOME="$PWD/$work" > "$work/flow.log" 2>&1; then
  fail "the flow stopped, see $work/flow.log"
fi

# Timing, one corner per session
# We read the kit's Liberty, which is a newer revision than the copy in the platform.
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  if ! STA_LIBERTY=$liberty/sg13g2_stdcell_$corner.lib STA_ODB=$results/6_final.odb \
      STA_SDC=flow/ruflex_decoder.sdc STA_SPEF=$results/6_final.spef \
      openroad -no_init -exit flow/sta.tcl > "$work/sta/$corner.log" 2>&1; then
    fail "timing at $corner stopped, see $work/sta/$corner.log"
  fi
done

exec python3 -m ruflex.flowreport \
  --timing "$work/sta/slow_1p08V_125C.log" --timing "$work/sta/fast_1p32V_m40C.log" \
  --drc "$work/reports/$design/5_route_drc.rpt" --metrics "$work/logs/$design/5_2_route.json"
