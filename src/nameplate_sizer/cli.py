"""nameplate-sizer STEP: one command for each step of the flow."""

import argparse
import sys
from pathlib import Path

from . import kit, pair_calc


def cmd_pair_calc(args):
    sys.stdout.write(pair_calc.report(pair_calc.size_pair()))
    return 0


def cmd_gds(args):
    from .layout import pair, samples

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for path in (pair.write_gds(pair_calc.size_pair(), out / f"{pair.CELL}.gds"),
                 samples.write_gds(out / f"{samples.CELL}.gds")):
        print(f"wrote {path}")
    return 0


def cmd_tables(args):
    from . import tables

    tables.build(args.out, args.work, devices=args.devices or tables.DEVICES, workers=args.workers)
    return 0


def cmd_pelgrom(args):
    from . import pelgrom

    pelgrom.build(args.out, args.work, devices=args.devices or tuple(pelgrom.GEOMETRIES),
                  workers=args.workers)
    return 0


def cmd_plots(args):
    from . import plots

    for path in plots.make(args.tables, args.out):
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nameplate-sizer")
    steps = parser.add_subparsers(dest="step", required=True)
    steps.add_parser("pair-calc", help="hand calculation of the input pair's unit device")
    gds = steps.add_parser("gds", help="draw the layouts into build/gds")
    gds.add_argument("--out", default="build/gds")
    tables = steps.add_parser("tables", help="gm/ID tables from ngspice sweeps into build/tables")
    tables.add_argument("--out", default="build/tables")
    tables.add_argument("--work", default="build/runs/tables")
    pelgrom = steps.add_parser("pelgrom", help="mismatch fit from ngspice runs into build/pelgrom")
    pelgrom.add_argument("--out", default="build/pelgrom")
    pelgrom.add_argument("--work", default="build/runs/pelgrom")
    for step in (tables, pelgrom):
        step.add_argument("--device", dest="devices", action="append", help="one device (repeatable)")
        step.add_argument("--workers", type=int, default=None, help="parallel runs (default: cores)")
    plots = steps.add_parser("plots", help="gm/ID plots of the tables into doc/plots")
    plots.add_argument("--tables", default="build/tables")
    plots.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    handlers = {"pair-calc": cmd_pair_calc, "gds": cmd_gds, "tables": cmd_tables, "pelgrom": cmd_pelgrom,
                "plots": cmd_plots}
    try:
        return handlers[args.step](args)
    except (kit.KitError, ValueError, RuntimeError) as error:
        print(f"nameplate-sizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
