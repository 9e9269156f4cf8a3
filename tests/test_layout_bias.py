import math
import re

import pytest

from sial_integrator import channels, cli, generators, layout, schematic, sizes


@pytest.fixture(scope="module")
def drawn():
    return layout.bias()


@pytest.fixture(scope="module")
def text(drawn):
    return layout.script(drawn)


def instances():
    found = []
    for line in schematic.bias().splitlines():
        if line.startswith("X"):
            words = line.split()
            model = next(word for word in words[1:] if word.startswith("sky130_") or word == "gm_cell")
            found.append((words[0], words[1:words.index(model)], model, dict(word.split("=") for word in words if "=" in word)))
    return found


def test_every_schematic_net_is_routed(drawn):
    nets = {net for _, terminals, _, _ in instances() for net in terminals}
    assert nets <= set(drawn.routes) | set(drawn.ports)
    assert set(drawn.ports) <= set(drawn.routes)


def test_groups_match_schematic():
    size = sizes.bias()
    fingers = {}
    for name, group, count in layout.bias_devices(size):
        key = re.sub(r"\d+$", "", name)
        fingers[key] = fingers.get(key, 0) + count
    seen = {}
    for name, terminals, model, parameters in instances():
        if "fet" in model:
            group = re.fullmatch(r"X(M[A-Z]+)\d+", name).group(1)
            seen.setdefault(group, []).append((tuple(terminals), model, float(parameters["W"]), float(parameters["L"])))
    assert set(seen) == set(schematic.BIAS_GROUPS)
    for name, group in schematic.BIAS_GROUPS.items():
        device = size.fets[group.size]
        expected = ((group.drain, group.gate, group.source, group.body), device.model, device.finger_width, device.length)
        assert set(seen[name]) == {expected}
        assert len(seen[name]) == fingers[name]


def test_replicas_and_resistor_match_schematic(drawn):
    placed = {instance.name: instance for instance in drawn.instances}
    for name, terminals, model, _ in instances():
        if model == "gm_cell":
            assert placed[name].cell.name == "gm_cell"
            assert [placed[name].nets[port] for port in ("in", "out", "vgm", "vss")] == terminals
        elif model.startswith("sky130_fd_pr__res"):
            assert [placed[name].nets[end] for end in ("top", "bottom", "body")] == terminals


def test_port_labels(text):
    top = text.split("load bias -silent")[1]
    labels = re.findall(r"label (\w+) FreeSans \S+ 0 0 0 c (metal\d)", top)
    assert labels == [(port, "metal3") for port in schematic.BIAS_PORTS]
    assert [int(n) for n in re.findall(r"port make (\d+)", top)] == [1, 2, 3, 4, 5, 6]
    uses = re.findall(r"port use (\w+)", top)
    assert uses == ["power", "ground", "signal", "signal", "signal", "signal"]


def test_coordinates_on_grid(text):
    numbers = re.findall(r"(-?[\d.]+)um", text)
    assert len(numbers) > 1000
    for number in numbers:
        assert abs(float(number) / layout.GRID - round(float(number) / layout.GRID)) < 1e-6


SPACING = {"metal1": 0.14, "metal2": 0.14, "metal3": 0.3, "via1": 0.06, "via2": 0.12}


def test_no_short_or_narrow_gap_between_nets(drawn):
    for layer, spacing in SPACING.items():
        shapes = sorted((shape.rect, net) for net, found in drawn.routes.items() for shape in found if shape.layer == layer)
        for n, (a, net) in enumerate(shapes):
            for b, other in shapes[n + 1:]:
                if b[0] >= a[2] + spacing:
                    break
                if other != net:
                    dx, dy = max(a[0] - b[2], b[0] - a[2], 0), max(a[1] - b[3], b[1] - a[3], 0)
                    assert math.hypot(dx, dy) >= spacing - 1e-9, f"{layer} of {net} {a} and {other} {b}"


