# Finger merge tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            params = dict(word.split("=", 1) for word in words[6:])
            found[(words[5], tuple(sorted((words[1], words[3]))), words[2], params["l"])] = params
    return found


def devices_all(path):
    return [dict(word.split("=", 1) for word in line.split()[6:]) for line in path.read_text().splitlines() if line.startswith("XM")]


def test_fingers_merge_across_swapped_diffusions(tmp_path):
    target = tmp_path / "pair.spice"
    assert merge_fingers.main(["merge", str(CASES / "merge_fingers.spice"), str(target)]) == 0
    merged = devices(target)

    # the two 0.3 um fingers, drawn in both orders, become two copies of one 2 um finger
    nmos = merged[("sg13_lv_nmos", ("A", "VSS"), "G", "0.3u")]
    assert float(nmos["w"]) == pytest.approx(2e-6)
    assert nmos["ng"] == "1"
    assert nmos["m"] == "2"
    assert float(nmos["as"]) * 2 == pytest.approx(0.76e-12)

    # a different length stays apart, and so does the PMOS
    assert merged[("sg13_lv_nmos", ("A", "VSS"), "G", "0.5u")]["m"] == "1"
    assert float(merged[("sg13_lv_pmos", ("B", "VDD"), "A", "0.2u")]["w"]) == pytest.approx(1e-6)
    assert len(merged) == 3

    # capacitors and other devices are kept as they were
    text = target.read_text()
    assert "Cw0 A VSS 1.5e-15" in text
    assert "X4 A B cap_cmim w=5u l=5u" in text


def test_garbled_width_fails(tmp_path):
    with pytest.raises(ValueError):
        merge_fingers.main(["merge", str(CASES / "merge_garbled.spice"), str(tmp_path / "bad.spice")])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        merge_fingers.main(["merge", str(CASES / "no_such.spice"), str(tmp_path / "none.spice")])


def test_diffusions_stay_with_their_nets(tmp_path):
    target = tmp_path / "swapped.spice"
    assert merge_fingers.main(["merge", str(CASES / "merge_swapped.spice"), str(target)]) == 0
    (params,) = devices(target).values()
    line = next(line for line in target.read_text().splitlines() if line.startswith("XM"))
    drain, source = line.split()[1], line.split()[3]
    on_net = {drain: (params["ad"], params["pd"]), source: (params["as"], params["ps"])}

    # A holds X0's drain and X1's source, VSS the other two, shared over the two copies
    assert params["m"] == "2"
    assert float(on_net["A"][0]) * 2 == pytest.approx(3e-12)
    assert float(on_net["A"][1]) * 2 == pytest.approx(10e-6)
    assert float(on_net["VSS"][0]) * 2 == pytest.approx(8e-12)
    assert float(on_net["VSS"][1]) * 2 == pytest.approx(20e-6)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(ValueError, match="m"):
        merge_fingers.main(["merge", str(CASES / "merge_multiplier.spice"), str(tmp_path / "m.spice")])


def test_pre_layout_is_kept(tmp_path):
    target = tmp_path / "pair.spice"
    assert merge_fingers.main(["merge", str(CASES / "merge_fingers.spice"), str(target)]) == 0

    # every merged device keeps the extraction's pre_layout=0, so the kit adds no gate overlap
    for params in devices(target).values():
        assert params.get("pre_layout") == "0"


def test_device_without_pre_layout_gets_none(tmp_path):
    target = tmp_path / "swapped.spice"
    assert merge_fingers.main(["merge", str(CASES / "merge_swapped.spice"), str(target)]) == 0
    (params,) = devices(target).values()
    assert "pre_layout" not in params


def test_unequal_widths_stay_apart(tmp_path):
    target = tmp_path / "widths.spice"
    assert merge_fingers.main(["merge", str(CASES / "merge_widths.spice"), str(target)]) == 0

    # copies must be equal fingers, so a 3 um finger beside two 1 um fingers is a device of its own
    widths = sorted((float(p["w"]), p["m"]) for p in devices_all(target))
    assert widths == [(pytest.approx(1e-6), "2"), (pytest.approx(3e-6), "1")]


def test_differing_pre_layout_fails(tmp_path):
    with pytest.raises(ValueError, match="pre_layout"):
        merge_fingers.main(["merge", str(CASES / "merge_pre_layout_mixed.spice"), str(tmp_path / "mixed.spice")])


CHECK = importlib.util.spec_from_file_location("merge_check", ROOT / "layout/merge_check.py")
merge_check = importlib.util.module_from_spec(CHECK)
CHECK.loader.exec_module(merge_check)


def test_check_reads_bench_figures():
    found = merge_check.figures((CASES / "merge_check_good.txt").read_text(), "gneg")
    assert found == {"gneg_ms": 6.8316, "cdiff_ff": 575.69, "c_skew_pct": -0.0063}


def test_check_flags_a_difference_either_way():
    names = ("cdiff_ff", "gneg_ms")
    fingers = {"cdiff_ff": 500.0, "gneg_ms": 6.0}

    # 1% low or high fails on whichever figure it falls, 0.2% passes
    low = merge_check.compare(fingers, {"cdiff_ff": 495.0, "gneg_ms": 6.0}, names)
    assert low[0][3] == pytest.approx(-1.0) and not low[0][4] and low[1][4]
    high = merge_check.compare(fingers, {"cdiff_ff": 500.0, "gneg_ms": 6.06}, names)
    assert high[1][3] == pytest.approx(1.0) and high[0][4] and not high[1][4]
    close = merge_check.compare(fingers, {"cdiff_ff": 501.0, "gneg_ms": 5.988}, names)
    assert all(row[4] for row in close)


def test_check_fails_on_missing_or_garbled_figures():
    with pytest.raises(ValueError, match="missing"):
        merge_check.compare({"cdiff_ff": 500.0}, {}, ("cdiff_ff",))
    with pytest.raises(ValueError, match="unreadable"):
        merge_check.figures((CASES / "merge_check_garbled.txt").read_text(), "gneg")
    with pytest.raises(ValueError, match="found 0"):
        merge_check.figures((CASES / "merge_check_good.txt").read_text(), "span")
