"""Rails at the start of a transient against their sources"""

import argparse
import os
import sys

from stacksram.rawfile import read_raw

LIMIT_V = 0.05
FIRST_POINT_S = 1e-10


def start_offsets(vectors, pairs):
    """Return [(rail, source, rail volts, source volts)] at the first time point."""
    if "time" not in vectors:
        raise KeyError("the raw file has no time vector")
    # A transient under uic writes its first point one small step after 0 s
    if not 0.0 <= vectors["time"][0] <= FIRST_POINT_S:
        raise ValueError(f"the run starts at {vectors['time'][0]} s, not at 0 s")
    rows = []
    for rail, source in pairs:
        values = []
        for node in (rail, source):
            key = f"v({node})"
            if key not in vectors:
                raise KeyError(f"{node} is not in the raw file")
            values.append(float(vectors[key][0]))
        rows.append((rail, source, values[0], values[1]))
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
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)

    # Compare each rail with its source at 0 s
    vectors = read_raw(os.path.join(args.folder, args.raw))
    rows = start_offsets(vectors, args.pairs)
    vectors_start = float(vectors["time"][0])
    failed = 0
    for rail, source, rail_v, source_v in rows:
        offset = rail_v - source_v
        verdict = "ok" if abs(offset) <= LIMIT_V else "off"
        failed += verdict == "off"
        print(f"rails: {rail} at {vectors_start:.3g} s is {rail_v:.4f} V, {source} {source_v:.4f} V, "
              f"{offset * 1e3:+.1f} mV, {verdict}")
    if failed:
        print(f"rails: {failed} rail(s) start more than {LIMIT_V * 1e3:.0f} mV off their source, "
              "so the operating point is not the one the testbench defines", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
