import argparse
import os
import sys
from pathlib import Path


def size_inpair(args):
    from .size import inpair
    result = inpair.build(Path(args.source), Path(args.out))
    device = result["devices"]["M1"]
    print(f"inpair: {device['model']}, {device['fingers']} fingers of {device['finger_width_um']} um "
          f"at L = {device['length_um']} um, from {args.source}")


def size(args):
    from .size import chargeamp
    try:
        result = chargeamp.build(Path(args.out), Path(args.limits), Path(args.config), Path(args.mismatch),
                                 args.trials, args.seed, args.jobs, log=print if args.verbose else None,
                                 guard_path=Path(args.guards), wiring_path=Path(args.wiring))
    except chargeamp.Infeasible as error:
        print(f"alpine size: {error}", file=sys.stderr)
        return chargeamp.EXIT_INFEASIBLE
    search = result["sizing"]["search"]
    tt = result["predictions"]["corners"]["tt"]
    print(f"chargeamp: trial {search['chosen_trial']} of {search['trials']} ({search['feasible_trials']} feasible), "
          f"idd {tt['idd_ua']} uA at tt, area {result['predictions']['area_um2']} um2 -> {args.out}")


def chargeamp_doc(args):
    from .size import doc
    out = doc.write(Path(args.doc), Path(args.design))
    print(f"{out} remade from {args.design}")


def schematic(args):
    from . import design
    from .emit import netlist, schematic as emit
    for path in args.design:
        loaded = design.load(path)
        for cell, sch in emit.write_cells(path, args.xschem).items():
            spice = netlist.netlist(sch, args.netlist, netlist.expected(loaded, cell))
            print(f"{sch} -> {spice} ({design.transistor_count(loaded, cell)} devices)")


def devices(args):
    from .layout import magic
    out = magic.generate(Path(args.design), Path(args.script), Path(args.out), args.cell)
    print(f"devices of {args.design}{' cell ' + args.cell if args.cell else ''} -> {out}")


def layout(args):
    from .layout import blocks, inpair, testcells
    if args.cell:
        arrays = {name: (Path(design), Path(gds)) for name, design, gds in args.array or []}
        out = blocks.build(Path(args.design), args.cell, Path(args.devices), Path(args.out), arrays)
        print(f"layout of {args.cell} from {args.design} -> {out}")
        return
    placer = {"pair": inpair, "row": testcells}[args.placer]
    out = placer.build(Path(args.design), Path(args.devices), Path(args.out))
    print(f"layout of {args.design} -> {out}")


def tables(args):
    from .gmid import sweep
    sweep.build(Path(args.out), args.jobs, args.device, args.process, args.temp)


def mismatch(args):
    from .gmid import mismatch as fit
    fit.build(Path(args.out), Path(args.work), args.jobs)


def gmid_doc(args):
    from .gmid import doc
    doc.write(Path(args.doc), Path(args.picture), Path(args.tables), Path(args.mismatch))
    print(f"{args.doc} and {args.picture} remade from {args.tables}")


def guardring(args):
    from .verify import guardring as rule
    return rule.main(args)


BENCHES = ("headroom", "ac", "loop", "startup", "release", "noise", "rf")


def bench(args):
    import importlib
    module = importlib.import_module(f".bench.{args.name}", __package__)
    if args.read:
        print("\n".join(module.read_log(args.read)))
        return 0
    out = module.write(args.design, args.out or f"benches/{args.name}.sp", args.netlist)
    print(f"{args.name} bench of {args.design} -> {out}")


def predict(args):
    from .size import predict as predictions
    found = predictions.predict(Path(args.design), Path(args.mismatch))
    tt = found["corners"]["tt"]
    print(f"predictions of {args.design} rewritten: gain {tt['gain_db']} dB, pm_dm {tt['pm_dm_deg']} deg, "
          f"pm_cm {tt['pm_cm1_deg']} and {tt['pm_cm2_deg']} deg at tt")


def check_predictions(args):
    from .size import predict as predictions
    lines, missed = predictions.check(Path(args.design), Path(args.netlist), Path(args.work))
    print("\n".join(lines))
    if missed:
        print(f"alpine check-predictions: {', '.join(missed)} outside the stated tolerance", file=sys.stderr)
        return 1


def check(args):
    from .size import check as schematic
    commands, lines, kept = schematic.run(Path(args.config), Path(args.design), samples=args.samples,
                                          seed=args.seed, out=args.out)
    print("\n".join(f"run: {command}" for command in commands))
    print("\n".join(lines))
    print("\n".join(f"values: {path}" for path in kept))


