import dataclasses
import math
from pathlib import Path

import pytest

from sial_integrator import characterise, decks, first_cut, runner, schematic, sizes

ROOT = Path(__file__).parent.parent
ROWS = characterise.read_csv((ROOT / "doc" / "gm_cell_characterisation.csv").read_text())
CORNERS = list(decks.corners().values())
# area 2.0 fF/um2 and 0.19 fF/um of edge at every corner: C(2 um) = 8 + 1.52 = 9.52 fF
FLAT = {corner.name: first_cut.Mim(2.0e-15, 0.19e-15) for corner in CORNERS}


def test_mim_fit_hand_values():
    # 10 um: 200 + 7.6 = 207.6 fF, 5 um: 50 + 3.8 = 53.8 fF
    mim = first_cut.mim_fit({10.0: 207.6e-15, 5.0: 53.8e-15})
    assert mim.area == pytest.approx(2.0e-15)
    assert mim.perimeter == pytest.approx(0.19e-15)
    assert mim.side(mim.capacitance(3.3)) == pytest.approx(3.3)


def test_mim_fit_in_either_order():
    assert first_cut.mim_fit({5.0: 53.8e-15, 10.0: 207.6e-15}) == first_cut.mim_fit({10.0: 207.6e-15, 5.0: 53.8e-15})


def test_garbled_mim_fails():
    with pytest.raises(first_cut.FirstCutError, match="area"):
        first_cut.mim_fit({10.0: 20e-15, 5.0: 53.8e-15})


def test_mim_against_the_generator(tmp_path):
    # Magic's generator sizes the MIM with 2.00 fF/um2 and 0.19 fF/um at the typical corner
    typical = decks.corner("typical")
    mim = first_cut.mims([typical], tmp_path)["typical"]
    assert mim.capacitance(10.0) == pytest.approx(207.6e-15, rel=0.03)


def test_ugf_hand_value():
    # 2 units of gm = 880 uS and Cgg = 40 fF, 10 fF MIM, 50 fF load:
    # C = 3.2 * 2 * 40 + 10 + 50 + 10 = 326 fF, UGF = 1760e-6 / (2 pi 326e-15) = 859.2 MHz
    point = first_cut.Operating("typical", True, 880e-6, 40e-15, 12.0)
    assert first_cut.ugf(point, 2.0, 10e-15, 50e-15) == pytest.approx(1760e-6 / (2 * math.pi * 326e-15))


AIMS = (first_cut.UGF_COLD, 315e6)
X1 = first_cut.X1_UNITS
# the committed network: two self-connected gm_net units of 3.2 um a side
SELF_WIDTH = 6.4


def points_with(cold_gm):
    return {"slow_cold": first_cut.Operating("slow_cold", False, cold_gm, 40e-15, 16.0)}


def cold_gm_for(units, side, aim=first_cut.UGF_COLD):
    # the cold gm that puts the cold corner on the aim with this many units and this MIM
    node = first_cut.NODE_CGG * units * 40e-15 + first_cut.NODE_WIRING + first_cut.LOAD + FLAT["slow_cold"].capacitance(side)
    return 2 * math.pi * aim * node / units


@pytest.mark.parametrize("nudge, aim", [(1.001, first_cut.UGF_COLD), (0.999, 315e6)])
def test_mim_just_past_the_least_side(nudge, aim):
    # just under, the first aim needs a MIM below the generator's least side, so the cold corner falls back
    gm = cold_gm_for(X1, first_cut.MIM_SIDE_MIN) * nudge
    side, found = first_cut.x1_mim(points_with(gm), FLAT, AIMS)
    assert found == aim and side >= first_cut.MIM_SIDE_MIN


def test_x1_mim_puts_the_cold_corner_on_the_aim():
    # 4 units on 12 um: 3.2 x 4 x 40 + 10 + 50 + 288 + 9.12 = 869.12 fF
    gm = cold_gm_for(X1, 12.0)
    side, aim = first_cut.x1_mim(points_with(gm), FLAT, AIMS)
    assert side == pytest.approx(12.0) and aim == first_cut.UGF_COLD
    assert first_cut.ugf(points_with(gm)["slow_cold"], X1, FLAT["slow_cold"].capacitance(side), first_cut.LOAD) == pytest.approx(aim)


def test_x1_mim_out_of_reach_fails():
    with pytest.raises(first_cut.FirstCutError, match="an X1 of 4 gm_cell units does not put slow_cold.*ceiling is"):
        first_cut.x1_mim(points_with(50e-6), FLAT, AIMS)


