import pytest

from sial_integrator import studies

ROW = "tt   27 C vdd 1.80  rail 1.42 V  gm   898 uS  I  29.1 uA  gm/gds  11.2  trip 0.669 V  fT 6.16 GHz"


def test_reads_blocks(case):
    blocks = studies.read_sweep(f"## python3 inverter_sweep.py 10 20 0.15 0.15 880e-6\n{ROW}\n\n## python3 inverter_sweep.py 16 32 0.15 0.15 880e-6\n{ROW}\n")
    assert [block.sizes[:2] for block in blocks] == [(10.0, 20.0), (16.0, 32.0)]
    row = blocks[0].rows[0]
    assert (row.process, row.temp, row.vdd, row.rail, row.gm_us, row.gm_gds, row.trip, row.ft_ghz) == \
        ("tt", 27, 1.8, 1.42, 898.0, 11.2, 0.669, 6.16)


def test_garbled_row_fails():
    with pytest.raises(studies.StudyError, match="line 2 of the sweep is not a result row"):
        studies.read_sweep(f"## python3 inverter_sweep.py 10 20 0.15 0.15 880e-6\n{ROW.replace('898', '8g8')}\n")


def test_row_before_heading_fails():
    with pytest.raises(studies.StudyError, match="line 1"):
        studies.read_sweep(ROW)


def test_empty_sweep_fails():
    with pytest.raises(studies.StudyError, match="no blocks"):
        studies.read_sweep("\n")
