import argparse
import os
import sys
from pathlib import Path


def size_inpair(args):
    from .size import inpair
    result = inpair.build(Path(args.work), Path(args.out))
    device = result["devices"]["M1"]
    point = result["operating_point"]
    print(f"inpair: {device['fingers']} fingers of {device['finger_width_um']} um at L = {device['length_um']} um, "
          f"gm/ID {point['gm_over_id']} and VGS {point['vgs_v']} V at {point['side_current_ua']} uA a side")


def schematic(args):
    from . import design
    from .emit import netlist, schematic as emit
    for path in args.design:
        sch = emit.write(path, args.xschem)
        devices = sum(device["fingers"] for device in design.load(path)["devices"].values())
        spice = netlist.netlist(sch, args.netlist, devices)
        print(f"{sch} -> {spice} ({devices} devices)")


def devices(args):
    from .layout import magic
    out = magic.generate(Path(args.design), Path(args.script), Path(args.out))
    print(f"devices of {args.design} -> {out}")


def layout(args):
    from .layout import inpair, testcells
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alpine")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("size-inpair", help="size the input pair from a short ngspice sweep")
    command.add_argument("--out", default="designs/inpair.json")
    command.add_argument("--work", default="build/size/inpair")
    command.set_defaults(run=size_inpair)

    command = commands.add_parser("schematic", help="write xschem schematics and netlist them")
    command.add_argument("design", nargs="+")
    command.add_argument("--xschem", default="xschem")
    command.add_argument("--netlist", default="netlist")
    command.set_defaults(run=schematic)

    command = commands.add_parser("devices", help="generate a design's devices in Magic")
    command.add_argument("design")
    command.add_argument("--script", required=True, help="Magic Tcl script to write")
    command.add_argument("--out", required=True, help="folder for the device GDS")
    command.set_defaults(run=devices)

    command = commands.add_parser("layout", help="place and wire a design's devices")
    command.add_argument("design")
    command.add_argument("--devices", required=True)
    command.add_argument("--out", required=True)
    command.add_argument("--placer", choices=("pair", "row"), default="pair",
                         help="common-centroid input pair, or one row of devices in a tap ring")
    command.set_defaults(run=layout)

    cores = len(os.sched_getaffinity(0))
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

    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except Exception as error:  # every failure is one line and a non-zero exit
        print(f"alpine {args.command}: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
