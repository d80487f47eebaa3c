"""nameplate-sizer STEP: one command for each step of the flow."""

import argparse
import os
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
    for path in (pair.write_gds(pair.load_sizes(args.sized), out / f"{pair.CELL}.gds"),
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


def cmd_subtractor(args):
    from . import subtractor_doc

    if not args.doc:
        print("nameplate-sizer subtractor: nothing to do (give --doc)", file=sys.stderr)
        return 2
    subtractor_doc.write_doc(args.out)
    print(f"wrote {args.out}")
    return 0


def cmd_predict(args):
    import json
    import time

    from . import design, predict, spec

    targets = spec.load(args.spec)
    fits = predict.load_fits(args.pelgrom)
    results = {}
    for path in args.designs or predict.DESIGNS:
        candidate = design.load(path)
        start = time.perf_counter()
        figures = predict.predict(candidate, fits, root=Path(args.tables), resistor_law=args.resistor_law)
        took = time.perf_counter() - start
        sys.stdout.write(predict.report(candidate, figures, targets))
        print(f"({len(figures)} corner points in {took:.2f} s)\n")
        results[candidate.name] = {f"{corner} {temp}": values for (corner, temp), values in figures.items()}
    if args.json:
        out = Path(args.json)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(results, indent=1) + "\n")
        print(f"wrote {out}")
    return 0


def cmd_size(args):
    import json
    import time

    from . import sizer

    from . import confirm

    start = time.perf_counter()
    report, chosen, figures, drawn = sizer.size(args.spec, workers=args.workers, tables_root=args.tables,
                                                pelgrom_root=args.pelgrom,
                                                confirm_rounds=sizer.CONFIRM_ROUNDS if args.confirm else 0)
    took = time.perf_counter() - start
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    rounds = drawn.get(report["chosen"], (None, None, None))[2]
    (out / "sized.yaml").write_text(sizer.sized_yaml(chosen, figures, rounds))

    # each polarity's drawn design, rendered with the benches at its vcm
    for polarity, (mapping, polarity_figures, polarity_rounds) in drawn.items():
        (out / f"sized_{polarity}.yaml").write_text(sizer.sized_yaml(mapping, polarity_figures, polarity_rounds))
        confirm.prepare(mapping, out / polarity)
    (out / "adaptive_ota_sizing.md").write_text(sizer.sizing_doc(report))
    text = sizer.text_report(report)
    (out / "sizing.txt").write_text(text)
    # the report last, because make takes it as the sign that the step is done
    part = out / "feasibility.json.part"
    part.write_text(json.dumps(report, indent=1) + "\n")
    part.replace(out / "feasibility.json")
    sys.stdout.write(text)
    print(f"(both polarities sized in {took:.1f} s with {args.workers or os.cpu_count()} workers; wrote "
          f"{out / 'feasibility.json'}, {out / 'sized.yaml'}, {out / 'adaptive_ota_sizing.md'})")
    return 0


def cmd_netlist(args):
    from . import netlist

    text = netlist.write(args.sized, args.out)
    count = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"wrote {args.out} ({count} instances)")
    return 0


def cmd_plots(args):
    from . import plots, subtractor_check

    for path in plots.make(args.tables, args.out):
        print(f"wrote {path}")
    path = Path(args.out) / subtractor_check.PLOT.name
    subtractor_check.plot(subtractor_check.RECORD, path)
    print(f"wrote {path}")
    return 0


def cmd_check_layout(args):
    from .layout import check

    failed = 0
    for gds in args.gds:
        try:
            report = check.check(gds, kit_name=args.kit)
        except check.LayoutCheckError as error:
            print(f"check-layout: {error}")
            failed += 1
            continue
        path = check.write(report, args.out)
        for _, text in report.findings:
            print(f"check-layout: {text}")
        groups = ", ".join(f"{g['name']} ({g['centroid_error_um'] * 1e3:.1f} nm)" for g in report.groups) or "none"
        dummies = sum(row[end].startswith("dummy") for row in report.rows for end in row if end in check.ENDS)
        print(f"check-layout: {report.cell}: {'pass' if report.passed else 'FAIL'}; matched groups {groups}; "
              f"{len(report.rows)} rows of matched arrays with {dummies} dummies; {len(report.rings)} tap rings; "
              f"{sum(entry['edges_below'] for entry in report.implants)} edges of diffusion or tap short of "
              f"their implant's enclosure; wrote {path}")
        failed += not report.passed
    return 1 if failed else 0


def cmd_subtractor_check(args):
    from . import subtractor_check

    return subtractor_check.main(["--record", args.record] if args.record else [])


