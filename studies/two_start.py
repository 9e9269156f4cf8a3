"""Which drift test tells a latched integrator core from a stable one.

Behavioural node: C in parallel with a conductance G (negative when latched) and an offset current I.
Each deck runs the window from three starts set by a short current pulse after reset (0 V): 0, +V0 and -V0.
"""

import math
import sys

from sial_integrator import runner

GM1 = 880e-6
C = 200e-15
V0 = 0.05
PULSE = 0.5e-9
WINDOW = 10e-9
GAINS = (20, 40, 160, -160, -40, -20)
CURRENTS = (0.0, 0.1e-6, 0.275e-6, 1.0e-6, 2.6e-6)
STARTS = {"zero": 0.0, "up": V0, "down": -V0}

DECK = """* two-start drift study
{nodes}
.control
tran 10p {stop} uic
{prints}
.endc
.end
"""


def node(name, conductance, current, start):
    pulse = start * C / PULSE
    return "\n".join([f"c{name} {name} 0 {C}", f"g{name} {name} 0 {name} 0 {conductance}",
                      f"i{name} 0 {name} dc {current}", f"i{name}start 0 {name} pulse(0 {pulse} 0 1p 1p {PULSE} 1)"])


def deck(conductance, current):
    nodes = "\n".join(node(name, conductance, current, start) for name, start in STARTS.items())
    prints = "\n".join(f"meas tran end_{name} find v({name}) at={PULSE + WINDOW}" for name in STARTS)
    return DECK.format(nodes=nodes, stop=PULSE + WINDOW + 0.1e-9, prints=prints)


def main(folder="build/studies/two_start"):
    cases = [(gain, current) for gain in GAINS for current in CURRENTS]
    runs = [runner.Run(f"g{n}", deck(GM1 / gain, current), tuple(f"end_{name}" for name in STARTS)) for n, (gain, current) in enumerate(cases)]
    results = runner.require(runner.run(runs, folder))
    print("# python3 studies/two_start.py  (C = 200 fF, V0 = 50 mV, 10 ns window, G = gm1 / A0 with gm1 = 880 uS)")
    print("    A0    G (uS)  I (uA)   end 0 (mV)  end +V0 (mV)  end -V0 (mV)  sign test  two signs  spread")
    wrong = {"sign": 0, "two signs": 0, "spread": 0}
    for (gain, current), result in zip(cases, results):
        ends = {name: result.values[f"end_{name}"] for name in STARTS}
        latched = gain < 0
        verdicts = {"sign": None,
                    "two signs": (ends["up"] > 0) != (ends["down"] > 0),
                    "spread": abs(ends["up"] - ends["down"]) > 2 * V0}
        for test, verdict in verdicts.items():
            if verdict is not None and verdict != latched:
                wrong[test] += 1
        word = lambda verdict: "latched" if verdict else "stable"
        print(f"{gain:6d}  {GM1 / gain * 1e6:8.1f}  {current * 1e6:6.3f}  {ends['zero'] * 1e3:11.2f}  {ends['up'] * 1e3:12.2f}  "
              f"{ends['down'] * 1e3:12.2f}  {'+' if ends['zero'] > 0 else '-' if ends['zero'] < 0 else '0':>9}  "
              f"{word(verdicts['two signs']):>9}  {word(verdicts['spread']):>7}")
    print(f"wrong calls of {len(cases)}: two signs {wrong['two signs']}, spread {wrong['spread']}; "
          "the sign from a zero start is the offset's at every G")


if __name__ == "__main__":
    main(*sys.argv[1:])
