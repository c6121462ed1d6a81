import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def klayout(script, **values):
    command = ["klayout", "-zz", "-r", str(script)]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
