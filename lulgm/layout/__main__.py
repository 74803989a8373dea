import argparse
import sys

from .export import write_gds
from .lnta_pair import build_lnta_pair
from .netlist import LayoutError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lulgm.layout", description="Draw the cell lnta_pair as GDS.")
    parser.add_argument("netlist", help="SPICE file holding the subcircuit lnta_pair")
    parser.add_argument("-o", "--output", default="build/gds/lnta_pair.gds")
    parser.add_argument("--cache", default="build/layout/templates.json", help="probed PCell shapes")
    parser.add_argument("--hierarchy", action="store_true", help="keep the PCells as subcells")
    args = parser.parse_args(argv)
    try:
        design, order, _ = build_lnta_pair(args.netlist, args.cache)
        box = write_gds(design, args.output, flatten=not args.hierarchy)
    except LayoutError as error:
        print(f"lulgm.layout: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}: columns {' '.join(order)}; "
          f"{box.width() / 1000:g} x {box.height() / 1000:g} um at ({box.left / 1000:g}, {box.bottom / 1000:g})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
