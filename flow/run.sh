#!/usr/bin/env bash
# Column controller through the stock OpenROAD flow, then OpenSTA on the routed result at each corner
set -euo pipefail

root=$(pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work=$out/orfs
mkdir -p "$work"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export TMPDIR=/tmp

# synthesis to routed layout
start=$(date +%s)
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log"
  echo "Error: the OpenROAD flow failed, see $out/flow.log" >&2
  exit 1
fi
cd "$root"
results=$work/results/ihp-sg13g2/column_ctrl/base

# sign-off timing, one corner a session
libs=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  CORNER=$corner LIBERTY=$lib NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
    SDC=$root/flow/constraint.sdc REPORT=$out/sta_$corner.rpt \
    sta -no_splash -exit flow/sta.tcl > "$out/sta_$corner.log" 2>&1 || {
      tail -n 20 "$out/sta_$corner.log"
      echo "Error: OpenSTA failed at the $corner corner" >&2
      exit 1
    }
done
times > "$out/times.txt"
echo "flow: wall time $(( $(date +%s) - start )) s, CPU time of the tools $(sed -n 2p "$out/times.txt") (user, system)"

python3 -m olari.flow "$work" "$out/sta_slow.rpt" "$out/sta_fast.rpt"
