"""Held value of the integrator against the leaky integration of the same input over the input level, and with the
hold switches' gates driven straight from the hold drive (the switch of design review DR5)."""

import dataclasses
import os
import re
import sys
import time
from pathlib import Path

from sial_integrator import benches, calibration, decks, runner, schematic, sizes

NETLISTS = ("cells/gm_cell.spice", "cells/gm_trim.spice", "cells/bias.spice", "cells/boot_switch.spice",
            "cells/clocks.spice", "cells/integrator.spice")
CODES = {"slow_cold": calibration.Codes(8, 10, 0, 0), "fast_hot": calibration.Codes(26, 28, 0, 0),
         "fast_cold": calibration.Codes(19, 21, 0, 0)}
TARGETS_V = (0.02, 0.05, 0.1, 0.2, 0.35)
FIGURES = ("held_mv", "leaky_mv", "held_ratio", "held_core_ratio", "droop_pct", "ugf_mhz", "dc_gain_db")
PLAIN_CORNER = "slow_cold"
PLAIN_TARGETS_V = (0.05, 0.35)


class StudyError(ValueError):
    pass


def plain_gate(text):
    """The integrator with each hold switch an nfet of the boot switch's fingers whose gate is the hold drive."""
    switch = sizes.boot_switch().fets["switch"]
    lines = []
    for line in text.splitlines():
        match = re.fullmatch(r"XH([PN]) (core_[pn]) (out_[pn]) hold vdd vss boot_switch", line)
        if match:
            lines += [f"XMH{match[1]}{n} {match[2]} hold {match[3]} vss {switch.model} L={switch.length:g} "
                      f"W={switch.finger_width:g}" for n in range(1, switch.fingers + 1)]
        else:
            lines.append(line)
    if sum(1 for line in lines if line.startswith("XMH")) != 2 * switch.fingers:
        raise StudyError("the integrator has not the two hold switch instances XHP and XHN")
    # the bench reads the p switch's gate as xi.xhp.gate and holds plates that no longer exist, so a tap keeps
    # those names
    at = lines.index(".ends integrator")
    lines[at:at] = ["XHP hold vss hold_tap", "XHN hold vss hold_tap"]
    tap = [".subckt hold_tap drive vss", "rgate drive gate 1", "rtop top vss 1meg", "rbottom bottom vss 1meg",
           ".ends hold_tap", ""]
    return "\n".join([*tap, *lines]) + "\n"


def runs(folder, linear=None):
    found = []
    if linear is not None:
        cell = Path(folder) / "cells" / "integrator_plain_gate.spice"
        cell.parent.mkdir(parents=True, exist_ok=True)
        cell.write_text(plain_gate(schematic.integrator()))
        for target in PLAIN_TARGETS_V:
            name = f"{PLAIN_CORNER}_plain_{target * 1e3:g}mv"
            bench = Path(folder) / "benches" / f"{name}.sp"
            bench.parent.mkdir(parents=True, exist_ok=True)
            frame = dataclasses.replace(benches.FRAME, leaky_target_v=target)
            bench.write_text(benches.text("integrator_hold", codes=CODES[PLAIN_CORNER], linear=linear, frame=frame))
            found.append(runner.Run(name, decks.bench(bench, decks.corner(PLAIN_CORNER), [*NETLISTS[:-1], cell]), FIGURES))
        return found
    for corner, codes in CODES.items():
        for target in TARGETS_V:
            name = f"{corner}_{target * 1e3:g}mv"
            frame = dataclasses.replace(benches.FRAME, leaky_target_v=target)
            bench = Path(folder) / "benches" / f"{name}.sp"
            bench.parent.mkdir(parents=True, exist_ok=True)
            bench.write_text(benches.text("integrator_hold", codes=codes, frame=frame))
            found.append(runner.Run(name, decks.bench(bench, decks.corner(corner), NETLISTS), FIGURES))
    return found


def main(folder="build/studies/hold_linearity"):
    started = time.perf_counter()
    workers = len(os.sched_getaffinity(0))
    try:
        results = runner.require(runner.run(runs(folder), Path(folder) / "runs", workers=workers))
        # the plain gate takes the small-signal figures of the bootstrapped switch, so that both share one reference
        measured = next(result.values for result in results if result.name.startswith(PLAIN_CORNER))
        linear = benches.Linear(measured["ugf_mhz"] * 1e6, measured["dc_gain_db"])
        results += runner.require(runner.run(runs(folder, linear), Path(folder) / "runs", workers=workers))
    except (runner.RunError, StudyError) as error:
        sys.exit(f"hold_linearity: {error}")
    seconds = time.perf_counter() - started
    print("# python3 studies/hold_linearity.py  (integrator_hold on the schematic with the bias cell, codes given: "
          + ", ".join(f"{corner} {codes.trim}" for corner, codes in CODES.items())
          + ", offset code 0; the input is scaled so that a core of the measured DC gain and UGF would integrate it to "
          "the target by the hold edge)")
    print(f"{'corner':<10} {'target (mV)':>11} {'held (mV)':>10} {'leaky (mV)':>10} {'held/leaky':>10} "
          f"{'held/core':>9} {'droop (%)':>9}")
    for result in results:
        values = result.values
        corner, target = result.name.rsplit("_", 1)
        corner = corner.replace("_plain", " plain")
        print(f"{corner:<10} {target.removesuffix('mv'):>11} {values['held_mv']:>10.2f} {values['leaky_mv']:>10.2f} "
              f"{values['held_ratio']:>10.3f} {values['held_core_ratio']:>9.4f} {values['droop_pct']:>9.3f}")
    print()
    print(f"plain: the hold switches' gates driven by the hold drive (vdd), with the {PLAIN_CORNER} UGF and DC gain of the "
          "bootstrapped switch in the reference")
    print(f"{len(results)} ngspice runs in {seconds:.0f} s wall clock on {workers} cores")


if __name__ == "__main__":
    main()
