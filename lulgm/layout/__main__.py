import argparse
import sys
from pathlib import Path

from .baseband import build_baseband
from .bias import build_bias
from .capacitor_arrays import build_capacitor_arrays
from .export import write_gds
from .lnta_pair import build_lnta_pair
from .netlist import LayoutError
from .rxfe import write_rxfe

CELLS = ("lnta_pair", "baseband", "bias", "capacitor_arrays", "rxfe")
PICTURE_SIZE = (1600, 1200)


def draw(argv):
    parser = argparse.ArgumentParser(prog="python -m lulgm.layout", description="Draw a cell of rxfe as GDS.",
                                     epilog="python -m lulgm.layout picture GDS -o PNG draws a picture of a GDS.")
    parser.add_argument("netlist", help="SPICE file holding the cell's subcircuit")
    parser.add_argument("--cell", choices=CELLS, default="lnta_pair")
    parser.add_argument("-o", "--output", help="default build/gds/CELL.gds")
    parser.add_argument("--cache", default="build/layout/templates.json", help="probed PCell shapes")
    parser.add_argument("--hierarchy", action="store_true", help="keep the PCells as subcells")
    parser.add_argument("--cells", default="build/gds", help="folder of the drawn cells that rxfe places")
    args = parser.parse_args(argv)
    output = args.output or f"build/gds/{args.cell}.gds"
    try:
        if args.cell == "rxfe":
            box, summary = write_rxfe(args.netlist, args.cache, args.cells, output)
            for name, placed in summary.items():
                if name != "resistors":
                    print(f"{name}: {placed.width() / 1000:g} x {placed.height() / 1000:g} um "
                          f"at ({placed.left / 1000:g}, {placed.bottom / 1000:g})")
            print(f"{output}: {box.width() / 1000:g} x {box.height() / 1000:g} um, "
                  f"{box.width() * box.height() / 1e6:.0f} um2")
            return 0
        if args.cell == "lnta_pair":
            design, order, _ = build_lnta_pair(args.netlist, args.cache)
            rows, columns = [], f"columns {' '.join(order)}; "
        elif args.cell in ("baseband", "bias"):
            build = build_baseband if args.cell == "baseband" else build_bias
            design, found, _ = build(args.netlist, args.cache)
            rows, columns = [f"{name}: {' '.join(order)}" for name, order in found.items()], ""
        else:
            design, found, _, _ = build_capacitor_arrays(args.netlist, args.cache)
            rows = [f"{name} row {index + 1}: {row}" for name, order in found.items() for index, row in enumerate(order)]
            columns = ""
        box = write_gds(design, output, flatten=not args.hierarchy)
    except LayoutError as error:
        print(f"lulgm.layout: {error}", file=sys.stderr)
        return 1
    for line in rows:
        print(line)
    print(f"{output}: {columns}{box.width() / 1000:g} x {box.height() / 1000:g} um "
          f"at ({box.left / 1000:g}, {box.bottom / 1000:g})")
    return 0


def picture(argv):
    parser = argparse.ArgumentParser(prog="python -m lulgm.layout picture", description="Draw a GDS as PNG.")
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    import klayout.lay as lay

    from .kit import kit_root

    try:
        properties = kit_root() / "tech" / "sg13g2.lyp"
        if not properties.is_file():
            raise LayoutError(f"no layer properties {properties}")
        if not Path(args.gds).is_file():
            raise LayoutError(f"no layout {args.gds}")
        view = lay.LayoutView()
        try:
            view.load_layout(args.gds, True)
        except RuntimeError as error:
            raise LayoutError(f"KLayout can't read {args.gds}: {error}") from None
        if view.cellview(0).cell is None:
            raise LayoutError(f"{args.gds} holds no cell")
    except LayoutError as error:
        print(f"lulgm.layout: {error}", file=sys.stderr)
        return 1
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.output, *PICTURE_SIZE)
    print(f"{args.output}: {args.gds} at {PICTURE_SIZE[0]} x {PICTURE_SIZE[1]} pixels")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["picture"]:
        return picture(argv[1:])
    return draw(argv)


if __name__ == "__main__":
    sys.exit(main())
