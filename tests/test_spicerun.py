# ----------------------------------------------------------------------------
# test_spicerun.py  decks composed for command benches
# ----------------------------------------------------------------------------
from aros import spicerun


def test_compose_lets_header_and_params_win(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=1.62\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vdd=1.8 vd=0.4\n+ keep={vd*2}\n.param r1p=1k\nv1 a 0 {vdd}\n.end\n")
    text = spicerun.compose(deck, header, tmp_path / "cells.spice", tmp_path, {"r1p": 39974.7})
    lines = text.splitlines()
    assert lines[0] == "title"
    assert ".param r1p=39974.7" in lines
    assert ".param vd=0.4 keep={vd*2}" in lines
    assert not any("vdd=1.8" in line or "r1p=1k" in line for line in lines)
