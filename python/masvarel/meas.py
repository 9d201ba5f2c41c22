# Tank waveform measurements

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


class WaveformError(MeasurementError):
    pass


class Unsettled(MeasurementError):
    pass


class NoOscillation(MeasurementError):
    pass


def read_wrdata(path, columns=None):
    path = Path(path)

    # read the file
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"cannot read waveform file {path}: {error}") from error
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise WaveformError(f"{path} is empty")

    # check the header
    names = [name.lower() for name in numbered[0][1].split()]
    if names[0] != "time":
        raise WaveformError(
            f"{path} has no time column first in its header "
            "(the deck needs set wr_singlescale and set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path} repeats column {', '.join(repeated)} in its header")

    # parse the rows
    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number} has {len(fields)} values, the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path} line {number} is not numeric: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path} has {len(rows)} data rows, at least 2 are needed")
    data = np.array(rows).T

    # pick the columns
    table = dict(zip(names, data))
    if columns is None:
        return table
    if isinstance(columns, str):
        columns = [columns]
    wanted = ["time"] + [name.lower() for name in columns if name.lower() != "time"]
    absent = [name for name in wanted if name not in table]
    if absent:
        raise WaveformError(f"{path} has no column {', '.join(absent)} (it has {' '.join(names)})")
    return {name: table[name] for name in wanted}


def _waveform(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError(f"time and {name} must be 1-D arrays of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasurementError(f"{t.size} samples, at least 2 are needed")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasurementError(f"time or {name} holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        index = int(np.argmax(np.diff(t) <= 0))
        raise MeasurementError(f"time does not rise at sample {index + 1} ({t[index]:.6e} s then {t[index + 1]:.6e} s)")
    return t, v


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise MeasurementError(f"{name} must be a positive whole number, got {value!r}")
    return int(value)


def _number(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def crossings(t, v, edge="rising"):
    t, v = _waveform(t, v)

    # select the edge
    if edge == "rising":
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    elif edge == "falling":
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    else:
        raise MeasurementError(f"unknown edge {edge!r}, use 'rising' or 'falling'")

    # interpolate each crossing
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def frequency(t, v, periods=10, tolerance_hz=1e6):
    periods = _count(periods, "periods")
    tolerance_hz = _number(tolerance_hz, "tolerance_hz")
    edges = crossings(t, v, "rising")
    if len(edges) < 2 * periods + 1:
        raise NoOscillation(
            f"{len(edges)} rising crossings, {2 * periods + 1} are needed for two windows of {periods} periods")

    # compare the last two windows
    last = periods / (edges[-1] - edges[-1 - periods])
    before = periods / (edges[-1 - periods] - edges[-1 - 2 * periods])
    if abs(last - before) > tolerance_hz:
        raise Unsettled(
            f"frequency not settled: {before / 1e9:.6f} GHz then {last / 1e9:.6f} GHz over {periods} periods each, "
            f"{abs(last - before) / 1e6:.3f} MHz apart, limit {tolerance_hz / 1e6:g} MHz")
    return float(last)


def _vertex(t, v, index):
    if index == 0 or index == len(t) - 1:
        return t[index], v[index]

    # fit a parabola through three samples
    x0, x2 = t[index - 1] - t[index], t[index + 1] - t[index]
    y0, y2 = v[index - 1] - v[index], v[index + 1] - v[index]
    determinant = x0 * x2 * (x0 - x2)
    a = (y0 * x2 - y2 * x0) / determinant
    b = (x0 * x0 * y2 - x2 * x2 * y0) / determinant
    if a >= 0:
        return t[index], v[index]
    offset = -b / (2 * a)
    if not x0 <= offset <= x2:
        return t[index], v[index]
    return t[index] + offset, v[index] - b * b / (4 * a)


def _cycle_peaks(t, v):
    t, v = _waveform(t, v)
    edges = crossings(t, v, "rising")
    if len(edges) < 2:
        raise NoOscillation(f"{len(edges)} rising crossings, no full cycle")

    # take the maximum of each cycle
    times, values = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        first = np.searchsorted(t, start, side="left")
        last = np.searchsorted(t, stop, side="right")
        if last <= first:
            raise MeasurementError(f"no sample inside the cycle from {start:.6e} s, the timestep is too coarse")
        index = first + int(np.argmax(v[first:last]))
        time, value = _vertex(t, v, index)
        times.append(time)
        values.append(value)
    return np.array(times), np.array(values)


def peaks(t, v):
    return _cycle_peaks(t, v)[1]


def swing(t, v, periods=10):
    periods = _count(periods, "periods")
    values = peaks(t, v)
    if len(values) < periods:
        raise NoOscillation(f"{len(values)} full cycles, {periods} are needed")
    return float(np.mean(values[-periods:]))


def envelope(t, v):
    return _cycle_peaks(t, v)


def t90(t, v, t_enable, t_final=40e-9, floor=0.2, agree=0.01, t_check=35e-9):
    t, v = _waveform(t, v)
    t_enable = _number(t_enable, "t_enable")
    if not t_enable < t_check < t_final:
        raise MeasurementError(f"need t_enable < t_check < t_final, got {t_enable:.3e}, {t_check:.3e}, {t_final:.3e} s")
    if t_final > t[-1]:
        raise MeasurementError(f"waveform ends at {t[-1]:.3e} s, before t_final {t_final:.3e} s")

    # keep the cycles after enable
    times, amplitudes = envelope(t, v)
    after = times >= t_enable
    times, amplitudes = times[after], amplitudes[after]
    if len(times) < 2:
        raise NoOscillation(f"{len(times)} full cycles after enable at {t_enable:.3e} s")
    if t_check < times[0]:
        raise NoOscillation(f"first cycle peak at {times[0]:.3e} s comes after t_check {t_check:.3e} s")

    # Reject a last peak far ahead of t_final, because holding the last peak
    # of a dead oscillator would pass it.
    period = times[-1] - times[-2]
    if t_final - times[-1] > 2 * period:
        raise NoOscillation(f"last cycle peak at {times[-1]:.3e} s, oscillation stopped before t_final {t_final:.3e} s")

    # check the final amplitude
    final = float(np.interp(t_final, times, amplitudes))
    check = float(np.interp(t_check, times, amplitudes))
    if final <= floor:
        raise NoOscillation(f"envelope {final:.4f} V at {t_final:.3e} s is not above {floor} V")
    if abs(check - final) > agree * final:
        trend = "growing" if check < final else "decaying"
        raise NoOscillation(
            f"envelope still {trend}: {check:.4f} V at {t_check:.3e} s, {final:.4f} V at {t_final:.3e} s, "
            f"limit {agree:.1%}")

    # find the last cycle below 90 percent
    threshold = 0.9 * final
    before_final = int(np.searchsorted(times, t_final, side="right"))
    below = np.nonzero(amplitudes[:before_final] < threshold)[0]
    if below.size == 0:
        return float(times[0] - t_enable)
    index = int(below[-1])
    rise = amplitudes[index + 1] - amplitudes[index]
    crossing = times[index] + (threshold - amplitudes[index]) * (times[index + 1] - times[index]) / rise
    return float(crossing - t_enable)


def _window(t, v, t_from, t_to):
    t, v = _waveform(t, v)
    t_from, t_to = _number(t_from, "t_from"), _number(t_to, "t_to")
    if not t_from < t_to:
        raise MeasurementError(f"empty window {t_from:.3e} s to {t_to:.3e} s")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasurementError(
            f"window {t_from:.3e} s to {t_to:.3e} s lies outside the waveform ({t[0]:.3e} s to {t[-1]:.3e} s)")

    # add the interpolated ends
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]))
    return times, values


