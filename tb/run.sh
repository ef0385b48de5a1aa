#!/usr/bin/env bash
# Icarus bench of lna_ctrl; usage: tb/run.sh [work folder]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/tb}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/lna_ctrl_tb.vvp" "$root/rtl/lna_ctrl.sv" "$root/tb/lna_ctrl_tb.sv"
vvp -n "$work/lna_ctrl_tb.vvp" > "$work/lna_ctrl_tb.log" 2>&1 || { cat "$work/lna_ctrl_tb.log"; echo "tb: vvp failed" >&2; exit 1; }
cat "$work/lna_ctrl_tb.log"

# a missing count line is a broken bench, never a pass
for name in checks failures unknown_outputs; do
  grep -Eq "^$name = [0-9]+$" "$work/lna_ctrl_tb.log" || { echo "tb: no '$name = N' line" >&2; exit 1; }
done
grep -Eq '^checks = [1-9][0-9]*$' "$work/lna_ctrl_tb.log" || { echo "tb: nothing was checked" >&2; exit 1; }
