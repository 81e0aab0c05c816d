import math
import shutil
import subprocess
from pathlib import Path

import pytest

from otrank import study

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


# STUDY CONFIGURATION

def write_config(tmp_path, old, new, count=1):
    """A copy of the study configuration with OLD replaced by NEW."""
    text = study.CONFIG.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / "study.toml"
    path.write_text(text.replace(old, new, count))
    return path


# SYNTHETIC D-Q CURVES

def curve(centre, floor, width=0.4, late_limit=None):
    """A D-Q curve over the offset with its least value at CENTRE; no capture past LATE_LIMIT."""
    def dq(offset):
        if late_limit is not None and offset < late_limit:
            return math.inf
        return floor + (offset - centre) ** 2 / width
    return dq


class Synthetic:
    """Stands in for the sweep transients; setup at the pins is the offset less LEAD."""

    def __init__(self, curves, lead=0.0):
        self.curves = curves
        self.lead = lead
        self.transients = 0

    def __call__(self, slots):
        self.transients += 1
        return {edge: [study.Point(slot[edge], slot[edge] - self.lead, self.curves[edge](slot[edge])) for slot in slots]
                for edge in study.EDGES}


def crossings(wave, level):
    """Times at which a piecewise-linear wave passes the level, in order."""
    found = []
    for (start, low), (end, high) in zip(wave.points, wave.points[1:]):
        if low != high and min(low, high) <= level <= max(low, high):
            found.append(start + (level - low) * (end - start) / (high - low))
    return found
