import os
import re
import subprocess
import sys
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
POSTS = {"conv": "benches/post/conv.py", "s11": "benches/post/s11.py"}
# The supply row is measured at 1.2 V at every corner's process and temperature.
FIXED_VDD = {"supply": 1.2}


def simulate(bench, corner, netlist, build, folder=ROOT / "benches", vdd=None):
    """One bench at one corner on the given netlist, with its post script. Returns its figures.

    vdd, where given, replaces the corner's supply, as the supply row's own does."""
    deck = (Path(folder) / f"{bench}.sp").read_text()
    deck = re.sub(r"(?m)^\.include\s+\S*rxfe\.spice\s*$", f".include {Path(netlist).resolve()}", deck)
    place = Path(build) / f"{bench}_{corner.name}"
    vdd = FIXED_VDD.get(bench) if vdd is None else vdd
    log = spice.run(spice.prepare(deck, corner, vdd), place, bench, label=f"{bench} at {corner.name}")
    return spice.values(log) | post(bench, place, folder)


def post(bench, place, folder=ROOT / "benches"):
    """The figures of a bench's post script on the waveforms of a run folder, or none without one.

    The post script reads the frequencies and records from the plan of the benches' folder."""
    found = {}
    if bench in POSTS:
        plan = Path(folder).resolve() / "plan.toml"
        done = subprocess.run([sys.executable, str(ROOT / POSTS[bench]), "--plan", str(plan)], cwd=ROOT,
                              capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(Path(place).resolve())))
        if done.returncode != 0:
            raise spice.SpiceError(f"the post script of {bench} failed: {done.stderr.strip() or done.stdout.strip()}")
        found |= spice.values(done.stdout)
    return found

