"""Peak terminal-pair voltage of every MOS in a transient run"""

import argparse
import os
import sys
from itertools import combinations

import numpy as np

from stacksram.netlist import flatten, read_text
from stacksram.rawfile import read_raw

PAIRS = list(combinations("dgsb", 2))


def waveform(vectors, node, points):
    if node == "0":
        return np.zeros(points)
    key = f"v({node})"
    if key not in vectors:
        raise KeyError(f"node {node} of the netlist is not in the raw file")
    return vectors[key]


def peaks(devices, vectors, start=0.0):
    """Return (peak, device, pair, time) for every device, worst first."""
    if "time" not in vectors:
        raise KeyError("the raw file has no time vector")
    time = vectors["time"]
    window = time >= start
    if not np.any(window):
        raise ValueError(f"no time point at or after {start} s")
    results = []
    for device in devices:
        terminals = {key: waveform(vectors, node, len(time))[window] for key, node in device.terminals.items()}
        best = (-1.0, None, None)
        for first, second in PAIRS:
            span = np.abs(terminals[first] - terminals[second])
            index = int(np.argmax(span))
            if span[index] > best[0]:
                best = (float(span[index]), f"{first}-{second}", float(time[window][index]))
        results.append((best[0], device, best[1], best[2]))
    results.sort(key=lambda item: -item[0])
    return results


def arguments(description, name, top_help):
    """Parser with the options that every post step of a run folder takes."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("raw", help="raw file of the transient, relative to the run folder")
    parser.add_argument("--deck", default="run.sp", help="deck of the run, relative to the run folder")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--name", default=name, help="figure name to print")
    parser.add_argument("--top", type=int, default=10, help=top_help)
    return parser


def write_listing(folder, name, lines):
    """Keep the worst cases beside the run, one a line; return the file's path."""
    listing = os.path.join(folder, f"{name}.txt")
    with open(listing, "w") as handle:
        handle.writelines(line + "\n" for line in lines)
    return listing


def main(argv=None):
    parser = arguments(__doc__, "max_terminal_v", "devices listed in the report file")
    parser.add_argument("--start", type=float, default=0.0, help="ignore time before this (s)")
    parser.add_argument("--within", help="judge only the devices of this instance, such as xmacro.xarray")
    args = parser.parse_args(argv)

    # Expand the deck and read the waveforms
    deck = os.path.join(args.folder, args.deck)
    raw = os.path.join(args.folder, args.raw)
    print(f"stress: reading {deck} and {raw}", file=sys.stderr)
    devices = flatten(read_text(deck))
    if args.within:
        devices = [device for device in devices if device.name.startswith(args.within.lower() + ".")]
    if not devices:
        print(f"stress: the deck holds no MOS{' in ' + args.within if args.within else ''}", file=sys.stderr)
        return 1
    vectors = read_raw(raw)
    results = peaks(devices, vectors, args.start)

    # Report the worst device and keep a short list beside the run
    peak, device, pair, moment = results[0]
    listing = write_listing(args.folder, args.name,
                            [f"{value:.4f} V  {item.name} ({item.model}) {item_pair} at {item_time * 1e9:.3f} ns"
                             for value, item, item_pair, item_time in results[:args.top]])
    print(f"{args.name} = {peak:.4f}")
    print(f"worst device: {device.name} ({device.model}) {pair} at {moment * 1e9:.3f} ns, "
          f"{len(devices)} devices read, list in {listing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