def gm_gds_for(width, self_width, ratio):
    # the gm/gds at which a step of gm1 / 60 is this nfet width: 1 / (60 r (1 - 1 / g)) = width / self_width
    return 1 / (1 - self_width / (first_cut.STEP_FRACTION * ratio * width))


@pytest.mark.parametrize("values", [[10.0, gm_gds_for(1.10 * (1 - 1e-4), 32.0, 0.5)],
                                    [gm_gds_for(1.10 * (1 - 1e-4), 32.0, 0.5), 10.0]])
def test_trim_step_just_past_gm1_over_60_is_refused(values):
    # at r = 0.5 and k = 0.5 the range allows (3.2 - 0.5) / 31 = 0.0871 in k, 2.79 um; the second corner binds just under 1.10 um
    step, width = first_cut.trim_step(values, 0.5, 32.0, 0.5)
    assert width == pytest.approx(1.09) and step == pytest.approx(1.09 / 32.0)
    assert min(first_cut.step_fraction(value, step, 0.5) for value in values) >= first_cut.STEP_FRACTION
    assert min(first_cut.step_fraction(value, 1.10 / 32.0, 0.5) for value in values) < first_cut.STEP_FRACTION


def test_trim_step_on_the_grid_is_kept():
    step, width = first_cut.trim_step([gm_gds_for(1.10, 32.0, 0.5)], 0.5, 32.0, 0.5)
    assert width == pytest.approx(1.10)


@pytest.mark.parametrize("k_fixed, width, k_top", [(1.0, 0.45, 1.0 + 31 * 0.45 / SELF_WIDTH), (1.2, 0.42, 1.2 + 31 * 0.42 / SELF_WIDTH)])
def test_trim_step_range_limit(k_fixed, width, k_top):
    # at r = 0.1 a step of gm1 / 60 is at least 1 / 6 in k, so the range binds: (3.2 - 1.0) / 31 of 6.4 um is 0.454 um;
    # from k = 1.2 it is 0.413 um, which the kit's least finger raises to 0.42 um, past the reach
    step, found = first_cut.trim_step([10.0], k_fixed, SELF_WIDTH)
    assert found == pytest.approx(width)
    assert k_fixed + (2 ** first_cut.TRIM_BITS - 1) * step == pytest.approx(k_top)


@pytest.mark.parametrize("nudge, refused", [(1 - 1e-4, True), (1 + 1e-4, False)])
def test_trim_step_at_the_kit_least_just_past_gm1_over_60(nudge, refused):
    # gm/gds 10 at r = 0.1: gm1 / 60 is 1 / 5.4 = 0.1852 in k, which 0.42 um is on a self-connected width of 2.268 um
    self_width = 0.42 * 5.4 * nudge
    if refused:
        with pytest.raises(first_cut.FirstCutError, match="least trim unit of 0.42 um steps k by 0.1852"):
            first_cut.trim_step([10.0], 0.5, self_width)
    else:
        assert first_cut.trim_step([10.0], 0.5, self_width)[1] == sizes.MIN_FINGER_WIDTH


@pytest.mark.parametrize("ratio, fraction", [(0.5, 1 / 0.009), (0.1, 1 / 0.0018)])
def test_step_fraction_hand_value(ratio, fraction):
    # gm/gds 10: a step of 0.02 in k moves G by r x 0.9 x 0.02, gm1 / 111.1 at r = 0.5 and gm1 / 555.6 at r = 0.1
    assert first_cut.step_fraction(10.0, 0.02, ratio) == pytest.approx(fraction)


def test_cut_of_the_committed_table():
    result = first_cut.cut(ROWS, CORNERS, FLAT, 26.0, 300e6)
    assert (result.x1_units, result.x1_fingers, result.self_units, result.cross_units) == (4, 8, 2, 3)
    assert (result.network_nfet, result.network_pfet, result.ratio) == (3.2, 6.4, pytest.approx(0.1))
    assert result.k_fixed == 1.5
    assert (result.trim_nfet, result.trim_pfet) == (0.42, 0.84)
    assert result.ugf[("slow_cold", first_cut.LOAD)] >= first_cut.UGF_COLD * 0.999
    assert result.k_top >= max(window.high for window in result.windows.values()) + result.margin
    assert result.k_fixed <= min(window.high for window in result.windows.values()) - result.margin
    assert min(result.step_fractions.values()) >= first_cut.STEP_FRACTION


