# Runner for the measure scripts in tests

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class MeasureRunner:
    """Runs python3 -m measure.NAME on a folder and reads what it printed."""

    def __init__(self, name):
        self.name = name

    def run(self, folder, *options):
        print(f"running measure.{self.name} on {folder}", flush=True)
        result = subprocess.run([sys.executable, "-m", f"measure.{self.name}", str(folder), *options],
                                cwd=ROOT, capture_output=True, text=True, timeout=60)
        print(result.stderr, end="")
        return result

    def assert_fails(self, result, fragment, quiet=True):
        assert result.returncode != 0
        if quiet:
            assert result.stdout == ""
        errors = [line for line in result.stderr.splitlines() if line.startswith(f"measure.{self.name}: ")]
        assert len(errors) == 1, result.stderr
        assert fragment in errors[0], errors[0]


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
