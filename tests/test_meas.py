# Measurement library tests

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from masvarel import meas
from masvarel.meas import MeasurementError, NoOscillation, Unsettled, WaveformError

CASES = Path(__file__).resolve().parent / "cases"
PHASE = 0.3


def sine(freq, amplitude, step=4e-12, stop=30e-9, shape=None, offset=0.0):
    t = np.arange(int(round(stop / step)) + 1) * step
    scale = amplitude if shape is None else amplitude * shape(t)
    return t, scale * np.sin(2 * np.pi * freq * t + PHASE) + offset


def bands(half=None):
    centres = 5.7e9 - 0.1e9 * np.arange(16)
    halves = np.full(16, 0.08e9)
    for band, value in (half or {}).items():
        halves[band] = value
    return centres + halves, centres - halves


# waveform files

def test_read_wrdata_columns():
    data = meas.read_wrdata(CASES / "wave_good.txt", ["V(LP)", "v(ln)"])
    assert list(data) == ["time", "v(lp)", "v(ln)"]
    assert data["time"][2] == pytest.approx(2e-11)
    assert (data["v(lp)"] - data["v(ln)"])[2] == pytest.approx(0.24)


def test_read_wrdata_from_ngspice(tmp_path):
    subprocess.run(["ngspice", "-b", str(CASES / "wrdata_tank.sp")], cwd=tmp_path,
                   check=True, capture_output=True, timeout=120)
    data = meas.read_wrdata(tmp_path / "wrdata_tank.txt", ["v(lp)", "v(ln)", "i(vdd)"])
    t, tank = data["time"], data["v(lp)"] - data["v(ln)"]
    assert meas.frequency(t, tank) == pytest.approx(5e9, abs=1e5)
    assert meas.swing(t, tank) == pytest.approx(0.3, abs=1e-3)
    assert meas.power(t, data["i(vdd)"], 1.2, 5e9) == pytest.approx(1.2e-3, rel=1e-6)


@pytest.mark.parametrize("name", [
    "absent.txt", "wave_empty.txt", "wave_no_names.txt", "wave_no_singlescale.txt",
    "wave_text_row.txt", "wave_short_row.txt", "wave_one_row.txt", "wave_nan.txt"])
def test_read_wrdata_rejects(name):
    with pytest.raises(WaveformError):
        meas.read_wrdata(CASES / name)


def test_read_wrdata_absent_column():
    with pytest.raises(MeasurementError, match="v\\(xp\\)"):
        meas.read_wrdata(CASES / "wave_good.txt", ["v(lp)", "v(xp)"])


# crossings and frequency

def test_crossings_edges():
    t, v = sine(4.9e9, 0.3)
    first = np.arange(1, 6)
    rising = (first - PHASE / (2 * np.pi)) / 4.9e9
    assert meas.crossings(t, v, "rising")[:5] == pytest.approx(rising, abs=5e-14)
    assert meas.crossings(t, v, "falling")[:5] == pytest.approx(rising - 0.5 / 4.9e9, abs=5e-14)
    with pytest.raises(MeasurementError):
        meas.crossings(t, v, "up")


def test_frequency_sine():
    t, v = sine(4.9e9, 0.3)
    assert meas.frequency(t, v) == pytest.approx(4.9e9, abs=1e4)


def test_frequency_chirp_unsettled():
    t = np.arange(7501) * 4e-12
    for slope, settles in ((5e15, False), (0.1e15, True)):
        v = 0.3 * np.sin(2 * np.pi * (4.9e9 * t + 0.5 * slope * t * t) + PHASE)
        if settles:
            assert meas.frequency(t, v) == pytest.approx(4.9e9 + slope * 29e-9, abs=1e6)
        else:
            with pytest.raises(Unsettled, match="GHz then .* GHz"):
                meas.frequency(t, v)


def test_frequency_bad_input():
    t, v = sine(4.9e9, 0.3, stop=3e-9)
    with pytest.raises(NoOscillation):
        meas.frequency(t, v)
    t, v = sine(4.9e9, 0.3)
    with pytest.raises(MeasurementError, match="does not rise"):
        meas.frequency(t[::-1], v[::-1])
    v[5000] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        meas.frequency(t, v)


# peaks and swing

def test_swing_coarse_step():
    t, v = sine(4.9e9, 0.3, step=20e-12)
    assert meas.swing(t, v) == pytest.approx(0.3, abs=5e-4)


