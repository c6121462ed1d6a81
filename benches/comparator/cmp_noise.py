#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import model_blocks  # noqa: E402

FIGURES = ["cmp_integration_ns", "cmp_noise_mv"]


# the comparator part of the model's block simulations, in each mode
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cmp_noise: not run by the sign-off command (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    printed = {}
    for mode in ("fast", "slow"):
        params = Path(folder) / f"cmp_noise_{mode}.params"
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "model" / "model_blocks.py"), "--mode", mode,
                                 "--parts", "comparator", "--seeds", "0", "--out", str(params)],
                                capture_output=True, text=True)
        log = Path(folder) / f"cmp_noise_{mode}.log"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            print(f"cmp_noise: the {mode}-mode block simulation failed:\n{result.stderr}", file=sys.stderr)
            return 2
        try:
            figures = model_blocks.read_printed(result.stdout, FIGURES, log.name)
        except model_blocks.BlocksError as error:
            print(f"cmp_noise: {error}", file=sys.stderr)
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
