"""Rail check at the start of a transient"""

import pytest

from stacksram import rails
from stacksram.rawfile import write_raw


def write_case(tmp_path, vmid, vreg=1.8, start=0.0):
    vectors = {"time": [start, 1e-9], "v(vmid)": [vmid, 1.8], "v(vreg)": [vreg, 1.8], "v(vtop)": [3.6, 3.6]}
    write_raw(tmp_path / "run.raw", vectors)


def test_rail_on_its_source_passes(tmp_path, capsys):
    write_case(tmp_path, 1.83)
    assert rails.main(["run.raw", "vmid=vreg", "--folder", str(tmp_path)]) == 0
    assert "vmid at 0 s is 1.8300 V" in capsys.readouterr().out


def test_rail_off_its_source_fails_either_way(tmp_path, capsys):
    # A false operating point such as vmid near 3.1 V, and a sag of 60 mV
    for vmid, text in ((3.1, "+1300.0 mV, off"), (1.74, "-60.0 mV, off")):
        write_case(tmp_path, vmid)
        assert rails.main(["run.raw", "vmid=vreg", "--folder", str(tmp_path)]) == 1
        assert text in capsys.readouterr().out


def test_only_the_first_point_counts(tmp_path):
    # The second point is 1.8 V on both, so only t = 0 can fail
    write_case(tmp_path, 1.9)
    assert rails.main(["run.raw", "vmid=vreg", "--folder", str(tmp_path)]) == 1


def test_missing_node_or_file_fails(tmp_path):
    write_case(tmp_path, 1.8)
    with pytest.raises(KeyError):
        rails.main(["run.raw", "vmid=vregulator", "--folder", str(tmp_path)])
    with pytest.raises(FileNotFoundError):
        rails.main(["other.raw", "vmid=vreg", "--folder", str(tmp_path)])


def test_run_not_starting_at_zero_fails(tmp_path):
    write_case(tmp_path, 1.8, start=0.5e-9)
    with pytest.raises(ValueError):
        rails.main(["run.raw", "vmid=vreg", "--folder", str(tmp_path)])


def test_first_point_of_a_uic_run_counts(tmp_path, capsys):
    # ngspice writes the first point of a transient under uic 10 ps after 0 s
    write_case(tmp_path, 1.83, start=1e-11)
    assert rails.main(["run.raw", "vmid=vreg", "--folder", str(tmp_path)]) == 0
    assert "vmid at 1e-11 s is 1.8300 V" in capsys.readouterr().out


def test_garbled_pair_fails(tmp_path):
    write_case(tmp_path, 1.8)
    with pytest.raises(SystemExit):
        rails.main(["run.raw", "vmid", "--folder", str(tmp_path)])