def test_swing_positive_peak():
    t, v = sine(4.9e9, 0.3, offset=0.05)
    assert meas.swing(t, v) == pytest.approx(0.35, abs=5e-4)
    assert len(meas.peaks(t, v)) == len(meas.crossings(t, v)) - 1
    with pytest.raises(NoOscillation):
        meas.swing(*sine(4.9e9, 0.3, stop=2e-9))


def test_envelope_ramp():
    ramp = lambda t: np.clip(t / 20e-9, 0, 1)
    t, v = sine(5e9, 0.4, shape=ramp)
    times, amplitudes = meas.envelope(t, v)
    assert amplitudes == pytest.approx(0.4 * ramp(times), abs=2e-4)
    assert meas.swing(t, v) == pytest.approx(0.4, abs=5e-4)


# start-up

def start(shape, stop=45e-9):
    return sine(5e9, 0.4, stop=stop, shape=lambda t: np.where(t < 2e-9, 0.0, shape(t - 2e-9)))


def test_t90_ramp():
    t, v = start(lambda t: np.clip(t / 10e-9, 0, 1))
    assert meas.t90(t, v, 2e-9) == pytest.approx(9e-9, abs=1e-10)


def test_t90_exponential():
    t, v = start(lambda t: 1 - np.exp(-t / 3e-9))
    assert meas.t90(t, v, 2e-9) == pytest.approx(3e-9 * math.log(10), abs=1e-10)


@pytest.mark.parametrize("shape, reason", [
    (lambda t: np.exp(-t / 5e-9), "not above"),
    (lambda t: 2 * np.exp(-t / 40e-9), "decaying"),
    (lambda t: t / 43e-9, "growing"),
    (lambda t: np.where(t < 18e-9, 1.0, 0.0), "stopped"),
    (lambda t: 0 * t, "crossings"),
])
def test_t90_no_oscillation(shape, reason):
    with pytest.raises(NoOscillation, match=reason):
        meas.t90(*start(shape), 2e-9)


def test_t90_short_waveform():
    with pytest.raises(MeasurementError, match="before t_final"):
        meas.t90(*start(lambda t: 1 + 0 * t, stop=30e-9), 2e-9)


# settling and windows

def test_settled_worst_either_order():
    t = np.arange(301) * 0.1e-9
    for dip, bump in ((11e-9, 18e-9), (18e-9, 11e-9)):
        v = 1.0 - np.interp(t, [dip - 0.2e-9, dip, dip + 0.2e-9], [0, 3e-3, 0])
        v += np.interp(t, [bump - 0.2e-9, bump, bump + 0.2e-9], [0, 1e-3, 0])
        assert meas.settled(t, v, 10e-9, 20e-9, 1.0, 5e-3) == pytest.approx(3e-3)
        with pytest.raises(Unsettled):
            meas.settled(t, v, 10e-9, 20e-9, 1.0, 2e-3)


def test_window_ends_interpolated():
    t = np.array([0.0, 1e-9, 2e-9, 5e-9, 10e-9])
    v = t * 1e8
    assert meas.settled(t, v, 0.5e-9, 1.5e-9, 0.0, None) == pytest.approx(0.15)
    assert meas.window_mean(t, v, 2e-9, 6e-9) == pytest.approx(0.4)
    assert meas.window_span(t, v, 2e-9, 6e-9) == pytest.approx(0.4)
    assert meas.window_span(*sine(5e9, 0.3), 10e-9, 20e-9) == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(MeasurementError, match="outside"):
        meas.window_mean(t, v, 5e-9, 11e-9)
    with pytest.raises(MeasurementError, match="NaN"):
        meas.settled(t, v * np.nan, 1e-9, 2e-9, 0.0, 1.0)


# supply power

def test_power_dc_ripple():
    t, ripple = sine(5e9, 1e-3, stop=20e-9)
    assert meas.power(t, -5e-3 + ripple, 1.2, 5e9) == pytest.approx(6e-3, rel=1e-6)


def test_power_last_periods():
    t = np.arange(5001) * 4e-12
    assert meas.power(t, -(2e-3 + 1e5 * t), 1.2, 5e9) == pytest.approx(1.2 * 3.9e-3, rel=1e-9)


def test_power_bad_input():
    t = np.arange(5001) * 4e-12
    with pytest.raises(MeasurementError, match="not negative"):
        meas.power(t, 5e-3 + 0 * t, 1.2, 5e9)
    with pytest.raises(MeasurementError, match="shorter"):
        meas.power(t, -5e-3 + 0 * t, 1.2, 0.4e9)


# band table

