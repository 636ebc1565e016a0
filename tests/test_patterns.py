"""Test patterns and read-back counting"""

import numpy as np
import pytest

from stacksram import patterns, readback
from stacksram.patterns import PatternError, parse, schedule, vector_text
from stacksram.rawfile import write_raw

OPERATIONS = """
write 3 1 0001
read 3 1 0001   # word under test
nop
read 3 1 0x8
"""


def test_schedule_times():
    changes, reads, end = schedule(parse(OPERATIONS))
    assert [read.edge_ns for read in reads] == [40.0, 80.0]
    assert [read.sample_ns for read in reads] == [59.0, 99.0]
    assert end == 100.0
    # The first write's pins settle 8 ns ahead of its edge at 20 ns
    assert changes[1] == (12.0, {"ce": 1, "we": 1, "row0": 1, "row1": 1, "row2": 0, "row3": 0,
                                 "din0": 1, "din1": 0, "din2": 0, "din3": 0, "col0": 1, "col1": 0})


def test_stop_high_stretches_the_cycle_before():
    changes, reads, end = schedule(parse("write 0 0 0000\nstop high 100\nread 0 0 0000\n"))
    falls = [time for time, update in changes if update.get("clk") == 0 and len(update) == 1]
    assert falls == [130.0, 150.0]
    assert reads[0].edge_ns == 140.0 and end == 160.0


def test_vector_file_orders_pins_msb_first():
    text = vector_text(schedule(parse("write 0 2 0x3\n"))[0])
    line = text.splitlines()[2]
    assert line.split()[0] == "1.200000e-08"
    # clk ce we row3..row0 col1 col0 din3..din0
    assert line.split()[1:] == ["0s", "1s", "1s", "0s", "0s", "0s", "0s", "1s", "0s", "0s", "0s", "1s", "1s"]


def test_setup_moves_the_pins_of_later_cycles():
    changes, reads, end = schedule(parse("read 0 0 0000\nsetup 19\nnop\nread 1 0 0000\n"))
    pins = [time for time, update in changes if "ce" in update]
    # 8 ns ahead of the first edge, then 1 ns after the edge before
    assert pins == [0.0, 12.0, 21.0, 41.0]
    assert [read.edge_ns for read in reads] == [20.0, 60.0] and end == 80.0
    ce = [update["ce"] for time, update in changes if "ce" in update]
    assert ce == [0, 1, 0, 1]


@pytest.mark.parametrize("text", ["write 16 0 0000", "read 0 4 0000", "write 0 0 012", "read 0 0 0x10",
                                  "stop middle 10", "stop low -5", "jump 3", "",
                                  "setup 0", "setup 20", "setup -1", "setup soon", "setup"])
def test_garbled_operations_fail(text):
    with pytest.raises(PatternError):
        parse(text)


def test_stop_high_first_fails():
    with pytest.raises(PatternError):
        schedule(parse("stop high 10\nread 0 0 0000"))


def raw_for(words, tmp_path, vdd=1.8):
    """A raw file whose dout pins show each word from its read's edge on."""
    _, reads, end = schedule(parse(OPERATIONS))
    time = np.linspace(0, end * 1e-9, 2001)
    vectors = {"time": time, "v(vdd)": np.full_like(time, vdd)}
    for bit in range(4):
        level = np.zeros_like(time)
        for read, word in zip(reads, words):
            level[time >= read.edge_ns * 1e-9 + 5e-9] = vdd * ((word >> bit) & 1)
        vectors[f"v(dout{bit})"] = level
    write_raw(tmp_path / "run.raw", vectors)
    (tmp_path / "ops").write_text(OPERATIONS)
    return ["ops", "run.raw", "--folder", str(tmp_path)]


def test_clean_readback(tmp_path, capsys):
    assert readback.main([str(tmp_path / "ops")] + raw_for([0b0001, 0b1000], tmp_path)[1:]) == 0
    assert "bit_errors = 0" in capsys.readouterr().out


def test_bit_order_is_checked(tmp_path, capsys):
    # Words with their bits reversed must count as two wrong bits each
    readback.main([str(tmp_path / "ops")] + raw_for([0b1000, 0b0001], tmp_path)[1:])
    assert "bit_errors = 4" in capsys.readouterr().out


def test_one_wrong_bit(tmp_path, capsys):
    readback.main([str(tmp_path / "ops")] + raw_for([0b0001, 0b1001], tmp_path)[1:])
    out = capsys.readouterr().out
    assert "bit_errors = 1" in out and "1001, expected 1000, wrong" in out
    assert "0001, expected 0001\n" in out


def test_mid_level_counts_as_error():
    operations = parse("read 0 0 0000")
    time = np.linspace(0, 40e-9, 41)
    vectors = {"time": time, "v(vdd)": np.full(41, 1.62)}
    for bit in range(4):
        vectors[f"v(dout{bit})"] = np.full(41, 0.81 if bit == 2 else 0.0)
    errors, report, count = readback.count_errors(operations, vectors)
    assert (errors, count) == (1, 1) and "0x00, expected 0000, wrong" in report[0]


def test_missing_pin_fails():
    operations = parse("read 0 0 0000")
    time = np.linspace(0, 40e-9, 41)
    with pytest.raises(KeyError):
        readback.count_errors(operations, {"time": time, "v(vdd)": np.full(41, 1.8)})


def test_short_run_fails():
    operations = parse("read 0 0 0000")
    time = np.linspace(0, 20e-9, 21)
    vectors = {"time": time, "v(vdd)": np.full(21, 1.8)}
    vectors.update({f"v(dout{bit})": np.zeros(21) for bit in range(4)})
    with pytest.raises(ValueError):
        readback.count_errors(operations, vectors)


def test_pattern_without_reads_fails():
    with pytest.raises(ValueError):
        readback.count_errors(parse("write 0 0 0000"), {"time": np.array([0.0, 1.0])})


def test_command_writes_vectors(tmp_path, capsys):
    (tmp_path / "ops").write_text(OPERATIONS)
    assert patterns.main([str(tmp_path / "ops"), str(tmp_path / "out" / "p.vec")]) == 0
    assert (tmp_path / "out" / "p.vec").read_text().startswith("* clk ce we")
