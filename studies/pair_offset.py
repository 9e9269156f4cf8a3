"""Input offset of an X1 pair: two self-biased gm_cells on one rail, one mismatch sample a seed."""

import math
import statistics
import sys
from pathlib import Path

from sial_integrator import characterise, decks, runner

SAMPLES = 30
GAIN_DB = 32
UGF = 700e6
WINDOW = 10e-9
OUTPUT_LIMIT_MV = 20


def main(folder="build/studies/pair_offset"):
    rows = characterise.read_csv(Path("doc/gm_cell_characterisation.csv").read_text())
    typical = next(row for row in rows if (row.cell, row.view, row.corner) == ("gm_cell", "extracted", "typical"))
    net = characterise.netlist("gm_cell", "extracted")
    corner = decks.corner("typical")
    runs = [runner.Run(f"seed{seed}", decks.render("gm_pair_offset.j2", corner, seed=seed, mismatch=True, title="gm_cell pair offset",
                                                   netlist=net.path, cell=net.cell, rail=typical.target_rail),
                       ("offset_mv", "trip_v", "current_ua")) for seed in range(1, SAMPLES + 1)]
    results = runner.require(runner.run(runs, folder))
    offsets = [result.values["offset_mv"] for result in results]
    sigma = statistics.stdev(offsets)

    # gain of a constant input over the integrate window: A0 (1 - exp(-t / tau)), tau = A0 / (2 pi UGF)
    gain = 10 ** (GAIN_DB / 20)
    tau = gain / (2 * math.pi * UGF)
    window_gain = gain * (1 - math.exp(-WINDOW / tau))
    print(f"# python3 studies/pair_offset.py  (extracted gm_cell, typical, tt_mm, seeds 1 to {SAMPLES}, rail {typical.target_rail:.4f} V)")
    print("seed  offset (mV)  trip (V)  current (uA)")
    for seed, result in enumerate(results, 1):
        values = result.values
        print(f"{seed:4d}  {values['offset_mv']:11.3f}  {values['trip_v']:8.4f}  {values['current_ua']:12.2f}")
    print(f"mean {statistics.mean(offsets):.3f} mV, sigma {sigma:.3f} mV at the input of the pair")
    print(f"integrate gain at {GAIN_DB} dB and {UGF / 1e6:.0f} MHz over {WINDOW * 1e9:.0f} ns: tau {tau * 1e9:.2f} ns, gain {window_gain:.1f}")
    print(f"output 3 sigma {3 * sigma * window_gain:.0f} mV against {OUTPUT_LIMIT_MV} mV; "
          f"the limit allows {OUTPUT_LIMIT_MV / 3 / window_gain:.3f} mV sigma at the input")


if __name__ == "__main__":
    main(*sys.argv[1:])
