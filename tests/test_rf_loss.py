# Wiring resistance rewrite tests

from pathlib import Path

import pytest

from masvarel import rf_loss

CASES = Path(__file__).resolve().parent / "cases"


def test_terminals_go_through_resistors():
    rules = rf_loss.read_rules(CASES / "rf_rules.txt")
    text, added = rf_loss.rewrite((CASES / "rf_cells.spice").read_text(), rules)
    lines = text.splitlines()
    assert added == 6

    # each MIM's switch-side plate moves to an inner node behind its resistor, the tank side
    # goes behind the shared LP column
    assert "Rrf1 A A_rf1 3.4" in lines
    assert "X0 A_rf1 LP_rf5 cap_cmim w=7.8u l=7.8u" in lines
    assert "Rrf2 B B_rf2 3.4" in lines
    assert "X1 B_rf2 LN_rf6 cap_cmim w=7.8u l=7.8u" in lines
    assert "Rrf5 LP LP_rf5 0.1" in lines
    assert "Rrf6 LN LN_rf6 0.1" in lines

    # both straps close the unit cell, and every cell still has its own .ends
    ends = [index for index, line in enumerate(lines) if line.startswith(".ends")]
    assert len(ends) == 2 and lines[ends[0] - 2:ends[0]] == ["Rrf5 LP LP_rf5 0.1", "Rrf6 LN LN_rf6 0.1"]
    assert ".subckt unit LP LN ON VSS" in lines

    # the switch gets both its gate and its drain resistors, and the other cell is untouched
    assert "Rrf3 ON ON_rf3 50" in lines
    assert "Rrf4 A A_rf4 2.5" in lines
    assert any(line.startswith("XM0 A_rf4 ON_rf3 B VSS sg13_lv_nmos") and "m=5" in line for line in lines)
    assert "X0 LP LN cap_cmim w=3u l=3u" in lines
    assert "Cw0 A B 1f" in lines


def test_rule_that_misses_its_count_fails():
    rules = [rf_loss.Rule("unit", "cap_cmim", 0, "A|B", 3, 3.4, "three plates")]
    with pytest.raises(rf_loss.RuleError, match="matched 2"):
        rf_loss.rewrite((CASES / "rf_cells.spice").read_text(), rules)


def test_garbled_or_missing_rules_fail(tmp_path):
    with pytest.raises(rf_loss.RuleError, match="garbled"):
        rf_loss.read_rules(CASES / "rf_rules_garbled.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    with pytest.raises(rf_loss.RuleError, match="no rule"):
        rf_loss.read_rules(empty)
    with pytest.raises(OSError):
        rf_loss.read_rules(tmp_path / "none.txt")


def test_figures_need_a_number():
    assert rf_loss.figures("reading\nfreq_ghz = 4.9\nt90_ns = 6.93\n") == {"freq_ghz": 4.9, "t90_ns": 6.93}
    with pytest.raises(rf_loss.RuleError):
        rf_loss.figures("ngspice stopped\n")