def cmd_kit_law(args):
    from . import kitlaw

    figures = kitlaw.measure(args.netlist, args.work, extracted=args.pair, fingers=args.fingers, law=not args.flat,
                             workers=args.workers, passives=args.passives)
    view = ("the drawn pair" if args.pair else "the schematic's pair") + (", single fingers" if args.fingers else "")
    print(f"adaptive_ota, {view}, xhrpoly {'flat' if args.flat else 'under the kit law'}, "
          f"resistors and capacitors {args.passives}")
    return 0 if kitlaw.report(figures) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nameplate-sizer")
    steps = parser.add_subparsers(dest="step", required=True)
    steps.add_parser("pair-calc", help="hand calculation of the input pair's unit device")
    gds = steps.add_parser("gds", help="draw the layouts into build/gds")
    gds.add_argument("--out", default="build/gds")
    gds.add_argument("--sized", default="blocks/adaptive_ota/sized.yaml", help="the design whose pair and tail are drawn")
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
    subtract = steps.add_parser("subtractor", help="the subtractor law derived in sympy")
    subtract.add_argument("--doc", action="store_true", help="write the derivation into doc/subtractor.md")
    subtract.add_argument("--out", default="doc/subtractor.md")
    predict = steps.add_parser("predict", help="every binding row of a design at every corner point")
    predict.add_argument("designs", nargs="*", help="design files (default: the starting designs and the study)")
    predict.add_argument("--spec", default="blocks/adaptive_ota/spec.yaml")
    predict.add_argument("--tables", default="build/tables")
    predict.add_argument("--pelgrom", default="build/pelgrom")
    predict.add_argument("--json", default=None, help="also write every figure to this file")
    predict.add_argument("--resistor-law", default="kit", choices=("kit", "ngspice"),
                         help="the resistors' temperature law: the kit's, or the flat one that ngspice simulates")
    size = steps.add_parser("size", help="size both pair polarities and report their worst-corner margins")
    size.add_argument("spec", nargs="?", default="blocks/adaptive_ota/spec.yaml")
    size.add_argument("--out", default="build/adaptive_ota")
    size.add_argument("--workers", type=int, default=None, help="worker processes (default: every core)")
    size.add_argument("--tables", default="build/tables")
    size.add_argument("--pelgrom", default="build/pelgrom")
    size.add_argument("--confirm", action="store_true",
                      help="confirm both polarities' drawn designs by simulation on their schematics "
                           "(signoff sim --schematic), at most three rounds")
    check = steps.add_parser("subtractor-check", help="DC sweeps of the drawn adaptive_ota against the subtractor law")
    check.add_argument("--record", metavar="DIR", default=None, help="also copy the sweep files to DIR (doc/runs)")
    layout_check = steps.add_parser("check-layout", help="common centroid, dummies and closed tap rings, read from GDS")
    layout_check.add_argument("gds", nargs="+")
    layout_check.add_argument("--out", default="build", help="each cell's layout_check.json goes to OUT/CELL/")
    layout_check.add_argument("--kit", default="sky130A")
    net = steps.add_parser("netlist", help="the adaptive_ota subcircuit from a sized design")
    net.add_argument("sized", nargs="?", default="blocks/adaptive_ota/sized.yaml")
    net.add_argument("--out", default="blocks/adaptive_ota/adaptive_ota.spice")
    law = steps.add_parser("kit-law", help="idd at every corner point and the UGF at -40 C with the kit's xhrpoly law")
    law.add_argument("--netlist", default="blocks/adaptive_ota/adaptive_ota.spice")
    law.add_argument("--pair", default=None, help="extracted adaptive_ota_pair that takes the block's pair and tail")
    law.add_argument("--fingers", action="store_true", help="every other multi-finger device as its single fingers")
    law.add_argument("--flat", action="store_true", help="xhrpoly flat, as ngspice simulates the kit's card")
    law.add_argument("--passives", default="nom", choices=("nom", "low", "high"),
                     help="corner of the resistors and capacitors (low or high together)")
    law.add_argument("--work", default="build/runs/kit_law")
    law.add_argument("--workers", type=int, default=None, help="parallel runs (default: cores)")
    args = parser.parse_args(argv)
    handlers = {"kit-law": cmd_kit_law, "check-layout": cmd_check_layout, "netlist": cmd_netlist, "subtractor-check": cmd_subtractor_check, "pair-calc": cmd_pair_calc, "gds": cmd_gds, "tables": cmd_tables, "pelgrom": cmd_pelgrom,
                "plots": cmd_plots, "subtractor": cmd_subtractor, "predict": cmd_predict,
                "size": cmd_size}
    try:
        return handlers[args.step](args)
    except (kit.KitError, ValueError, RuntimeError) as error:
        print(f"nameplate-sizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
