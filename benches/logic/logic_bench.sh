#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${1:-$root/rtl/sar_ctrl.sv}
folder=${SIGNOFF_DIR:-$root/build/logic_bench}
base=$root/benches/logic/logic_bench.params
mkdir -p "$folder"
test -f "$rtl" || { echo "logic_bench: no $rtl" >&2; exit 2; }
command -v iverilog > /dev/null && command -v vvp > /dev/null \
    || { echo "logic_bench: Icarus Verilog is not installed" >&2; exit 2; }

iverilog -g2012 -o "$folder/logic_bench.vvp" "$rtl" "$root/model/sar_analog.sv" \
    "$root/model/sar_adc_model.sv" "$root/model/logic_bench.sv" 2> "$folder/iverilog.log" \
    || { grep -v 'constant selects' "$folder/iverilog.log" >&2; exit 2; }

# parameter file of one run: NAME=VALUE sets a value, PREFIX*FACTOR scales every value whose name starts so
variant() {
    local out=$1
    shift
    awk -v changes="$*" '
        BEGIN {
            CONVFMT = OFMT = "%.12g"
            count = split(changes, list, " ")
            for (i = 1; i <= count; i++) {
                if (split(list[i], part, "=") == 2) set[part[1]] = part[2]
                else if (split(list[i], part, "*") == 2) scale[part[1]] = part[2]
                else exit 3
            }
        }
        {
            for (name in set) if ($1 == name) { $2 = set[name]; used[name] = 1 }
            for (prefix in scale) if (index($1, prefix) == 1) { $2 = $2 * scale[prefix]; used[prefix] = 1 }
            print
        }
        END {
            for (name in set) if (!(name in used)) exit 4
            for (prefix in scale) if (!(prefix in used)) exit 4
        }' "$base" > "$out" || { echo "logic_bench: cannot make $out from '$*'" >&2; exit 2; }
}

# 0.4 unit a half on a 256-unit bank; noise of 0.03 and 0.3 LSB at the top plates (1.906 mV)
heavy=1.0015625
light=0.9984375
noisy=cmp_noise_mv=0.572

# label seed independent corr2 changes
# The CORR2 runs put whole units on A8, which moves the swapped transitions by one or two codes, and
# on the D0 units of either bank, which also moves T'(1), T'(2), T'(1022) and T'(1023).
runs=(
    "nominal 0 1 0"
    "seed1 1 1 0"
    "seed2 2 1 0"
    "seed3 3 1 0"
    "skew_a 1 1 0 weight_p_a*$heavy weight_n_a*$light"
    "skew_a_reversed 2 1 0 weight_p_a*$light weight_n_a*$heavy"
    "skew_b 3 1 0 weight_p_b*$heavy weight_n_b*$light"
    "skew_p 0 1 0 weight_p_a*$light weight_p_b*$heavy"
    "noisy1 1 0 0 $noisy"
    "noisy2 2 0 0 $noisy weight_p_a*$heavy weight_n_a*$light"
    "corr2_nominal 0 1 1"
    "corr2_seed2 2 1 1"
    "p_a8_plus_1 1 1 1 weight_p_a8=129"
    "p_a8_minus_1 2 1 1 weight_p_a8=127"
    "p_a8_plus_1_5 3 1 1 weight_p_a8=129.5"
    "p_a8_minus_1_5 0 1 1 weight_p_a8=126.5"
    "a8_plus_1 2 1 1 weight_p_a8=129 weight_n_a8=129"
    "a8_minus_1 3 1 1 weight_p_a8=127 weight_n_a8=127"
    "a8_plus_1_5 0 1 1 weight_p_a8=129.5 weight_n_a8=129.5"
    "a8_minus_1_5 1 1 1 weight_p_a8=126.5 weight_n_a8=126.5"
    "a0_plus_1_5 0 1 1 weight_p_a0=2.5 weight_n_a0=2.5"
    "b0_plus_1_5 1 1 1 weight_p_b0=2.5 weight_n_b0=2.5"
    "corr2_noisy 3 0 1 $noisy weight_p_a8=129.5 weight_n_a8=129.5"
)

start() {
    local label=$1 seed=$2 independent=$3 corr2=$4
    shift 4
    variant "$folder/$label.params" "$@"
    vvp -n "$folder/logic_bench.vvp" "+params=$folder/$label.params" "+seed=$seed" "+label=$label" \
        "+independent=$independent" "+corr2=$corr2" > "$folder/$label.log" 2>&1 || true
}

# one run at a time, since the bench is one worker of the sign-off run
labels=()
for entry in "${runs[@]}"; do
    read -r -a fields <<< "$entry"
    start "${fields[@]}"
    labels+=("${fields[0]}")
done

names=(cases converted failures checked checked_corr2 reach_two saturated held_at_end)
declare -A total
for name in "${names[@]}"; do total[$name]=0; done

for label in "${labels[@]}"; do
    log=$folder/$label.log
    declare -A run=()
    for name in "${names[@]}"; do
        count=$(grep -c "^$label $name = [0-9]*$" "$log" || true)
        test "$count" = 1 || { cat "$log" >&2; echo "logic_bench: $label gave no single $name" >&2; exit 2; }
        run[$name]=$(sed -n "s/^$label $name = //p" "$log")
        total[$name]=$((total[$name] + run[$name]))
    done
    test "${run[cases]}" = "${run[converted]}" \
        || { echo "logic_bench: $label converted ${run[converted]} of ${run[cases]} cases" >&2; exit 2; }
    grep '^failure ' "$log" || true
    echo "run $label: conversions ${run[converted]}, failures ${run[failures]}, checked ${run[checked]}," \
        "reach_two ${run[reach_two]}, saturated ${run[saturated]}"
done

# A clean result counts only if cycle 17 reached two codes, saturated and held at an end of the range.
if test "${total[failures]}" = 0; then
    for name in reach_two saturated held_at_end; do
        test "${total[$name]}" -gt 0 || { echo "logic_bench: no CORR2 conversion counts in $name" >&2; exit 2; }
    done
fi

echo "conversions = ${total[converted]}"
echo "failures = ${total[failures]}"
echo "checked = ${total[checked]}"
echo "checked_corr2 = ${total[checked_corr2]}"
echo "reach_two = ${total[reach_two]}"
echo "saturated = ${total[saturated]}"
echo "held_at_end = ${total[held_at_end]}"
