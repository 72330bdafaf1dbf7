import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_script(script, argument):
    """Run a measurement script from the project's root; give its exit code, figures and output."""
    result = subprocess.run([sys.executable, str(script), str(argument)], capture_output=True, text=True, cwd=ROOT)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    return result.returncode, figures, result.stdout
