"""nameplate-sizer STEP: one command for each step of the flow."""

import argparse
import sys
from pathlib import Path

from . import kit, pair_calc


def cmd_pair_calc(args):
    sys.stdout.write(pair_calc.report(pair_calc.size_pair()))
    return 0


def cmd_gds(args):
    from .layout import pair

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = pair.write_gds(pair_calc.size_pair(), out / f"{pair.CELL}.gds")
    print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nameplate-sizer")
    steps = parser.add_subparsers(dest="step", required=True)
    steps.add_parser("pair-calc", help="hand calculation of the input pair's unit device")
    gds = steps.add_parser("gds", help="draw the layouts into build/gds")
    gds.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    handlers = {"pair-calc": cmd_pair_calc, "gds": cmd_gds}
    try:
        return handlers[args.step](args)
    except kit.KitError as error:
        print(f"nameplate-sizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
