"""The committed plain decks match their generator."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import write_decks  # noqa: E402


@pytest.mark.parametrize("path", sorted(write_decks.DECKS))
def test_committed_deck_is_current(path):
    assert (ROOT / path).read_text() == write_decks.DECKS[path](), f"rerun tools/write_decks.py for {path}"


def test_vco_deck_has_no_copied_kit_cell():
    text = write_decks.vco_deck()
    assert f".include {write_decks.LOAD_CELL}.spice" in text
    assert ".subckt sky130_fd_sc_hd__clkbuf_16" not in text
