import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402


def test_a_section_is_added_then_replaced_in_place(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RECORD", tmp_path / "crossings.md")
    crossings.RECORD.write_text("# Crossings\n\nfigures\n")
    crossings.write_section("powerup", "Power-up", ["first"])
    crossings.write_section("bias", "Bias range", ["other"])
    crossings.write_section("powerup", "Power-up", ["second"])
    text = crossings.RECORD.read_text()
    assert "first" not in text and text.count("second") == 1 and "other" in text
    assert text.index("second") < text.index("other") and text.startswith("# Crossings\n\nfigures")


def test_the_main_record_keeps_the_sections(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RECORD", tmp_path / "crossings.md")
    crossings.write_section("powerup", "Power-up", ["kept line"])
    crossings.record({"trim": ({"tt": {"fc_hz": 100.0}}, [])})
    text = crossings.RECORD.read_text()
    assert "kept line" in text and "## trim" in text
    assert text.count("<!-- section powerup -->") == 1
