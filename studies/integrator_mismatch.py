"""Calibrated codes, gain and output conductance of the integrator over the 30 mismatch samples of integrator_ac."""

import csv
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from sial_integrator import calibration, runner, sizes

SAMPLES = 30
FOLDER = "build/signoff/correlator/spec/integrator_ac"
PRINTED = ("delvto_before_mv", "delvto_after_mv", *calibration.CODES, "vgm_v", "vtrip_v", "out_common_v", "out_difference_mv",
           "ugf_mhz", "gout_us", "dc_gain_db")
LOADS = ("no load", "50 fF")


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Sample:
    number: int
    codes: calibration.Codes
    delvto_mv: float
    gout_us: float
    dc_gain_db: float
    ugf_mhz: tuple
    vgm_v: float
    out_difference_mv: float


def read_sample(text, where="the run", number=0, trim_bits=5, offset_bits=6):
    """One integrator_ac log: its codes and figures, or StudyError for anything that voids it."""
    try:
        values = runner.read_log(text, PRINTED)
        codes = calibration.codes(values, trim_bits, offset_bits)
    except (runner.RunError, calibration.CalibrationError) as error:
        raise StudyError(f"{where}: {error}") from None
    if values["delvto_before_mv"] != values["delvto_after_mv"]:
        raise StudyError(f"{where}: delvto moved from {values['delvto_before_mv']:g} mV to {values['delvto_after_mv']:g} mV "
                         f"during the search, so the sample was not kept")
    ugfs = runner.printed(text, "ugf_mhz")
    if len(ugfs) != len(LOADS):
        raise StudyError(f"{where}: the log has {len(ugfs)} ugf_mhz values, not {len(LOADS)} ({' and '.join(LOADS)})")
    return Sample(number, codes, values["delvto_after_mv"], values["gout_us"], values["dc_gain_db"], tuple(ugfs),
                  values["vgm_v"], values["out_difference_mv"])


def read_samples(folder, count=SAMPLES, trim_bits=5, offset_bits=6):
    """The samples 1 to count of a signoff run, all of them or StudyError."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StudyError(f"no bench folder at {folder}")
    present = sorted(path.name for path in folder.glob("typical_sample_*"))
    wanted = [f"typical_sample_{number}" for number in range(1, count + 1)]
    if extra := sorted(set(present) - set(wanted)):
        raise StudyError(f"{folder} holds {len(present)} samples, not {count} ({', '.join(extra[:3])} is beyond them)")
    samples = []
    for number, name in enumerate(wanted, 1):
        log = folder / name / "run.log"
        if not log.is_file():
            raise StudyError(f"sample {number} has no log at {log}")
        samples.append(read_sample(log.read_text(), f"sample {number}", number, trim_bits, offset_bits))
    if len({sample.delvto_mv for sample in samples}) == 1 and count > 1:
        raise StudyError(f"every sample has delvto {samples[0].delvto_mv:g} mV, so the runs carry no mismatch")
    return samples


def netlists(folder):
    """The netlists that signoff's values.csv, beside the bench folder, records for the mismatch samples."""
    path = Path(folder).parent / "values.csv"
    if not path.is_file():
        return "netlists not recorded"
    with path.open(newline="") as table:
        found = {row["netlist"] for row in csv.DictReader(table) if row.get("where", "").startswith("typical sample ")}
    return f"on the {' and '.join(sorted(found))}" if found else "netlists not recorded"


@dataclass(frozen=True)
class Spread:
    least: float
    greatest: float
    sigma: float


def spread(values):
    values = list(values)
    return Spread(min(values), max(values), statistics.stdev(values))


@dataclass(frozen=True)
class Summary:
    least_gain: Sample
    least_gout: Sample
    trim: Spread
    offset: Spread
    ugf: tuple  # Spread of each load


def summary(samples):
    if len(samples) < 2:
        raise StudyError(f"{len(samples)} samples give no spread")
    return Summary(min(samples, key=lambda sample: sample.dc_gain_db), min(samples, key=lambda sample: sample.gout_us),
                   spread(sample.codes.trim for sample in samples), spread(sample.codes.offset for sample in samples),
                   tuple(spread(sample.ugf_mhz[n] for sample in samples) for n in range(len(LOADS))))


def report(samples, folder):
    found = summary(samples)
    lines = [f"# python3 studies/integrator_mismatch.py {folder}  (integrator_ac {netlists(folder)}, typical, tt_mm, "
             f"seeds 1 to {len(samples)})",
             "sample  delvto (mV)  trim  first latched  offset  gout (uS)  dc gain (dB)  ugf no load (MHz)  ugf 50 fF (MHz)"]
    for sample in samples:
        lines.append(f"{sample.number:6d}  {sample.delvto_mv:11.3f}  {sample.codes.trim:4d}  {sample.codes.first_latched:13d}  "
                     f"{sample.codes.offset:+6d}  {sample.gout_us:9.2f}  {sample.dc_gain_db:12.2f}  {sample.ugf_mhz[0]:17.1f}  "
                     f"{sample.ugf_mhz[1]:15.1f}")
    lines.append(f"least dc gain {found.least_gain.dc_gain_db:.2f} dB (sample {found.least_gain.number}), limit 26 dB")
    lines.append(f"least gout {found.least_gout.gout_us:.2f} uS (sample {found.least_gout.number}), the worst sample's "
                 f"conductance margin to the latch")
    lines.append(f"trim code {found.trim.least:.0f} to {found.trim.greatest:.0f}, sigma {found.trim.sigma:.2f} codes")
    lines.append(f"offset code {found.offset.least:+.0f} to {found.offset.greatest:+.0f}, sigma {found.offset.sigma:.2f} codes")
    for load, ugf in zip(LOADS, found.ugf):
        lines.append(f"ugf with {load} {ugf.least:.1f} MHz to {ugf.greatest:.1f} MHz, limits 300 MHz to 1200 MHz")
    return "\n".join(lines)


def main(folder=FOLDER):
    size = sizes.integrator()
    try:
        samples = read_samples(folder, SAMPLES, size.trim_bits, size.offset_bits)
    except StudyError as error:
        sys.exit(f"integrator_mismatch: {error}")
    print(report(samples, folder))


if __name__ == "__main__":
    main(*sys.argv[1:])
