import argparse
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
