from pathlib import Path

from sial_integrator import cli

FIXTURES = Path(__file__).parent / "fixtures"


def test_equations_prints_three_tables(capsys):
    assert cli.main(["equations", "--sweep", str(FIXTURES / "inverter_sweep.txt")]) == 0
    text = capsys.readouterr().out
    assert "Inverter transconductance, section 3.3.1" in text
    assert "common window: empty" in text
    assert "| 0.41 | Maximally flat" in text


def test_equations_with_inverter_numbers(capsys):
    assert cli.main(["equations", "--gm-gds", "10", "--beta-n", "1e-3", "--beta-p", "1e-3",
                     "--vtn", "0.5", "--vtp", "0.45", "--vdd", "1.4"]) == 0
    assert "| 450.0   | 0.7250   | 25.31" in capsys.readouterr().out


def test_equations_partial_numbers_fail(capsys):
    assert cli.main(["equations", "--gm-gds", "10", "--beta-n", "1e-3"]) == 1
    assert "give all of" in capsys.readouterr().err


def test_equations_missing_sweep_fails(capsys, tmp_path):
    assert cli.main(["equations", "--sweep", str(tmp_path / "none.txt")]) == 1
    assert "cannot read the sweep" in capsys.readouterr().err


def test_equations_block_out_of_range_fails(capsys):
    assert cli.main(["equations", "--sweep", str(FIXTURES / "inverter_sweep.txt"), "--block", "5"]) == 1
    assert "has 4 blocks" in capsys.readouterr().err


def test_layout_nokit_fails(capsys, tmp_path):
    assert cli.main(["layout", "gm_cell", "--kit", "nokit", "--folder", str(tmp_path)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
