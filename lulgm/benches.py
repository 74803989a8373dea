import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
POSTS = {"conv": "benches/post/conv.py"}
# The supply row is measured at 1.2 V at every corner's process and temperature.
FIXED_VDD = {"supply": 1.2}


def simulate(bench, corner, netlist, build):
    """One bench at one corner on the given netlist, with its post script. Returns its figures."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    deck = re.sub(r"(?m)^\.include\s+\S*rxfe\.spice\s*$", f".include {Path(netlist).resolve()}", deck)
    folder = Path(build) / f"{bench}_{corner.name}"
    log = spice.run(spice.prepare(deck, corner, FIXED_VDD.get(bench)), folder, bench)
    found = spice.values(log)
    if bench in POSTS:
        done = subprocess.run([sys.executable, str(ROOT / POSTS[bench])], cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=str(folder.resolve())))
        if done.returncode != 0:
            raise spice.SpiceError(f"the post script of {bench} failed: {done.stderr.strip() or done.stdout.strip()}")
        found |= spice.values(done.stdout)
    return found


def simulate_all(jobs, netlist, build, workers):
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {(bench, corner.name): pool.submit(simulate, bench, corner, netlist, build) for bench, corner in jobs}
        return {key: future.result() for key, future in futures.items()}
