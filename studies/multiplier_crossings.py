"""The multiplier's test cell at the crossings of the plan's corners: the bandwidth bench and the trimmed grid."""

import sys
import time
from pathlib import Path

from sial_integrator import cli, decks, product, runner

CELLS = [Path("cells") / f"{cell}.spice" for cell in ("gm_cell", "gm_net", "bias", "multiplier")]
BAND = ("cm_error_mv", "supply_ma", "corner_headroom_mv", "bw_rf_ghz", "bw_lo_ghz", "bw_ghz", "conversion_rf_per_v")
GRID = ("rf_feed_code", "lo_feed_code", "offset_code")
WORKERS = 3
FOLDER = Path("build/studies/multiplier_crossings")


def crossings():
    """The crossings that decks gives, and passives against transistors: ss with low resistors and capacitors and
    ff with high ones, each cold and hot at the supply of its own corner."""
    found = dict(decks.crossings(decks.corners()))
    for temp, label in ((-40.0, "cold"), (125.0, "hot")):
        found[f"ss_low_passives_{label}"] = decks.Corner(f"ss_low_passives_{label}", "ss", 1.62, temp, "low", "low")
        found[f"ff_high_passives_{label}"] = decks.Corner(f"ff_high_passives_{label}", "ff", 1.98, temp, "high", "high")
    return found


def main(folder=FOLDER):
    started = time.perf_counter()
    folder = Path(folder)
    stamp = f"run at {cli.made()}"
    try:
        corners = crossings()
        jobs = []
        for name, corner in corners.items():
            jobs.append(runner.Run(f"band_{name}", decks.bench("benches/multiplier_band.sp", corner, CELLS), BAND))
            jobs.append(runner.Run(f"grid_{name}", decks.bench("benches/multiplier_grid.sp", corner, CELLS), GRID))
        results = {result.name: result for result in runner.require(runner.run(jobs, folder / "runs", workers=WORKERS))}
        grids = {name: product.fit(product.read(results[f"grid_{name}"].log.read_text())) for name in corners}
    except (runner.RunError, decks.DeckError, product.ProductError) as error:
        sys.exit(f"multiplier_crossings: {error}")
    seconds = time.perf_counter() - started

    print("# .venv/bin/python studies/multiplier_crossings.py")
    print(f"# {stamp}; schematic, benches/multiplier_band.sp and benches/multiplier_grid.sp as committed, at each crossing")
    print()
    print(f"{'crossing':<24} {'bw rf':>6} {'bw lo':>6} {'cm':>6} {'supply':>7} {'headroom':>9} {'gain':>6} "
          f"{'error':>6} {'codes rf/lo/offset':>19}")
    print(f"{'':<24} {'(GHz)':>6} {'(GHz)':>6} {'(mV)':>6} {'(mA)':>7} {'(mV)':>9} {'(mV)':>6} {'(%)':>6}")
    for name, corner in corners.items():
        band, grid = results[f"band_{name}"].values, results[f"grid_{name}"].values
        codes = "/".join(f"{grid[figure]:g}" for figure in GRID)
        print(f"{name:<24} {band['bw_rf_ghz']:>6.2f} {band['bw_lo_ghz']:>6.2f} {band['cm_error_mv']:>6.1f} "
              f"{band['supply_ma']:>7.3f} {band['corner_headroom_mv']:>9.0f} {grids[name].gain_v * 1e3:>6.2f} "
              f"{grids[name].error_pct:>6.2f} {codes:>19}")
    print()
    print("headroom: vdd less the higher fold node at +100 mV on both inputs; gain: the fitted output at the full-scale "
          "product")
    print(f"{len(jobs)} ngspice runs in {seconds:.0f} s wall clock, {WORKERS} workers")


if __name__ == "__main__":
    main(*sys.argv[1:])
