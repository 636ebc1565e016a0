"""Read access and bitline differential over every read of a macro testbench"""

import sys

import numpy as np

from stacksram.patterns import PERIOD_NS, schedule
from stacksram.readback import load_run, run_arguments

EDGE_BEFORE_NS = 1.0
SENSE = "xmacro.xarray.sae"
BITLINE = "xmacro.xarray.xbit{bit}.{line}{col}"


def trace(vectors, node):
    key = f"v({node})"
    if key not in vectors:
        raise KeyError(f"{node} is not in the raw file")
    return vectors[key]


def crossings(time, values, level):
    """Return [(time, rising)] of every crossing of level, interpolated."""
    above = values >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        start, end = values[index], values[index + 1]
        moment = time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])
        found.append((float(moment), bool(end > start)))
    return found


def at(time, values, moment):
    return float(np.interp(moment, time, values))


def measure(operations, vectors, clock="clk", supply="vdd", pins="dout{bit}"):
    """Return (access in s, bitline split in V, report lines) over every read.

    Access runs from the clock to the last crossing of half the supply on each
    pin that must change, and the split is bl - blb of the selected column at
    sense enable, signed so that the data read makes it positive.
    """
    _, reads, _ = schedule(operations)
    if not reads:
        raise ValueError("the pattern reads nothing")
    if "time" not in vectors:
        raise KeyError("the raw file has no time vector")
    time = vectors["time"]
    clock_wave = trace(vectors, clock)
    supply_wave = trace(vectors, supply)
    sense_wave = trace(vectors, SENSE)
    mid_wave = trace(vectors, "vmid")
    top_wave = trace(vectors, "vtop")

    worst_access = None
    worst_split = None
    report = []
    for read in reads:
        if read.sample_ns * 1e-9 > time[-1]:
            raise ValueError(f"read {read.index} is sampled at {read.sample_ns} ns, after the run ends")

        # Find the clock edge of this read
        opens = (read.edge_ns - EDGE_BEFORE_NS) * 1e-9
        closes = (read.edge_ns + PERIOD_NS / 2) * 1e-9
        bottom = at(time, supply_wave, read.edge_ns * 1e-9) / 2
        edges = [moment for moment, rising in crossings(time, clock_wave, bottom)
                 if rising and opens <= moment <= closes]
        if not edges:
            raise ValueError(f"read {read.index}: no rising clock edge near {read.edge_ns} ns")
        clock_edge = edges[0]
        sample = read.sample_ns * 1e-9

        # Time each pin that changes, to its last crossing before the sample
        delays = []
        for bit in range(4):
            wave = trace(vectors, pins.format(bit=bit))
            expected = (read.expected >> bit) & 1
            start_high = at(time, wave, clock_edge) >= bottom
            passes = [(moment, rising) for moment, rising in crossings(time, wave, bottom)
                      if clock_edge < moment <= sample]
            if not passes:
                if start_high != bool(expected):
                    raise ValueError(f"read {read.index}: dout{bit} never reaches {expected}")
                continue
            moment, rising = passes[-1]
            if rising != bool(expected):
                raise ValueError(f"read {read.index}: dout{bit} ends its last edge away from {expected}")
            delays.append(moment - clock_edge)

        # Split of the selected bitlines at sense enable
        top = at(time, mid_wave, clock_edge) + (at(time, top_wave, clock_edge) - at(time, mid_wave, clock_edge)) / 2
        fires = [moment for moment, rising in crossings(time, sense_wave, top)
                 if rising and clock_edge < moment <= sample]
        if not fires:
            raise ValueError(f"read {read.index}: sense enable does not rise")
        splits = []
        for bit in range(4):
            true_line = trace(vectors, BITLINE.format(bit=bit, line="bl", col=read.col))
            false_line = trace(vectors, BITLINE.format(bit=bit, line="blb", col=read.col))
            split = at(time, true_line, fires[0]) - at(time, false_line, fires[0])
            splits.append(split if (read.expected >> bit) & 1 else -split)

        access = max(delays) if delays else None
        if access is not None and (worst_access is None or access > worst_access):
            worst_access = access
        if worst_split is None or min(splits) < worst_split:
            worst_split = min(splits)
        access_text = f"{access * 1e9:.3f} ns over {len(delays)} edges" if delays else "no pin changes"
        report.append(f"read {read.index} row {read.row} col {read.col} at {read.edge_ns:.1f} ns: "
                      f"access {access_text}, smallest split {min(splits) * 1e3:.1f} mV")
    if worst_access is None:
        raise ValueError("no read changes any pin, so no access is measured")
    return worst_access, worst_split, report


def main(argv=None):
    args = run_arguments(__doc__).parse_args(argv)

    # Measure every read of the pattern
    operations, vectors = load_run(args)
    access, split, report = measure(operations, vectors)
    for line in report:
        print(f"access: {line}")
    print(f"access_ns = {access * 1e9:.4f}")
    print(f"bitline_mv = {split * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
