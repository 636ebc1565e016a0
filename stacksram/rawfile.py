"""ngspice raw file reader"""

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Return {name: array} for the first plot of an ngspice raw file, real data only."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob:
        raise RawError(f"{path}: empty file")

    # Read the header lines up to the data marker
    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: no data section")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count < 1:
                raise RawError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            marker = line.split(":")[0]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    flags = header.get("flags", "").lower()
    if "complex" in flags:
        raise RawError(f"{path}: complex data is not read here")
    points = int(header.get("no. points", "-1"))
    if points < 1 or not names:
        raise RawError(f"{path}: header gives no points or no variables")

    # Read the values
    width = len(names)
    if marker == "Binary":
        needed = points * width * 8
        chunk = blob[position:position + needed]
        if len(chunk) < needed:
            raise RawError(f"{path}: {len(chunk)} bytes of data where {needed} are due")
        data = np.frombuffer(chunk, dtype="<f8").reshape(points, width)
    else:
        tokens = blob[position:].decode("latin-1").split()
        data = np.empty((points, width))
        index = 0
        for point in range(points):
            if index >= len(tokens) or int(tokens[index]) != point:
                raise RawError(f"{path}: point {point} missing in the value list")
            index += 1
            for variable in range(width):
                if index >= len(tokens):
                    raise RawError(f"{path}: value list ends early at point {point}")
                data[point, variable] = float(tokens[index].split(",")[0])
                index += 1
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: data holds NaN or infinity")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def write_raw(path, vectors, binary=True):
    """Write real vectors as an ngspice raw file, for tests and tools."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        "Title: written by stacksram",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        if binary:
            handle.write(b"Binary:\n")
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(b"Values:\n")
            for point, row in enumerate(table):
                handle.write(f" {point}".encode())
                for value in row:
                    handle.write(f"\t{value:.12e}\n".encode())
