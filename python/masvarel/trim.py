# Production band and tail trim

import csv
import math
from dataclasses import dataclass
from pathlib import Path

CTRL_LOW = 0.2
CTRL_MID = 0.6
CTRL_HIGH = 1.0

# aim above 0.6 V at the tester's 27 C and 1.2 V
# Over the supply and temperature range a trimmed part's swing falls by up to 6% (hot at 1.08 V)
# and rises by less than 1%, so 0.62 V centres it in the 0.54 to 0.66 V window.
PRODUCTION_SWING = 0.62
TABLE_COLUMNS = ("band", "tail", "ctrl", "freq_ghz", "swing_v")


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Reading:
    freq_hz: float
    swing_v: float


@dataclass
class TrimResult:
    band: int
    tail: int
    readings: dict
    reads: int


class TesterLog:
    def __init__(self, read):
        self.read = read
        self.readings = {}

    @property
    def reads(self):
        return len(self.readings)

    def __call__(self, band, tail, ctrl):
        key = (int(band), int(tail), round(float(ctrl), 3))
        if key not in self.readings:
            reading = self.read(*key)
            if not isinstance(reading, Reading):
                raise TrimError(
                    f"tester returned {reading!r} for band {key[0]} tail {key[1]} CTRL {key[2]} V, not a Reading")
            if not (math.isfinite(reading.freq_hz) and reading.freq_hz > 0
                    and math.isfinite(reading.swing_v) and reading.swing_v >= 0):
                raise TrimError(f"implausible reading {reading} for band {key[0]} tail {key[1]} CTRL {key[2]} V")
            self.readings[key] = reading
        return self.readings[key]


def _log(read):
    return read if isinstance(read, TesterLog) else TesterLog(read)


def read_table(path):
    path = Path(path)

    # load the rows
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"cannot read tester table {path}: {error}") from error
    lines = [line for line in lines if line.strip() and not line.lstrip().startswith("#")]
    rows = csv.DictReader(lines)
    if rows.fieldnames is None or any(name not in rows.fieldnames for name in TABLE_COLUMNS):
        raise TrimError(f"{path} header must hold {', '.join(TABLE_COLUMNS)}")

    # index the readings
    table = {}
    for number, row in enumerate(rows, start=1):
        try:
            if None in row or any(row[name] is None for name in TABLE_COLUMNS):
                raise ValueError
            key = (int(row["band"]), int(row["tail"]), round(float(row["ctrl"]), 3))
            reading = Reading(float(row["freq_ghz"]) * 1e9, float(row["swing_v"]))
        except ValueError:
            raise TrimError(f"{path} data row {number} is garbled: {row}") from None
        if key in table:
            raise TrimError(f"{path} data row {number} repeats band {key[0]} tail {key[1]} CTRL {key[2]} V")
        table[key] = reading
    if not table:
        raise TrimError(f"{path} holds no readings")

    def read(band, tail, ctrl):
        key = (int(band), int(tail), round(float(ctrl), 3))
        if key not in table:
            raise TrimError(f"{path.name} has no reading for band {key[0]} tail {key[1]} CTRL {key[2]} V")
        return table[key]

    return read


def pick_band(read, target_hz=4.9e9, tail=4, bands=16, margin=0.1):
    log = _log(read)
    if bands < 1 or not 0 <= margin < 0.5:
        raise TrimError(f"need at least one band and a margin below 0.5, got {bands} and {margin}")

    def freq(band, ctrl):
        return log(band, tail, ctrl).freq_hz

    # bisect at mid control
    low, high = 0, bands - 1
    while low < high:
        middle = (low + high) // 2
        if freq(middle, CTRL_MID) > target_hz:
            low = middle + 1
        else:
            high = middle
    nearest = low
    if low > 0 and abs(freq(low - 1, CTRL_MID) - target_hz) < abs(freq(low, CTRL_MID) - target_hz):
        nearest = low - 1

    # check the nearest band and its neighbours
    accepted, checked = [], []
    for band in (nearest - 1, nearest, nearest + 1):
        if not 0 <= band < bands:
            continue

        # Read the near end of a neighbour first and drop the band when the target lies beyond it,
        # so that a clear miss costs one reading.
        if band < nearest and freq(band, CTRL_HIGH) > target_hz:
            checked.append(f"band {band} bottom above target")
            continue
        if band > nearest and freq(band, CTRL_LOW) < target_hz:
            checked.append(f"band {band} top below target")
            continue

        top, bottom = freq(band, CTRL_LOW), freq(band, CTRL_HIGH)
        span = top - bottom
        checked.append(f"band {band} {bottom / 1e9:.4f} to {top / 1e9:.4f} GHz")
        if span > 0 and bottom + margin * span <= target_hz <= top - margin * span:
            accepted.append((abs((top + bottom) / 2 - target_hz), band))

    if not accepted:
        raise TrimError(
            f"no band reaches {target_hz / 1e9:.4f} GHz with {margin:.0%} margin between "
            f"CTRL {CTRL_LOW} V and {CTRL_HIGH} V ({'; '.join(checked)})")
    return min(accepted)[1], dict(log.readings)


def pick_tail(read, band, target_v=0.6, codes=range(8)):
    log = _log(read)
    codes = list(codes)
    if not codes or codes != sorted(set(codes)):
        raise TrimError(f"tail codes must rise without repeats, got {codes}")

    def swing(index):
        return log(band, codes[index], CTRL_MID).swing_v

    # bisect for the first code at target
    low, high = 0, len(codes)
    while low < high:
        middle = (low + high) // 2
        if swing(middle) < target_v:
            low = middle + 1
        else:
            high = middle

    # compare the codes on either side
    candidates = [index for index in (low - 1, low) if 0 <= index < len(codes)]
    best = min(candidates, key=lambda index: (abs(swing(index) - target_v), index))
    return codes[best], dict(log.readings)


def trim(read, target_hz=4.9e9, target_v=0.6, tail=4, bands=16, codes=range(8), margin=0.1):
    log = TesterLog(read)
    band, _ = pick_band(log, target_hz, tail, bands, margin)
    code, _ = pick_tail(log, band, target_v, codes)
    return TrimResult(band, code, dict(log.readings), log.reads)