def guards(args):
    from .size import guards as bands
    result, source = bands.build([Path(path) for path in args.values], Path(args.design), Path(args.config),
                                 args.seed, args.samples, Path(args.out), args.shift_factor)
    for name, row in result.items():
        sides = [f"{key} {row[key]:.4g} {row['unit']} (set at {row[key.replace('band', 'set_by')]})"
                 for key in ("band", "band_low", "band_high") if key in row]
        print(f"{name}: {', '.join(sides)}")
    print(f"bands from seed {args.seed}, {args.samples} samples a corner, predictions.{source} -> {args.out}")


def feedback_cap(args):
    from .model import feedback_cap as extracted
    sizer = extracted.sizer_figure(Path(args.design))
    cell = extracted.read(Path(args.netlist), args.cell)
    figure = extracted.run(cell, Path(args.work))
    wires = extracted.wiring(cell)
    result = extracted.compare(figure, sizer)
    process, temp = extracted.POINT
    print(f"extracted {args.cell}, fb to in less the plate: {result['extracted'] * 1e15:.4f} fF "
          f"at {process} {temp} C (run in {args.work})")
    print(f"of which wiring: {wires * 1e15:.4f} fF, and devices: {(figure - wires) * 1e15:.4f} fF")
    print(f"sizer at {process} {temp}: {result['sizer'] * 1e15:.4f} fF ({args.design})")
    print(f"difference: {result['difference'] * 1e15:+.4f} fF")
    verdict = "a finding for the trim" if result["finding"] else "within"
    print(f"limit {extracted.FINDING_F * 1e15:g} fF: {verdict}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alpine")
    commands = parser.add_subparsers(dest="command", required=True)
    cores = len(os.sched_getaffinity(0))

    command = commands.add_parser("size-inpair", help="write the input pair's cell at the size in the amplifier's design")
    command.add_argument("--from", dest="source", default="designs/chargeamp.json",
                         help="multi-cell design file with the pair as M1 and M2 of chargeamp_core")
    command.add_argument("--out", default="designs/inpair.json")
    command.set_defaults(run=size_inpair)

    command = commands.add_parser("size", help="size the amplifier from the gm/ID tables with optuna")
    command.add_argument("--out", default="designs/chargeamp.json")
    command.add_argument("--limits", default="signoff/chargeamp.limits.toml")
    command.add_argument("--config", default="signoff/chargeamp.toml", help="configuration with the project's own rows")
    command.add_argument("--mismatch", default="designs/mismatch.toml")
    command.add_argument("--guards", default="designs/guards.toml", help="guard bands drawn from mismatch samples")
    command.add_argument("--wiring", default="designs/wiring.toml", help="wiring allowance of each net")
    command.add_argument("--trials", type=int, default=None)
    command.add_argument("--seed", type=int, default=None)
    command.add_argument("--jobs", type=int, default=cores, help="processes that share the headroom solves (default: the cores available)")
    command.add_argument("--verbose", action="store_true", help="print every trial")
    command.set_defaults(run=size)

    command = commands.add_parser("chargeamp-doc", help="remake the generated tables of the amplifier's design note")
    command.add_argument("--doc", default="doc/chargeamp.md")
    command.add_argument("--design", default="designs/chargeamp.json")
    command.set_defaults(run=chargeamp_doc)

    command = commands.add_parser("schematic", help="write xschem schematics and netlist them")
    command.add_argument("design", nargs="+")
    command.add_argument("--xschem", default="xschem")
    command.add_argument("--netlist", default="netlist")
    command.set_defaults(run=schematic)

    command = commands.add_parser("devices", help="generate a design's devices in Magic")
    command.add_argument("design")
    command.add_argument("--script", required=True, help="Magic Tcl script to write")
    command.add_argument("--out", required=True, help="folder for the device GDS")
    command.add_argument("--cell", help="one cell of a multi-cell design, drawn as a block of strips")
    command.set_defaults(run=devices)

    command = commands.add_parser("layout", help="place and wire a design's devices")
    command.add_argument("design")
    command.add_argument("--devices", required=True)
    command.add_argument("--out", required=True)
    command.add_argument("--placer", choices=("pair", "row"), default="pair",
                         help="common-centroid input pair, or one row of devices in a tap ring")
    command.add_argument("--cell", help="one cell of a multi-cell design, drawn as a block of strips")
    command.add_argument("--array", nargs=3, action="append", metavar=("NAME", "DESIGN", "GDS"),
                         help="a cell that the block places whole, with its design file and GDS")
    command.set_defaults(run=layout)

    command = commands.add_parser("tables", help="sweep the devices into gm/ID tables")
    command.add_argument("--out", default="build/gmid")
    command.add_argument("--jobs", type=int, default=cores, help="parallel ngspice runs (default: the cores available)")
    command.add_argument("--device", action="append", help="one device (repeatable); default all four")
    command.add_argument("--process", action="append", help="one process corner (repeatable); default tt, ss, ff")
    command.add_argument("--temp", action="append", type=int, help="one temperature in C (repeatable)")
    command.set_defaults(run=tables)

    command = commands.add_parser("mismatch", help="fit Pelgrom coefficients from Monte Carlo pairs")
    command.add_argument("--out", default="designs/mismatch.toml")
    command.add_argument("--work", default="build/mismatch")
    command.add_argument("--jobs", type=int, default=cores, help="parallel ngspice runs (default: the cores available)")
    command.set_defaults(run=mismatch)

    command = commands.add_parser("gmid-doc", help="remake the gm/ID picture and the generated tables of the gm/ID note")
    command.add_argument("--doc", default="doc/gmid.md")
    command.add_argument("--picture", default="doc/gmid.png")
    command.add_argument("--tables", default="build/gmid")
    command.add_argument("--mismatch", default="designs/mismatch.toml")
    command.set_defaults(run=gmid_doc)

    command = commands.add_parser("guardring", help="check the input pair's tap rings")
    command.add_argument("gds")
    command.add_argument("--cell")
    command.set_defaults(run=guardring)

    command = commands.add_parser("predict", help="rewrite a design file's predictions from the hand model")
    command.add_argument("--design", default="designs/chargeamp.json")
    command.add_argument("--mismatch", default="designs/mismatch.toml")
    command.set_defaults(run=predict)

    command = commands.add_parser("check-predictions", help="hold ngspice at tt to the design file's predictions")
    command.add_argument("--design", default="designs/chargeamp.json")
    command.add_argument("--netlist", default="netlist/chargeamp.spice", help="the netlist that holds every cell")
    command.add_argument("--work", default="build/predictions", help="run folder")
    command.set_defaults(run=check_predictions)

    command = commands.add_parser("check", help="the ac and loop benches on the schematic at every corner with mismatch")
    command.add_argument("--config", default="signoff/chargeamp.toml")
    command.add_argument("--design", default="designs/chargeamp.json")
    command.add_argument("--samples", type=int, help="default: the rows' own count")
    command.add_argument("--seed", type=int, help="another draw than the rows' own; default: sign-off's")
    command.add_argument("--out", help="folder for signoff's output, a subfolder a bench; default: signoff's own")
    command.set_defaults(run=check)

    command = commands.add_parser("guards", help="the sizer's guard bands from a mismatch draw on the schematic")
    command.add_argument("--values", nargs="+", required=True, metavar="PATH", help="signoff's values.csv files of the draw")
    command.add_argument("--design", default="designs/chargeamp.json")
    command.add_argument("--config", default="signoff/chargeamp.toml")
    command.add_argument("--seed", type=int, help="the draw's seed, never sign-off's own")
    command.add_argument("--samples", type=int, required=True, help="the draw's samples a corner, 100 or more")
    command.add_argument("--shift-factor", type=float, default=0.5,
                         help="share of the wiring allowance's move that the band carries")
    command.add_argument("--out", default="designs/guards.toml")
    command.set_defaults(run=guards)

    command = commands.add_parser("bench", help="write a bench deck from a design, or read a run of it")
    command.add_argument("name", choices=BENCHES)
    command.add_argument("--design", default="designs/chargeamp.json")
    command.add_argument("--netlist", default="netlist/chargeamp.spice", help="the netlist that holds every cell")
    command.add_argument("--out", help="default: benches/NAME.sp")
    command.add_argument("--read", metavar="LOG", help="print the figures of a run's log instead")
    command.set_defaults(run=bench)

    command = commands.add_parser("feedback-cap", help="capacitance that the extracted feedback cell adds across C_F, against the sizer's")
    command.add_argument("netlist", help="the cell's extracted netlist from sign-off")
    command.add_argument("--cell", default="chargeamp_feedback")
    command.add_argument("--design", default="designs/chargeamp.json")
    command.add_argument("--work", default="build/feedback_cap", help="run folder")
    command.set_defaults(run=feedback_cap)

    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except Exception as error:  # every failure is one line and a non-zero exit
        print(f"alpine {args.command}: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