def test_cut_takes_the_worst_corner_in_either_order():
    forward = first_cut.cut(ROWS, CORNERS, FLAT, 26.0, 300e6)
    backward = first_cut.cut(list(reversed(ROWS)), list(reversed(CORNERS)), FLAT, 26.0, 300e6)
    assert (forward.x1_units, forward.cross_units, forward.k_step) == (backward.x1_units, backward.cross_units, backward.k_step)


def test_fixed_pair_steps_down_for_its_margin():
    # gm/gds of 100 everywhere latches at k = 1.121, too close to k = 1.0 for three steps of 0.0656; one unit, k = 0.5,
    # leaves (3.2 - 0.5) / 31 of 6.4 um, 0.55 um
    rows = [dataclasses.replace(row, target_gm_gds=100.0, pinned_gm_gds=100.0) for row in ROWS]
    result = first_cut.cut(rows, CORNERS, FLAT, 26.0, 300e6)
    assert (result.cross_units, result.k_fixed) == (1, 0.5)
    assert result.trim_nfet == pytest.approx(0.55)


def test_network_unit_below_the_kit_fails(monkeypatch):
    # a hundredth of X1's 64 um over two units is 0.32 um
    monkeypatch.setattr(first_cut, "NETWORK_RATIO", 0.01)
    with pytest.raises(first_cut.FirstCutError, match="network unit's nfet of 0.32 um is below the kit's 0.42 um"):
        first_cut.cut(ROWS, CORNERS, FLAT, 26.0, 300e6)


def test_missing_corner_row_fails():
    rows = [row for row in ROWS if row.corner != "fast_hot"]
    with pytest.raises(first_cut.FirstCutError, match="0 extracted gm_cell rows at fast_hot"):
        first_cut.cut(rows, CORNERS, FLAT, 26.0, 300e6)


def test_low_gm_gds_that_no_trim_covers_fails():
    rows = [dataclasses.replace(row, target_gm_gds=3.0) if row.corner == "fast_hot" else row for row in ROWS]
    with pytest.raises(first_cut.FirstCutError, match="the trim reaches"):
        first_cut.cut(rows, CORNERS, FLAT, 26.0, 300e6)


def test_pair_sigma_of_the_committed_study():
    assert first_cut.read_pair_sigma(ROOT / "studies" / "pair_offset.txt") == pytest.approx(2.635e-3)


@pytest.mark.parametrize("text, message", [
    ("mean -1.023 mV, sigma 2.6x35 mV at the input of the pair\n", "not a number"),
    ("mean -1.023 mV, sigma 0.000 mV at the input of the pair\n", "above zero"),
    ("mean -1.023 mV at the input of the pair\noutput 3 sigma 210 mV against 20 mV\n", "0 lines"),
    ("sigma 2.635 mV at the input of the pair\nsigma 2.7 mV at the input of the pair\n", "2 lines"),
])
def test_garbled_pair_sigma_fails(text, message):
    with pytest.raises(first_cut.FirstCutError, match=message):
        first_cut.pair_sigma(text)


def test_missing_pair_offset_fails(tmp_path):
    with pytest.raises(first_cut.FirstCutError, match="cannot read"):
        first_cut.read_pair_sigma(tmp_path / "pair_offset.txt")


def test_offset_trim_hand_values():
    # 3 x 880 uS x 2 mV x sqrt(4) = 10.56 uA, step at most 0.528 uA; 30 uA over it is 56.8,
    # so P = ceil(7.54) = 8, N = ceil(56.8 / 8) = 8, and the step is 30 / 64 = 0.46875 uA
    offset = first_cut.offset_trim(4, 2e-3, 30e-6, gm_unit=880e-6)
    assert offset.three_sigma == pytest.approx(10.56e-6)
    assert offset.step_most == pytest.approx(0.528e-6)
    assert (offset.pfet_fingers, offset.nfet_fingers) == (8, 8)
    assert offset.step == pytest.approx(0.46875e-6)


def test_offset_trim_of_the_first_cut():
    # 3 x 880 uS x 2.635 mV x 2 = 13.913 uA, at most 0.6956 uA; 28.55 uA over it is 41.04, so P = 7 and N = 6
    offset = first_cut.offset_trim(4, 2.635e-3, 28.55e-6, gm_unit=880e-6)
    assert (offset.pfet_fingers, offset.nfet_fingers) == (7, 6)
    assert offset.step <= offset.step_most


