import argparse
import os
import sys
from pathlib import Path

from lulgm.netlist import S11_TONES
from lulgm.rfin import RfinError, reflections


def main(argv=None):
    parser = argparse.ArgumentParser(prog="s11.py")
    parser.add_argument("folder", nargs="?", help="the run folder; $SIGNOFF_DIR if none")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        plain = reflections(folder / "s11.dat")
        pad = reflections(folder / "s11_pad.dat")
    except RfinError as error:
        print(f"s11.py: {error}", file=sys.stderr)
        return 1
    for frequency, value in zip(S11_TONES, plain):
        print(f"s11_{frequency / 1e6:.0f}_db = {value:.3f}")
    print(f"s11_worst_db = {max(plain):.3f}")
    print(f"s11_worst_pad_db = {max(pad):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
