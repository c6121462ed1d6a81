#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    return figures


# the comparator part of the model's block simulations, in each mode
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cmp_noise: not run by the sign-off command (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    printed = {}
    for mode in ("fast", "slow"):
        params = Path(folder) / f"cmp_noise_{mode}.params"
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_blocks.py"), "--mode", mode,
                                 "--parts", "comparator", "--seeds", "0", "--out", str(params)],
                                capture_output=True, text=True)
        (Path(folder) / f"cmp_noise_{mode}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            print(f"cmp_noise: the {mode}-mode block simulation failed:\n{result.stderr}", file=sys.stderr)
            return 2
        figures = read_figures(result.stdout)
        for name in ("cmp_integration_ns", "cmp_noise_mv"):
            if name not in figures:
                print(f"cmp_noise: the {mode}-mode block simulation printed no {name}", file=sys.stderr)
                return 2
        printed[f"tint_{mode}_ns"] = figures["cmp_integration_ns"]
        printed[f"vn_{mode}_mv"] = figures["cmp_noise_mv"]
    for name, value in printed.items():
        print(f"{name} = {value:.7g}")
    print("note: vn_fast_mv and vn_slow_mv are estimates from .noise, the preamplifier held at its mid-integration "
          "operating point and its input noise integrated from the conversion rate to 1/(2*T_int), latch noise not "
          "included")
    return 0


if __name__ == "__main__":
    sys.exit(main())
