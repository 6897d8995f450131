"""benches/top_cal.py: the whole-circuit deck with the model's codes in place of top.sp's default."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("top_cal", ROOT / "benches" / "top_cal.py")
top_cal = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(top_cal)


def test_codes_replace_the_default_line(tmp_path):
    deck = top_cal.top_deck(tmp_path, "/h.spice", "/n.spice", -5, 17).read_text()
    params = [line for line in deck.splitlines() if line.startswith(".param code_i")]
    assert params == [".param code_i=-5 code_q=17"]
    assert deck.splitlines()[1:3] == [".include /h.spice", ".include /n.spice"]


@pytest.mark.parametrize("lines", [0, 2])
def test_not_exactly_one_code_line_fails(tmp_path, monkeypatch, lines):
    text = top_cal.TOP_DECK.read_text()
    default = next(l for l in text.splitlines() if l.startswith(".param code_i"))
    fake = tmp_path / "top.sp"
    fake.write_text(text.replace(default + "\n", (default + "\n") * lines))
    monkeypatch.setattr(top_cal, "TOP_DECK", fake)
    with pytest.raises(top_cal.TopError):
        top_cal.top_deck(tmp_path, "/h.spice", "/n.spice", 1, 2)