@pytest.mark.parametrize("current, message", [(0.1e-6, "short of the 3-sigma offset"), (0.0, "cannot be mirrored")])
def test_offset_trim_out_of_reach_fails(current, message):
    with pytest.raises(first_cut.FirstCutError, match=message):
        first_cut.offset_trim(4, 2e-3, current, gm_unit=880e-6)


def test_ioffset_of_the_bias(tmp_path):
    assert first_cut.ioffset(tmp_path) == pytest.approx(29e-6, rel=0.1)


INTEGRATOR_KEYS = ["unit_fingers", "x1_fingers", "x1_units", "network_ratio", "network_unit_nfet_width", "network_unit_pfet_width",
                   "self_units", "cross_units", "k_fixed", "trim_bits", "trim_step", "trim_unit_nfet_width",
                   "trim_unit_pfet_width", "mim_side", "rail_units"]
OFFSET_KEYS = ["bits", "sigma_pair_mv", "three_sigma_ua", "step_most_ua", "ioffset_ua", "pfet_reference_fingers",
               "nfet_reference_fingers", "step_ua"]


def test_sizes_text_names_its_generator_and_keys():
    import tomllib
    offset = first_cut.offset_trim(4, 2e-3, 30e-6, gm_unit=880e-6)
    text = first_cut.sizes_text(first_cut.cut(ROWS, CORNERS, FLAT, 26.0, 300e6), offset,
                                ["generated by sial-integrator first-cut; do not edit"])
    assert text.startswith("# generated by sial-integrator first-cut; do not edit\n")
    integrator = tomllib.loads(text)["integrator"]
    assert [key for key in integrator if key not in ("offset", "expected", "measured")] == INTEGRATOR_KEYS
    assert list(integrator["offset"]) == OFFSET_KEYS
    assert integrator["offset"]["step_ua"] == pytest.approx(0.469)
    assert {f"step_fraction_{corner.name}" for corner in CORNERS} <= set(integrator["expected"])


def committed():
    import tomllib
    return tomllib.loads((ROOT / "sial_integrator" / "sizes.toml").read_text())["integrator"]


def test_committed_sizes_read():
    assert (ROOT / "sial_integrator" / "sizes.toml").read_text().startswith("# generated by sial-integrator first-cut")
    integrator = committed()
    assert (integrator["self_units"] * integrator["network_unit_nfet_width"]
            == pytest.approx(integrator["network_ratio"] * integrator["x1_units"] * sizes.gm_cell()["nfet"].width))
    assert integrator["x1_units"] * integrator["unit_fingers"] == integrator["x1_fingers"]
    assert (integrator["trim_bits"], integrator["offset"]["bits"]) == (first_cut.TRIM_BITS, first_cut.OFFSET_BITS)
    offset = integrator["offset"]
    assert offset["step_ua"] <= offset["step_most_ua"]


def test_gm_trim_cell_is_the_committed_trim_unit():
    integrator, cell = committed(), sizes.inverter("gm_trim")
    assert cell["nfet"].finger_width == integrator["trim_unit_nfet_width"]
    assert cell["pfet"].finger_width == integrator["trim_unit_pfet_width"]
    assert (cell["nfet"].fingers, cell["pfet"].fingers) == (1, 1)
    assert cell["nfet"].length == cell["pfet"].length == sizes.gm_cell()["nfet"].length


def test_gm_net_cell_is_the_committed_network_unit():
    integrator, cell = committed(), sizes.inverter("gm_net")
    assert cell["nfet"].finger_width == integrator["network_unit_nfet_width"]
    assert cell["pfet"].finger_width == integrator["network_unit_pfet_width"]
    assert (cell["nfet"].fingers, cell["pfet"].fingers) == (1, 1)
    assert cell["nfet"].length == cell["pfet"].length == sizes.gm_cell()["nfet"].length


def test_bias_rail_is_the_committed_rail_units():
    # X1 64 um, network 5 x 3.2 um and 16 trim units of 0.42 um a side: 87.36 um, 5.46 units; 2 x 5.46 + 1 = 11.92
    assert committed()["rail_units"] == sizes.load()["bias"]["rail_units"] == 12
    assert first_cut.rail_units(first_cut.cut(ROWS, CORNERS, FLAT, 26.0, 300e6), 0.42) == 12