def settled(t, v, t_from, t_to, reference, tolerance):
    reference = _number(reference, "reference")
    if tolerance is not None and not _number(tolerance, "tolerance") >= 0:
        raise MeasurementError(f"tolerance must not be negative, got {tolerance}")
    times, values = _window(t, v, t_from, t_to)
    worst = float(np.max(np.abs(values - reference)))
    if tolerance is not None and worst > tolerance:
        raise Unsettled(
            f"deviation {worst:.4g} from {reference:.6g} between {t_from:.3e} s and {t_to:.3e} s "
            f"exceeds {tolerance:.4g}")
    return worst


def window_mean(t, v, t_from, t_to):
    times, values = _window(t, v, t_from, t_to)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (t_to - t_from))


def window_span(t, v, t_from, t_to):
    times, values = _window(t, v, t_from, t_to)
    return float(np.max(values) - np.min(values))


def power(t, i_supply, vdd, frequency_hz, periods=10):
    periods = _count(periods, "periods")
    vdd, frequency_hz = _number(vdd, "vdd"), _number(frequency_hz, "frequency_hz")
    if vdd <= 0 or frequency_hz <= 0:
        raise MeasurementError(f"vdd and frequency must be positive, got {vdd} V and {frequency_hz} Hz")
    t, i_supply = _waveform(t, i_supply, "i_supply")

    # average over the last periods
    t_to = t[-1]
    t_from = t_to - periods / frequency_hz
    if t_from < t[0]:
        raise MeasurementError(f"waveform of {t_to - t[0]:.3e} s is shorter than {periods} periods")
    current = window_mean(t, i_supply, t_from, t_to)

    # negative delivers
    if current >= 0:
        raise MeasurementError(f"mean supply current {current:.4g} A is not negative, so the source delivers no power")
    return vdd * -current