def test_matched_devices_alike(drawn, text):
    placed = {instance.name: instance for instance in drawn.instances}
    names = [instance.name for instance in drawn.instances]

    def together(*group):
        assert len({placed[name].cell.name for name in group}) == 1
        assert len({placed[name].y for name in group}) == 1
        assert names.index(group[-1]) - names.index(group[0]) == len(group) - 1

    together("MIA", "MIB")
    together("MFA", "MFB", "MFD")
    together("MCA", "MCB")
    together("XREFA", *(f"XREFC{n}" for n in range(1, sizes.bias().wide_units + 1)), "XTRIP")
    sources = [placed[name] for name in ("MPA", "MPB", "MPN", "MPD", "MPS", "MPR")]
    assert len({instance.y for instance in sources}) == 1
    mirrors = [instance.cell.name for instance in drawn.instances if re.match(r"MN[DXFUTMOP]\d*$", instance.name)]
    assert {re.sub(r"_\d+$", "", name) for name in mirrors} == {"bias_mirror", "bias_driver", "bias_tail", "bias_fold_sink",
                                                               "bias_amplifier_mirror"}
    assert len({placed[name].y for name in ("MNM", "MNO")}) == 1
    getcells = re.findall(r"^getcell .*$", text.split("load bias -silent")[1], re.MULTILINE)
    assert getcells and all(re.fullmatch(r"getcell \S+ child 0 0 parent \S+ \S+", line) for line in getcells)


def test_bias_holds_gm_cell_as_drawn_alone(drawn, text):
    assert "\n".join(layout.gm_cell().tcl) + "\n" in text
    names = [cell.name for cell in drawn.cells()]
    assert names.index("gm_cell_nfet") < names.index("gm_cell") and names[-1] == "bias"


