import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import convert_bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def test_deck_inlines_the_benches_and_takes_the_digital_text():
    text = convert_bench.deck((ROOT / "benches" / "convert.spice").read_text(), "/h.spice", "/n.spice", "DIGITAL")
    lines = text.split("\n")
    assert lines[0].startswith("LANCA whole channel")
    assert lines[1] == '.include "/h.spice"' and lines[2] == '.include "/n.spice"'
    assert text.count("DIGITAL") == 1
    assert "benches/lanca_convert.inc" not in text
    assert f'.include "{ROOT / "spice" / "lanca_channel.spice"}"' in text


def test_deck_without_a_title_fails():
    with pytest.raises(ValueError, match="title"):
        convert_bench.deck(".param a=1\n.end\n", "/h", "/n", "")


def test_foreign_include_fails():
    with pytest.raises(ValueError, match="neither"):
        convert_bench.deck("title\n.include /elsewhere/models.lib\n.end\n", "/h", "/n", "")


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert convert_bench.main([]) == 1
