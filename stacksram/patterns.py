"""Test patterns for the macro testbenches

An operation file holds one operation a line:

    write ROW COL DATA     a write cycle, DATA as four bits din3..din0 (0101) or a hex digit (0x5)
    read ROW COL DATA      a read cycle, DATA is the word expected on dout3..dout0
    nop                    a clock cycle with ce low
    setup NS               the pins of the operations below change NS before their
                           clock edge, between 0 and one period (8 until set)
    stop low|high NS       the clock stopped for NS nanoseconds more, low after the
                           cycle before, or high by stretching that cycle's high phase

The pins change a setup time before each rising edge and hold until the next
change, so the clock and the pins come from one vector file for ngspice's d_source.
"""

import argparse
import os
import sys
from dataclasses import dataclass

PERIOD_NS = 20.0
SETUP_NS = 8.0
FIRST_EDGE_NS = 20.0
SAMPLE_BEFORE_NS = 1.0
PINS = ["clk", "ce", "we", "row3", "row2", "row1", "row0", "col1", "col0", "din3", "din2", "din1", "din0"]


class PatternError(ValueError):
    pass


@dataclass
class Operation:
    kind: str
    row: int = 0
    col: int = 0
    data: int = 0
    level: str = "low"
    duration_ns: float = 0.0
    line: int = 0


@dataclass
class Read:
    index: int
    edge_ns: float
    sample_ns: float
    row: int
    col: int
    expected: int


def parse_word(text, line):
    try:
        value = int(text, 16) if text.lower().startswith("0x") else int(text, 2)
    except ValueError:
        raise PatternError(f"line {line}: '{text}' is not a 4-bit word")
    if not 0 <= value <= 15 or (not text.lower().startswith("0x") and len(text) != 4):
        raise PatternError(f"line {line}: '{text}' is not a 4-bit word")
    return value


def parse(text):
    operations = []
    for number, raw in enumerate(text.splitlines(), start=1):
        fields = raw.split("#")[0].split()
        if not fields:
            continue
        kind = fields[0].lower()
        if kind in ("write", "read"):
            if len(fields) != 4:
                raise PatternError(f"line {number}: {kind} takes ROW COL DATA")
            try:
                row, col = int(fields[1]), int(fields[2])
            except ValueError:
                raise PatternError(f"line {number}: row and column must be integers")
            if not (0 <= row < 16 and 0 <= col < 4):
                raise PatternError(f"line {number}: row {row} or column {col} out of range")
            operations.append(Operation(kind, row, col, parse_word(fields[3], number), line=number))
        elif kind == "nop" and len(fields) == 1:
            operations.append(Operation("nop", line=number))
        elif kind == "setup" and len(fields) == 2:
            try:
                setup = float(fields[1])
            except ValueError:
                raise PatternError(f"line {number}: setup takes a time in ns")
            if not 0 < setup < PERIOD_NS:
                raise PatternError(f"line {number}: setup must lie between 0 and {PERIOD_NS:g} ns")
            operations.append(Operation("setup", duration_ns=setup, line=number))
        elif kind == "stop" and len(fields) == 3 and fields[1] in ("low", "high"):
            try:
                duration = float(fields[2])
            except ValueError:
                raise PatternError(f"line {number}: stop takes a duration in ns")
            if duration <= 0:
                raise PatternError(f"line {number}: stop takes a positive duration")
            operations.append(Operation("stop", level=fields[1], duration_ns=duration, line=number))
        else:
            raise PatternError(f"line {number}: cannot read '{raw.strip()}'")
    if not operations:
        raise PatternError("no operation in the pattern")
    return operations


def schedule(operations):
    """Return the pin changes [(time_ns, {pin: bit})], the reads, and the end time."""
    changes = [(0.0, {pin: 0 for pin in PINS})]
    reads = []
    edge = FIRST_EDGE_NS
    last_fall = None
    pending_read = None
    setup = SETUP_NS

    for operation in operations:
        if operation.kind == "setup":
            setup = operation.duration_ns
            continue
        if operation.kind == "stop":
            if operation.level == "high":
                # Stretch the high phase of the cycle before
                if last_fall is None:
                    raise PatternError(f"line {operation.line}: stop high needs a clock cycle before it")
                time, update = changes[last_fall]
                changes[last_fall] = (time + operation.duration_ns, update)
            edge += operation.duration_ns
            continue

        # Close the read before, just ahead of this edge
        if pending_read is not None:
            pending_read.sample_ns = edge - SAMPLE_BEFORE_NS
            reads.append(pending_read)
            pending_read = None

        # Set the pins a setup time ahead of the edge
        update = {"ce": int(operation.kind != "nop"), "we": int(operation.kind == "write")}
        for bit in range(4):
            update[f"row{bit}"] = (operation.row >> bit) & 1
            update[f"din{bit}"] = (operation.data >> bit) & 1 if operation.kind == "write" else 0
        for bit in range(2):
            update[f"col{bit}"] = (operation.col >> bit) & 1
        changes.append((edge - setup, update))
        changes.append((edge, {"clk": 1}))
        changes.append((edge + PERIOD_NS / 2, {"clk": 0}))
        last_fall = len(changes) - 1
        if operation.kind == "read":
            pending_read = Read(len(reads), edge, 0.0, operation.row, operation.col, operation.data)
        edge += PERIOD_NS

    if pending_read is not None:
        pending_read.sample_ns = edge - SAMPLE_BEFORE_NS
        reads.append(pending_read)
    return changes, reads, edge


def vector_text(changes):
    """Render pin changes as a d_source vector file, one line at each change."""
    state = {pin: 0 for pin in PINS}
    lines = ["* " + " ".join(PINS)]
    merged = {}
    for time, update in changes:
        merged.setdefault(round(time, 6), {}).update(update)
    for time in sorted(merged):
        state.update(merged[time])
        values = " ".join(f"{state[pin]}s" for pin in PINS)
        lines.append(f"{time * 1e-9:.6e} {values}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the d_source vector file of an operation file")
    parser.add_argument("operations")
    parser.add_argument("vectors")
    args = parser.parse_args(argv)
    with open(args.operations) as handle:
        operations = parse(handle.read())
    changes, reads, end = schedule(operations)
    os.makedirs(os.path.dirname(os.path.abspath(args.vectors)), exist_ok=True)
    with open(args.vectors, "w") as handle:
        handle.write(vector_text(changes))
    print(f"patterns: {args.operations}: {len(operations)} operations, {len(reads)} reads, "
          f"ends at {end:.1f} ns, written to {args.vectors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