@pytest.mark.parametrize("low, high, count", [(300e6, 1200e6, 0), (351e6, 1200e6, 1)])
def test_ugf_outside_limits(low, high, count):
    result = first_cut.cut(ROWS, CORNERS, FLAT, 26.0, 300e6)
    assert len([key for key in first_cut.outside(result, low, high) if key[0] == "slow_cold"]) == count


MID = first_cut.MID_CODE
MOST = first_cut.LATCH_CODE_MOST


def core(name="fast_hot", process="ff", g_zero=1000e-6, step=40e-6, gm1=4000e-6, devices=400e-15, mim=0.0):
    return first_cut.Core(name, process, g_zero, g_zero - MID * step, gm1, gm1, devices + mim, devices + mim, mim)


def figures(gm1_us=4000.0, g_us=(1000.0, 360.0), b_us=(0.03, 0.03), node_ff=(480.0, 500.0)):
    values = {}
    for code, g, b, node in zip(first_cut.CODES, g_us, b_us, node_ff):
        gain = -gm1_us / complex(g, b)
        values.update({f"gain_re_{code}": gain.real, f"gain_im_{code}": gain.imag, f"g_us_{code}": g, f"b_us_{code}": b,
                       f"node_ff_{code}": node})
    return values


def test_core_figures_hand_values():
    # G falls from 1000 uS to 360 uS over 16 codes: 40 uS a code, latched at code 25, gm1 / 100
    found = first_cut.core_figures(decks.corner("fast_hot"), figures(), 100e-15)
    assert found.gm1 == pytest.approx(4000e-6) and found.gm1_zero == pytest.approx(4000e-6)
    assert found.step == pytest.approx(40e-6)
    assert found.latch_code == pytest.approx(25.0)
    assert found.step_fraction == pytest.approx(100.0)
    assert (found.devices, found.devices_zero) == (pytest.approx(400e-15), pytest.approx(380e-15))


def test_gm1_near_the_latch_takes_the_node():
    # at G = 3 uS the 10 kHz susceptance of 0.03 uS moves real(gain) x G by 1e-4, which the complex product keeps
    found = first_cut.core_figures(decks.corner("typical"), figures(g_us=(1000.0, 3.0)), 0.0)
    assert found.gm1 == pytest.approx(4000e-6, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    ({"g_us_16": None}, "g_us at code 16 as None, not a number"),
    ({"node_ff_0": float("nan")}, "node_ff at code 0 as nan"),
    ({"gain_re_16": "-4.0e+01"}, "gain_re at code 16 as '-4.0e\\+01'"),
    ({"g_us_0": -20.0}, "latches at code 0"),
    ({"g_us_16": 1200.0}, "does not lower G"),
    ({"node_ff_16": 90.0}, "node of 90.0 fF with a MIM of 100.0 fF"),
])
def test_garbled_or_missing_core_figure_fails(change, message):
    values = {**figures(), **change}
    if change.get("g_us_16", 0) is None:
        del values["g_us_16"]
    with pytest.raises(first_cut.FirstCutError, match=message):
        first_cut.core_figures(decks.corner("fast_hot"), values, 100e-15)


def test_garbled_core_log_fails():
    with pytest.raises(runner.RunError, match="g_us_16 = 3.6e\\+02x is not a number"):
        runner.read_log("g_us_0 = 1.0e+03\ng_us_16 = 3.6e+02x\n")


def cores_latching_at(codes, gm1=8000e-6):
    return [core(name, "ff", 1000e-6, 1000e-6 / code, gm1) for name, code in codes]


@pytest.mark.parametrize("nudge, width", [(1 - 1e-4, 1.10), (1.0, 1.10), (1 + 1e-4, 1.11)])
def test_trim_width_just_under_and_past_the_latch_limit(nudge, width):
    # at 1.00 um the core latches at code 26 x 1.1 = 28.6, which 1.10 um brings down to 26
    cores = cores_latching_at([("fast_hot", MOST * 1.10 * nudge)])
    found = first_cut.trim_width(cores, 1.00)
    assert found == pytest.approx(width)
    assert cores[0].latch_code * 1.00 / found <= MOST + 1e-9
    assert cores[0].latch_code * 1.00 / round(found - first_cut.WIDTH_GRID, 3) > MOST


@pytest.mark.parametrize("order", [1, -1])
def test_trim_width_takes_the_latest_corner_in_either_order(order):
    cores = cores_latching_at([("fast_cold", 20.0), ("fast_hot", 33.0), ("typical", 15.0)])[::order]
    # 33 / 26 of 0.82 um is 1.0408 um
    assert first_cut.trim_width(cores, 0.82) == pytest.approx(1.05)


