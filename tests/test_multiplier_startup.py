"""multiplier_startup's settling figure on stand-in cells whose nodes settle by known time constants.

A node that charges toward its final value V = vdd / 2 = 0.9 V with time constant tau after a 1 ns ramp is within
10 mV of it from t = tau ln(0.9 / 0.01) = 4.50 tau, and the supply current g v is within 1 % of its final value
from t = tau ln(100) = 4.61 tau. The figure is that time less the ramp, the latest of the four signals."""

import math
from pathlib import Path

import pytest

from sial_integrator import benches, runner

ROOT = Path(__file__).parent.parent
STANDIN = ROOT / "tests" / "cases" / "multiplier_startup_standin.spice"
NODE = math.log(0.9 / 0.01)
SUPPLY = math.log(100)
PERIOD_US = 1 / 30


def settle(folder, ramp="1n", deck=None, **params):
    # the stand-ins need no models, so the deck is the bench's body after vdd and the stand-ins, with the
    # parameters last, as the sign-off tool sets them, so that they override the deck's own ramp
    text = benches.text("multiplier_startup") if deck is None else deck
    body = text.split("\n", 1)[1].rsplit("\n.end", 1)[0]
    lines = "\n".join(f".param {name}={value}" for name, value in {"ramp": ramp, **params}.items())
    deck = f"* multiplier_startup on stand-ins\n.param vdd=1.8\n.include {STANDIN}\n{body}\n{lines}\n.end\n"
    return runner.run([runner.Run("standin", deck, ("settle_us",))], folder / "runs", workers=1)[0]


def figure(folder, **params):
    return runner.require([settle(folder, **params)])[0].values["settle_us"]


def test_slow_node_by_hand(tmp_path):
    assert figure(tmp_path, tau_vgs="0.4u") == pytest.approx(0.4 * NODE, abs=0.01)


def test_slow_supply_by_hand(tmp_path):
    assert figure(tmp_path, tau_supply="0.4u") == pytest.approx(0.4 * SUPPLY, abs=0.01)


@pytest.mark.parametrize("slow, fast", [("tau_pref", "tau_amp"), ("tau_amp", "tau_pref")])
def test_latest_signal_counts_in_either_order(tmp_path, slow, fast):
    assert figure(tmp_path, **{slow: "0.3u", fast: "0.2u"}) == pytest.approx(0.3 * NODE, abs=0.01)


def test_wobble_just_inside_band_settles(tmp_path):
    # 9 mV of sine leaves 1 mV for the charging node: tau ln(0.9 / 0.001), less up to a period of the sine
    assert 0.1 * math.log(900) - PERIOD_US <= figure(tmp_path, wobble=0.009) <= 0.1 * math.log(900) + 0.005


def test_wobble_just_outside_band_runs_to_the_end(tmp_path):
    assert benches.STARTUP.after_us - PERIOD_US <= figure(tmp_path, wobble=0.011) <= benches.STARTUP.after_us


def test_node_outside_at_the_end_prints_whole_run(tmp_path):
    # tau of 2 us leaves 0.9 exp(-2) = 122 mV at 4 us past the ramp
    assert figure(tmp_path, tau_vgs="2u") == benches.STARTUP.after_us


def test_settled_before_ramp_end_is_zero(tmp_path):
    assert figure(tmp_path, ramp="20u") == 0


def test_missing_reference_node_fails(tmp_path):
    deck = benches.text("multiplier_startup").replace("v(xm.amp)", "v(xm.amplifier)")
    result = settle(tmp_path, deck=deck)
    assert not result.ok
