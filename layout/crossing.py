# Crossing pair layout

import math
import os
import sys

import klayout.db as db

# Layers of the kit (GDS layer, datatype)
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "met2_label": (69, 5), "met2_pin": (69, 16),
}

# Column pitch of every contact, gate and tap column
# A 0.26 um via landing on each column leaves 0.2 um of metal 1 between them.
PITCH = 0.46
TRACK = 0.46
WIRE = 0.26
NM = 1000


def nm(value):
    return int(round(value * NM / 5.0)) * 5


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.terminals = []
        self.span = [1e9, -1e9, 1e9, -1e9]

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.cell.shapes(self.layers[layer]).insert(
            db.Box(nm(left), nm(bottom), nm(right), nm(top)))
        if layer in ("diff", "tap", "nwell", "dnwell", "poly"):
            self.span = [min(self.span[0], left), max(self.span[1], right),
                         min(self.span[2], bottom), max(self.span[3], top)]

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def terminal(self, net, x, y):
        """Contact centre (x, y) whose metal 1 runs to the net's track, in front of the row or behind it."""
        self.terminals.append((net, x, y))


# Contacts on diffusion at x_contact, from y1 to y2, joined in local interconnect to the column at x
def contact_column(cell, x, x_contact, y1, y2):
    count = max(1, int((y2 - y1 - 0.12 + 0.17) / 0.34 + 1e-9))
    first = (y1 + y2) / 2 - (count - 1) * 0.17
    for index in range(count):
        cell.square("licon", x_contact, first + index * 0.34, 0.085)
    cell.box("li", x_contact - 0.085, first - 0.085 - 0.08, x_contact + 0.085, first + (count - 1) * 0.34 + 0.085 + 0.08)
    centre = first + (count - 1) // 2 * 0.34
    cell.box("li", min(x, x_contact) - 0.085, centre - 0.085, max(x, x_contact) + 0.085, centre + 0.085)
    cell.square("mcon", x, centre, 0.085)
    return centre


def reach(length):
    """Columns from a source or drain column to the gate; a long gate moves its contacts out."""
    return max(1, math.ceil((length / 2 + 0.14) / PITCH - 1e-9))


def transistor(cell, x, device, flip=False):
    """Draw one MOS whose source column is at x (its drain if flipped); returns the diffusion box."""
    name, kind, width, length, drain, gate, source = device
    left, right = (drain, source) if flip else (source, drain)
    x_gate = x + reach(length) * PITCH
    x_right = x + 2 * reach(length) * PITCH

    # Diffusion of the smallest contacted length, as in the schematic's junction areas
    contact_left = x_gate - length / 2 - 0.14
    contact_right = x_gate + length / 2 + 0.14
    cell.box("diff", contact_left - 0.145, 0, contact_right + 0.145, width)
    if kind.endswith("lvt"):
        cell.box("lvtn", contact_left - 0.325, -0.18, contact_right + 0.325, width + 0.18)

    # Gate and its contact head above the diffusion
    cell.box("poly", x_gate - length / 2, -0.13, x_gate + length / 2, width + 0.30)
    cell.box("poly", x_gate - 0.135, width + 0.235, x_gate + 0.135, width + 0.565)
    cell.box("npc", x_gate - 0.185, width + 0.215, x_gate + 0.185, width + 0.585)
    cell.square("licon", x_gate, width + 0.40, 0.085)
    cell.box("li", x_gate - 0.085, width + 0.225, x_gate + 0.085, width + 0.575)
    cell.square("mcon", x_gate, width + 0.40, 0.085)
    cell.terminal(gate, x_gate, width + 0.40)

    # Source and drain columns
    cell.terminal(left, x, contact_column(cell, x, contact_left, 0, width))
    cell.terminal(right, x_right, contact_column(cell, x_right, contact_right, 0, width))
    return (contact_left - 0.145, contact_right + 0.145, width)


def body_tap(cell, x, net, kind):
    """Well or substrate tie, kind 'p' for a p-well or substrate, 'n' for an n-well."""
    cell.box("tap", x - 0.205, 0, x + 0.205, 0.57)
    cell.box("psdm" if kind == "p" else "nsdm", x - 0.33, -0.125, x + 0.33, 0.695)
    cell.terminal(net, x, contact_column(cell, x, x, 0, 0.57))
    return (x - 0.205, x + 0.205, 0.57)


