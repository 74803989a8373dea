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


def simulate(bench, corner, netlist, build, folder=ROOT / "benches"):
    """One bench at one corner on the given netlist, with its post script. Returns its figures."""
    deck = (Path(folder) / f"{bench}.sp").read_text()
    deck = re.sub(r"(?m)^\.include\s+\S*rxfe\.spice\s*$", f".include {Path(netlist).resolve()}", deck)
    place = Path(build) / f"{bench}_{corner.name}"
    log = spice.run(spice.prepare(deck, corner, FIXED_VDD.get(bench)), place, bench)
    return spice.values(log) | post(bench, place)


def post(bench, place):
    """The figures of a bench's post script on the waveforms of a run folder, or none without one."""
    found = {}
    if bench in POSTS:
        done = subprocess.run([sys.executable, str(ROOT / POSTS[bench])], cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=str(Path(place).resolve())))
        if done.returncode != 0:
            raise spice.SpiceError(f"the post script of {bench} failed: {done.stderr.strip() or done.stdout.strip()}")
        found |= spice.values(done.stdout)
    return found

