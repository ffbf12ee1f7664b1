import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402


def test_the_main_record_keeps_the_sections(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RECORD", tmp_path / "crossings.md")
    crossings.write_section(crossings.RECORD, "powerup", "## Power-up\n\nkept line")
    crossings.record({"trim": ({"tt": {"fc_hz": 100.0}}, [])})
    text = crossings.RECORD.read_text()
    assert "kept line" in text and "## trim" in text
    assert text.count("<!-- section powerup -->") == 1