def island(cell, x, body, kind, devices):
    """A tap and a row of devices sharing one body; returns the diffusion extent."""
    left, right, top = body_tap(cell, x, body, kind)
    implant = "psdm" if kind == "n" else "nsdm"
    segment = []

    # Place the devices three columns apart; a long gate keeps one more column from a tap
    x_next = x + PITCH
    after_tap = True
    for index, device in enumerate(devices):
        flip = device[-1] == "flip"
        device = device[:7]
        if after_tap and device[3] > 0.3:
            x_next += PITCH
        diff_left, right, height = transistor(cell, x_next, device, flip)
        segment.append((diff_left, right, height))
        top = max(top, height)
        x_next += (2 * reach(device[3]) + 1) * PITCH
        after_tap = False

        # Tie the body again every six devices, well inside the 15 um latch-up reach
        if (index % 6 == 5 and index + 1 < len(devices)) or index + 1 == len(devices):
            cell.box(implant, segment[0][0] - 0.125, -0.125, segment[-1][1] + 0.125,
                     max(item[2] for item in segment) + 0.125)
            segment = []
        if index % 6 == 5 and index + 1 < len(devices):
            x_tap = x_next + (PITCH if device[3] > 0.3 else 0)
            body_tap(cell, x_tap, body, kind)
            x_next = x_tap + PITCH
            after_tap = True
    return left, right, top


# Gaps between the outer edges of neighbouring groups (um)
GAP = {
    ("sub", "nwell"): 0.6, ("nwell", "sub"): 0.6, ("nwell", "nwell"): 1.4,
    ("sub", "dnw"): 1.0, ("dnw", "sub"): 1.0, ("nwell", "dnw"): 4.3, ("dnw", "nwell"): 4.3,
    ("sub", "sub"): 0.6,
}


def group(cell, x, spec):
    """Draw one well group at x; returns (outer left, outer right)."""
    kind = spec[0]
    if kind == "sub":
        left, right, _ = island(cell, x + 0.205, spec[1], "p", spec[2])
        return left, right
    if kind == "nwell":
        left, right, top = island(cell, x + 0.39, spec[1], "n", spec[2])
        cell.box("nwell", left - 0.18, -0.18, right + 0.18, top + 0.18)
        return left - 0.18, right + 0.18

    # Deep n-well with p-well holes and an n-well part for the top PMOS
    # The ring overlaps the deep n-well by 0.4 um outside and 1.03 um inside.
    ring_net, parts = spec[1], spec[2]
    cursor = x + 0.4 + 1.03 + 0.4
    holes = []
    tops = []
    for part in parts:
        part_kind, body, devices = part
        if part_kind == "pw":
            left, right, top = island(cell, cursor + 0.205, body, "p", devices)
            holes.append((left - 0.4, right + 0.4))
            tops.append(top)
            cursor = right + 0.4 + 0.9 + 0.4
        else:
            left, right, top = island(cell, cursor + 0.205 + 0.1, body, "n", devices)
            tops.append(top)
            cursor = right + 0.5 + 0.4
    top = max(tops)
    hole_bottom, hole_top = -0.4, top + 0.4
    dnw_left, dnw_right = x + 0.4, cursor - 0.4 + 1.03 - 0.4
    dnw_right = max(dnw_right, holes[-1][1] + 1.03)
    dnw_bottom, dnw_top = hole_bottom - 1.03, hole_top + 1.03
    cell.box("dnwell", dnw_left, dnw_bottom, dnw_right, dnw_top)
    ring = db.Region(db.Box(nm(dnw_left - 0.4), nm(dnw_bottom - 0.4), nm(dnw_right + 0.4), nm(dnw_top + 0.4)))
    for hole_left, hole_right in holes:
        ring -= db.Region(db.Box(nm(hole_left), nm(hole_bottom), nm(hole_right), nm(hole_top)))
    cell.cell.shapes(cell.layers["nwell"]).insert(ring)
    cell.span[2] = min(cell.span[2], dnw_bottom - 0.4)
    cell.span[3] = max(cell.span[3], dnw_top + 0.4)
    return dnw_left - 0.4, dnw_right + 0.4


