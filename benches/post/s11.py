import argparse
import os
import sys
from pathlib import Path

from lulgm import Help
from lulgm import plan as plan_module
from lulgm.rfin import RfinError, reflections

PLAN = Path(__file__).resolve().parent.parent / plan_module.NAME


def main(argv=None):
    parser = argparse.ArgumentParser(prog="s11.py", formatter_class=Help)
    parser.add_argument("folder", nargs="?", help="the run folder; $SIGNOFF_DIR if none")
    parser.add_argument("--plan", default=str(PLAN), help="the plan of the benches that made the waveforms")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        plan = plan_module.parse(Path(arguments.plan).read_text(), arguments.plan)
        window = (plan.s11.settle, plan.s11.stop)
        plain = reflections(folder / "s11.dat", plan.s11_tones, *window)
        pad = reflections(folder / "s11_pad.dat", plan.s11_tones, *window)
    except (RfinError, plan_module.PlanError, OSError) as error:
        print(f"s11.py: {error}", file=sys.stderr)
        return 1
    for frequency, value in zip(plan.s11_tones, plain):
        print(f"s11_{frequency / 1e6:.0f}_db = {value:.3f}")
    print(f"s11_worst_db = {max(plain):.3f}")
    print(f"s11_worst_pad_db = {max(pad):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