def test_trim_width_stays_at_the_kit_least():
    assert first_cut.trim_width(cores_latching_at([("fast_hot", 5.0)]), 0.82) == sizes.MIN_FINGER_WIDTH


@pytest.mark.parametrize("nudge, refused", [(1 - 1e-4, True), (1 + 1e-4, False)])
def test_trim_width_past_gm1_over_60_is_refused(nudge, refused):
    # a step of 30 uS at 1.00 um latches at code 33.3 and takes 1.29 um, where it is 38.7 uS, gm1 / 60 of 2322 uS
    cores = [core(step=30e-6, gm1=first_cut.STEP_FRACTION * 38.7e-6 * nudge), core("typical", "tt", 500e-6, 30e-6, 4000e-6)]
    if refused:
        with pytest.raises(first_cut.FirstCutError, match="gm_trim of 1.29 um steps G by gm1 / 59.99 at fast_hot"):
            first_cut.trim_width(cores, 1.00)
    else:
        assert first_cut.trim_width(cores, 1.00) == pytest.approx(1.29)


def gm1_at_fast(side, devices=400e-15, mim=FLAT["fast_cold"]):
    return 2 * math.pi * first_cut.UGF_FAST * (devices + mim.capacitance(side))


COLD_CORE = core("slow_cold", "ss", 400e-6, 30e-6, 2600e-6, 450e-15)


@pytest.mark.parametrize("nudge, side", [(1 - 1e-4, 10.00), (1 + 1e-4, 10.01)])
def test_mim_just_past_900_mhz(nudge, side):
    # 400 fF of devices and 207.6 fF of a 10 um MIM hold 3.4357 mS at 900 MHz
    fast = core("fast_cold", gm1=gm1_at_fast(10.0) * nudge)
    found = first_cut.mim_side([fast, COLD_CORE], FLAT)
    assert found == pytest.approx(side)
    assert fast.ugf(FLAT["fast_cold"].capacitance(found), 0.0) <= first_cut.UGF_FAST
    assert fast.ugf(FLAT["fast_cold"].capacitance(10.0), 0.0) > first_cut.UGF_FAST or nudge < 1


@pytest.mark.parametrize("order", [1, -1])
def test_mim_takes_the_fastest_corner_in_either_order(order):
    cores = [core("fast_cold", gm1=gm1_at_fast(12.0) * 0.9999), core("fast_hot", gm1=gm1_at_fast(9.0)),
             core("typical", "tt", gm1=gm1_at_fast(15.0)), COLD_CORE][::order]
    # typical is not a fast corner, so fast_cold sets the side
    assert first_cut.mim_side(cores, FLAT) == pytest.approx(12.00)


def test_mim_without_need_is_the_least_side():
    assert first_cut.mim_side([core(gm1=1000e-6), COLD_CORE], FLAT) == first_cut.MIM_SIDE_MIN


def test_mim_that_slows_the_cold_corner_fails():
    # 1500 uS on 450 + 207.6 + 50 fF is 337 MHz
    cold = core("slow_cold", "ss", 400e-6, 30e-6, 1500e-6, 450e-15)
    with pytest.raises(first_cut.FirstCutError, match="10.00 um puts slow_cold at 337 MHz with 50 fF, below 350 MHz"):
        first_cut.mim_side([core(gm1=gm1_at_fast(10.0) * 0.9999), cold], FLAT)


def test_mim_needs_a_fast_and_the_cold_corner():
    with pytest.raises(first_cut.FirstCutError, match="an ff corner and slow_cold"):
        first_cut.mim_side([COLD_CORE], FLAT)


BUDGET = first_cut.cut(ROWS, CORNERS, FLAT, 26.0, 300e6)
OFFSET = first_cut.offset_trim(4, 2e-3, 30e-6, gm_unit=880e-6)


def fake_passes(monkeypatch, widths):
    # each pass latches typical at 26 x the next width over its own, and holds fast_cold at 900 MHz with 10 um; fast_cold's
    # and slow_cold latch at code 10, and their steps of 10 uS stay under gm1 / 60 when a pass scales them by 2.4
    calls = []

    def one(result, offset, corners, mim_per_corner, width, side, folder, number, workers=None):
        calls.append((width, side))
        latch = MOST * widths[min(number, len(widths) - 1)] / width * (1 - 1e-6)
        cores = (core("typical", "tt", step=1000e-6 / latch),
                 core("fast_cold", g_zero=100e-6, step=10e-6, gm1=gm1_at_fast(10.0) * 0.9999),
                 core("slow_cold", "ss", 100e-6, 10e-6, 2600e-6, 450e-15))
        return first_cut.Pass(width, side, cores, 1.0)

    monkeypatch.setattr(first_cut, "core_pass", one)
    return calls


