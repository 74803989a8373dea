import argparse
import importlib
import sys
from pathlib import Path

from . import benches, design, netlist, spice

FIGURES = {"conv": ("gain_i_db", "gain_q_db", "gain_db", "iq_mismatch_db"), "supply": ("idd_ma",)}


def command_netlist(arguments):
    point = netlist.write_all(arguments.design, arguments.netlist, arguments.benches)
    print(f"wrote {arguments.netlist} and {', '.join(f'{arguments.benches}/{name}.sp' for name in netlist.BENCHES)} from {point.source}")
    return 0


def command_run(arguments):
    command_netlist(arguments)
    corners = [spice.corner(name) for name in arguments.corner]
    jobs = [(bench, corner) for corner in corners for bench in ("conv", "supply")]
    results = benches.simulate_all(jobs, arguments.netlist, arguments.build, arguments.jobs)
    print(f"\n{'corner':<9} {'bench':<7} {'figure':<16} {'value':>9}")
    for (bench, corner), found in results.items():
        for name in FIGURES[bench]:
            if name not in found:
                raise spice.SpiceError(f"{bench} at {corner} printed no {name}")
            print(f"{corner:<9} {bench:<7} {name:<16} {found[name]:>9.3f}")
    return 0


# Commands with parsers of their own
DELEGATED = {"headroom": "lulgm.headroom", "tables": "lulgm.tables", "paper": "lulgm.paper", "rfin": "lulgm.rfin"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in DELEGATED:
        return importlib.import_module(DELEGATED[argv[0]]).main(argv[1:])
    parser = argparse.ArgumentParser(prog="lulgm", description="sizing tool for the split-LNTA + 50% LO front end",
                                     epilog=f"also: {', '.join(DELEGATED)} (each takes --help)")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, about in (("netlist", command_netlist, "write the schematic and the benches from a design point"),
                                  ("run", command_run, "write the netlist and benches, then simulate conv and supply")):
        sub = commands.add_parser(name, help=about)
        sub.add_argument("--design", default="designs/rxfe.toml")
        sub.add_argument("--netlist", default="netlist/rxfe.spice")
        sub.add_argument("--benches", default="benches")
        sub.set_defaults(function=function)
        if name == "run":
            sub.add_argument("--corner", action="append", help="a corner of the locked limits; tt if none is given")
            sub.add_argument("--build", default="build/run")
            sub.add_argument("--jobs", type=int, default=spice.CORES)
    arguments = parser.parse_args(argv)
    if getattr(arguments, "corner", "") is None:
        arguments.corner = ["tt"]
    try:
        return arguments.function(arguments)
    except (design.DesignError, spice.SpiceError) as error:
        print(f"lulgm: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
