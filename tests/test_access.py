"""Read access and bitline differential over every read"""

import numpy as np
import pytest

from stacksram import access
from stacksram.patterns import parse
from stacksram.rawfile import write_raw

NS = 1e-9
TIME = np.arange(0.0, 100.001, 0.01) * NS
VDD = 1.8

# Reads at 60 ns (1111) and 80 ns (0000), sampled at 79 ns and 99 ns
OPERATIONS = parse("write 0 0 1111\nwrite 15 3 0000\nread 0 0 1111\nread 15 3 0000\n")


def ramp(start, duration, low, high):
    fraction = np.clip((TIME - start) / duration, 0.0, 1.0)
    return low + fraction * (high - low)


def clock():
    wave = np.zeros(len(TIME))
    for edge in (20, 40, 60, 80):
        wave += ramp((edge + 0.1) * NS, 0.2 * NS, 0.0, VDD) - ramp((edge + 10.1) * NS, 0.2 * NS, 0.0, VDD)
    return wave


def case(delays=(5.0, 5.0), late_bit=None, late=0.0, split=0.25, polarity=1.0, second_split=None):
    """Pins that rise after the read at 60 ns and fall after the one at 80 ns."""
    vectors = {"time": TIME, "v(clk)": clock(), "v(vdd)": np.full(len(TIME), VDD),
               "v(vmid)": np.full(len(TIME), VDD), "v(vtop)": np.full(len(TIME), 2 * VDD)}
    for bit in range(4):
        rise = delays[0] + (late if bit == late_bit else 0.0)
        fall = delays[1] + (late if bit == late_bit else 0.0)
        # Each edge is 0.2 ns long, so its midpoint lies 0.1 ns after its start
        vectors[f"v(dout{bit})"] = (ramp((60.2 + rise - 0.1) * NS, 0.2 * NS, 0.0, VDD)
                                    - ramp((80.2 + fall - 0.1) * NS, 0.2 * NS, 0.0, VDD))
    sense = ramp(63 * NS, 0.2 * NS, VDD, 2 * VDD) - ramp(70 * NS, 0.2 * NS, 0.0, VDD)
    sense += ramp(83 * NS, 0.2 * NS, 0.0, VDD) - ramp(90 * NS, 0.2 * NS, 0.0, VDD)
    vectors["v(xmacro.xarray.sae)"] = sense
    for bit in range(4):
        for col in range(4):
            bl = np.full(len(TIME), 2 * VDD)
            blb = np.full(len(TIME), 2 * VDD)
            if col == 0:
                blb = blb - polarity * ramp(61 * NS, 2.1 * NS, 0.0, split)
            if col == 3:
                bl = bl - polarity * ramp(81 * NS, 2.1 * NS, 0.0, split if second_split is None else second_split)
            vectors[f"v(xmacro.xarray.xbit{bit}.bl{col})"] = bl
            vectors[f"v(xmacro.xarray.xbit{bit}.blb{col})"] = blb
    return vectors


def test_known_access_and_split():
    delay, split, report = access.measure(OPERATIONS, case(delays=(5.0, 5.0)))
    assert delay == pytest.approx(5.0 * NS, abs=0.02 * NS)
    assert split == pytest.approx(0.25, abs=0.005)
    assert len(report) == 2


def test_worst_read_in_either_order():
    # The slower edge comes first, then second
    slow_rise, _, _ = access.measure(OPERATIONS, case(delays=(6.5, 4.0)))
    slow_fall, _, _ = access.measure(OPERATIONS, case(delays=(4.0, 6.5)))
    assert slow_rise == pytest.approx(6.5 * NS, abs=0.02 * NS)
    assert slow_fall == pytest.approx(6.5 * NS, abs=0.02 * NS)


def test_slowest_bit_counts():
    for bit in (0, 3):
        delay, _, _ = access.measure(OPERATIONS, case(delays=(3.0, 3.0), late_bit=bit, late=2.5))
        assert delay == pytest.approx(5.5 * NS, abs=0.02 * NS)


def test_smallest_split_in_either_order():
    # The smaller split comes in the first read, then in the second
    _, first, _ = access.measure(OPERATIONS, case(split=0.15, second_split=0.30))
    _, second, _ = access.measure(OPERATIONS, case(split=0.30, second_split=0.15))
    assert first == pytest.approx(0.15, abs=0.005)
    assert second == pytest.approx(0.15, abs=0.005)


def test_pin_that_ends_on_the_wrong_side_fails():
    # dout1 rises on the read of 1111 but glitches back low before the sample
    vectors = case()
    vectors["v(dout1)"] = vectors["v(dout1)"] - ramp(70 * NS, 0.2 * NS, 0.0, VDD)
    with pytest.raises(ValueError, match="dout1 ends its last edge away"):
        access.measure(OPERATIONS, vectors)


def test_swapped_bitlines_give_a_negative_split():
    _, split, _ = access.measure(OPERATIONS, case(polarity=-1.0))
    assert split == pytest.approx(-0.25, abs=0.005)


def test_pin_that_never_changes_fails():
    vectors = case()
    vectors["v(dout2)"] = np.zeros(len(TIME))
    with pytest.raises(ValueError, match="dout2"):
        access.measure(OPERATIONS, vectors)


def test_missing_node_fails():
    vectors = case()
    del vectors["v(xmacro.xarray.sae)"]
    with pytest.raises(KeyError):
        access.measure(OPERATIONS, vectors)


def test_run_that_ends_early_fails():
    vectors = {key: value[TIME <= 90 * NS] for key, value in case().items()}
    with pytest.raises(ValueError, match="after the run ends"):
        access.measure(OPERATIONS, vectors)


def test_command_prints_figures_and_fails_on_a_garbled_file(tmp_path, capsys):
    (tmp_path / "reads.ops").write_text("write 0 0 1111\nwrite 15 3 0000\nread 0 0 1111\nread 15 3 0000\n")
    write_raw(tmp_path / "run.raw", case(delays=(4.0, 4.5)))
    assert access.main([str(tmp_path / "reads.ops"), "run.raw", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "access_ns = 4.5" in out and "bitline_mv = 25" in out
    (tmp_path / "bad.raw").write_bytes(b"Title: nothing\n")
    with pytest.raises(ValueError):
        access.main([str(tmp_path / "reads.ops"), "bad.raw", "--folder", str(tmp_path)])
