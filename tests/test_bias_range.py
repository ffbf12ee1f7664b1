import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bias_range  # noqa: E402
import crossings  # noqa: E402

STEP_OUTPUT = """step ff_hot ibias_scale=0.8: passband=-0.0899..-0.0745, step_code=25, peak_ratio=0.89179..0.92541, x_excursion_mv=53.971
row virtual_ground, missed on the schematic: 53.971 mV (at most 50) at ff_hot ibias_scale=0.8
row no_clipping, missed on the schematic: 0.891794 (at least 0.9) at ff_hot ibias_scale=0.8; 4 values from 0.89179 to 0.92541, 2 outside
Not a sign-off. Schematic of bril_vcm, bril_bias; runs in build/run/step/spec
"""


def test_verdicts_of_a_step_run():
    rows = bias_range.verdicts(STEP_OUTPUT, "step")
    assert rows[0] == ("virtual_ground", "missed", pytest.approx(53.971), (None, 50.0))
    assert rows[1] == ("no_clipping", "missed", pytest.approx(0.891794), (0.9, None))
    assert bias_range.margin(53.971, (None, 50.0)) == pytest.approx(-3.971)
    assert bias_range.margin(100.2, (94.0, 106.0)) == pytest.approx(5.8)


def test_missing_or_garbled_output_fails():
    with pytest.raises(bias_range.RangeError):
        bias_range.verdicts("", "step")
    with pytest.raises(bias_range.RangeError):
        bias_range.verdicts(STEP_OUTPUT.split("row ")[0], "step")
    garbled = STEP_OUTPUT.replace("53.971 mV (at most 50)", "fifty mV (at most 50)")
    with pytest.raises(bias_range.RangeError):
        bias_range.verdicts(garbled, "step")
    with pytest.raises(bias_range.RangeError):
        bias_range.limits("no bound")


def test_a_section_is_replaced_and_others_are_kept(tmp_path):
    record = tmp_path / "crossings.md"
    record.write_text("# Crossings\n\nTable\n")
    crossings.write_section(record, "bias-range", "first")
    crossings.write_section(record, "power-up", "other")
    crossings.write_section(record, "bias-range", "second")
    text = record.read_text()
    assert text.count("<!-- section bias-range -->") == 1 and "second" in text and "first" not in text
    assert text.startswith("# Crossings\n\nTable\n") and "other" in text
    assert [block.split("\n")[1] for block in crossings.marked_sections(text)] == ["second", "other"]


def test_a_broken_section_fails(tmp_path):
    record = tmp_path / "crossings.md"
    record.write_text("# Crossings\n\n<!-- section bias-range -->\nold\n")
    with pytest.raises(crossings.CrossingError):
        crossings.write_section(record, "bias-range", "new")


def test_a_row_is_judged_at_its_own_corners_only():
    found = [("noise_typical", "missed", 10.13, (None, 10.0)), ("noise_corners", "met", 10.13, (None, 13.0))]
    results = {("trim", corner, scale): found for corner in bias_range.CORNERS for scale in bias_range.SCALES}
    text = bias_range.section(results, "test", {"noise_typical": (["tt"], False), "noise_corners": (None, False)})
    line = next(line for line in text.split("\n") if line.startswith("| noise_typical |"))
    cells = [cell.strip() for cell in line.strip("|").split("|")][1:]
    assert cells == ["10.13 (-0.13)", "10.13", "10.13", "10.13 (-0.13)", "10.13", "10.13"]
    assert "noise_typical at tt with 0.8 uA" in text and "noise_typical at ff_hot" not in text


def test_scopes_of_the_specification_rows():
    found = bias_range.scopes()
    assert found["noise_typical"] == (["tt"], False)
    assert found["noise_typical_8uv"] == (["tt"], True)
    assert found["pm_filter"][0] is None
