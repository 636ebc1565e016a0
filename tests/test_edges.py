"""Crossing input transition measurement"""

import numpy as np
import pytest

from stacksram import edges
from stacksram.rawfile import write_raw

DECK = """* two crossings
.subckt ls_up in out stk stk_b stk_t stk_tb vss vdd vmid vtop
r1 in out 1k
.ends
.subckt ls_dn in out stk stk_b stk_t stk_tb vss vdd vmid vtop
r1 in out 1k
.ends
xup a a_t s sb st stb 0 vdd vmid vtop ls_up
xdn b b_c s sb st stb 0 vdd vmid vtop ls_dn
"""

NS = 1e-9
TIME = np.arange(0.0, 40.001, 0.1) * NS


def ramp(start, duration, low, high, falling=False):
    """Full-swing linear edge from start, low to high or back."""
    fraction = np.clip((TIME - start) / duration, 0.0, 1.0)
    if falling:
        fraction = 1.0 - fraction
    return low + fraction * (high - low)


def vectors(up, down):
    return {"time": TIME, "v(a)": up, "v(b)": down, "v(vdd)": np.full(len(TIME), 1.8),
            "v(vmid)": np.full(len(TIME), 1.8), "v(vtop)": np.full(len(TIME), 3.6)}


def run_case(tmp_path, values, deck=DECK):
    (tmp_path / "run.sp").write_text(deck)
    write_raw(tmp_path / "case.raw", values)
    return edges.main(["case.raw", "--folder", str(tmp_path)])


def test_known_rising_edge(tmp_path, capsys):
    # A 2 ns ramp spends 1.6 ns between 10 % and 90 %
    up = ramp(5 * NS, 2 * NS, 0.0, 1.8)
    down = np.full(len(TIME), 1.8)
    assert run_case(tmp_path, vectors(up, down)) == 0
    out = capsys.readouterr().out
    assert "slowest_crossing_edge = 1.6000" in out
    assert "xup rising" in out and "1 transitions at 2 crossing inputs" in out


def test_falling_edge_in_the_top_domain(tmp_path, capsys):
    # The down cell's input swings from vmid to vtop
    up = np.zeros(len(TIME))
    down = ramp(10 * NS, 5 * NS, 1.8, 3.6, falling=True)
    assert run_case(tmp_path, vectors(up, down)) == 0
    out = capsys.readouterr().out
    assert "slowest_crossing_edge = 4.0000" in out and "xdn falling" in out


def test_slowest_is_found_in_either_order(tmp_path, capsys):
    fast = lambda: ramp(5 * NS, 1 * NS, 0.0, 1.8)
    slow_top = ramp(20 * NS, 3 * NS, 1.8, 3.6)
    assert run_case(tmp_path, vectors(fast(), slow_top)) == 0
    out = capsys.readouterr().out
    assert "slowest_crossing_edge = 2.4000" in out and "xdn rising" in out

    slow_bottom = ramp(20 * NS, 3 * NS, 0.0, 1.8)
    fast_top = ramp(5 * NS, 1 * NS, 1.8, 3.6)
    assert run_case(tmp_path, vectors(slow_bottom, fast_top)) == 0
    out = capsys.readouterr().out
    assert "slowest_crossing_edge = 2.4000" in out and "xup rising" in out


def test_runt_is_not_a_transition():
    level = np.concatenate([np.linspace(0.0, 0.6, 50), np.linspace(0.6, 0.0, 50)])
    time = np.arange(100) * NS
    assert edges.transitions(time, level) == []


def test_mode_change_is_not_a_transition():
    # vmid and vtop fall by 1.8 V while the down cell's input stays at vtop
    rail = np.clip(1.8 - 0.36e9 * TIME, 0.0, 1.8)
    values = {"time": TIME, "v(b)": rail + 1.8, "v(vmid)": rail, "v(vtop)": rail + 1.8}
    cells = [("xdn", "ls_dn", {"in": "b", "vmid": "vmid", "vtop": "vtop"})]
    assert edges.slowest(cells, values) == []

    # The same input pulled to vmid is one falling transition
    values["v(b)"] = np.where(TIME < 20 * NS, rail + 1.8, rail)
    assert [item[2] for item in edges.slowest(cells, values)] == ["falling"]


def test_missing_node_fails(tmp_path):
    values = vectors(np.zeros(len(TIME)), np.full(len(TIME), 1.8))
    del values["v(b)"]
    with pytest.raises(KeyError):
        run_case(tmp_path, values)


def test_value_not_finite_fails(tmp_path):
    up = ramp(5 * NS, 2 * NS, 0.0, 1.8)
    up[30] = np.nan
    with pytest.raises(ValueError):
        run_case(tmp_path, vectors(up, np.full(len(TIME), 1.8)))


def test_no_transition_fails(tmp_path):
    assert run_case(tmp_path, vectors(np.zeros(len(TIME)), np.full(len(TIME), 1.8))) == 1


def test_deck_without_crossings_fails(tmp_path):
    deck = "* no crossing\nr1 a b 1k\n"
    assert run_case(tmp_path, vectors(np.zeros(len(TIME)), np.zeros(len(TIME))), deck) == 1
