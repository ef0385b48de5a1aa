#!/usr/bin/env bash
# lna_ctrl through ORFS into build/flow, then KLayout's DRC of its GDS
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
sources="rtl/lna_ctrl.sv flow/config.mk flow/constraint.sdc"

# a fresh run each time, because ORFS does not track changes to the config or the SDC
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
status=0
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME=. \
  finish drc > flow.log 2>&1 || status=$?
echo "flow: $(( $(date +%s) - start )) s" | tee -a flow.log
if [ "$status" -ne 0 ]; then
  tail -n 40 flow.log
  echo "flow: ORFS failed, see build/flow/flow.log" >&2
  exit "$status"
fi

# flow/report.py refuses a run made from other sources
(cd "$root" && sha256sum $sources) > sources.sha256
