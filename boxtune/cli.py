import argparse
import sys

from . import kit, relations, render, sizing, spice


def _kit(args):
    return kit.main_kit(args)


def _size(args):
    out, result = sizing.run(args.design, args.kit, args.out)
    print(f"boxtune size: wrote {out}: tuning range {result['ibias_lo'] * 1e9:.2f} to {result['ibias_hi'] * 1e9:.1f} nA, "
          f"input common mode {result['vcm']:.3f} V")
    return 0


def _netlist(args):
    for path in render.netlist(args.sizing, args.out):
        print(f"boxtune netlist: wrote {path}")
    return 0


def _layout(args):
    from . import layout
    layout.run(args.sizing, args.out)
    print(f"boxtune layout: wrote {args.out}/gm_ota.gds")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="boxtune")
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("kit", help="build the kit table from one-device ngspice runs")
    step.add_argument("design")
    step.add_argument("-o", "--out", default="kit/sky130.toml")
    step.add_argument("--jobs", type=int, default=2)
    step.set_defaults(run=_kit)
    step = commands.add_parser("size", help="size the filter from a design file and the kit table")
    step.add_argument("design")
    step.add_argument("--kit", default="kit/sky130.toml")
    step.add_argument("-o", "--out")
    step.set_defaults(run=_size)
    step = commands.add_parser("netlist", help="render the netlists from the committed sizing")
    step.add_argument("sizing")
    step.add_argument("-o", "--out", default="build/netlist")
    step.set_defaults(run=_netlist)
    step = commands.add_parser("layout", help="write the Magic Tcl and run Magic")
    step.add_argument("sizing")
    step.add_argument("-o", "--out", default="build/layout")
    step.set_defaults(run=_layout)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (kit.KitError, sizing.DesignError, relations.ClosureError, spice.SpiceError) as error:
        print(f"boxtune {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
