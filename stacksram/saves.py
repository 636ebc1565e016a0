"""Save lines for the terminals of the MOS of named instances"""

import argparse
import os
import sys

from stacksram.netlist import NetlistError, flatten, read_text

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Standard cells come from the kit at run time, and no scope lies inside one
KIT_CELLS = ("sky130_fd_sc_hd__",)


def deck_with_cells(deck, cells):
    """Text of the cell files that the sign-off adds, then the deck with its includes."""
    return "\n".join([read_text(path) for path in cells] + [read_text(deck, root=ROOT)])


def nodes_within(text, scopes):
    """Every terminal node of the MOS under the named instances, sorted."""
    nodes = set()
    for scope in scopes:
        devices = [device for device in flatten(text, opaque=KIT_CELLS) if device.name.startswith(scope.lower() + ".")]
        if not devices:
            raise NetlistError(f"no MOS under {scope}")
        for device in devices:
            nodes.update(node for node in device.terminals.values() if node != "0")
    return sorted(nodes)


def save_text(deck, cells, scopes, generator):
    nodes = nodes_within(deck_with_cells(deck, cells), scopes)
    lines = [
        f"* Saved nodes of {os.path.basename(deck)}",
        f"* Written by {generator}; do not edit by hand.",
        "",
        f"* Every terminal of the MOS under {', '.join(scopes)}",
    ]
    lines += [f".save v({node})" for node in nodes]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="testbench deck that includes the output")
    parser.add_argument("output", help="include file to write")
    parser.add_argument("scopes", nargs="+", help="instance paths, such as xmacro.xarray.xdecode")
    parser.add_argument("--cells", nargs="+", required=True, help="cell files that the sign-off adds to the deck")
    args = parser.parse_args(argv)
    generator = "python3 -m stacksram.saves " + " ".join(argv if argv is not None else sys.argv[1:])
    text = save_text(args.deck, args.cells, args.scopes, generator)
    with open(args.output, "w") as handle:
        handle.write(text)
    count = sum(line.startswith(".save") for line in text.splitlines())
    print(f"saves: {count} nodes of {', '.join(args.scopes)} written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
