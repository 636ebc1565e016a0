"""Terminal-pair stress measurement"""

import numpy as np
import pytest

from stacksram import stress
from stacksram.netlist import NetlistError, flatten
from stacksram.rawfile import RawError, read_raw, write_raw

DECK = """* two devices
.subckt pair a c b
X1 a b n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 c b a 0 sky130_fd_pr__pfet_01v8_lvt w = 0.42 l=0.35
.ends
xtop na nc nb pair
.control
tran 1p 1n
.endc
"""

TIME = [0.0, 1e-9, 2e-9]
NA = [0.0, 1.0, 0.5]
NB = [0.0, -0.7, 0.2]
NC = [0.0, 0.2, -2.5]
NN = [0.0, 0.0, 0.0]


def run_case(tmp_path, deck=DECK, vectors=None, binary=True):
    (tmp_path / "run.sp").write_text(deck)
    vectors = vectors or {"time": TIME, "v(na)": NA, "v(nb)": NB, "v(nc)": NC, "v(xtop.n)": NN}
    write_raw(tmp_path / "case.raw", vectors, binary=binary)
    return stress.main(["case.raw", "--folder", str(tmp_path)])


def test_known_peak_and_pair(tmp_path, capsys):
    # X2 drain at -2.5 V against its source at 0.5 V is the worst pair
    assert run_case(tmp_path) == 0
    out = capsys.readouterr().out
    assert "max_terminal_v = 3.0000" in out
    assert "xtop.x2" in out and "d-s" in out and "at 2.000 ns" in out


def test_worst_does_not_depend_on_order(tmp_path, capsys):
    swapped = DECK.replace("X1 a b n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", "")
    swapped = swapped.replace(".ends", "X1 a b n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends")
    assert run_case(tmp_path, swapped) == 0
    assert "max_terminal_v = 3.0000" in capsys.readouterr().out

    # Make the first device the worst instead, through its inner source node
    vectors = {"time": TIME, "v(na)": NA, "v(nb)": NB, "v(nc)": NC, "v(xtop.n)": [0.0, 0.0, 4.0]}
    for deck in (DECK, swapped):
        assert run_case(tmp_path, deck, vectors=vectors) == 0
        out = capsys.readouterr().out
        assert "max_terminal_v = 4.0000" in out and "xtop.x1" in out and "s-b" in out


def test_peaks_list_every_device_worst_first(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    devices = flatten(DECK)
    vectors = {key: np.array(value) for key, value in
               {"time": TIME, "v(na)": NA, "v(nb)": NB, "v(nc)": NC, "v(xtop.n)": NN}.items()}
    results = stress.peaks(devices, vectors)
    assert [round(item[0], 6) for item in results] == [3.0, 1.7]
    assert results[1][2] == "d-g" and results[1][3] == pytest.approx(1e-9)


def test_start_time_skips_the_early_part():
    devices = flatten(DECK)
    vectors = {key: np.array(value) for key, value in
               {"time": TIME, "v(na)": NA, "v(nb)": NB, "v(nc)": NC, "v(xtop.n)": NN}.items()}
    results = stress.peaks(devices, vectors, start=1.5e-9)
    assert results[0][0] == pytest.approx(3.0)
    assert results[1][0] == pytest.approx(0.5)


def test_ascii_raw_reads_as_binary(tmp_path):
    vectors = {"time": TIME, "v(na)": NA}
    write_raw(tmp_path / "a.raw", vectors, binary=False)
    write_raw(tmp_path / "b.raw", vectors, binary=True)
    assert np.allclose(read_raw(tmp_path / "a.raw")["v(na)"], read_raw(tmp_path / "b.raw")["v(na)"])


def test_missing_node_fails(tmp_path):
    with pytest.raises(KeyError):
        run_case(tmp_path, vectors={"time": TIME, "v(na)": NA, "v(nb)": NB, "v(nc)": NC})


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "case.raw", {"time": TIME, "v(na)": NA})
    data = (tmp_path / "case.raw").read_bytes()
    (tmp_path / "case.raw").write_bytes(data[:-5])
    with pytest.raises(RawError):
        read_raw(tmp_path / "case.raw")


def test_empty_raw_fails(tmp_path):
    (tmp_path / "case.raw").write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(tmp_path / "case.raw")


def test_unknown_subcircuit_fails():
    with pytest.raises(NetlistError):
        flatten("x1 a b nosuchcell\n")


def test_port_count_mismatch_fails():
    with pytest.raises(NetlistError):
        flatten(DECK.replace("xtop na nc nb pair", "xtop na nc pair"))


def test_deck_without_mos_fails(tmp_path):
    assert run_case(tmp_path, deck="* empty\nr1 na 0 1k\n") == 1


def test_special_kit_nfet_is_read():
    deck = DECK.replace("X1 a b n 0 sky130_fd_pr__nfet_01v8", "X1 a b n 0 sky130_fd_pr__special_nfet_01v8")
    devices = flatten(deck)
    assert [device.model for device in devices] == ["sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"]


def test_unknown_kit_transistor_fails():
    deck = DECK.replace("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_g5v0d10v5")
    with pytest.raises(NetlistError, match="does not know"):
        flatten(deck)
    with pytest.raises(NetlistError, match="does not know"):
        flatten(DECK.replace("X1 a b n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "M1 a b n 0 nmos_model w=0.42 l=0.15"))


def test_capacitor_is_passed_over():
    deck = DECK.replace(".ends", "XC1 a c sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends")
    assert len(flatten(deck)) == 2


def test_within_judges_one_instance_alone(tmp_path, capsys):
    # A second instance of the pair carries the worst pair, 5 V on its X2
    deck = DECK.replace("xtop na nc nb pair", "xtop na nc nb pair\nxother na nd nb pair")
    vectors = {"time": TIME, "v(na)": NA, "v(nb)": NB, "v(nc)": NC, "v(nd)": [0.0, 0.0, -4.5],
               "v(xtop.n)": NN, "v(xother.n)": NN}
    (tmp_path / "run.sp").write_text(deck)
    write_raw(tmp_path / "case.raw", vectors)
    assert stress.main(["case.raw", "--folder", str(tmp_path)]) == 0
    assert "max_terminal_v = 5.0000" in capsys.readouterr().out
    assert stress.main(["case.raw", "--folder", str(tmp_path), "--within", "xtop"]) == 0
    out = capsys.readouterr().out
    assert "max_terminal_v = 3.0000" in out and "xtop.x2" in out
    assert stress.main(["case.raw", "--folder", str(tmp_path), "--within", "xOther", "--name", "other_v"]) == 0
    assert "other_v = 5.0000" in capsys.readouterr().out


def test_within_an_instance_that_is_not_there_fails(tmp_path):
    assert run_case(tmp_path) == 0
    assert stress.main(["case.raw", "--folder", str(tmp_path), "--within", "xto"]) == 1
