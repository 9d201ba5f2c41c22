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


def test_fingers_merge_across_swapped_diffusions(tmp_path):
    target = tmp_path / "pair.spice"
    assert merge_fingers.main(["merge", str(CASES / "merge_fingers.spice"), str(target)]) == 0
    merged = devices(target)

    # the two 0.3 um fingers, drawn in both orders, become one device of 4 um
    nmos = merged[("sg13_lv_nmos", ("A", "VSS"), "G", "0.3u")]
    assert float(nmos["w"]) == pytest.approx(4e-6)
    assert nmos["ng"] == "2"
    assert float(nmos["as"]) == pytest.approx(0.76e-12)

    # a different length stays apart, and so does the PMOS
    assert merged[("sg13_lv_nmos", ("A", "VSS"), "G", "0.5u")]["ng"] == "1"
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

    # A holds X0's drain and X1's source, VSS the other two
    assert float(on_net["A"][0]) == pytest.approx(3e-12)
    assert float(on_net["A"][1]) == pytest.approx(10e-6)
    assert float(on_net["VSS"][0]) == pytest.approx(8e-12)
    assert float(on_net["VSS"][1]) == pytest.approx(20e-6)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(ValueError, match="m"):
        merge_fingers.main(["merge", str(CASES / "merge_multiplier.spice"), str(tmp_path / "m.spice")])
