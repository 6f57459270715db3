#!/usr/bin/env bash
# ============================================================================
# ctrl_flow.sh  Controller through the stock OpenROAD flow
# ============================================================================
set -euo pipefail

cd "$(dirname "$0")/.."
root="$PWD"

fail() {
  echo "ctrl_flow: $*" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Environment and tools
# ----------------------------------------------------------------------------

[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME must point at the flow's folder"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A" ]] || fail "PDK_ROOT must point at the sky130 kit"

for tool in make openroad sta yosys klayout; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# abc writes its scratch files under TMPDIR.
export TMPDIR=/tmp

work="$(realpath -m "${SIGNOFF_DIR:-$root/build}/ctrl_flow")"
case "$work/" in
  "$(realpath -m "$FLOW_HOME")"/*) fail "the flow must not run inside FLOW_HOME" ;;
  "$root"/build/*) ;;
  "$root"/*) fail "inside the project, the flow runs under build/ only ($work)" ;;
esac
rm -rf "$work"
mkdir -p "$work/home"

# KLayout and the GUI library keep settings under HOME, which CI leaves
# empty: keep them in the run folder.
export HOME="$work/home"

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# Serial make, two threads in OpenROAD. Make flags of a calling make would
# otherwise reach this one.

echo "ctrl_flow: running the flow in $work" >&2
start=$SECONDS
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
    make -j1 -C "$work" -f "$FLOW_HOME/Makefile" \
      FLOW_HOME="$FLOW_HOME" \
      WORK_HOME="$work" \
      DESIGN_CONFIG="$root/flow/config.mk" \
      NUM_CORES=2 \
      OPENROAD_EXE="$(command -v openroad)" \
      OPENSTA_EXE="$(command -v sta)" \
      YOSYS_EXE="$(command -v yosys)" \
      finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi
echo "ctrl_flow: flow done in $((SECONDS - start)) s" >&2

results="$work/results/sky130hd/glodub_ctrl/base"
logs="$work/logs/sky130hd/glodub_ctrl/base"
odb="$results/6_final.odb"
[[ -s "$odb" ]] || fail "no routed design $odb"

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# The detailed router's last count is that of the routed design, after every
# repair pass. Its report of the remaining violations must agree.

route_log="$logs/5_2_route.log"
route_report="$work/reports/sky130hd/glodub_ctrl/base/5_route_drc.rpt"
[[ -s "$route_log" ]] || fail "no detailed routing log $route_log"
[[ -f "$route_report" ]] || fail "no detailed routing report $route_report"
route_violations="$(grep -E 'Number of violations = [0-9]+' "$route_log" | tail -n 1 \
                    | sed -E 's/.*Number of violations = ([0-9]+).*/\1/' || true)"
[[ "$route_violations" =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"
reported="$(grep -c '^ *violation type' "$route_report" || true)"
[[ "$reported" == "$route_violations" ]] \
  || fail "the router counted $route_violations violations, its report lists $reported"

# ----------------------------------------------------------------------------
# Timing, one corner at a time
# ----------------------------------------------------------------------------
# The same Liberty as the flow's CORNERS (see flow/config.mk), with the kit's
# maximum RC at the slow corner and minimum RC at the fast one.

lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
rcx="$PDK_ROOT/sky130A/libs.tech/openlane"
declare -A corner_lib=([slow]="$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"
                       [fast]="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib")
declare -A corner_rcx=([slow]="$rcx/rules.openrcx.sky130A.max.calibre"
                       [fast]="$rcx/rules.openrcx.sky130A.min.calibre")

declare -A figure
for corner in slow fast; do
  for file in "${corner_lib[$corner]}" "${corner_rcx[$corner]}"; do
    [[ -s "$file" ]] || fail "missing $file"
  done
  out="$work/sta_$corner"
  mkdir -p "$out"
  # Extraction writes a scratch file in the current folder.
  if ! (cd "$out" && CTRL_ODB="$odb" CTRL_LIB="${corner_lib[$corner]}" \
          CTRL_RCX="${corner_rcx[$corner]}" CTRL_SDC="$root/flow/constraint.sdc" \
          CTRL_OUT="$out" \
          openroad -no_init -no_splash -threads 2 -exit "$root/flow/ctrl_sta.tcl") \
       > "$out/sta.log" 2>&1; then
    tail -n 20 "$out/sta.log" >&2
    fail "timing at the $corner corner failed, see $out/sta.log"
  fi
  for kind in setup hold; do
    value="$(awk -v name="${kind}_slack" '$1 == "CTRL_FIGURE" && $2 == name { print $3 }' "$out/sta.log")"
    [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $kind slack at the $corner corner in $out/sta.log"
    figure["${kind}_slack_${corner}_ns"]="$value"
  done
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
  echo "$name = ${figure[$name]}"
done
echo "route_violations = $route_violations"
echo "ctrl_flow: done in $((SECONDS - start)) s" >&2
