# Production trim tests

import importlib.util
from pathlib import Path

import pytest

from masvarel.trim import PRODUCTION_SWING, Reading, TrimError, pick_band, pick_tail, read_table, trim

CASES = Path(__file__).resolve().parent / "cases"


def table(name):
    return read_table(CASES / f"{name}.csv")


def counted(name):
    calls = []
    read = table(name)

    def tester(band, tail, ctrl):
        calls.append((band, tail, ctrl))
        return read(band, tail, ctrl)

    return tester, calls


def test_tables_match_generator():
    spec = importlib.util.spec_from_file_location("make_trim_tables", CASES / "make_trim_tables.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    for name, text in generator.tables().items():
        assert (CASES / f"{name}.csv").read_text() == text, name


# band choice

def test_nominal_part():
    tester, calls = counted("trim_nominal")
    result = trim(tester)
    assert (result.band, result.tail) == (8, 5)
    assert result.reads == len(calls) <= 12


def test_slow_part_mid_reading_below_target():
    result = trim(table("trim_slow"))
    assert result.band == 5
    assert result.readings[(5, 4, 0.6)].freq_hz < 4.9e9
    assert result.reads <= 12


def test_mid_reading_alone_would_pick_wrong_band():
    result = trim(table("trim_saturating"))
    mid = {band: result.readings[(band, 4, 0.6)].freq_hz for band in (7, 8)}
    assert abs(mid[7] - 4.9e9) < abs(mid[8] - 4.9e9)
    assert result.readings[(7, 4, 1.0)].freq_hz > 4.9e9
    assert result.band == 8
    assert result.reads <= 12


def test_gap_between_bands():
    with pytest.raises(TrimError, match="no band reaches"):
        trim(table("trim_gap"))


def test_margin_too_wide():
    with pytest.raises(TrimError, match="45% margin"):
        pick_band(table("trim_nominal"), margin=0.45)


def test_missing_reading():
    with pytest.raises(TrimError, match="no reading for band 8 tail 4 CTRL 1.0 V"):
        trim(table("trim_missing"))


# tail choice

def test_tail_closest_either_side():
    assert pick_tail(table("trim_nominal"), 8)[0] == 5
    assert pick_tail(table("trim_slow"), 5)[0] == 4


def test_tail_follows_target():
    assert pick_tail(table("trim_nominal"), 8, target_v=0.65)[0] == 5
    assert pick_tail(table("trim_nominal"), 8, target_v=0.66)[0] == 6
    assert pick_tail(table("trim_nominal"), 8, target_v=PRODUCTION_SWING)[0] == 5
    assert 0.6 < PRODUCTION_SWING < 0.66


def test_tail_out_of_range():
    assert pick_tail(table("trim_nominal"), 8, target_v=0.9)[0] == 7
    assert pick_tail(table("trim_nominal"), 8, target_v=0.1)[0] == 0


# tester tables

@pytest.mark.parametrize("name", ["trim_garbled.csv", "trim_short_header.csv", "absent.csv"])
def test_bad_tables(name):
    with pytest.raises(TrimError):
        read_table(CASES / name)


def test_implausible_reading():
    with pytest.raises(TrimError, match="implausible"):
        trim(lambda band, tail, ctrl: Reading(float("nan"), 0.5))
