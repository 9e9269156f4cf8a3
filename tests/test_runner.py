import pytest

from sial_integrator import runner

GOOD = """* two values
v1 a 0 1.5
r1 a 0 1k
.control
op
let current_ma = -i(v1) * 1e3
print current_ma
echo "ratio = 0.25"
.endc
.end
"""


def test_reads_values(tmp_path):
    result, = runner.run([runner.Run("good", GOOD, expect=("current_ma", "ratio"))], tmp_path, workers=1)
    assert result.ok, result.error
    assert result.values["current_ma"] == pytest.approx(1.5)
    assert result.values["ratio"] == 0.25
    assert (tmp_path / "good" / ".spiceinit").read_text().startswith("set num_threads=1")


def test_ngspice_error_fails(tmp_path):
    deck = GOOD.replace("r1 a 0 1k", "x1 a 0 nosuchcell")
    result, = runner.run([runner.Run("broken", deck)], tmp_path, workers=1)
    assert not result.ok
    assert str(result.log) in result.error


def test_failed_measure_fails(tmp_path):
    deck = GOOD.replace("op\n", "tran 1n 10n\nmeas tran late when v(a)=3 cross=1\n")
    result, = runner.run([runner.Run("measure", deck)], tmp_path, workers=1)
    assert not result.ok and "late" in result.error


def test_missing_value_fails(tmp_path):
    result, = runner.run([runner.Run("short", GOOD, expect=("gain_db",))], tmp_path, workers=1)
    assert not result.ok and "gain_db" in result.error


def test_missing_file_fails(tmp_path):
    result, = runner.run([runner.Run("nofile", GOOD, files=("sweep.data",))], tmp_path, workers=1)
    assert not result.ok and "sweep.data" in result.error


@pytest.mark.parametrize("line, words", [
    ("gain = 1.2.3", "not a number"),
    ("gain = nan", "not a number"),
    ("gain = inf", "not a number"),
    ("Error: unknown parameter", "ngspice: Error"),
    ("doAnalyses: TRAN:  Timestep too small", "Timestep too small"),
    ("meas tran late when v(a)=3 cross=1 failed!", "measure late failed"),
])
def test_garbled_logs_fail(line, words):
    with pytest.raises(runner.RunError, match=words):
        runner.read_log(f"points = 2.0\n{line}\n")


def test_log_values():
    assert runner.read_log("gm_us = 8.8e+02\nNote: no error here = at all\n  points = 201\n") == {"gm_us": 880.0, "points": 201.0}


def test_printed_keeps_every_value_in_order():
    text = "ugf_mhz = 7.2e+02\ngout_us = 77.8\nUGF_MHZ = 680.5\n"
    assert runner.printed(text, "ugf_mhz") == [720.0, 680.5]
    assert runner.printed(text, "dc_gain_db") == []


def test_printed_garbled_value_fails():
    with pytest.raises(runner.RunError, match="ugf_mhz = 6.8o5e\\+02 is not a number"):
        runner.printed("ugf_mhz = 7.2e+02\nugf_mhz = 6.8o5e+02\n", "ugf_mhz")


def test_pool_and_serial_agree(tmp_path):
    runs = [runner.Run(f"r{n}", GOOD.replace("1.5", str(n)), expect=("current_ma",)) for n in range(1, 5)]
    serial = runner.run(runs, tmp_path / "serial", workers=1)
    pooled = runner.run(runs, tmp_path / "pool", workers=3)
    assert [r.values for r in serial] == [r.values for r in pooled]
    assert [r.name for r in pooled] == ["r1", "r2", "r3", "r4"]


def test_limit_by_count(tmp_path):
    runs = [runner.Run(f"r{n}", GOOD) for n in range(3)]
    with pytest.raises(runner.RunError, match="more than the limit of 2"):
        runner.run(runs, tmp_path, limit=2)
    assert not list(tmp_path.iterdir())


def test_names_must_differ(tmp_path):
    with pytest.raises(runner.RunError, match="name of its own"):
        runner.run([runner.Run("a", GOOD), runner.Run("a", GOOD)], tmp_path)


def test_require_names_every_failure(tmp_path):
    results = runner.run([runner.Run("good", GOOD), runner.Run("bad", GOOD.replace("op", "bogus"))], tmp_path, workers=2)
    with pytest.raises(runner.RunError, match=r"1 of 2 runs failed:\n  bad: "):
        runner.require(results)


def test_progress_on_long_batches(tmp_path):
    lines = []
    runner.run([runner.Run(f"r{n}", GOOD) for n in range(10)], tmp_path, workers=4, progress=lines.append)
    assert lines == ["ngspice runs: 10 of 10 done"]
