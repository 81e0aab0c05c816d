import shutil
import subprocess
from pathlib import Path

import pytest

TIMEOUT = 60  # s, guards a hung tool


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{Path(command[0]).name} did not finish within {TIMEOUT} s")
    return result.returncode, (result.stdout + result.stderr).strip()


def vvp(image, work, label):
    """The testbench's own lines, without the $finish notice."""
    code, output = run([tool("vvp"), "-n", str(image)], work)
    if code != 0:
        pytest.fail(f"{label}: vvp (exit {code}): {output or 'no output'}")
    return [line for line in output.splitlines() if "$finish called" not in line]
