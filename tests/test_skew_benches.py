# Side skew of the arrays' own benches, on ideal stand-in cells

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

def switched(name, node, control, farads, threshold=0.6):
    return (f"RS{name} {node} ns{name} r='v({control}) > {threshold} ? 1m : 1e12'\n"
            f"CS{name} ns{name} VSS {farads}\n")


def run(tmp_path, deck, cell, body):
    # copy the bench with the supply set and the kit's devices replaced by ideal ones
    (tmp_path / "bench").mkdir()
    (tmp_path / "ip").mkdir()
    lines = (ROOT / "bench" / deck).read_text().splitlines()
    lines.insert(1, f".param vdd=1.2\n.include {CASES / 'skew_kit_stand_ins.sp'}")
    (tmp_path / "bench" / deck).write_text("\n".join(lines) + "\n")
    if body is not None:
        (tmp_path / "ip" / f"{cell[0]}.sp").write_text(f".subckt {' '.join(cell)}\n{body}.ends\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path / "bench", capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


COARSE = ("vco_coarse", "LP", "LN", "B0", "B1", "B2", "B3", "VDD", "VSS")
SERIES = ("vco_series", "LP", "LN", "CTRL", "B0", "B1", "B2", "B3", "VDD", "VSS")


@pytest.mark.parametrize("lp, ln", [(100, 110), (110, 100)])
def test_coarse_skew_with_every_unit_off(tmp_path, lp, ln):
    body = (f"CP LP VSS {lp}f\nCN LN VSS {ln}f\n" + switched("P", "LP", "B0", f"{150 - lp}f")
            + switched("N", "LN", "B0", f"{150 - ln}f"))
    _, figures = run(tmp_path, "vco_coarse_ratio.sp", COARSE, body)

    # all off: 100 and 110 fF are 9.52% apart; all on: 150 against 150 fF
    assert figures["c_lp_off_ff"] == pytest.approx(lp, rel=1e-4)
    assert figures["c_ln_off_ff"] == pytest.approx(ln, rel=1e-4)
    assert figures["skew_on_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["skew_pct"] == pytest.approx(200 * 10 / 210, rel=1e-4)
    assert (figures["c_lp_ff"], figures["c_ln_ff"]) == (pytest.approx(lp, rel=1e-4), pytest.approx(ln, rel=1e-4))


def test_coarse_skew_with_every_unit_on(tmp_path):
    body = "CP LP VSS 100f\nCN LN VSS 100f\n" + switched("P", "LP", "B0", "60f") + switched("N", "LN", "B0", "40f")
    _, figures = run(tmp_path, "vco_coarse_ratio.sp", COARSE, body)
    assert figures["skew_off_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["skew_pct"] == pytest.approx(200 * 20 / 300, rel=1e-4)
    assert figures["c_lp_ff"] == pytest.approx(160, rel=1e-4)
    assert figures["c_ln_ff"] == pytest.approx(140, rel=1e-4)


@pytest.mark.parametrize("big, small", [("LP", "LN"), ("LN", "LP")])
def test_series_skew_picks_the_worst_band(tmp_path, big, small):
    # B3 adds 30 fF to one side and B0 10 fF to the other, so band 8 is worst: 130 against 100 fF
    body = (f"CP LP VSS 100f\nCN LN VSS 100f\n" + switched("A", big, "B3", "30f") + switched("B", small, "B0", "10f")
            + switched("C", "LP", "CTRL", "5f", 0.8) + switched("D", "LN", "CTRL", "5f", 0.8))
    _, figures = run(tmp_path, "vco_series_span.sp", SERIES, body)
    assert figures["skew_band"] == 8
    assert figures["skew_pct"] == pytest.approx(200 * 30 / 230, rel=1e-4)
    side = {big: 130, small: 100}
    assert figures["c_lp_ff"] == pytest.approx(side["LP"], rel=1e-4)
    assert figures["c_ln_ff"] == pytest.approx(side["LN"], rel=1e-4)

    # band 15 holds both switched parts: 130 against 110 fF
    assert figures[f"c_{big.lower()}_b15_ff"] == pytest.approx(130, rel=1e-4)
    assert figures[f"c_{small.lower()}_b15_ff"] == pytest.approx(110, rel=1e-4)


@pytest.mark.parametrize("deck, cell", [("vco_coarse_ratio.sp", COARSE), ("vco_series_span.sp", SERIES)])
def test_missing_cell_gives_no_skew(tmp_path, deck, cell):
    code, figures = run(tmp_path, deck, cell, None)
    assert code != 0 or "skew_pct" not in figures
