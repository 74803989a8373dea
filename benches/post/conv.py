import argparse
import math
import os
import sys
from pathlib import Path

from lulgm import Help
from lulgm import plan as plan_module
from lulgm.waveform import WaveformError as PostError
from lulgm.waveform import available_voltage, read_wrdata, tone_amplitude

PLAN = Path(__file__).resolve().parent.parent / plan_module.NAME


def figures(gain_i_db, gain_q_db):
    return {"gain_i_db": gain_i_db, "gain_q_db": gain_q_db, "gain_db": min(gain_i_db, gain_q_db),
            "iq_mismatch_db": gain_i_db - gain_q_db}


def measure(path, dbm, frequency, start, stop):
    data = read_wrdata(path, 4)
    reference = available_voltage(dbm)
    gains = []
    for column in (1, 3):
        amplitude = tone_amplitude(data[:, 0], data[:, column], frequency, start, stop)
        if amplitude <= 0:
            raise PostError(f"{path}: no tone at {frequency:g} Hz")
        gains.append(20 * math.log10(amplitude / reference))
    return figures(*gains)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="conv.py", formatter_class=Help)
    parser.add_argument("waveform", nargs="?", help="wrdata file; conv.dat in $SIGNOFF_DIR if none")
    parser.add_argument("--plan", default=str(PLAN), help="the plan of the benches that made the waveform")
    parser.add_argument("--dbm", type=float, help="tone level; the plan's if not given")
    parser.add_argument("--settle", type=float, help="window start in seconds; the plan's if not given")
    parser.add_argument("--window", type=float, help="window length in seconds; the plan's if not given")
    arguments = parser.parse_args(argv)
    path = arguments.waveform or Path(os.environ.get("SIGNOFF_DIR", ".")) / "conv.dat"
    try:
        plan = plan_module.parse(Path(arguments.plan).read_text(), arguments.plan)
        record = plan.conv
        dbm = record.dbm if arguments.dbm is None else arguments.dbm
        settle = record.settle if arguments.settle is None else arguments.settle
        window = record.window if arguments.window is None else arguments.window
        found = measure(path, dbm, plan.f_if, settle, settle + window)
    except (PostError, plan_module.PlanError, OSError) as error:
        print(f"conv.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