def mim(cell, x, y, size):
    """MIM capacitor with its lower-left corner at (x, y), the top plate under a full via field."""
    cell.box("capm", x, y, x + size, y + size)
    cell.box("met3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    cell.box("met4", x, y, x + size, y + size)
    count = max(1, int((size - 0.6 + 0.2) / 0.4))
    start = x + (size - (count - 1) * 0.4) / 2
    for i in range(count):
        for j in range(count):
            cell.square("via3", start + i * 0.4, y + (size - (count - 1) * 0.4) / 2 + j * 0.4, 0.1)


def via2(cell, x, y):
    cell.square("via2", x, y, 0.1)
    cell.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    cell.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def sharing(entry):
    """Nets of one track entry: a net, a tuple of nets with apart spans, or None for a spare track."""
    if entry is None:
        return ()
    return entry if isinstance(entry, tuple) else (entry,)


def frange(start, stop, step):
    count = int((stop - start) / step)
    return [start + index * step for index in range(count + 1)]


def row(cell, groups, back_order):
    x = 0.0
    previous = None
    for spec in groups:
        if previous is not None:
            x += GAP[(previous, spec[0])]
        _, x = group(cell, x, spec)
        previous = spec[0]
    cell.columns = [x for _, x, _ in cell.terminals]

    # Route the nets listed behind the row on tracks of their own there
    # They then stay out of the channel, with short stubs and short tracks.
    cell.behind = {net: -0.75 - index * TRACK for index, entry in enumerate(back_order) for net in sharing(entry)}
    cell.behind_reach = {net: [] for net in cell.behind}
    front = []
    for net, x_column, y_contact in cell.terminals:
        if net not in cell.behind:
            front.append((net, x_column, y_contact - 0.145))
            continue
        y_track = cell.behind[net]
        cell.box("met1", x_column - WIRE / 2, y_track - 0.16, x_column + WIRE / 2, y_contact + 0.145)
        cell.square("via1", x_column, y_track, 0.075)
        cell.behind_reach[net].append(x_column)
    cell.terminals = front


def draw(name, lower, upper, lower_order, upper_order, lower_behind, upper_behind, mim_row, mims, ports):
    """Two rows facing a channel, each with tracks behind it; the capacitors lie beyond mim_row ('lower' or 'upper')."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, name)

    # Place both rows facing up, the upper one in a cell of its own
    row(cell, lower, lower_behind)
    above = Cell(layout, name + "_upper")
    row(above, upper, upper_behind)
    outer = cell if mim_row == "lower" else above

    # Check that every net has its tracks
    plates = {net for item in mims for net in item[1:3]} - set(outer.behind)
    lower_nets = {net for net, _, _ in cell.terminals} | (plates if mim_row == "lower" else set())
    upper_nets = {net for net, _, _ in above.terminals} | (plates if mim_row == "upper" else set())
    for nets, order, band in ((lower_nets, lower_order, "lower"), (upper_nets, upper_order, "upper")):
        order = [net for entry in order for net in sharing(entry)]
        if nets != set(order) or len(order) != len(set(order)):
            sys.exit(f"layout: {name}: the {band} tracks {sorted(order)} do not match the nets {sorted(nets)}")

    # Stack the lower band of tracks for the lower row under the upper band
    # A net of both rows has a track in each band, joined in a free window, so
    # that no column of one row crosses a column of the other.
    base = cell.span[3] + 0.8
    low = {net: base + index * TRACK for index, entry in enumerate(lower_order) for net in sharing(entry)}
    high = {net: base + (len(lower_order) + index) * TRACK
            for index, entry in enumerate(upper_order) for net in sharing(entry)}
    channel_top = base + (len(lower_order) + len(upper_order) - 1) * TRACK

    # Mirror the upper row over the channel, right ends aligned
    shift_x = cell.span[1] - above.span[1]
    shift_y = channel_top + 0.8 + above.span[3]
    mirror = db.Trans(db.Trans.M0, db.Vector(nm(shift_x), nm(shift_y)))
    for key, index in above.layers.items():
        region = db.Region(above.cell.begin_shapes_rec(index)).transformed(mirror)
        cell.cell.shapes(cell.layers[key]).insert(region)
    right_end = max(cell.columns + [x + shift_x for x in above.columns])
    layout.delete_cell(above.cell.cell_index())
    reach = {("low", net): [] for net in low} | {("high", net): [] for net in high}
    tracks = {"low": low, "high": high, "below": dict(cell.behind),
              "above": {net: shift_y - y for net, y in above.behind.items()}}
    for net, columns in cell.behind_reach.items():
        reach[("below", net)] = list(columns)
    for net, columns in above.behind_reach.items():
        reach[("above", net)] = [x + shift_x for x in columns]
    behind_band = "above" if mim_row == "upper" else "below"
    behind = tracks[behind_band]

    # Raise the lower columns and drop the upper ones to their tracks
    for net, x_column, y_start in cell.terminals:
        y_track = low[net]
        cell.box("met1", x_column - WIRE / 2, y_start, x_column + WIRE / 2, y_track + 0.16)
        cell.square("via1", x_column, y_track, 0.075)
        reach[("low", net)].append(x_column)
    for net, x_column, y_start in above.terminals:
        x_column, y_start = x_column + shift_x, shift_y - y_start
        y_track = high[net]
        cell.box("met1", x_column - WIRE / 2, y_track - 0.16, x_column + WIRE / 2, y_start)
        cell.square("via1", x_column, y_track, 0.075)
        reach[("high", net)].append(x_column)

    # Place the capacitors beyond that row and its tracks, the last one at the right end
    # Their plates reach their tracks in metal 3, over which no other plate lies.
    strip = sum(size + 2 * 1.6 + 0.25 for size, _, _ in mims) - 1.6
    x_cap = right_end - strip + 0.5
    front_band, front = ("high", high) if mim_row == "upper" else ("low", low)
    for size, top_net, bottom_net in mims:
        if mim_row == "upper":
            y_cap = max([shift_y - above.span[2]] + list(behind.values())) + 0.8
            y_near, y_far = y_cap, y_cap + size
        else:
            y_cap = min([cell.span[2]] + list(behind.values())) - 0.8 - size
            y_near, y_far = y_cap + size, y_cap
        step = 1 if y_far > y_near else -1
        mim(cell, x_cap, y_cap, size)
        x_bottom = x_cap - 0.5
        cell.box("met3", x_bottom - 0.2, y_cap - 0.14, x_cap, y_cap + size + 0.14)
        band = behind_band if bottom_net in behind else front_band
        y_track = (behind if bottom_net in behind else front)[bottom_net]
        cell.box("met3", x_bottom - 0.2, y_track, x_bottom + 0.2, y_near + step * 0.1)
        cell.box("met3", x_bottom - 0.2, y_track - 0.4, x_bottom + 0.2, y_track + 0.4)
        via2(cell, x_bottom, y_track)
        reach[(band, bottom_net)].append(x_bottom)
        x_top = x_cap + size + 1.6
        y_via = y_near + step * 0.8
        cell.box("met4", x_cap + size - 0.5, y_via - 0.3, x_top + 0.25, y_via + 0.3)
        cell.square("via3", x_top, y_via, 0.1)
        band = behind_band if top_net in behind else front_band
        y_track = (behind if top_net in behind else front)[top_net]
        cell.box("met3", x_top - 0.2, min(y_track, y_via) - 0.4, x_top + 0.2, max(y_track, y_via) + 0.4)
        via2(cell, x_top, y_track)
        reach[(band, top_net)].append(x_top)
        x_cap = x_top + 0.25 + 1.6

    # Join the two tracks of each shared net in the free window nearest its columns
    columns = [x for _, x, _ in cell.terminals] + [x + shift_x for _, x, _ in above.terminals]
    for net in high:
        if net not in low:
            continue
        centre = sum(reach[("low", net)] + reach[("high", net)]) / len(reach[("low", net)] + reach[("high", net)])
        candidates = [nm(x) / NM for x in frange(min(columns) - 2, right_end + 8, 0.005)]
        x_join = min((x for x in candidates if all(abs(x - other) >= PITCH for other in columns)),
                     key=lambda x: abs(x - centre))
        columns.append(x_join)
        cell.box("met1", x_join - WIRE / 2, low[net] - 0.16, x_join + WIRE / 2, high[net] + 0.16)
        cell.square("via1", x_join, low[net], 0.075)
        cell.square("via1", x_join, high[net], 0.075)
        reach[("low", net)].append(x_join)
        reach[("high", net)].append(x_join)

    # Check that nets sharing a track keep clear of each other
    for band, order in (("low", lower_order), ("high", upper_order), ("below", lower_behind), ("above", upper_behind)):
        for entry in order:
            spans = sorted((min(reach[(band, net)]), max(reach[(band, net)]), net) for net in sharing(entry))
            for (_, right, first), (left, _, second) in zip(spans, spans[1:]):
                if left - right < 1.0:
                    sys.exit(f"layout: {name}: {first} and {second} overlap on their shared track")

    # Draw each track over the columns that reach it, and label the ports once
    labelled = set()
    for (band, net), columns in reach.items():
        y_track = tracks[band][net]
        left, right = min(columns) - 0.2, max(columns) + 0.2
        cell.box("met2", left, y_track - WIRE / 2, right, y_track + WIRE / 2)
        if net in ports and net not in labelled:
            labelled.add(net)
            cell.box("met2_pin", left, y_track - WIRE / 2, right, y_track + WIRE / 2)
            cell.cell.shapes(cell.layers["met2_label"]).insert(db.Text(net, db.Trans(db.Point(nm(left + 0.1), nm(y_track)))))
    return layout


def write(layout, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"layout: wrote {path}")


# Up crossing
# The lower row holds the bottom input stage, the bypass gates and the n-wells
# of the bypass clamps. The upper row is one deep n-well at vtop, whose holes are
# the top NMOS p-wells and the two shield p-wells, then the hot n-wells of the
# shield clamps. The latch, shield and output nets run behind the upper row and
# the capacitors lie beyond them, because the up cell's latch and output nets
# are charged from vtop and every femtofarad on them costs top-rail current.
LS_UP_LOWER = [
    ("sub", "vss", [
        ("XQ1N", "n", 0.84, 0.15, "input_b", "in", "vss"),
        ("XQ2N", "n", 0.84, 0.15, "sense", "input_b", "vss"),
        ("XQ3N", "n", 0.42, 0.5, "input_b", "sense", "vss"),
        ("XSBN", "n", 1.26, 0.15, "sense_b", "sense", "vss"),
        ("XI1N", "n", 1.25, 0.15, "drive_neg", "sense", "vss"),
        ("XI2N", "n", 1.0, 0.15, "drive_pos", "sense_b", "vss"),
        ("XTBN", "n", 1.5, 0.15, "pass_neg", "snd_b", "drive_neg"),
        ("XTAN", "n", 1.5, 0.15, "pass_pos", "snd_b", "drive_pos", "flip"),
    ]),
    ("nwell", "vdd", [
        ("XQ1P", "p", 1.68, 0.15, "input_b", "in", "vdd"),
        ("XQ2P", "p", 1.68, 0.15, "sense", "input_b", "vdd"),
        ("XQ3P", "p", 0.42, 0.5, "input_b", "sense", "vdd"),
        ("XSBP", "p", 2.52, 0.15, "sense_b", "sense", "vdd"),
        ("XI1P", "p", 2.5, 0.15, "drive_neg", "sense", "vdd"),
        ("XI2P", "p", 2.0, 0.15, "drive_pos", "sense_b", "vdd"),
        ("XTBP", "p", 1.5, 0.15, "pass_neg", "snd", "drive_neg"),
        ("XTAP", "p", 1.5, 0.15, "pass_pos", "snd", "drive_pos", "flip"),
        ("XHAN", "p", 0.42, 0.15, "pass_neg", "snd_b", "vdd"),
        ("XHAP", "p", 0.42, 0.15, "pass_pos", "snd_b", "vdd", "flip"),
    ]),
    ("nwell", "clamp_neg", [("XBCN", "plvt", 1.5, 0.35, "clamp_neg", "vmid", "pass_neg")]),
    ("nwell", "clamp_pos", [("XBCP", "plvt", 1.5, 0.35, "clamp_pos", "vmid", "pass_pos")]),
]

LS_UP_UPPER = [
    ("dnw", "vtop", [
        ("pw", "vmid", [
            ("XHLN", "n", 0.42, 4.0, "clamp_neg_hold", "vtop", "vmid"),
            ("XHCN", "n", 0.42, 0.15, "clamp_neg", "rel", "clamp_neg_hold"),
            ("XHCP", "n", 0.42, 0.15, "clamp_pos", "rel", "clamp_pos_hold", "flip"),
            ("XHLP", "n", 0.42, 4.0, "clamp_pos_hold", "vtop", "vmid", "flip"),
            ("XRBN", "n", 1.5, 0.15, "restore_neg", "rel_b", "clamp_neg"),
            ("XRAN", "n", 1.5, 0.15, "restore_pos", "rel_b", "clamp_pos", "flip"),
            ("XEN", "n", 0.42, 0.3, "restore_neg", "restore_pos", "vmid"),
            ("XEP", "n", 0.42, 0.3, "restore_pos", "restore_neg", "vmid", "flip"),
            ("XHEN", "n", 0.42, 0.15, "restore_neg", "rel", "vmid"),
            ("XHEP", "n", 0.42, 0.15, "restore_pos", "rel", "vmid", "flip"),
            ("XMBN", "n", 0.84, 0.15, "mux_neg", "sel_b", "restore_neg", "flip"),
            ("XUN", "n", 0.65, 0.15, "out", "mux_neg", "vmid", "flip"),
            ("XMSN", "n", 0.84, 0.15, "mux_neg", "sel", "shift_neg"),
        ]),
        ("nw", "vtop", [
            ("XMSP", "p", 0.84, 0.15, "mux_neg", "sel_b", "shift_neg", "flip"),
            ("XUP", "p", 1.3, 0.15, "out", "mux_neg", "vtop"),
            ("XMBP", "p", 0.84, 0.15, "mux_neg", "sel", "restore_neg"),
            ("XRBP", "p", 1.5, 0.15, "restore_neg", "rel", "clamp_neg"),
            ("XRAP", "p", 1.5, 0.15, "restore_pos", "rel", "clamp_pos", "flip"),
            ("XOP", "p", 0.84, 0.15, "shift_neg", "latch_pos", "vtop"),
            ("XLP", "p", 0.42, 0.15, "latch_pos", "latch_neg", "vtop", "flip"),
            ("XLN", "p", 0.42, 0.15, "latch_neg", "latch_pos", "vtop"),
        ]),
        ("pw", "vmid", [
            ("XON", "n", 0.42, 0.15, "shift_neg", "latch_pos", "vmid", "flip"),
            ("XKP", "n", 0.42, 0.15, "latch_pos", "latch_neg", "vmid"),
            ("XKN", "n", 0.42, 0.15, "latch_neg", "latch_pos", "vmid", "flip"),
            ("XFP", "n", 0.84, 0.15, "latch_pos", "restore_neg", "vmid"),
            ("XFN", "n", 0.84, 0.15, "latch_neg", "restore_pos", "vmid", "flip"),
        ]),
        ("pw", "drive_neg", [("XSN", "nlvt", 1.0, 0.15, "shield_neg", "vdd", "drive_neg")]),
        ("pw", "drive_pos", [("XSP", "nlvt", 1.0, 0.15, "shield_pos", "vdd", "drive_pos")]),
    ]),
    ("nwell", "latch_neg", [
        ("XCN", "p", 1.0, 0.15, "shield_neg", "vmid", "latch_neg"),
        ("XDN", "p", 0.7, 0.15, "vmid", "shield_neg", "latch_neg"),
    ]),
    ("nwell", "latch_pos", [
        ("XCP", "p", 1.0, 0.15, "shield_pos", "vmid", "latch_pos"),
        ("XDP", "p", 0.7, 0.15, "vmid", "shield_pos", "latch_pos"),
    ]),
]

# Tracks from the bottom of the channel up, one band for each row
# Nets of opposite phase are kept apart by a quiet net or a spare track. In the
# up cell the clamp nodes, which only a weak device holds, lie between vtop and
# vmid, away from the selects whose edges would kick them.
LS_UP_LOWER_TRACKS = ["in", "input_b", "sense", "sense_b", "vss", "pass_neg", "snd", "pass_pos", "snd_b", "vdd",
                      "clamp_neg", "vmid", "clamp_pos", "drive_neg", "drive_pos"]
LS_UP_UPPER_TRACKS = ["rel", None, "rel_b", "vtop", "clamp_neg", "clamp_neg_hold", "clamp_pos_hold", "clamp_pos",
                      "vmid", "restore_neg", "sel", "restore_pos", "sel_b", "vdd", "drive_pos", None, "drive_neg"]

# Tracks behind the upper row, outward, for the nets that the capacitors move and the output stage
LS_UP_BEHIND = [("out", "shield_neg"), ("mux_neg", "latch_neg"), "shift_neg", None, "latch_pos", "shield_pos"]

LS_UP_CAPACITORS = [(9.0, "latch_neg", "drive_neg"), (9.0, "latch_pos", "drive_pos"),
                    (2.0, "shield_neg", "drive_neg"), (2.0, "shield_pos", "drive_pos")]

# Down crossing
# The upper row is the top-domain input stage and bypass gates in one deep
# n-well at vtop. The lower row holds the bottom output stage and latch, the
# isolated p-wells of the shield clamps and bypass clamps in a deep n-well at
# vdd, and the hot n-wells of the shields, with the tracks behind it and the
# capacitors beyond them.
LS_DN_LOWER = [
    ("nwell", "vdd", [
        ("XHEN", "p", 0.42, 0.15, "restore_neg", "rel_b", "vdd"),
        ("XHEP", "p", 0.42, 0.15, "restore_pos", "rel_b", "vdd", "flip"),
        ("XEN", "p", 0.42, 0.3, "restore_neg", "restore_pos", "vdd"),
        ("XEP", "p", 0.42, 0.3, "restore_pos", "restore_neg", "vdd", "flip"),
        ("XHLN", "p", 0.42, 4.0, "clamp_neg_hold", "vss", "vdd"),
        ("XHCN", "p", 0.42, 0.15, "clamp_neg", "rel_b", "clamp_neg_hold"),
        ("XHCP", "p", 0.42, 0.15, "clamp_pos", "rel_b", "clamp_pos_hold", "flip"),
        ("XHLP", "p", 0.42, 4.0, "clamp_pos_hold", "vss", "vdd", "flip"),
        ("XRBP", "p", 0.84, 0.15, "restore_neg", "rel", "clamp_neg"),
        ("XRAP", "p", 0.84, 0.15, "restore_pos", "rel", "clamp_pos", "flip"),
        ("XMBP", "p", 0.84, 0.15, "mux_neg", "sel", "restore_neg", "flip"),
        ("XUP", "p", 2.0, 0.15, "out", "mux_neg", "vdd"),
        ("XMSP", "p", 0.84, 0.15, "mux_neg", "sel_b", "shift_neg", "flip"),
        ("XOQ", "p", 1.0, 0.15, "shift_neg", "sel", "vdd", "flip"),
        ("XOP", "p", 1.68, 0.15, "shift_neg", "latch_pos", "vdd", "flip"),
        ("XOH", "p", 0.42, 0.15, "output_series", "sel", "vdd"),
    ]),
    ("sub", "vss", [
        ("XOS", "n", 1.68, 0.15, "output_series", "sel", "vss", "flip"),
        ("XON", "n", 1.68, 0.15, "shift_neg", "latch_pos", "output_series", "flip"),
        ("XMSN", "n", 0.84, 0.15, "mux_neg", "sel", "shift_neg", "flip"),
        ("XUN", "n", 1.0, 0.15, "out", "mux_neg", "vss"),
        ("XMBN", "n", 0.84, 0.15, "mux_neg", "sel_b", "restore_neg", "flip"),
        ("XRBN", "n", 0.84, 0.15, "restore_neg", "rel_b", "clamp_neg"),
        ("XRAN", "n", 0.84, 0.15, "restore_pos", "rel_b", "clamp_pos", "flip"),
        ("XLP", "n", 0.42, 0.5, "latch_pos", "latch_neg", "vss"),
        ("XLN", "n", 0.42, 0.5, "latch_neg", "latch_pos", "vss", "flip"),
    ]),
    ("nwell", "vdd", [
        ("XKN", "p", 0.42, 0.15, "latch_neg", "latch_pos", "vdd"),
        ("XKP", "p", 0.42, 0.15, "latch_pos", "latch_neg", "vdd", "flip"),
        ("XFN", "p", 1.68, 0.15, "latch_neg", "restore_pos", "vdd"),
        ("XFP", "p", 1.68, 0.15, "latch_pos", "restore_neg", "vdd", "flip"),
    ]),
    ("dnw", "vdd", [
        ("pw", "clamp_neg", [("XBCN", "n", 0.84, 0.15, "clamp_neg", "vdd", "pass_neg")]),
        ("pw", "clamp_pos", [("XBCP", "n", 0.84, 0.15, "clamp_pos", "vdd", "pass_pos")]),
        ("pw", "latch_neg", [
            ("XCN", "nlvt", 1.5, 0.15, "shield_neg", "vdd", "latch_neg"),
            ("XDN", "n", 0.7, 0.15, "vdd", "shield_neg", "latch_neg"),
        ]),
        ("pw", "latch_pos", [
            ("XCP", "nlvt", 1.5, 0.15, "shield_pos", "vdd", "latch_pos"),
            ("XDP", "n", 0.7, 0.15, "vdd", "shield_pos", "latch_pos"),
        ]),
        ("nw", "vdd", []),
    ]),
    ("nwell", "drive_neg", [("XSN", "p", 1.68, 0.15, "shield_neg", "vmid", "drive_neg")]),
    ("nwell", "drive_pos", [("XSP", "p", 1.68, 0.15, "shield_pos", "vmid", "drive_pos")]),
]

LS_DN_UPPER = [
    ("dnw", "vtop", [
        ("pw", "vmid", [
            ("XHAN", "n", 0.42, 0.15, "pass_neg", "snd", "vmid"),
            ("XHAP", "n", 0.42, 0.15, "pass_pos", "snd", "vmid", "flip"),
            ("XQ1N", "n", 0.84, 0.15, "input_b", "in", "vmid"),
            ("XQ2N", "n", 0.84, 0.15, "sense", "input_b", "vmid"),
            ("XQ3N", "n", 0.42, 0.5, "input_b", "sense", "vmid"),
            ("XSBN", "n", 1.26, 0.15, "sense_b", "sense", "vmid"),
            ("XI1N", "n", 1.25, 0.15, "drive_neg", "sense", "vmid"),
            ("XI2N", "n", 1.0, 0.15, "drive_pos", "sense_b", "vmid"),
            ("XTBN", "n", 0.84, 0.15, "pass_neg", "snd_b", "drive_neg"),
            ("XTAN", "n", 0.84, 0.15, "pass_pos", "snd_b", "drive_pos", "flip"),
        ]),
        ("nw", "vtop", [
            ("XQ1P", "p", 1.68, 0.15, "input_b", "in", "vtop"),
            ("XQ2P", "p", 1.68, 0.15, "sense", "input_b", "vtop"),
            ("XQ3P", "p", 0.42, 0.5, "input_b", "sense", "vtop"),
            ("XSBP", "p", 2.52, 0.15, "sense_b", "sense", "vtop"),
            ("XI1P", "p", 2.5, 0.15, "drive_neg", "sense", "vtop"),
            ("XI2P", "p", 2.0, 0.15, "drive_pos", "sense_b", "vtop"),
            ("XTBP", "p", 0.84, 0.15, "pass_neg", "snd", "drive_neg"),
            ("XTAP", "p", 0.84, 0.15, "pass_pos", "snd", "drive_pos", "flip"),
        ]),
    ]),
]

LS_DN_LOWER_TRACKS = ["vss", "sel", "sel_b", "clamp_neg_hold", "rel", "rel_b", "clamp_pos_hold", "restore_neg", "vdd",
                      "restore_pos", "clamp_neg", "vmid",
                      "clamp_pos", "pass_neg", "pass_pos", "drive_neg", None, "drive_pos"]
LS_DN_UPPER_TRACKS = ["drive_pos", None, "drive_neg", "pass_neg", "snd_b", "pass_pos", "snd",
                      "vmid", "sense_b", "sense", "input_b", "in", "vtop"]
LS_DN_BEHIND = [("out", "shield_neg"), ("mux_neg", "latch_neg"), "shift_neg", None, "latch_pos",
                ("output_series", "shield_pos")]
LS_DN_CAPACITORS = [(9.0, "latch_neg", "drive_neg"), (9.0, "latch_pos", "drive_pos")]

PORTS = ["in", "out", "snd", "snd_b", "rel", "rel_b", "sel", "sel_b", "vss", "vdd", "vmid", "vtop"]


def main():
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    out = os.path.join(root, "build", "gds")
    layout = draw("ls_up", LS_UP_LOWER, LS_UP_UPPER, LS_UP_LOWER_TRACKS, LS_UP_UPPER_TRACKS, (), LS_UP_BEHIND, "upper",
                  LS_UP_CAPACITORS, PORTS)
    write(layout, os.path.join(out, "ls_up.gds"))
    layout = draw("ls_dn", LS_DN_LOWER, LS_DN_UPPER, LS_DN_LOWER_TRACKS, LS_DN_UPPER_TRACKS, LS_DN_BEHIND, (), "lower",
                  LS_DN_CAPACITORS, PORTS)
    write(layout, os.path.join(out, "ls_dn.gds"))


if __name__ == "__main__":
    main()
