import argparse
import sys

from . import equations, kit, layout, report, schematic, sizes, studies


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

    command = commands.add_parser("equations", help="print the design equations and the shunt-peaking table")
    command.add_argument("--sweep", default="tests/fixtures/inverter_sweep.txt",
                         help="inverter rail sweep whose gm/gds range sets the k window")
    command.add_argument("--block", type=int, default=1, help="block of the sweep, from 1")
    command.add_argument("--gm-gds", type=float, nargs="+", help="gm/gds values in place of the sweep")
    command.add_argument("-r", type=float, default=0.5, help="size of the self-connected inverters over X1")
    command.add_argument("--gain-db", type=float, default=26.0)
    for name in ("beta-n", "beta-p", "vtn", "vtp", "vdd"):
        command.add_argument(f"--{name}", type=float, help="square-law inverter numbers (A/V2, V)")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "equations":
            print(equations_tables(arguments))
        elif arguments.command == "schematic":
            print(schematic.write(arguments.cell, arguments.folder))
        elif arguments.tcl_only:
            print(layout.write(arguments.cell, f"{arguments.folder}/{arguments.cell}.tcl", arguments.kit))
        else:
            print(layout.build(arguments.cell, arguments.folder, arguments.kit))
    except (sizes.SizeError, layout.LayoutError, kit.KitError, equations.EquationError, studies.StudyError) as error:
        print(f"sial-integrator: {error}", file=sys.stderr)
        return 1
    return 0


def equations_tables(arguments):
    numbers = {"beta_n_value": arguments.beta_n, "beta_p_value": arguments.beta_p, "vtn": arguments.vtn,
               "vtp": arguments.vtp, "vdd": arguments.vdd}
    given = [value is not None for value in numbers.values()]
    if any(given) and not all(given):
        raise equations.EquationError("give all of --beta-n, --beta-p, --vtn, --vtp and --vdd, or none")
    if arguments.gm_gds:
        values, source = [("given", value) for value in arguments.gm_gds], "the command line"
    else:
        try:
            text = open(arguments.sweep).read()
        except OSError as error:
            raise studies.StudyError(f"cannot read the sweep {arguments.sweep}: {error.strerror}") from None
        blocks = studies.read_sweep(text)
        if not 1 <= arguments.block <= len(blocks):
            raise studies.StudyError(f"the sweep has {len(blocks)} blocks, not {arguments.block}")
        block = blocks[arguments.block - 1]
        values = [(f"{row.process} {row.temp} C", row.gm_gds) for row in block.rows]
        source = f"'{block.command}'"
    return "\n\n".join([report.inverter(numbers if all(given) else None),
                         report.integrator(values, source, arguments.r, arguments.gain_db),
                         report.shunt_peaking()])


if __name__ == "__main__":
    sys.exit(main())
