"""Bit errors of the words read back in a macro testbench"""

import argparse
import os
import sys

import numpy as np

from stacksram.patterns import parse, schedule
from stacksram.rawfile import read_raw

LOW_SHARE = 0.3
HIGH_SHARE = 0.7


def sample(vectors, node, time_ns):
    key = f"v({node})"
    if key not in vectors:
        raise KeyError(f"{node} is not in the raw file")
    time = vectors["time"]
    if not time[0] <= time_ns * 1e-9 <= time[-1]:
        raise ValueError(f"{time_ns} ns lies outside the run, which ends at {time[-1] * 1e9:.3f} ns")
    return float(np.interp(time_ns * 1e-9, time, vectors[key]))


def count_errors(operations, vectors, supply="vdd", pins="dout{bit}"):
    """Return (bit errors, lines describing each failing read)."""
    _, reads, _ = schedule(operations)
    if not reads:
        raise ValueError("the pattern reads nothing")
    errors = 0
    report = []
    for read in reads:
        level = sample(vectors, supply, read.sample_ns)
        if level <= 0.5:
            raise ValueError(f"supply {supply} is {level:.3f} V at {read.sample_ns} ns")
        word = []
        wrong = 0
        for bit in range(4):
            value = sample(vectors, pins.format(bit=bit), read.sample_ns)
            expected = (read.expected >> bit) & 1
            if value >= HIGH_SHARE * level:
                seen = "1"
            elif value <= LOW_SHARE * level:
                seen = "0"
            else:
                seen = "x"
            word.append(seen)
            wrong += seen != str(expected)
        errors += wrong
        report.append(f"read {read.index} row {read.row} col {read.col} at {read.sample_ns:.1f} ns: "
                      f"{''.join(reversed(word))}, expected {read.expected:04b}{', wrong' if wrong else ''}")
    return errors, report, len(reads)


def run_arguments(description):
    """Parser for a pattern's operation file and the raw file of its run."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("operations", help="operation file of the pattern")
    parser.add_argument("raw", help="raw file of the run, relative to the run folder")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    return parser


def load_run(args):
    """Return the operations and the waveforms that run_arguments names."""
    with open(args.operations) as handle:
        operations = parse(handle.read())
    return operations, read_raw(os.path.join(args.folder, args.raw))


def main(argv=None):
    parser = run_arguments(__doc__)
    parser.add_argument("--name", default="bit_errors")
    args = parser.parse_args(argv)
    operations, vectors = load_run(args)
    errors, report, count = count_errors(operations, vectors)
    for line in report:
        print(f"readback: {line}")
    print(f"readback: {count} words read, {errors} bits wrong")
    print(f"{args.name} = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
