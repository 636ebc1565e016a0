"""Slowest input transition of the crossing cells in a transient run"""

import os
import sys

import numpy as np

from stacksram.netlist import instances, read_text
from stacksram.rawfile import read_raw
from stacksram.stress import arguments, waveform, write_listing

# Input port and the rails of the domain that drives it
CELLS = {
    "ls_up": ("in", "vss", "vdd"),
    "ls_dn": ("in", "vmid", "vtop"),
}
LOW, HIGH = 0.1, 0.9


def crossing_time(time, level, index, threshold):
    """Time at which level passes threshold between index - 1 and index."""
    before, after = level[index - 1], level[index]
    return time[index - 1] + (threshold - before) / (after - before) * (time[index] - time[index - 1])


def transitions(time, level):
    """Return (duration, direction, end time) of every full 10-90 % transition.

    level is the input as a fraction of its domain's swing. A runt that turns
    back before it reaches the far threshold is not a transition.
    """
    if len(time) != len(level):
        raise ValueError("time and level differ in length")
    if not np.all(np.isfinite(level)):
        raise ValueError("the waveform holds a value that is not finite")
    region = np.where(level < LOW, -1, np.where(level > HIGH, 1, 0))
    changes = np.flatnonzero(np.diff(region)) + 1
    found = []
    left, side = None, int(region[0])
    for index in changes:
        new = int(region[index])
        if side != 0 and new != side:
            # Leaves a rail region
            threshold = LOW if side < 0 else HIGH
            left = (side, crossing_time(time, level, index, threshold))
        if new != 0:
            # Reaches a rail region
            if left is not None and left[0] == -new:
                threshold = HIGH if new > 0 else LOW
                end = crossing_time(time, level, index, threshold)
                found.append((end - left[1], "rising" if new > 0 else "falling", end))
            left = None
        side = new
    return found


def slowest(cells, vectors):
    """Return every transition of every cell input, slowest first, and the count of inputs."""
    if "time" not in vectors:
        raise KeyError("the raw file has no time vector")
    time = vectors["time"]
    results = []
    for path, model, ports in cells:
        port, low, high = CELLS[model]
        signal = waveform(vectors, ports[port], len(time))
        bottom = waveform(vectors, ports[low], len(time))
        top = waveform(vectors, ports[high], len(time))
        swing = top - bottom
        if np.any(swing <= 0.0):
            raise ValueError(f"{path}: the rails {ports[low]} and {ports[high]} cross")
        for duration, direction, end in transitions(time, (signal - bottom) / swing):
            results.append((duration, path, direction, end))
    results.sort(key=lambda item: -item[0])
    return results


def main(argv=None):
    parser = arguments(__doc__, "slowest_crossing_edge", "transitions listed in the report file")
    args = parser.parse_args(argv)

    # Find the crossings and read the waveforms
    deck = os.path.join(args.folder, args.deck)
    raw = os.path.join(args.folder, args.raw)
    print(f"edges: reading {deck} and {raw}", file=sys.stderr)
    cells = instances(read_text(deck), set(CELLS))
    if not cells:
        print("edges: the deck holds no crossing cell", file=sys.stderr)
        return 1
    results = slowest(cells, read_raw(raw))
    if not results:
        print(f"edges: no full transition at the inputs of {len(cells)} crossing cells", file=sys.stderr)
        return 1

    # Report the slowest edge and keep a short list beside the run
    duration, path, direction, end = results[0]
    listing = write_listing(args.folder, args.name,
                            [f"{value * 1e9:.4f} ns  {item} {item_direction} ending at {item_end * 1e9:.3f} ns"
                             for value, item, item_direction, item_end in results[:args.top]])
    print(f"{args.name} = {duration * 1e9:.4f}")
    print(f"slowest: {path} {direction}, 10-90 % ending at {end * 1e9:.3f} ns, "
          f"{len(results)} transitions at {len(cells)} crossing inputs, list in {listing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
