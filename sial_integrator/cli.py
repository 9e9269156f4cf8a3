import argparse
import datetime
import os
import subprocess
import sys
import time

from . import benches, characterise, decks, equations, first_cut, kit, layout, report, runner, schematic, sizes, studies


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sial-integrator", description="Sizing tool for inverter-based Gm-C circuits on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("schematic", help="write a cell's SPICE schematic from the sizes table")
    command.add_argument("cell")
    command.add_argument("-o", "--folder", default="cells")

    command = commands.add_parser("bench", help="write an integrator bench deck from its template")
    command.add_argument("name", choices=benches.BENCHES)
    command.add_argument("-o", "--folder", default="benches")

    command = commands.add_parser("layout", help="write a cell's Magic Tcl and run Magic to build its GDS")
    command.add_argument("cell")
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

    command = commands.add_parser("characterise", help="sweep the rail of a drawn inverter cell at every corner")
    command.add_argument("cell", help="gm_cell: the unit and the comparison sizes drawn beside it")
    command.add_argument("--workers", type=int, help="ngspice runs at a time (default: one a core)")
    command.add_argument("--folder", default="build/characterise")
    command.add_argument("--doc", default="doc")

    command = commands.add_parser("first-cut", help="size the integrator from the equations and the characterised gm_cell")
    command.add_argument("--table", default=str(first_cut.CHARACTERISATION))
    command.add_argument("--pair-offset", default=str(first_cut.PAIR_OFFSET), help="pair offset study whose sigma sizes the offset trim")
    command.add_argument("--folder", default="build/first_cut")
    command.add_argument("--sizes", default=str(first_cut.SIZES))
    command.add_argument("--cells", default=str(first_cut.CELLS), help="drawn table whose gm_trim and gm_net widths and bias rail units the cut sets")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "equations":
            print(equations_tables(arguments))
        elif arguments.command == "first-cut":
            print(first_cut_sizes(arguments))
        elif arguments.command == "characterise":
            for path in characterise_cells(arguments):
                print(path)
        elif arguments.command == "schematic":
            print(schematic.write(arguments.cell, arguments.folder))
        elif arguments.command == "bench":
            print(benches.write(arguments.name, arguments.folder))
        elif arguments.tcl_only:
            print(layout.write(arguments.cell, f"{arguments.folder}/{arguments.cell}.tcl", arguments.kit))
        else:
            print(layout.build(arguments.cell, arguments.folder, arguments.kit))
    except (sizes.SizeError, layout.LayoutError, kit.KitError, equations.EquationError, studies.StudyError,
            decks.DeckError, benches.BenchError, runner.RunError, characterise.CharacteriseError, first_cut.FirstCutError) as error:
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


def made():
    """The commit and time of a run, for the files it writes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
        where = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        where = "an unknown commit"
    return f"{where}, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M UTC}"


def characterise_cells(arguments):
    cells = characterise.family(arguments.cell)
    workers = arguments.workers or os.cpu_count() or 1
    start = time.monotonic()
    rows, folders = characterise.characterise(cells, arguments.folder, workers=workers)
    seconds = time.monotonic() - start
    note = [f"generated by sial-integrator characterise {arguments.cell}; do not edit",
            f"run: {made()}, {len(rows)} ngspice runs, {workers} workers on {os.cpu_count()} cores, {seconds:.0f} s"]
    return characterise.write_report(rows, folders, arguments.doc, f"{arguments.cell}_characterisation", note)


def first_cut_sizes(arguments):
    try:
        text = open(arguments.table).read()
    except OSError as error:
        raise characterise.CharacteriseError(f"cannot read {arguments.table}: {error.strerror}") from None
    rows = characterise.read_csv(text)
    characterised = next((line[len("# run: "):] for line in text.splitlines() if line.startswith("# run: ")), None)
    if characterised is None:
        raise characterise.CharacteriseError(f"{arguments.table} does not name the run that made it")
    corners = list(decks.corners().values())
    low, high, gain_db = first_cut.spec_limits()
    sigma_pair = first_cut.read_pair_sigma(arguments.pair_offset)
    mim_per_corner = first_cut.mims(corners, arguments.folder)
    result = first_cut.cut(rows, corners, mim_per_corner, gain_db, low)
    offset = first_cut.offset_trim(result.x1_units, sigma_pair, first_cut.ioffset(arguments.folder))
    measured = first_cut.measure(result, offset, corners, mim_per_corner, arguments.folder)
    try:
        cells = first_cut.cells_text(open(arguments.cells).read(), *first_cut.drawn_changes(result, measured))
    except OSError as error:
        raise first_cut.FirstCutError(f"cannot read {arguments.cells}: {error.strerror}") from None
    note = ["generated by sial-integrator first-cut; do not edit",
            f"from {arguments.table} (run: {characterised}) and {arguments.pair_offset}",
            f"with MIM runs at each corner and {first_cut.BIAS_BENCH} at typical; first-cut run: {made()}",
            "budget pass: [integrator] but for the keys of the measured pass, [integrator.offset] and [integrator.expected]",
            f"measured pass: trim_step, trim_unit_nfet_width, trim_unit_pfet_width, mim_side and [integrator.measured], "
            f"from {measured.runs} runs of the core's schematic ({len(measured.passes)} at each corner, {measured.seconds:.0f} s)"]
    with open(arguments.sizes, "w") as handle:
        handle.write(first_cut.sizes_text(result, offset, note, measured))
    with open(arguments.cells, "w") as handle:
        handle.write(cells)
    text = first_cut.summary(result, offset) + "\n\n" + first_cut.measured_summary(measured)
    if missed := first_cut.outside(result, low, high):
        text += "\n\nbudget outside the unity-gain limits: " + ", ".join(f"{name} with {load * 1e15:.0f} fF" for name, load in missed)
    if missed := first_cut.measured_outside(measured, low, high):
        text += "\n\nmeasured outside the unity-gain limits: " + ", ".join(f"{name} with {load * 1e15:.0f} fF" for name, load in missed)
    return text + f"\n\nwrote {arguments.sizes} and the gm_trim and gm_net widths and bias rail units of {arguments.cells}"


if __name__ == "__main__":
    sys.exit(main())
