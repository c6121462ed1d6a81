import subprocess
import sys


def run_script(script, *args, only_figures=False):
    """Return the exit code, the printed figures by name and the whole output.

    With only_figures, a line that is not 'name = number' raises.
    """
    result = subprocess.run([sys.executable, str(script), *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line or only_figures:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures, result.stdout
