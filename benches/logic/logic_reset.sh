#!/usr/bin/env bash
# reset test of the controller in Icarus; prints unknown_outputs and not_parked
set -euo pipefail
rtl=${1:-rtl/sar_ctrl.sv}
folder=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$folder"
test -f "$rtl" || { echo "logic_reset: no $rtl" >&2; exit 2; }
iverilog -g2012 -o "$folder/tb_reset.vvp" "$rtl" tests/rtl/tb_reset.sv 2> "$folder/iverilog.log" \
    || { grep -v 'constant selects' "$folder/iverilog.log" >&2; exit 2; }
vvp -n "$folder/tb_reset.vvp" > "$folder/tb_reset.log"
cat "$folder/tb_reset.log"
for name in reset_checks not_parked unknown_outputs; do
    grep -q "^$name = [0-9]*$" "$folder/tb_reset.log" || { echo "logic_reset: no $name" >&2; exit 2; }
done
grep -q "^reset_checks = 5$" "$folder/tb_reset.log" || { echo "logic_reset: not every check ran" >&2; exit 2; }
