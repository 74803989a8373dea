import contextlib
import os
import re
import shutil
import signal
import subprocess
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "rxfe.limits.toml"
# Cores this process may run on, which taskset or a two-core machine sets
CORES = len(os.sched_getaffinity(0))
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise SpiceError(f"corner {self.name}: process {self.process!r} is not one of {', '.join(PROCESSES)}")
        for part in (self.res, self.cap):
            if part not in PASSIVES:
                raise SpiceError(f"corner {self.name}: passive corner {part!r} is not one of {', '.join(PASSIVES)}")


def locked_corners(path=LIMITS):
    """The corners of the locked limits, in their order there."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: can't read the corners: {error}") from None
    entries = data.get("corner")
    if not entries:
        raise SpiceError(f"{path}: no [[corner]] entries")
    try:
        return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                       entry.get("res", "typ"), entry.get("cap", "typ")) for entry in entries]
    except KeyError as error:
        raise SpiceError(f"{path}: a corner lacks {error}") from None


def corner(name, path=LIMITS):
    found = {corner.name: corner for corner in locked_corners(path)}
    if name not in found:
        raise SpiceError(f"{path}: no corner {name}; it has {', '.join(found)}")
    return found[name]


def kit_root():
    """The kit folder. PDK_ROOT is read from the environment here and nowhere else."""
    if not os.environ.get("PDK_ROOT"):
        raise SpiceError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    root = Path(os.environ["PDK_ROOT"]) / KIT
    if not (root / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file():
        raise SpiceError(f"the kit {KIT} is not under {root.parent}: set PDK_ROOT")
    return root


def models(corner, mismatch=False):
    folder = kit_root() / "libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    return [f".lib {folder}/cornerMOSlv.lib mos_{corner.process}{end}",
            f".lib {folder}/cornerRES.lib res_{corner.res}{end}",
            f".lib {folder}/cornerCAP.lib cap_{corner.cap}{end}"]


def spiceinit(folder):
    osdi = sorted((kit_root() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError("the kit's compiled OSDI models are missing")
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def prepare(deck_text, corner, vdd=None):
    """A deck's own model lines and vdd give way to the corner's."""
    kept = [line for line in deck_text.split("\n")
            if not re.match(r"(?i)\s*\.lib\s+\S*corner\w+\.lib", line) and not re.match(r"(?i)\s*\.temp\b", line)]
    title, rest = kept[0], kept[1:]
    head = models(corner) + [f".temp {corner.temp:g}"]
    tail = [f".param vdd={corner.vdd if vdd is None else vdd:g}"]
    body = "\n".join(rest)
    body = re.sub(r"(?im)^\.end\s*$", "\n".join(tail) + "\n.end", body)
    return "\n".join([title, *head, body])


# PROGRESS
class Progress:
    """A numbered line for each ngspice run of one stage of a command, when it starts and when it ends."""

    def __init__(self, stage, total, report=print):
        self.stage, self.total, self.report = stage, total, report
        self.count = 0
        self.lock = threading.Lock()

    def start(self, label):
        with self.lock:
            self.count += 1
            self.total = max(self.total, self.count)
            number = self.count
            self.report(f"{self.stage}: ngspice {number} of {self.total}, {label} started")
        return number

    def end(self, number, label, seconds=None, failed=False):
        with self.lock:
            how = "failed" if failed else f"done in {seconds:.1f} CPU-s"
            self.report(f"{self.stage}: ngspice {number} of {self.total}, {label} {how}")


_progress = None


@contextlib.contextmanager
def progress(stage, total, report=print):
    """Number the ngspice runs made inside, from any thread, as one stage of total runs."""
    global _progress
    before, _progress = _progress, Progress(stage, total, report)
    try:
        yield _progress
    finally:
        _progress = before


def run(deck_text, folder, name="deck", timeout_minutes=30, label=None):
    """One ngspice run, one thread, in a folder of its own. Returns the log."""
    return run_timed(deck_text, folder, name, timeout_minutes, label)[0]


def run_timed(deck_text, folder, name="deck", timeout_minutes=30, label=None):
    """As run, and the CPU seconds of that ngspice process alone."""
    tracker = _progress
    if tracker is None:
        return _run_timed(deck_text, folder, name, timeout_minutes)
    label = label or name
    number = tracker.start(label)
    try:
        log, seconds = _run_timed(deck_text, folder, name, timeout_minutes)
    except SpiceError:
        tracker.end(number, label, failed=True)
        raise
    tracker.end(number, label, seconds)
    return log, seconds


def _run_timed(deck_text, folder, name, timeout_minutes):
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    with open(folder / f"{name}.log", "w+") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, which stays right while other runs share the process
        timer = threading.Timer(timeout_minutes * 60, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        if process.returncode == -signal.SIGKILL:
            raise SpiceError(f"ngspice ran past {timeout_minutes} minutes on {deck}")
        log_file.seek(0)
        log = log_file.read()
    bad = [line for line in log.split("\n")
           if re.search(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|could not find a valid modelname", line)]
    if process.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed on {deck}: {(bad or [f'exit code {process.returncode}'])[0].strip()}")
    return log, usage.ru_utime + usage.ru_stime


def values(log):
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", log):
        found[match[1].lower()] = float(match[2])
    return found
