import argparse
import sys

from . import kit, layout, schematic, sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sial-integrator", description="Sizing tool for inverter-based Gm-C circuits on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("schematic", help="write a cell's SPICE schematic from the sizes table")
    command.add_argument("cell", choices=sorted(schematic.WRITERS))
    command.add_argument("-o", "--folder", default="cells")

    command = commands.add_parser("layout", help="write a cell's Magic Tcl and run Magic to build its GDS")
    command.add_argument("cell", choices=sorted(layout.WRITERS))
    command.add_argument("-o", "--folder", default="build/gds")
    command.add_argument("--kit", default="sky130A")
    command.add_argument("--tcl-only", action="store_true", help="write the Tcl and do not run Magic")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "schematic":
            print(schematic.write(arguments.cell, arguments.folder))
        elif arguments.tcl_only:
            print(layout.write(arguments.cell, f"{arguments.folder}/{arguments.cell}.tcl", arguments.kit))
        else:
            print(layout.build(arguments.cell, arguments.folder, arguments.kit))
    except (sizes.SizeError, layout.LayoutError, kit.KitError) as error:
        print(f"sial-integrator: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
