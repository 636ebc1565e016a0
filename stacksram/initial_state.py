"""Defined starting state of every latch of the macro, for its testbenches"""

import argparse
import sys

UP_CROSSINGS = ["act", "row0", "row1", "row2", "row3", "col0", "col1", "din0", "din1", "din2", "din3", "wr"]
CONTROL_CROSSINGS = ["act", "row0", "row1", "row2", "row3", "col0", "col1", "wr"]
BITS = 4
COLUMNS = 4
ROWS = 16
REPLICA_LOADS_FROM = 4  # rows 0 to 3 of the replica column discharge rbl


def hold(node, value):
    """Hold a node at a level through the operating point; numbered when the file is written."""
    return f"Bhold# {node} 0 i = v(start_hold) * (v({node}) - {value})"


def pair(first, first_value, second, second_value):
    """Hold the first node of a complementary pair; the second is named for the reader.

    The operating point solves the second node from the first through the
    pair's own gates.
    """
    return f"{hold(first, first_value)} $ {second} follows at {second_value}"


def deck_text(control=False):
    """Return the include file, every latch holding 0 and every crossing input low.

    The replica's discharging cells are tied low and its done latch is cleared
    while en_d is low. Its twelve load cells are free latches, so they hold 0 on
    the rbl side like the array cells. The control-path testbench has no data
    crossings, down crossings or bit slices, so its file holds none of them.
    """
    lines = [
        f"* Defined starting state of the {'control-path testbench' if control else 'macro testbenches'}",
        f"* Written by python3 -m stacksram.initial_state{' --control' if control else ''}; do not edit by hand.",
        "",
        "* The operating point alone can settle on a false solution (at sf it once put",
        "* vmid near 3.1 V) or leave a latch balanced, so every latch starts in the",
        "* state that the testbench's mode and a cleared controller give. The deck sets",
        "* start_flat to 0 for stacked and 1 for flat before it includes this file.",
        "*",
        "* Each held node has a conductance of 1 S to its starting level while the",
        "* control node start_hold is at 1 V, that is through the operating point, and the",
        "* conductance falls to zero over the first 10 ps, when every held node is",
        "* already at its level. One node of each pair is held, and the operating",
        "* point solves the other through the pair's own gates. The holds do the work",
        "* of .ic lines without their cost: ngspice scans the whole matrix for every",
        "* .ic node at every operating-point iteration, and with .ic on both nodes of",
        "* every pair the operating point took 411 s of the 796 s of a 200 ns function",
        "* run at tt. With holds on all but four nodes (the mode detector and vmid,",
        "* still by .ic) it took 3 s at tt and 23 s at ss, to the same node voltages",
        "* within 1 mV (development runs of 2026-12-21).",
        ".param start_mid = {vdd * (1 - start_flat)}",
        ".param start_top = {vtop - start_flat * (vtop - vdd)}",
        "Vhold start_hold 0 pwl(0 1 10p 0)",
        "",
        "* Mid-rail",
        "* The mid-rail is held at its source during the operating point. The latch",
        "* levels above are given against it, and at sf the solution otherwise slid to",
        "* vmid near 2.5 V with every latch level off its own domain. The rail check",
        "* of each testbench then judges the rails over the first nanoseconds, after",
        "* the hold is released.",
        hold("vmid", "{start_mid}"),
        "",
        "* Mode detector stages and their selects, which every crossing loads",
        hold("xmacro.xmode.flat", "{vdd * start_flat}"),
        hold("xmacro.xmode.stk", "{vdd * (1 - start_flat)}"),
        hold("xmacro.xmode.stk_t", "{start_top * (1 - start_flat)}"),
        hold("xmacro.xmode.flat_e", "{vdd * start_flat}"),
        hold("xmacro.xmode.stacked_e", "{start_top * (1 - start_flat)}"),
        "",
        "* Up crossings, every input low",
    ]
    for name in CONTROL_CROSSINGS if control else UP_CROSSINGS:
        cell = f"xmacro.xup_{name}"
        lines.append(pair(f"{cell}.input_b", "{vdd}", f"{cell}.sense", "0"))
        lines.append(pair(f"{cell}.drive_neg", "{vdd}", f"{cell}.drive_pos", "0"))
        lines.append(pair(f"{cell}.latch_neg", "{start_top}", f"{cell}.latch_pos", "{start_mid}"))
        lines.append(pair(f"{cell}.shift_neg", "{start_top}", f"{cell}.mux_neg", "{start_top}"))
    if not control:
        lines += down_crossings_and_sense_amplifiers()
    lines += ["", "* Replica load cells holding 0 on the rbl side, as the array cells do"]
    for row in range(REPLICA_LOADS_FROM, ROWS):
        cell = f"xmacro.xarray.xreplica.xoff{row}"
        lines.append(pair(f"{cell}.q", "{start_mid}", f"{cell}.qb", "{start_top}"))
    if not control:
        lines += array_cells()
    count = 0
    for index, line in enumerate(lines):
        if line.startswith("Bhold#"):
            count += 1
            lines[index] = line.replace("Bhold#", f"Bhold{count}", 1)
    return "\n".join(lines) + "\n"


def down_crossings_and_sense_amplifiers():
    lines = ["", "* Down crossings, every sense amplifier holding 0"]
    for bit in range(BITS):
        cell = f"xmacro.xdn{bit}"
        lines.append(pair(f"{cell}.input_b", "{start_top}", f"{cell}.sense", "{start_mid}"))
        lines.append(pair(f"{cell}.drive_neg", "{start_top}", f"{cell}.drive_pos", "{start_mid}"))
        lines.append(pair(f"{cell}.latch_neg", "{vdd}", f"{cell}.latch_pos", "0"))
        lines.append(pair(f"{cell}.shift_neg", "{vdd}", f"{cell}.mux_neg", "{vdd}"))
    lines += ["", "* Sense-amplifier hold latches at 0"]
    for bit in range(BITS):
        lines.append(pair(f"xmacro.dout_t{bit}", "{start_mid}", f"xmacro.xarray.xbit{bit}.xsense.dout_b", "{start_top}"))
    return lines


def array_cells():
    lines = ["", "* Array cells holding 0"]
    for bit in range(BITS):
        for column in range(COLUMNS):
            for row in range(ROWS):
                cell = f"xmacro.xarray.xbit{bit}.xcell{column}_{row}"
                lines.append(pair(f"{cell}.q", "{start_mid}", f"{cell}.qb", "{start_top}"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", help="file to write (benches/initial_state.spice, or "
                        "benches/initial_state_control.spice with --control)")
    parser.add_argument("--control", action="store_true", help="the control-path testbench's file")
    args = parser.parse_args(argv)
    if args.output is None:
        args.output = "benches/initial_state_control.spice" if args.control else "benches/initial_state.spice"
    text = deck_text(control=args.control)
    with open(args.output, "w") as handle:
        handle.write(text)
    held = sum(line.startswith("Bhold") for line in text.splitlines())
    print(f"initial_state: {held} held nodes written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
