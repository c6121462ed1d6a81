#!/usr/bin/env bash
# the controller through the stock OpenROAD flow, with sign-off timing and power; prints the figures
set -euo pipefail

folder=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
work=$folder/orfs
results=$work/results/ihp-sg13g2/sar_ctrl/base
start=$(date +%s.%N)

fail() { echo "flow: $*" >&2; exit 2; }

for tool in make yosys openroad iverilog vvp python3; do
    command -v "$tool" > /dev/null || fail "no $tool"
done
test -f "$flow_home/Makefile" || fail "no flow in $flow_home"

# every run starts afresh, since the flow's make does not see a changed setting
rm -rf "$work"
mkdir -p "$work"

# stock flow, two threads
# a make that calls this script must not hand its own jobs and flags to the flow's make
unset MAKEFLAGS MFLAGS MAKELEVEL
make -C "$flow_home" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$folder/flow.log" 2>&1 || fail "the flow stopped, see $folder/flow.log"
test -f "$results/6_final.spef" || fail "no extracted parasitics in $results"

# activity: the routed netlist and the RTL on the same conversions
# the kit's models carry timing checks that Icarus declines with a 'sorry', so its messages go to a log
iverilog -g2012 -o "$folder/activity_rtl.vvp" rtl/sar_ctrl.sv flow/activity_tb.v \
    > "$folder/iverilog.log" 2>&1 || fail "Icarus failed on the RTL, see $folder/iverilog.log"
iverilog -g2012 -o "$folder/activity_netlist.vvp" "$results/6_final.v" "$platform/verilog/sg13g2_stdcell.v" \
    flow/activity_tb.v >> "$folder/iverilog.log" 2>&1 || fail "Icarus failed on the netlist, see $folder/iverilog.log"
(cd "$folder" && vvp -n activity_rtl.vvp +novcd > activity_rtl.log)
(cd "$folder" && vvp -n activity_netlist.vvp > activity_netlist.log)
grep -q '^conversions = 300$' "$folder/activity_rtl.log" || fail "the RTL did not convert 300 times"
diff <(grep ' = ' "$folder/activity_rtl.log") <(grep ' = ' "$folder/activity_netlist.log") > /dev/null \
    || fail "the netlist converts otherwise than the RTL, see $folder/activity_*.log"

# sign-off timing one corner a session; area, antennas and power at typical
mkdir -p "$folder/sta"
for corner in slow fast typ; do
    FLOW_RESULTS=$results PLATFORM_DIR=$platform STA_REPORTS=$folder/sta STA_CORNER=$corner \
        FLOW_SDC=$PWD/flow/constraint.sdc ACTIVITY_VCD=$folder/activity.vcd \
        openroad -no_init -exit -threads 2 flow/sta.tcl > "$folder/sta_$corner.log" 2>&1 \
        || fail "timing at $corner stopped, see $folder/sta_$corner.log"
done

python3 benches/logic/flow_figures.py "$work/logs/ihp-sg13g2/sar_ctrl/base/5_2_route.log" \
    "$work/reports/ihp-sg13g2/sar_ctrl/base/5_route_drc.rpt" \
    "$folder/sta_slow.log" "$folder/sta_fast.log" "$folder/sta_typ.log" \
    "$folder/sta/electrical_slow.rpt" "$folder/sta/electrical_fast.rpt"

# run time, for the CI budget
times > "$folder/times.txt"
wall=$(echo "$(date +%s.%N) - $start" | bc)
awk -v wall="$wall" 'function seconds(t) { split(t, part, "m"); return part[1] * 60 + part[2] }
    NR == 2 { printf "wall %.0f s, cpu %.0f s\n", wall, seconds($1) + seconds($2) }' "$folder/times.txt" \
    | tee "$folder/run_time.txt" >&2
