"""Rails at the start of a transient against their sources"""

import argparse
import os
import sys

import numpy as np

from stacksram.rawfile import read_raw

LIMIT_V = 0.05
FIRST_POINT_S = 1e-10


def start_offsets(vectors, pairs, until=0.0):
    """Return [(rail, source, worst offset, its time)] from the first point up to `until`."""
    if "time" not in vectors:
        raise KeyError("the raw file has no time vector")
    time = vectors["time"]

    # A transient under uic writes its first point one small step after 0 s
    if not 0.0 <= time[0] <= FIRST_POINT_S:
        raise ValueError(f"the run starts at {time[0]} s, not at 0 s")
    if until > time[-1]:
        raise ValueError(f"the run ends at {time[-1]} s, before {until} s")
    window = time <= max(until, time[0])
    rows = []
    for rail, source in pairs:
        for node in (rail, source):
            if f"v({node})" not in vectors:
                raise KeyError(f"{node} is not in the raw file")
        offset = vectors[f"v({rail})"][window] - vectors[f"v({source})"][window]
        index = int(np.argmax(np.abs(offset)))
        rows.append((rail, source, float(offset[index]), float(time[window][index])))
    return rows


def parse_pair(text):
    rail, _, source = text.partition("=")
    if not rail or not source:
        raise argparse.ArgumentTypeError(f"'{text}' is not RAIL=SOURCE")
    return rail.lower(), source.lower()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file of the run, relative to the run folder")
    parser.add_argument("pairs", nargs="+", type=parse_pair, help="RAIL=SOURCE node pairs, such as vmid=vreg")
    parser.add_argument("--until", type=float, default=0.0, help="end of the window judged (s), 0 for the first point alone")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    # Compare each rail with its source over the window
    rows = start_offsets(read_raw(os.path.join(args.folder, args.raw)), args.pairs, args.until)
    failed = 0
    for rail, source, offset, moment in rows:
        verdict = "ok" if abs(offset) <= LIMIT_V else "off"
        failed += verdict == "off"
        print(f"rails: {rail} against {source}, worst {offset * 1e3:+.1f} mV at {moment:.3g} s "
              f"up to {args.until:.3g} s, {verdict}")
    if failed:
        print(f"rails: {failed} rail(s) start more than {LIMIT_V * 1e3:.0f} mV off their source, "
              "so the operating point is not the one the testbench defines", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