def test_measure_reruns_until_the_sizes_come_back(monkeypatch):
    calls = fake_passes(monkeypatch, [None, 1.01, 1.11, 1.13, 1.13])
    measured = first_cut.measure(BUDGET, OFFSET, CORNERS, FLAT, "unused")
    assert calls == [(BUDGET.trim_nfet, BUDGET.mim_side), (1.01, 10.0), (1.11, 10.0), (1.13, 10.0)]
    assert (measured.final.width, measured.final.side, len(measured.passes), measured.runs) == (1.13, 10.0, 4, 12)


def test_measure_that_does_not_settle_fails(monkeypatch):
    fake_passes(monkeypatch, [None] + [1.0 + 0.05 * number for number in range(1, 10)])
    with pytest.raises(first_cut.FirstCutError, match="do not settle in 6 core runs"):
        first_cut.measure(BUDGET, OFFSET, CORNERS, FLAT, "unused")


def test_core_deck_drives_the_ports_in_order():
    table, cut = first_cut.core_tables(BUDGET, OFFSET, 1.13, 12.41)
    deck = first_cut.core_runs(BUDGET, OFFSET, [decks.corner("fast_cold")], 1.13, 12.41, 1)[0].deck
    size = sizes.integrator(table, cut)
    ports = [port if port != "vss" else "0" for port in schematic.integrator_ports(size)]
    assert f"xi {' '.join(ports)} integrator" in deck
    assert "XMN1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.13" in deck
    assert "XMP1 out in vgm vgm sky130_fd_pr__pfet_01v8 L=0.15 W=2.26" in deck
    network = deck[deck.index(".subckt gm_net"):]
    assert "W=3.2" in network[:network.index(".ends")] and "W=6.4" in network[:network.index(".ends")]
    assert "W=12.41 L=12.41" in deck
    assert ".nodeset v(out_p)=0.65 v(out_n)=0.65" in deck and ".nodeset v(xb.og)=0.75" in deck
    code16 = deck[deck.index("* code 16"):]
    assert "alter vtrim4 dc = 1.98" in code16 and "alter vtrim3 dc = 0" in code16


def test_core_run_of_the_committed_sizes(tmp_path):
    integrator = committed()
    width, side = integrator["trim_unit_nfet_width"], integrator["mim_side"]
    typical = decks.corner("typical")
    mim = first_cut.mims([typical], tmp_path)["typical"]
    result, = runner.require(runner.run(first_cut.core_runs(BUDGET, OFFSET, [typical], width, side, 1), tmp_path))
    found = first_cut.core_figures(typical, result.values, mim.capacitance(side))
    figures = integrator["measured"]["typical"]
    assert found.gm1 * 1e6 == pytest.approx(figures["gm1_us"], rel=0.01)
    assert found.step * 1e6 == pytest.approx(figures["step_us"], rel=0.01)
    assert found.devices * 1e15 == pytest.approx(figures["node_ff"], rel=0.01)


def test_committed_measured_sizes_keep_their_limits():
    measured = committed()["measured"]
    corners = {corner.name: corner for corner in CORNERS}
    assert set(measured) - {"codes", "latch_code_most", "passes", "pass_trim_unit_nfet_widths", "pass_mim_sides",
                             "pass_latch_codes"} == set(corners)
    for name, corner in corners.items():
        figures = measured[name]
        assert figures["latch_code"] <= MOST
        assert figures["step_fraction"] >= first_cut.STEP_FRACTION
        assert figures["step_us"] == pytest.approx((figures["g_code0_us"] - figures[f"g_code{MID}_us"]) / MID, abs=0.01)
        if corner.process == "ff":
            assert figures["ugf_0ff_mhz"] <= first_cut.UGF_FAST / 1e6
    assert measured["slow_cold"]["ugf_50ff_mhz"] >= first_cut.UGF_COLD / 1e6
    assert committed()["mim_side"] == measured["pass_mim_sides"][-1]
    assert committed()["trim_unit_nfet_width"] == measured["pass_trim_unit_nfet_widths"][-1]


