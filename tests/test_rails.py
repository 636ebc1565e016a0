"""Rail check at the start of a transient"""

import pytest

from stacksram import rails
from stacksram.rawfile import write_raw


def write_case(tmp_path, vmid, vreg=1.8, start=0.0, later=1.8):
    vectors = {"time": [start, 1e-9, 2e-9, 10e-9], "v(vmid)": [vmid, 1.8, later, 1.8],
               "v(vreg)": [vreg, 1.8, 1.8, 1.8], "v(vtop)": [3.6, 3.6, 3.6, 3.6]}
    write_raw(tmp_path / "run.raw", vectors)


def run(tmp_path, *extra):
    return rails.main(["run.raw", "vmid=vreg", "--folder", str(tmp_path), *extra])


def test_rail_on_its_source_passes(tmp_path, capsys):
    write_case(tmp_path, 1.83)
    assert run(tmp_path) == 0
    assert "worst +30.0 mV at 0 s" in capsys.readouterr().out


def test_rail_off_its_source_fails_either_way(tmp_path, capsys):
    # A false operating point such as vmid near 3.1 V, and a sag of 60 mV
    for vmid, text in ((3.1, "+1300.0 mV"), (1.74, "-60.0 mV")):
        write_case(tmp_path, vmid)
        assert run(tmp_path) == 1
        assert text in capsys.readouterr().out


def test_window_catches_a_rail_that_jumps_after_the_start(tmp_path, capsys):
    # Held right at 0 s, 0.7 V off at 2 ns: only a window that reaches 2 ns sees it
    write_case(tmp_path, 1.8, later=2.5)
    assert run(tmp_path) == 0
    assert run(tmp_path, "--until", "5e-9") == 1
    assert "+700.0 mV at 2e-09 s" in capsys.readouterr().out


def test_window_longer_than_the_run_fails(tmp_path):
    write_case(tmp_path, 1.8)
    with pytest.raises(ValueError):
        run(tmp_path, "--until", "20e-9")


def test_missing_node_or_file_fails(tmp_path):
    write_case(tmp_path, 1.8)
    with pytest.raises(KeyError):
        rails.main(["run.raw", "vmid=vregulator", "--folder", str(tmp_path)])
    with pytest.raises(FileNotFoundError):
        rails.main(["other.raw", "vmid=vreg", "--folder", str(tmp_path)])


def test_run_not_starting_at_zero_fails(tmp_path):
    write_case(tmp_path, 1.8, start=0.5e-9)
    with pytest.raises(ValueError):
        run(tmp_path)


def test_first_point_of_a_uic_run_counts(tmp_path, capsys):
    # ngspice writes the first point of a transient under uic 10 ps after 0 s
    write_case(tmp_path, 1.83, start=1e-11)
    assert run(tmp_path) == 0
    assert "worst +30.0 mV at 1e-11 s" in capsys.readouterr().out


def test_garbled_pair_fails(tmp_path):
    write_case(tmp_path, 1.8)
    with pytest.raises(SystemExit):
        rails.main(["run.raw", "vmid", "--folder", str(tmp_path)])
