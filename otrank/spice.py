import math
import os
import queue
import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
RUN_TIMEOUT_S = 3600  # guards a hung process, never a limit on a deck

OSDI_ERROR = re.compile(
    r'osdi lib "([^"]+)"|Library (.+?) couldn\'t be loaded|Unknown model type (\S+)', re.IGNORECASE
)
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)
PRINTED_VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S*)")
MEMORY_REPORT = re.compile(r"^\s*Stack\s*=\s*\d+ bytes\.\s*$")  # ngspice's report at the end of a batch run


class KitError(RuntimeError):
    pass


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    root: Path  # the ihp-sg13g2 folder

    @property
    def osdi(self):
        return tuple(self.root / "libs.tech" / "ngspice" / "osdi" / name for name in OSDI_FILES)

    @property
    def models(self):
        return self.root / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"


@dataclass
class Run:
    folder: Path
    log: str
    values: dict = field(default_factory=dict)


# KIT

def kit_paths(pdk_root=None):
    # The kit folder is fixed because PDK names another kit on these machines.
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT", "")
    if not str(pdk_root).strip():
        raise KitError("PDK_ROOT is not set")
    return Kit(Path(pdk_root) / KIT_NAME)


def check_kit(kit):
    missing = [path for path in (*kit.osdi, kit.models) if not path.is_file()]
    if missing:
        names = "\n".join(f"  {path}" for path in missing)
        raise KitError(f"kit files missing under {kit.root}:\n{names}")


def write_spiceinit(folder, kit):
    # Paths are expanded here, not left to ngspice, because the kit's own
    # .spiceinit builds them from $PDK_ROOT/$PDK.
    lines = ["set num_threads=1"]
    lines += [f"osdi '{path}'" for path in kit.osdi]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def corner_lib(corner, kit, mismatch=False):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    section = f"mos_{corner}_mismatch" if mismatch else f"mos_{corner}"
    return f".lib '{kit.models}' {section}"


# LOG CHECK

def check_log(text, source="log"):
    if text is None:
        raise SpiceError(f"{source}: no log")
    if not text.strip():
        raise SpiceError(f"{source}: log is empty")

    problems = []
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        osdi = OSDI_ERROR.search(line)
        if osdi:
            name = next(group for group in osdi.groups() if group)
            problems.append(f"line {number}: model library not loaded ({name}): {line.strip()}")
            continue
        if ERROR_LINE.match(line):
            problems.append(f"line {number}: {line.strip()}")
            continue

        printed = PRINTED_VALUE.match(line)
        if not printed or MEMORY_REPORT.match(line):
            continue
        name, raw = printed.groups()
        try:
            value = float(raw)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            problems.append(f"line {number}: {name} has no numeric value: {line.strip()}")
        elif name in values and values[name] != value:
            problems.append(f"line {number}: {name} printed again with another value ({values[name]} then {value})")
        else:
            values[name] = value

    if problems:
        raise SpiceError(f"{source}:\n" + "\n".join(f"  {problem}" for problem in problems))
    return values


# RUN

def prepare(folder, deck, kit, name, ngspice):
    kit = kit or kit_paths()
    check_kit(kit)

    program = shutil.which(ngspice)
    if program is None:
        raise SpiceError(f"ngspice not found: {ngspice}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, kit)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)

    # A log left by an earlier run must not pass for this one's.
    log_path = folder / f"{name}.log"
    log_path.unlink(missing_ok=True)
    return program, folder, deck_path, log_path


def run_deck(folder, deck, kit=None, name="deck", ngspice="ngspice", timeout=RUN_TIMEOUT_S):
    program, folder, deck_path, log_path = prepare(folder, deck, kit, name, ngspice)
    try:
        result = subprocess.run(
            [program, "-b", "-o", log_path.name, deck_path.name],
            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{deck_path}: ngspice still running after {timeout} s, stopped") from error

    log = log_path.read_text(errors="replace") if log_path.is_file() else None
    problems = []
    values = {}
    if result.returncode != 0:
        problems.append(f"ngspice exit status {result.returncode}")
    try:
        values = check_log(log, source=str(log_path))
    except SpiceError as error:
        problems.append(str(error))
    if problems:
        stderr = result.stderr.strip()
        if stderr:
            problems.append("stderr:\n" + stderr[-2000:])
        raise SpiceError(f"{deck_path} failed:\n" + "\n".join(problems))
    return Run(folder, log, values)


# SESSION
# A bisection changes one source between runs. One ngspice process in pipe mode keeps the
# circuit loaded, because setting up a copy of a flip-flop costs about 0.1 s, as much as
# one of its transients.

class Session:
    def __init__(self, folder, deck, kit=None, name="deck", ngspice="ngspice", timeout=RUN_TIMEOUT_S):
        program, folder, self.deck_path, self.log_path = prepare(folder, deck, kit, name, ngspice)
        self.timeout = timeout
        self.count = 0
        self.lines = queue.Queue()
        self.process = subprocess.Popen(
            [program, "-p", self.deck_path.name], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1,
        )
        self.log = self.log_path.open("w")
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.command([])
        except SpiceError:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, lines):
        """Values that the commands print; an error in their output fails like one in a log."""
        self.count += 1
        marker = f"@@done {self.count}"
        source = f"{self.log_path} command {self.count}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in [*lines, f"echo {marker}"]))
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError) as error:
            raise SpiceError(f"{source}: ngspice ended ({self._ended()})") from error
        found = []
        deadline = time.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0))
            except queue.Empty:
                self.process.kill()
                raise SpiceError(f"{source}: ngspice still running after {self.timeout} s, stopped") from None
            if line is None:
                text = "".join(found)
                self.log.write(text)
                ended = f"ngspice ended ({self._ended()})"
                if text.strip():
                    try:
                        check_log(text, source=source)
                    except SpiceError as error:
                        raise SpiceError(f"{error}\n  {ended}") from None
                raise SpiceError(f"{source}: {ended}")
            if line.strip() == marker:
                break
            found.append(line)
        text = "".join(found)
        self.log.write(text)
        self.log.flush()
        return check_log(text, source=source) if text.strip() else {}

    def _ended(self):
        try:
            code = self.process.wait(timeout=5)
        except subprocess.TimeoutExpired:
            self.process.kill()
            return "killed"
        return f"exit status {code}"

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, ValueError):
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False
