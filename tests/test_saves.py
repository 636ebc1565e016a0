"""Save lines of the fine-step testbench"""

import pathlib

import pytest

from stacksram import saves
from stacksram.netlist import NetlistError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = sorted(str(path) for path in (ROOT / "cells").glob("*.spice"))


def generated(deck, scopes):
    return saves.save_text(str(deck), CELLS, scopes, "test")


def test_committed_file_matches_its_generator():
    committed = (ROOT / "benches/cold_select_saves.spice").read_text().splitlines()
    fresh = generated(ROOT / "benches/cold_select.sp", ["xmacro.xarray.xdecode", "xmacro.xctrl.xact"]).splitlines()
    # The second line names the command that wrote the file
    assert committed[2:] == fresh[2:]


def test_every_terminal_of_a_scope_is_saved_once():
    text = generated(ROOT / "benches/cold_select.sp", ["xmacro.xctrl.xact"])
    nodes = [line[len(".save v("):-1] for line in text.splitlines() if line.startswith(".save")]
    assert len(nodes) == len(set(nodes))
    # Pins, rails and inner nodes of the act gate, with its NAND's stack node
    for node in ["clk", "ce", "vdd", "vss", "xmacro.act", "xmacro.xctrl.xact.hold", "xmacro.xctrl.xact.en",
                 "xmacro.xctrl.xact.xgclk_b.mid", "xmacro.xctrl.xact.xs2.p"]:
        assert node in nodes
    assert not [node for node in nodes if "xdecode" in node]


def test_decoder_scope_reaches_its_enable_delay():
    text = generated(ROOT / "benches/cold_select.sp", ["xmacro.xarray.xdecode"])
    nodes = {line[len(".save v("):-1] for line in text.splitlines() if line.startswith(".save")}
    assert {"xmacro.xarray.xdecode.d1", "xmacro.xarray.en_d", "xmacro.act_t", "vmid", "vtop"} <= nodes


def test_unknown_scope_fails():
    with pytest.raises(NetlistError):
        generated(ROOT / "benches/cold_select.sp", ["xmacro.xnothing"])


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\n.include $ROOT/benches/absent.spice\n.end\n")
    with pytest.raises(NetlistError):
        generated(deck, ["xmacro.xctrl.xact"])
