import re
from dataclasses import dataclass

ROW = re.compile(r"(?P<process>tt|ss|ff|sf|fs)\s+(?P<temp>-?\d+) C vdd (?P<vdd>[\d.]+)\s+rail (?P<rail>[\d.]+) V\s+"
                 r"gm\s+(?P<gm>[\d.]+) uS\s+I\s+(?P<current>[\d.]+) uA\s+gm/gds\s+(?P<gm_gds>[\d.]+)\s+"
                 r"trip (?P<trip>[\d.]+) V\s+fT (?P<ft>[\d.]+) GHz")


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class SweepRow:
    process: str
    temp: int
    vdd: float
    rail: float
    gm_us: float
    current_ua: float
    gm_gds: float
    trip: float
    ft_ghz: float


@dataclass(frozen=True)
class SweepBlock:
    command: str
    rows: tuple

    @property
    def sizes(self):
        """(wn, wp, ln, lp, gm target) from the command line that made the block."""
        words = self.command.split()
        try:
            return tuple(float(word) for word in words[2:7])
        except ValueError:
            raise StudyError(f"cannot read the sizes of {self.command!r}") from None


def read_sweep(text):
    """The blocks of an inverter rail sweep, each headed by the command that made it."""
    blocks, command, rows = [], None, []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("## "):
            if command is not None:
                blocks.append(SweepBlock(command, tuple(rows)))
            command, rows = line[3:].strip(), []
            continue
        match = ROW.fullmatch(line.strip())
        if not match or command is None:
            raise StudyError(f"line {number} of the sweep is not a result row: {line.strip()!r}")
        values = match.groupdict()
        rows.append(SweepRow(values["process"], int(values["temp"]), float(values["vdd"]), float(values["rail"]),
                             float(values["gm"]), float(values["current"]), float(values["gm_gds"]),
                             float(values["trip"]), float(values["ft"])))
    if command is not None:
        blocks.append(SweepBlock(command, tuple(rows)))
    if not blocks or not all(block.rows for block in blocks):
        raise StudyError("the sweep has no blocks of results")
    return blocks
