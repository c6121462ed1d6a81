#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
rtl=${1:-$root/rtl/sar_ctrl.sv}
folder=${SIGNOFF_DIR:-$root/build/logic_bench}
base=$root/benches/logic_bench.params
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

# label seed independent changes
runs=(
    "nominal 0 1"
    "seed1 1 1"
    "seed2 2 1"
    "seed3 3 1"
    "skew_a 1 1 weight_p_a*$heavy weight_n_a*$light"
    "skew_a_reversed 2 1 weight_p_a*$light weight_n_a*$heavy"
    "skew_b 3 1 weight_p_b*$heavy weight_n_b*$light"
    "skew_p 0 1 weight_p_a*$light weight_p_b*$heavy"
    "noisy1 1 0 $noisy"
    "noisy2 2 0 $noisy weight_p_a*$heavy weight_n_a*$light"
)

start() {
    local label=$1 seed=$2 independent=$3
    shift 3
    variant "$folder/$label.params" "$@"
    vvp -n "$folder/logic_bench.vvp" "+params=$folder/$label.params" "+seed=$seed" "+label=$label" \
        "+independent=$independent" > "$folder/$label.log" 2>&1 || true
}

# one run at a time, since the bench is one worker of the sign-off run
labels=()
for entry in "${runs[@]}"; do
    read -r -a fields <<< "$entry"
    start "${fields[@]}"
    labels+=("${fields[0]}")
done

failures=0
checked=0
conversions=0
for label in "${labels[@]}"; do
    log=$folder/$label.log
    for name in cases converted failures checked; do
        grep -q "^$label $name = [0-9]*$" "$log" \
            || { cat "$log" >&2; echo "logic_bench: $label gave no $name" >&2; exit 2; }
    done
    cases=$(sed -n "s/^$label cases = //p" "$log")
    converted=$(sed -n "s/^$label converted = //p" "$log")
    test "$cases" = "$converted" \
        || { echo "logic_bench: $label converted $converted of $cases cases" >&2; exit 2; }
    grep '^failure ' "$log" || true
    failures=$((failures + $(sed -n "s/^$label failures = //p" "$log")))
    checked=$((checked + $(sed -n "s/^$label checked = //p" "$log")))
    conversions=$((conversions + converted))
done

echo "conversions = $conversions"
echo "failures = $failures"
echo "checked = $checked"
