import argparse
import sys
from pathlib import Path

from . import contributions, crossings, kit, loops, noise, offset, relations, render, sizing, spice, sweep


def _kit(args):
    return kit.main_kit(args)


def _size(args):
    out, result = sizing.run(args.design, args.kit, args.out)
    print(f"boxtune size: wrote {out}: tuning range {result['ibias_lo'] * 1e9:.2f} to {result['ibias_hi'] * 1e9:.1f} nA, "
          f"input common mode {result['vcm']:.3f} V")
    misses = result["window_misses"]
    if misses:
        print(f"boxtune size: window budget NOT MET at {len(misses)} corner points, out of reach after "
              f"{len(result['window_out_of_reach'])} recorded attempts; first: {misses[0]}", file=sys.stderr)
    if result["supply_misses"]:
        print(f"boxtune size: supply budget NOT MET at {len(result['supply_misses'])} corner points, out of reach "
              f"after {len(result['supply_out_of_reach'])} recorded attempts; worst: {result['supply_worst_miss']}",
              file=sys.stderr)
    return 0


def _netlist(args):
    for path in render.netlist(args.sizing, args.out):
        print(f"boxtune netlist: wrote {path}")
    return 0


def _benches(args):
    for path in render.benches(args.sizing, args.out):
        print(f"boxtune benches: wrote {path}")
    return 0


def _loops(args):
    rows = loops.run(args.sizing, args.limits, args.jobs)
    committed = sizing.load(args.sizing)
    fc = {(name, end): committed["corner"][name][f"fc_ibias_{end}_khz"] * 1e3
          for name in loops.CORNERS for end in ("lo", "hi")}
    text = loops.report(rows, fc)
    out = loops.BUILD / "report.md"
    out.write_text(text)
    print(text, end="")
    missed = [row for row in rows if row[4].phase_margin_deg < loops.target(row[0])]
    print(f"boxtune loops: {len(rows) - len(missed)} of {len(rows)} points meet their phase margin; wrote {out}")
    return 0


def _sweep(args):
    rows = sweep.run(args.sizing, args.design, args.jobs)
    print("| corner | point | ibias (nA) | " + " | ".join(sweep.NAMES) + " |")
    print("|---|---|---|" + "---|" * len(sweep.NAMES))
    for row in rows:
        cells = [f"{row.values[name]:.3g}" if name.endswith("_pct") else f"{row.values[name] * 1e3:.1f}"
                 for name in sweep.NAMES]
        print(f"| {row.corner} | {row.point} | {row.ibias * 1e9:.4g} | " + " | ".join(cells) + " |")
    print("boxtune sweep: voltages in mV over the input common mode plus and minus "
          f"{sweep.SPAN * 1e3:.0f} mV, deviation of V_DS0 in percent")
    return 0


def _crossings(args):
    rows = crossings.read_rows(args.limits)
    found, cpu = crossings.run(args.sizing, args.design, args.jobs, args.only, args.netlist)
    command = f"boxtune crossings {args.sizing}" + (f" --netlist {args.netlist}" if args.netlist else "")
    text = crossings.report(found, rows, sizing.load(args.sizing), command, args.netlist, cpu)
    if args.out:
        Path(args.out).write_text(text)
    print(text, end="")
    missed = [crossing for crossing in found if crossing.misses(rows)]
    print(f"boxtune crossings: {len(found) - len(missed)} of {len(found)} corners and crossings hold every binding "
          f"row; {cpu / 60:.1f} CPU minutes")
    return 0


def _offset(args):
    corner, groups, runs = offset.run(args.sizing, args.limits, args.out)
    out = Path(args.out) / "report.md"
    out.write_text(offset.report(args.sizing, corner, groups, runs))
    for item in runs:
        print(f"boxtune offset: {offset.summary(item)}")
    print(f"boxtune offset: wrote {out}")
    return 0


def _noise(args):
    rows = contributions.run(args.sizing, args.design, args.limits, args.kit, args.corners, args.jobs, args.out)
    out = Path(args.out) / "report.md"
    out.write_text(contributions.report(args.sizing, rows))
    for corner, measured, predicted in rows:
        print("boxtune noise: " + corner.name + ": " + ", ".join(
            f"{point.tag}Hz point {point.rms():.1f} uVrms ({point.rms(kind='thermal'):.1f} thermal, "
            f"{point.rms(kind='flicker'):.1f} flicker), predicted {model.rms():.1f}"
            for point, model in zip(measured, predicted)))
    print(f"boxtune noise: wrote {out}")
    return 0