CELLS_TEXT = """[gm_cell.nfet]
finger_width = 8.0
fingers = 2
length = 0.15

[gm_net.nfet]
finger_width = 8.0
fingers = 1
length = 0.15

[gm_net.pfet]
finger_width = 16.0
fingers = 1
length = 0.15

# trim unit
[gm_trim.nfet]
finger_width = 0.82
fingers = 1
length = 0.15

[gm_trim.pfet]
fingers = 1
finger_width = 1.64 # one finger
length = 0.15

[bias]
rail_units = 19 # the core at mid code
"""
WIDTHS = {("gm_trim", "nfet"): 1.13, ("gm_trim", "pfet"): 2.26, ("gm_net", "nfet"): 3.2, ("gm_net", "pfet"): 6.4}


def test_cells_text_changes_only_the_widths_and_rail():
    text = first_cut.cells_text(CELLS_TEXT, WIDTHS, 12)
    expected = (CELLS_TEXT.replace("0.82", "1.13").replace("1.64", "2.26").replace("rail_units = 19", "rail_units = 12")
                .replace("finger_width = 8.0\nfingers = 1", "finger_width = 3.2\nfingers = 1")
                .replace("finger_width = 16.0", "finger_width = 6.4"))
    assert text == expected
    assert first_cut.cells_text(text, {("gm_trim", "nfet"): 1.0}, 12).count("finger_width = 1.0\n") == 1


def test_cells_text_of_the_committed_table_is_kept():
    text = (ROOT / "sial_integrator" / "cells.toml").read_text()
    widths = {(cell, device): sizes.inverter(cell)[device].finger_width for cell in ("gm_trim", "gm_net") for device in ("nfet", "pfet")}
    assert first_cut.cells_text(text, widths, sizes.load()["bias"]["rail_units"]) == text


def test_cells_text_without_a_trim_unit_fails():
    with pytest.raises(first_cut.FirstCutError, match="0 finger widths of gm_trim.pfet, not one"):
        first_cut.cells_text(CELLS_TEXT.replace("[gm_trim.pfet]", "[gm_trim.pfet_drawn]"), WIDTHS, 12)


def test_cells_text_without_rail_units_fails():
    with pytest.raises(first_cut.FirstCutError, match="0 rail_units of the bias, not one"):
        first_cut.cells_text(CELLS_TEXT.replace("rail_units = 19", "rail = 19"), WIDTHS, 12)


def test_drawn_changes_of_the_budget():
    widths, rail = first_cut.drawn_changes(BUDGET)
    assert widths == {("gm_trim", "nfet"): 0.42, ("gm_trim", "pfet"): 0.84, ("gm_net", "nfet"): 3.2, ("gm_net", "pfet"): 6.4}
    assert rail == 12


def test_sizes_text_of_the_measured_pass():
    import tomllib
    fast = core("fast_cold", gm1=gm1_at_fast(10.0) * 0.9999, mim=FLAT["fast_cold"].capacitance(10.0))
    measured = first_cut.Measured((first_cut.Pass(0.82, 4.76, (core(step=30e-6),), 9.0), first_cut.Pass(1.13, 10.0, (fast,), 10.0)),
                                  FLAT)
    integrator = tomllib.loads(first_cut.sizes_text(BUDGET, OFFSET, ["note"], measured))["integrator"]
    assert (integrator["trim_unit_nfet_width"], integrator["trim_unit_pfet_width"], integrator["mim_side"]) == (1.13, 2.26, 10.0)
    assert integrator["trim_step"] == pytest.approx(1.13 / SELF_WIDTH, abs=1e-4)
    assert (integrator["expected"]["trim_unit_nfet_width"], integrator["expected"]["mim_side"]) == (0.42, round(BUDGET.mim_side, 2))
    figures = integrator["measured"]["fast_cold"]
    assert list(figures) == ["g_code0_us", f"g_code{MID}_us", "gm1_us", "gm1_code0_us", "node_ff", "node_code0_ff", "mim_ff",
                             "step_us", "step_fraction", "latch_code", "ugf_0ff_mhz", "ugf_50ff_mhz"]
    assert (figures["node_ff"], figures["step_us"], figures["latch_code"], figures["ugf_0ff_mhz"]) == (400.0, 40.0, 25.0, 900)
    assert integrator["measured"]["passes"] == 2
    assert integrator["measured"]["pass_latch_codes"] == [33.33, 25.0]
