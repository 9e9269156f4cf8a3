import re
from pathlib import Path

import pytest

from sial_integrator import calibration, schematic, sizes, variants

ROOT = Path(__file__).parent.parent
# cells/integrator.spice as committed at eb5881e
EARLIER = ROOT / "tests" / "fixtures" / "integrator_eb5881e.spice"


def body(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_earlier_core_is_the_committed_one_of_eb5881e():
    table, cut = variants.earlier()
    text = re.sub(r"^(X[5436]_\d+ .*) gm_net$", r"\1 gm_cell", schematic.integrator(table, cut), flags=re.M)
    assert body(text) == body(EARLIER.read_text())
    assert schematic.inverter("gm_net", table).replace("gm_net", "gm_cell") == schematic.inverter("gm_cell", table)


def test_earlier_tables_leave_the_committed_ones():
    before = sizes.load()
    variants.earlier()
    assert sizes.load() == before
    assert sizes.load()["bias"]["rail_units"] != variants.EARLIER_CELLS["bias"]["rail_units"]


def test_merged_keeps_the_base():
    base = {"a": {"b": 1, "c": 2}}
    assert variants.merged(base, {"a": {"b": 3}}) == {"a": {"b": 3, "c": 2}}
    assert base == {"a": {"b": 1, "c": 2}}


@pytest.mark.parametrize("changes, message", [({"d": 1}, "no d to change"), ({"a": {"b": {"e": 1}}}, "b is not a table")])
def test_merged_refuses_what_the_base_lacks(changes, message):
    with pytest.raises(variants.VariantError, match=message):
        variants.merged({"a": {"b": 1}}, changes)


def test_changed_cut_is_checked():
    with pytest.raises(sizes.SizeError):
        variants.tables(cut={"integrator": {"mim_side": "wide"}})


def test_earlier_codes():
    assert variants.earlier_codes("slow_cold") == calibration.Codes(8, 10, 0, 0)
    with pytest.raises(KeyError):
        variants.earlier_codes("nokit")


def test_write_gives_the_include_order(tmp_path):
    table, cut = variants.earlier()
    paths = variants.write(tmp_path, table, cut)
    assert [path.stem for path in paths] == ["gm_cell", "gm_net", "gm_trim", "bias", "boot_switch", "clocks", "integrator"]
    assert "W=8" in (tmp_path / "gm_net.spice").read_text()
    assert "XT0P1" in (tmp_path / "integrator.spice").read_text()