def _bands(f_low_ctrl, f_high_ctrl):
    low = np.asarray(f_low_ctrl, dtype=float)
    high = np.asarray(f_high_ctrl, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size == 0:
        raise MeasurementError(f"need one frequency a band at each control end, got {low.shape} and {high.shape}")
    if not np.all(np.isfinite(low)) or not np.all(np.isfinite(high)):
        raise MeasurementError("band frequencies hold NaN or infinity")
    if np.any(low <= 0) or np.any(high <= 0):
        raise MeasurementError("band frequencies must be positive")
    return low, high


def band_edges(f_low_ctrl, f_high_ctrl):
    low, high = _bands(f_low_ctrl, f_high_ctrl)
    return [(float(min(a, b)), float(max(a, b)), float((a + b) / 2)) for a, b in zip(low, high)]


def overlap_pct(f_low_ctrl, f_high_ctrl):
    edges = band_edges(f_low_ctrl, f_high_ctrl)
    if len(edges) < 2:
        raise MeasurementError("overlap needs at least two bands")

    # compare each adjacent pair
    overlaps = []
    for band, ((bottom, _, centre), (_, top, next_centre)) in enumerate(zip(edges[:-1], edges[1:])):
        step = centre - next_centre
        if step <= 0:
            raise MeasurementError(
                f"band {band + 1} centre {next_centre / 1e9:.4f} GHz is not below "
                f"band {band} centre {centre / 1e9:.4f} GHz")
        overlaps.append((top - bottom) / step * 100)
    return overlaps


def overlap_min_pct(f_low_ctrl, f_high_ctrl):
    return min(overlap_pct(f_low_ctrl, f_high_ctrl))


def kvco(f_low_ctrl, f_high_ctrl, v_low=0.2, v_high=1.0):
    low, high = _bands(f_low_ctrl, f_high_ctrl)
    if not v_high > v_low:
        raise MeasurementError(f"v_high {v_high} V must be above v_low {v_low} V")
    slopes = (high - low) / (v_high - v_low)

    # check every slope
    flat = np.nonzero(slopes == 0)[0]
    if flat.size:
        raise MeasurementError(f"band {int(flat[0])} does not tune, its Kvco is zero")
    if not (np.all(slopes < 0) or np.all(slopes > 0)):
        rising = ", ".join(str(band) for band in np.nonzero(slopes > 0)[0])
        raise MeasurementError(f"Kvco sign differs between bands (rising in band {rising})")
    return [float(value) for value in np.abs(slopes)]


def kvco_ratio(f_low_ctrl, f_high_ctrl, v_low=0.2, v_high=1.0):
    values = kvco(f_low_ctrl, f_high_ctrl, v_low, v_high)
    return max(values) / min(values)


def coverage(f_low_ctrl, f_high_ctrl):
    low, high = _bands(f_low_ctrl, f_high_ctrl)
    ends = np.concatenate((low, high))
    return float(np.min(ends)), float(np.max(ends))


def cycle_means(t, v, reference):
    """Mean of v over each full cycle of reference, at each cycle's end."""
    t, v = _waveform(t, v)
    t, reference = _waveform(t, reference, "reference")
    edges = crossings(t, reference, "rising")
    if len(edges) < 2:
        raise NoOscillation(f"{len(edges)} rising crossings, a cycle mean needs two")
    means = [window_mean(t, v, start, end) for start, end in zip(edges[:-1], edges[1:])]
    return edges[1:], np.array(means)


def settling_time(times, values, t_start, tolerance, final_count=10):
    """Time after t_start from which values stay within tolerance of the mean of the last final_count."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    final_count = _count(final_count, "final_count")
    tolerance = _number(tolerance, "tolerance")
    if times.shape != values.shape or times.size < final_count + 1:
        raise MeasurementError(f"{times.size} samples, need more than {final_count} of equal length")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("values hold a number that is not finite")

    # compare with the final level
    final = float(np.mean(values[-final_count:]))
    after = times > t_start
    if np.count_nonzero(after) <= final_count:
        raise MeasurementError(f"only {np.count_nonzero(after)} samples after {t_start:.3e} s")
    outside = np.nonzero(after & (np.abs(values - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last >= times.size - final_count:
        raise Unsettled(f"still {abs(values[last] - final):.4g} from its final level at {times[last]:.3e} s")
    return float(times[last + 1] - t_start)