def test_band_edges():
    edges = meas.band_edges(*bands())
    assert edges[0] == pytest.approx((5.62e9, 5.78e9, 5.7e9))
    assert edges[15] == pytest.approx((4.12e9, 4.28e9, 4.2e9))
    assert meas.coverage(*bands()) == pytest.approx((4.12e9, 5.78e9))


def test_overlap_worst_either_order():
    assert meas.overlap_pct(*bands()) == pytest.approx([60.0] * 15)
    low = meas.overlap_pct(*bands({2: 0.04e9, 13: 0.05e9}))
    high = meas.overlap_pct(*bands({2: 0.05e9, 13: 0.04e9}))
    assert (int(np.argmin(low)), min(low)) == (1, pytest.approx(20.0))
    assert (int(np.argmin(high)), min(high)) == (12, pytest.approx(20.0))
    assert meas.overlap_min_pct(*bands({2: 0.05e9, 13: 0.04e9})) == pytest.approx(20.0)


def test_overlap_out_of_order():
    f_low, f_high = bands()
    f_low[[5, 6]], f_high[[5, 6]] = f_low[[6, 5]], f_high[[6, 5]]
    with pytest.raises(MeasurementError, match="band 6 centre"):
        meas.overlap_pct(f_low, f_high)


def test_kvco_ratio_either_order():
    assert meas.kvco(*bands()) == pytest.approx([200e6] * 16)
    assert meas.kvco_ratio(*bands({3: 0.12e9, 12: 0.06e9})) == pytest.approx(2.0)
    assert meas.kvco_ratio(*bands({3: 0.06e9, 12: 0.12e9})) == pytest.approx(2.0)
    assert meas.kvco_ratio(*bands({3: 0.12e9})) == pytest.approx(1.5)


def test_kvco_bad_bands():
    f_low, f_high = bands()
    f_low[4], f_high[4] = f_high[4], f_low[4]
    with pytest.raises(MeasurementError, match="sign differs"):
        meas.kvco(f_low, f_high)
    f_low, f_high = bands({7: 0.0})
    with pytest.raises(MeasurementError, match="zero"):
        meas.kvco_ratio(f_low, f_high)
    with pytest.raises(MeasurementError):
        meas.kvco(f_low[:15], f_high)
    with pytest.raises(MeasurementError, match="NaN"):
        meas.coverage(f_low * np.nan, f_high)


# cycle means and settling after a band change

def _settling_signal(tau=1e-9, step=-0.3, t_change=5e-9, end=30e-9):
    t = np.arange(0, end, 4e-12)
    reference = 0.3 * np.sin(2 * np.pi * 4.9e9 * t)
    offset = np.where(t > t_change, step * np.exp(-(t - t_change) / tau), 0.0)
    return t, reference, 0.2 * np.sin(2 * np.pi * 4.9e9 * t) + offset + 0.01


def test_cycle_means_remove_the_carrier():
    t, reference, x = _settling_signal(step=0.0)
    times, means = meas.cycle_means(t, x, reference)
    assert np.allclose(means, 0.01, atol=2e-4)
    assert len(times) > 100


def test_settling_time_of_an_exponential():
    t, reference, x = _settling_signal()
    times, means = meas.cycle_means(t, x, reference)
    expected = 1e-9 * np.log(0.3 / 2e-3)
    assert abs(meas.settling_time(times, means, 5e-9, 2e-3) - expected) < 0.35e-9


def test_settling_time_scales_with_tau_and_sign():
    t, reference, x = _settling_signal(tau=2e-9, step=0.3)
    times, means = meas.cycle_means(t, x, reference)
    expected = 2e-9 * np.log(0.3 / 2e-3)
    assert abs(meas.settling_time(times, means, 5e-9, 2e-3) - expected) < 0.35e-9


def test_settling_time_fails_when_still_moving():
    t, reference, x = _settling_signal(tau=20e-9)
    times, means = meas.cycle_means(t, x, reference)
    with pytest.raises(meas.Unsettled):
        meas.settling_time(times, means, 5e-9, 2e-3)


def test_settling_time_rejects_garbled_input():
    with pytest.raises(meas.MeasurementError):
        meas.settling_time([0, 1, 2], [0.0, float("nan"), 0.0], 0, 1e-3, final_count=1)
    with pytest.raises(meas.MeasurementError):
        meas.settling_time([0, 1], [0.0, 0.0], 0, 1e-3)
    with pytest.raises(meas.NoOscillation):
        meas.cycle_means(np.arange(10.0), np.zeros(10), np.zeros(10))