def test_decoupling_split_in_rows():
    table = sizes.load()
    table["bias"]["decoupling"]["fingers"] = 50
    devices = [(name, count) for name, group, count in layout.bias_devices(sizes.bias(table)) if group.size == "decoupling"]
    most = layout.BIAS_SPLIT["MDC"]
    assert devices == [(f"MDC{n}", most) for n in range(1, 50 // most + 1)] + ([(f"MDC{50 // most + 1}", 50 % most)] if 50 % most else [])
    placed = {instance.name: instance for instance in layout.bias(table).instances}
    assert len({placed[name].y for name, _ in devices}) == len(devices)


def test_registry():
    assert "bias" in layout.cells()
    assert layout.draw("bias").name == "bias"
    with pytest.raises(layout.LayoutError, match="no layout writer for nocell: the writers draw gm_cell"):
        layout.writer("nocell")


def test_unknown_cell_writes_nothing(tmp_path):
    with pytest.raises(layout.LayoutError, match="no layout writer for nocell"):
        layout.write("nocell", tmp_path / "nocell.tcl")
    assert not (tmp_path / "nocell.tcl").exists()


def test_negative_bias_size_fails(case):
    with pytest.raises(sizes.SizeError, match="bias.pair.nfet.finger_width = -4.0 must be above zero"):
        layout.bias(sizes.load(case("bias_negative.toml")))


def test_garbled_bias_size_fails(case):
    with pytest.raises(sizes.SizeError, match="bias.mirror.nfet.length = 'two' is not a number"):
        layout.bias(sizes.load(case("bias_text.toml")))


def test_wrong_kit_fails():
    with pytest.raises(layout.LayoutError, match="unknown kit 'nokit'"):
        layout.bias(kit="nokit")


# measured on the cells that Magic 8.3.629 draws with the sky130A generators
def test_generator_offsets():
    pfet = generators.Mosfet(sizes.Fet(sizes.MODELS["pfet"], 8.0, 2, 0.5), 2)
    assert [pfet.column(k) for k in range(3)] == [-0.79, 0.0, 0.79]
    assert (pfet.gate_row, pfet.ring_y, pfet.ring_x) == (4.32, 4.83, 1.36)
    assert pfet.box == (-1.625, -5.095, 1.625, 5.095)
    pull = generators.Mosfet(sizes.Fet(sizes.MODELS["nfet"], 0.42, 1, 15.0), 1)
    assert [pull.column(k) for k in range(2)] == [-7.645, 7.645]
    assert (pull.gate_row, pull.ring_y) == (0.485, 0.995)
    assert pull.box == (-8.48, -1.26, 8.48, 1.26)
    resistor = generators.Resistor(sizes.Resistor(1.41, 10.3))
    assert resistor.contact == (-0.655, 5.095, 0.655, 7.2)
    assert (resistor.ring_x, resistor.ring_y) == (1.27, 7.795)


def test_short_gate_refused():
    with pytest.raises(layout.LayoutError, match="long devices are drawn from 0.33 um"):
        generators.Mosfet(sizes.Fet(sizes.MODELS["nfet"], 1.0, 2, 0.15), 2)


@pytest.fixture
def small_rows():
    nfet = generators.Mosfet(sizes.Fet(sizes.MODELS["nfet"], 1.0, 2, 1.0), 2).cell("n")
    pfet = generators.Mosfet(sizes.Fet(sizes.MODELS["pfet"], 2.0, 2, 1.0), 2).cell("p")
    return [channels.Row([("MN", nfet, {"d": "out", "g": "in", "s": "vss", "b": "vss"})]),
            channels.Row([("MP", pfet, {"d": "out", "g": "in", "s": "vdd", "b": "vdd"})]),
            channels.Row([("MX", nfet, {"d": "x", "g": "x", "s": "vss", "b": "vss"})], after="MN")]


def test_route_joins_exits(small_rows):
    plan = channels.route(small_rows, ports=("in", "out", "vdd", "vss"))
    placed = {instance.name: instance for instance in plan.instances}
    assert placed["MX"].y == placed["MN"].y and placed["MX"].x > placed["MN"].x
    assert placed["MP"].y > placed["MN"].y
    bands = sorted((channel.bottom, channel.top) for channel in plan.channels)
    assert all(high + channels.TRACK_SPACE <= low for (_, high), (low, _) in zip(bands, bands[1:]))
    assert set(plan.spine) == {"in", "out", "vss"}
    assert {port.layer for port in plan.ports.values()} == {"metal3"}
    assert {port.rect[0] for port in plan.ports.values()} == {plan.box[0]}
    for net in ("in", "out", "x"):
        exits = sum(terminal == net for instance in plan.instances for leaving in instance.cell.exits
                    for terminal in [instance.nets[leaving.terminal]])
        vias = sum(shape.layer == "via2" for shape in plan.routes[net])
        assert vias == exits + sum(net in channel.tracks for channel in plan.channels if net in plan.spine)


def test_route_refuses_loose_ends(small_rows):
    with pytest.raises(layout.LayoutError, match="ports vtrip reach no track"):
        channels.route(small_rows, ports=("vtrip",))
    name, cell, nets = small_rows[0].items[0]
    with pytest.raises(layout.LayoutError, match="MN leaves b on no net"):
        channels.route([channels.Row([(name, cell, {key: nets[key] for key in "dgs"})])])
    with pytest.raises(layout.LayoutError, match="rows start after instances that no row places"):
        channels.route([channels.Row(small_rows[2].items, after="MQ")])


def test_tcl_only(tmp_path):
    assert cli.main(["layout", "bias", "--tcl-only", "--folder", str(tmp_path)]) == 0
    assert "sky130::sky130_fd_pr__res_high_po_1p41_draw $parameters" in (tmp_path / "bias.tcl").read_text()


def test_magic_builds_bias(tmp_path):
    gds = layout.build("bias", tmp_path)
    data = gds.read_bytes()
    assert gds == tmp_path / "bias.gds" and len(data) > 100_000
    assert b"gm_cell" in data and b"bias_decoupling_8" in data
    assert (tmp_path / "bias" / "gm_cell.mag").is_file()
    assert not (tmp_path / "gm_cell.mag").exists()


# a resistor length whose contact centre falls between grid points once left a via1 cut of 0.255 um, which
# Magic drew as no cut at all, so the resistor's lower end was open
@pytest.mark.parametrize("length", [21.3, 22.6, 25.35])
def test_resistor_exit_vias_keep_their_size(length):
    resistor = generators.Resistor(sizes.Resistor(1.41, length))
    cuts = [shape.rect for leaving in resistor.exits() for shape in leaving.shapes if shape.layer == "via1"]
    assert cuts
    for left, bottom, right, top in cuts:
        assert right - left >= generators.VIA1 - 1e-9 and top - bottom >= generators.VIA1 - 1e-9
        for value in (left, bottom, right, top):
            assert abs(value / 0.005 - round(value / 0.005)) < 1e-6