def _layout(args):
    from . import layout
    layout.run(args.sizing, args.out)
    print("boxtune layout: wrote " + ", ".join(f"{args.out}/{name}.gds" for name in layout.CELLS))
    return 0


def _datasheet(args):
    from . import datasheet
    try:
        out, lines, pictures = datasheet.build(args.signoff, args.config, args.crossings, args.block, args.sizing, args.out)
    except datasheet.DatasheetError as error:
        print(f"boxtune datasheet: {error}", file=sys.stderr)
        return 1
    unmet = [line.row.name for line in lines if line.status != "met"]
    print(f"boxtune datasheet: wrote {out} and {len(pictures)} pictures; {len(lines) - len(unmet)} of {len(lines)} "
          f"rows met at every corner, sample and crossing" + (f", not {', '.join(unmet)}" if unmet else ""))
    return 0


def _errors():
    from . import layout
    return (kit.KitError, sizing.DesignError, relations.ClosureError, spice.SpiceError, loops.LoopError,
            sweep.SweepError, layout.LayoutError, crossings.CrossingError, offset.OffsetError,
            contributions.ContributionError, noise.NoiseError)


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
    step = commands.add_parser("benches", help="render the ngspice benches from the committed sizing")
    step.add_argument("sizing")
    step.add_argument("-o", "--out", default="build/benches")
    step.set_defaults(run=_benches)
    # the loops take their corners from the limits file, the sweep and the crossings from the design file
    for name, run, text, (option, default) in (
            ("loops", _loops, "loop gain of the V_DS0 loops at both ends of the range",
             ("--limits", "signoff/biquad.limits.toml")),
            ("sweep", _sweep, "DC sweep of the input common mode at the cold corners",
             ("--design", "designs/wurx_lpf.toml")),
            ("crossings", _crossings, "the tune, thd, settle and gm benches at every corner and crossing, untied",
             ("--design", "designs/wurx_lpf.toml"))):
        step = commands.add_parser(name, help=text)
        step.add_argument("sizing")
        step.add_argument(option, default=default)
        step.add_argument("--jobs", type=int, default=2)
        step.set_defaults(run=run)
    step.add_argument("--only", nargs="*")
    step.add_argument("--netlist", help="an extracted netlist of lpf_biquad, from signoff extract")
    step.add_argument("--limits", default="signoff/biquad.limits.toml")
    step.add_argument("-o", "--out")
    step = commands.add_parser("offset", help="threshold mismatch of gm_ota, one gate source at a time")
    step.add_argument("sizing")
    step.add_argument("--limits", default="signoff/biquad.limits.toml")
    step.add_argument("-o", "--out", default="build/offset")
    step.set_defaults(run=_offset)
    step = commands.add_parser("noise", help="output noise of each device group on the schematic, beside the sizing's")
    step.add_argument("sizing")
    step.add_argument("--design", default="designs/wurx_lpf.toml")
    step.add_argument("--limits", default="signoff/biquad.limits.toml")
    step.add_argument("--kit", default="kit/sky130.toml")
    step.add_argument("--corners", nargs="+", default=list(contributions.CORNERS))
    step.add_argument("--jobs", type=int, default=2)
    step.add_argument("-o", "--out", default=str(contributions.BUILD))
    step.set_defaults(run=_noise)
    step = commands.add_parser("layout", help="write the Magic Tcl and run Magic")
    step.add_argument("sizing")
    step.add_argument("-o", "--out", default="build/layout")
    step.set_defaults(run=_layout)
    step = commands.add_parser("datasheet", help="the datasheet of lpf_biquad from the sign-off run")
    step.add_argument("--signoff", default="build/signoff/biquad", help="the folder of the sign-off run")
    step.add_argument("--config", default="signoff/biquad.toml")
    step.add_argument("--crossings", default="doc/crossings.rst")
    step.add_argument("--block", default="doc/lpf_biquad.rst")
    step.add_argument("--sizing", default="designs/wurx_lpf.sizing.toml")
    step.add_argument("-o", "--out", default="doc/datasheet.rst")
    step.set_defaults(run=_datasheet)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except _errors() as error:
        print(f"boxtune {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
