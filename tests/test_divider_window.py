# =============================================================================
# test_divider_window.py       deck of the divider window bench
# =============================================================================
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("divider_window", ROOT / "benches" / "divider_window.py")
dw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dw)

C = dw.ng.Corner("tt", "tt", 1.8, 25.0, "", pathlib.Path("/tmp/run"), pathlib.Path("/tmp/h.spice"),
                 pathlib.Path("/tmp/cells.spice"))


def test_deck_keeps_the_restart_sweep_at_n16_alone():
    deck = dw.window_deck(C)
    full = dw.DECK.read_text()
    lines = deck.splitlines()
    assert lines[:3] == [full.splitlines()[0], ".include /tmp/h.spice", ".include /tmp/cells.spice"]
    assert "---- 1. restart window" in deck and "---- figures" in deck
    assert "---- 2. toggle limit" not in deck and "---- 3. both ends" not in deck
    assert "let nmode = 1" in lines and "let nmode = 3" not in lines
    # the restart sweep and the figures are the divider bench's own text
    sweep = full.split("* ---- 1. restart window", 1)[1].split("* ---- 2. toggle limit", 1)[0]
    assert sweep.rsplit("* ==", 1)[0] in deck
    assert full.split("* ---- figures", 1)[1] in deck


def test_a_deck_without_its_sections_fails(monkeypatch, tmp_path):
    bad = tmp_path / "divider.sp"
    bad.write_text(dw.DECK.read_text().replace("* ---- 2. toggle limit", "* ---- 2. toggles"))
    monkeypatch.setattr(dw, "DECK", bad)
    with pytest.raises(dw.ng.SimulationError, match="toggle limit"):
        dw.window_deck(C)
