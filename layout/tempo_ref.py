import os
import string
import sys
from pathlib import Path

import klayout.db as db

# SIZES
# Mirrors spice/tempo_ref.spice. MOS rows are "name": (type, w, l, drain, gate, source), in um, with
# an optional copy count for an instance with m=N mult=N; its copies are drawn side by side.
MOS = {
    # core branch 0
    "mpc0": ("p", 20, 8, "vbpc", "vbc", "p0"),
    "mnc0": ("n", 10, 2, "vbpc", "vnc", "m0d"),
    # core branch 1
    "mpc1": ("p", 20, 8, "vg", "vbc", "p1"),
    "mnc1": ("n", 10, 2, "vg", "vnc", "m1d"),
    # replica
    "mp2": ("p", 10, 20, "p2", "vbpc", "vdd"),
    "mpc2": ("p", 10, 8, "nrep", "vbc", "p2"),
    "mnda": ("n", 4, 20, "nrep", "nrep", "vss"),
    "mndb": ("n", 4, 20, "nrep", "nrep", "vss"),
    "mndc": ("n", 4, 20, "nrep", "nrep", "vss"),
    "mndd": ("n", 4, 20, "nrep", "nrep", "vss"),
    # exported mirror gate
    "mns1a": ("n", 4, 20, "ns1", "nrep", "vss"),
    "mns1b": ("n", 4, 20, "ns1", "nrep", "vss"),
    "mns1c": ("n", 4, 20, "ns1", "nrep", "vss"),
    "mns1d": ("n", 4, 20, "ns1", "nrep", "vss"),
    "mnsc1": ("n", 5, 2, "vbp", "vnc", "ns1"),
    # cascode bias
    "mns2a": ("n", 4, 20, "vbc", "nrep", "vss"),
    "mns2b": ("n", 4, 20, "vbc", "nrep", "vss"),
    "mpb0": ("p", 1.2, 20, "mpbm", "vbc", "vdd"),
    "mpb1": ("p", 1.2, 20, "vbc", "vbc", "mpbm"),
    "mpn": ("p", 5, 20, "vnc", "vbpc", "vdd"),
    "mnb0": ("n", 2.5, 2, "vnc", "vnc", "nb0"),
    "mnb1": ("n", 1, 20, "nb0", "nb0", "nb1"),
    "mnb2": ("n", 1, 20, "nb1", "nb0", "vss"),
    # start-up
    "mps": ("p", 2, 20, "sense", "vbpc", "vdd"),
    "msd": ("n", 0.42, 4, "sense", "sense", "vss"),
    "mks": ("n", 4, 4, "kick", "sense", "vss"),
    "mlbn": ("n", 1, 1, "kickb", "kick", "vss"),
    "mlc": ("p", 0.42, 4, "kick2", "kickb", "vdd"),
    "mlcn": ("n", 0.42, 4, "kick2", "kickb", "vss"),
    "mk1": ("n", 0.42, 10, "vbc", "kick2", "vss"),
    "mk2": ("p", 0.42, 10, "vnc", "kickb", "vdd"),
}
for unit in range(20):
    MOS[f"mpu{unit}"] = ("p", 1, 20, f"pu{unit}", "vbp", "vdd")
    MOS[f"mpuc{unit}"] = ("p", 1, 2, "vbp", "vbc", f"pu{unit}")

# Series stacks, "name": (type, w, l, depth, drain, gate, source). The units are name + a, b, ... from
# the drain, joined by nets name + s1, s2, ...; a stack of depth 1 is the device name itself.
STACKS = {
    "mp0": ("p", 20, 20, 1, "p0", "vbpc", "vdd"),
    "mp1": ("p", 20, 20, 1, "p1", "vbpc", "vdd"),
    "m0": ("n", 8.3, 20, 3, "m0d", "vg", "s0"),
    "m1": ("n", 12.63, 20, 3, "m1d", "vg", "s1"),
    "mla": ("p", 0.42, 20, 16, "kick", "vss", "vdd"),
    "mlb": ("p", 0.42, 20, 1, "kickb", "kick", "vdd"),
    "mkg": ("p", 0.42, 12, 2, "vg", "kickb", "vdd"),
}
for stack, (kind, w, l, depth, drain, gate, source) in STACKS.items():
    nets = [drain] + [f"{stack}s{step}" for step in range(1, depth)] + [source]
    for step in range(depth):
        name = stack if depth == 1 else stack + string.ascii_lowercase[step]
        if name in MOS:
            sys.exit(f"stack unit {name} is already a device")
        MOS[name] = (kind, w, l, nets[step], gate, nets[step + 1])

# res_high_po chains, "name": (w, body l, segments, segments a column, first net, last net)
RESISTORS = {
    "r0": (1.41, 19.165, 16, 1, "s0", "e0"),
    "r1": (1.41, 0.51, 200, 5, "s1", "e1"),
}

# pnp_05v5_W3p40L3p40 emitters: the 3x3 array by rows from the bottom, then the start-up sense unit
PNP_ARRAY = [["e0", "e0", "e0"], ["e0", "e1", "e0"], ["e0", "e0", "e0"]]
PNP_SINGLE = []

# cap_mim_m3_1, "name": (w, l, top plate, bottom plate)
CAPACITORS = {}


def units(stack, mirrored=False):
    """Row entries of a stack from its source to its drain, or drain first and flipped when mirrored."""
    depth = STACKS[stack][3]
    names = [stack] if depth == 1 else [stack + string.ascii_lowercase[step] for step in range(depth)]
    return [name + "*" for name in names] if mirrored else names[::-1]


def split(names, most):
    """Names in the fewest rows of at most most entries, the rows as even as they can be."""
    count = -(-len(names) // most)
    edges = [round(index * len(names) / count) for index in range(count + 1)]
    return [names[edges[index]:edges[index + 1]] for index in range(count)]


def pair_rows(first, second, most=4):
    """Units of two matched stacks taken in turn, each row between two dummies."""
    turns = [name for pair in zip(units(first), units(second)) for name in pair]
    return [["dummy", *row, "dummy"] for row in split(turns, 2 * most)]


# MOS rows from the bottom up, one device type a row. A trailing "*" puts the drain on the left,
# "name:N" places N of a device's copies (all of them by default), and "dummy" copies the larger of
# its neighbours with every terminal on the rail.
ROWS = [
    *pair_rows("m0", "m1"),
    ["dummy", "mnc0*", "mnc1", "dummy", "mnsc1", "mnb0", "mlbn", "mlcn", "mk1", "mnb1", "mnb2", "mks", "msd", "mns2a", "mns2b"],
    ["mnda", "mndb", "mndc", "mndd", "mns1a", "mns1b", "mns1c", "mns1d"],
    ["mp2", "dummy", *units("mp0", mirrored=True), *units("mp1"), "dummy", "mpn"],
    ["mpc2", "dummy", "mpc0*", "mpc1", "dummy", "mpb0", "mpb1"],
    [name for unit in range(0, 7) for name in (f"mpu{unit}", f"mpuc{unit}")],
    [name for unit in range(7, 14) for name in (f"mpu{unit}", f"mpuc{unit}")],
    [name for unit in range(14, 20) for name in (f"mpu{unit}", f"mpuc{unit}")],
    *split(units("mla"), 8),
    [*units("mlb"), "mlc", "mk2", *units("mkg"), "mps"],
]

PORTS = ["vdd", "vss", "vbp", "vbc"]

# Spines from the devices outwards. vbpc sits among nets that follow vdd and vg at the far end
# beside vss and e0, because wiring capacitance from either to a net that holds still on a supply
# step kicks vg, and the loop takes about 10 us to pull it back.
SPINE_FIRST = ["vbc", "vbp", "vbpc", "vdd"]
SPINE_LAST = ["e0", "vg", "vss"]
RAIL = {"n": "vss", "p": "vdd"}

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "capm": (89, 44), "met3_label": (70, 5), "met3_pin": (70, 16),
}

# RULES
GRID = 0.005
SD = 0.29              # diffusion beyond the gate, as in the schematic's ad and as
GAP = 0.8              # between diffusion islands
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
SPINE_PITCH = 1.0
SPINE_WIDTH = 0.4
TAP_HEIGHT = 0.41
HEAD_DEPTH = 0.57      # poly contacts 0.4 um from the diffusion, clear of the implant edge
PNP_PITCH = 6.44       # collector rings of neighbouring units overlap exactly
RESISTOR_PITCH = 2.41
RESISTOR_HEAD = 2.08   # poly beyond the body, around the 2 um contact slots
RESISTOR_GAP = 0.6     # between segments in a column, poly.9 asks 0.48
# A chain runs through every column end, so its terminals are wide and meet their track through
# a row of vias, which keeps each link between columns to a few ohms.
RESISTOR_TERMINAL_WIDTH = 1.2
RESISTOR_TERMINAL_VIAS = (-0.32, 0.0, 0.32)
KIT_GDS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
KIT_PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.terminals = []  # (net, x, y, band side, layer)

    def box(self, layer, x0, y0, x1, y1, cell=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        (cell or self.top).shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Centred array of square cuts inside the box."""
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1) / 2 - (columns - 1) * pitch / 2
        bottom = (y0 + y1) / 2 - (rows - 1) * pitch / 2
        for column in range(columns):
            for row in range(rows):
                self.square(layer, left + column * pitch, bottom + row * pitch, size)

    # VIAS
    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, 0.32)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.37)
        self.square("met3", x, y, 0.5)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, 0.5)
        self.square("met4", x, y, 0.5)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.square("li", x, y, 0.33)
        self.square("met1", x, y, 0.29)

    # DEVICES
    def mos(self, x, y, w, l, left, gate, right):
        """One transistor with its gate along y, diffusion from x, y. Returns the right edge."""
        gate_x0, gate_x1 = x + SD, x + SD + l
        right_x = gate_x1 + SD
        self.box("diff", x, y, right_x, y + w)
        self.box("poly", gate_x0, y - HEAD_DEPTH - 0.25, gate_x1, y + w + 0.2)

        # source and drain strips
        count = int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1
        cut_y0 = y + w / 2 - ((count - 1) * 0.34 + 0.17) / 2
        cut_y1 = y + w - (cut_y0 - y)
        for strip_x, net in ((x + 0.06, left), (gate_x1 + 0.06, right)):
            self.cuts("licon", strip_x, y + 0.06, strip_x + 0.17, y + w - 0.06, 0.17, 0.17)
            self.box("li", strip_x, min(y, cut_y0 - 0.08), strip_x + 0.17, max(y + w, cut_y1 + 0.08))
            self.cuts("mcon", strip_x, y + 0.06, strip_x + 0.17, y + w - 0.06, 0.17, 0.19)
            self.box("met1", strip_x - 0.03, y, strip_x + 0.2, y + w)
            self.terminals.append((net, strip_x + 0.085, y + w, "up", "met1"))

        # gate head below the diffusion
        head_y0, head_y1 = y - HEAD_DEPTH, y - HEAD_DEPTH + 0.17
        self.cuts("licon", gate_x0 + 0.08, head_y0, gate_x1 - 0.08, head_y1, 0.17, 0.17)
        self.box("li", gate_x0, head_y0, gate_x1, head_y1)
        self.box("npc", gate_x0 + 0.035, head_y0 - 0.1, gate_x1 - 0.035, head_y1 + 0.1)
        self.cuts("mcon", gate_x0 + 0.09, head_y0, gate_x1 - 0.09, head_y1, 0.17, 0.19)
        self.box("met1", gate_x0 + 0.03, head_y0 - 0.03, gate_x1 - 0.03, head_y1 + 0.03)
        self.terminals.append((gate, (gate_x0 + gate_x1) / 2, head_y0 - 0.03, "down", "met1"))
        return right_x

    def resistor(self, x, y, w, l, top, bottom):
        """res_high_po segment, body from y to y + l, centred on x. A head whose net is None gets no terminal."""
        half = w / 2
        head = RESISTOR_HEAD
        self.box("poly", x - half, y - head, x + half, y + l + head)
        self.box("polyres", x - half, y, x + half, y + l)
        for sign, end, net in ((-1, y, bottom), (1, y + l, top)):
            near, far = end, end + sign * 2.0
            for slot in (-1, 1):
                slot_x = x + slot * (half - 0.255 - 0.095)
                self.box("licon", slot_x - 0.095, near, slot_x + 0.095, far)
            outer = end + sign * head
            self.box("li", x - half, end - sign * 0.08, x + half, outer)
            self.cuts("mcon", x - half + 0.08, min(near, far) + 0.01, x + half - 0.08, max(near, far) - 0.01, 0.17, 0.19)
            self.box("met1", x - half + 0.05, end - sign * 0.055, x + half - 0.05, outer - sign * 0.03)
            if net is not None:
                self.terminals.append((net, x, outer - sign * 0.03, "up" if sign > 0 else "down", "met1r"))

    def capacitor(self, x, y, w, l, top, bottom):
        """MIM cap_mim_m3_1 with capm from x, y. Both plates leave upwards on met3."""
        self.box("capm", x, y, x + w, y + l)
        self.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
        self.cuts("via3", x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4, 0.2, 0.2)
        self.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)

        # top plate out on met4, then down to met3 above the bottom plate
        post_x = x + w - 0.5
        self.box("met4", post_x - 0.3, y + l - 1.0, post_x + 0.3, y + l + 2.2)
        self.via3(post_x, y + l + 2.0)
        self.terminals.append((top, post_x, y + l + 2.0, "up", "met3"))
        self.terminals.append((bottom, x + 0.5, y + l + 0.2, "up", "met3"))

    # WIRING
    def vertical(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)


def kit_pnp(drawing, name):
    """Copy of the kit's fixed pnp without its labels, with base and collector strapped to one met1 frame."""
    source = db.Layout()
    source.read(os.path.expandvars(KIT_GDS))
    kit = source.cell(KIT_PNP)
    if kit is None:
        sys.exit(f"{KIT_PNP} is missing from {KIT_GDS}")
    cell = drawing.layout.create_cell(name)
    for index in source.layer_indexes():
        info = source.get_info(index)
        if info.datatype in (5, 16):
            continue
        target = drawing.layout.layer(info.layer, info.datatype)
        for shape in kit.shapes(index).each():
            cell.shapes(target).insert(shape)

    # base and collector rings to vss
    size = PNP_PITCH + 0.26
    for ring in (0.3775, 1.125):
        for along in [1.6 + 0.5 * step for step in range(8)]:
            for x, y in ((ring, along), (size - ring, along), (along, ring), (along, size - ring)):
                drawing.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085, cell)
    for x0, y0, x1, y1 in ((0.13, 0.13, 1.305, size - 0.13), (size - 1.305, 0.13, size - 0.13, size - 0.13),
                           (0.13, 0.13, size - 0.13, 1.305), (0.13, size - 1.305, size - 0.13, size - 0.13)):
        drawing.box("met1", x0, y0, x1, y1, cell)
    return cell


def rows_of_mos():
    """Each row as a list of (name, type, w, l, left net, gate net, right net)."""
    rows = []
    placed = {name: 0 for name in MOS}
    for names in ROWS:
        row = []
        for position, entry in enumerate(names):
            if entry == "dummy":
                neighbours = [MOS[names[side].rstrip("*").partition(":")[0]] for side in (position - 1, position + 1)
                              if 0 <= side < len(names) and names[side] != "dummy"]
                kind, w, l, *_ = max(neighbours, key=lambda entry: entry[1] * entry[2])
                rail = RAIL[kind]
                row.append((entry, kind, w, l, rail, rail, rail))
                continue
            name, _, here = entry.rstrip("*").partition(":")
            kind, w, l, drain, gate, source, *copies = MOS[name]
            left, right = (drain, source) if entry.endswith("*") else (source, drain)
            count = int(here) if here else (copies[0] if copies else 1)
            row += [(name, kind, w, l, left, gate, right)] * count
            placed[name] += count
        if len({kind for _, kind, *_ in row}) != 1:
            sys.exit(f"row {names} mixes nfet and pfet")
        rows.append(row)
    wrong = [name for name, entry in MOS.items() if placed[name] != (entry[6] if len(entry) > 6 else 1)]
    if wrong:
        sys.exit(f"devices placed other than their copy count: {wrong}")
    return rows


def resistor_columns():
    """Columns of the resistor array from the left, each a list of (w, l, bottom net, top net) from the
    bottom. The chain with fewer columns is spread evenly through the other, and a dummy column that
    copies its neighbour closes each end."""
    columns = {}
    for name, (w, l, segments, stack, first, last) in RESISTORS.items():
        if segments % stack:
            sys.exit(f"{name}: {segments} segments do not fill columns of {stack}")
        nets = [first] + [f"{name}n{node}" for node in range(1, segments)] + [last]
        columns[name] = []
        for column in range(segments // stack):
            steps = range(column * stack, (column + 1) * stack)
            if column % 2 == 0:
                columns[name].append([(w, l, nets[step], nets[step + 1]) for step in steps])
            else:
                columns[name].append([(w, l, nets[step + 1], nets[step]) for step in reversed(steps)])
    if len(columns) != 2:
        sys.exit("the resistor array interleaves exactly two chains")

    few, many = sorted(columns, key=lambda name: len(columns[name]))
    total = len(columns[few]) + len(columns[many])
    spots = {int((index + 0.5) * total / len(columns[few])) for index in range(len(columns[few]))}
    kinds = [few if spot in spots else many for spot in range(total)]
    if kinds != kinds[::-1]:
        sys.exit(f"resistor columns {kinds} are not mirror symmetric; change a column depth")
    order = {name: iter(columns[name]) for name in columns}
    array = [next(order[kind]) for kind in kinds]
    dummy = [[(w, l, "vss", "vss") for w, l, *_ in column] for column in (array[0], array[-1])]
    return [dummy[0], *array, dummy[1]]


def ends(terminals):
    """(net, lowest x, highest x) that each terminal takes on its track."""
    reach = max(abs(offset) for offset in RESISTOR_TERMINAL_VIAS)
    return [(net, x - reach, x + reach) if layer == "met1r" else (net, x, x)
            for net, x, _, _, layer in terminals]


def pack(spans):
    """Track number of each net. Nets whose spans lie 1 um apart or more share a track."""
    ends, numbers = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        number = next((index for index, end in enumerate(ends) if low - end >= 1.0), len(ends))
        if number == len(ends):
            ends.append(high)
        else:
            ends[number] = high
        numbers[net] = number
    return numbers


def build(plan):
    """Draws the cell from a plan and returns the drawing. Without a plan every net gets a track of
    its own, and the nets and spans of each band come back as the plan for the second pass."""
    drawing = Drawing("tempo_ref")
    bands = []          # (tracks, terminals) per band
    rail_taps = []      # (net, y) of tap strips to join on their spine
    spine_order = list(plan["spined"] if plan else PORTS)

    def spine_x(net):
        if net not in spine_order:
            spine_order.append(net)
        return -2.0 - spine_order.index(net) * SPINE_PITCH

    def band(start, nets):
        """Track heights for the next band of horizontal met2 wires above start, and the band's top."""
        numbers = pack(plan["spans"][len(bands)]) if plan else {net: index for index, net in enumerate(sorted(nets))}
        tracks = {net: start + 0.5 + number * TRACK_PITCH for net, number in numbers.items()}
        return tracks, start + 0.5 + max(numbers.values(), default=0) * TRACK_PITCH + 0.5

    # PASSIVES
    passive_bottom = {bottom for column in resistor_columns() for *_, bottom, _ in column[:1]} | {"vss"}
    bottom_tracks, y = band(0.0, passive_bottom)
    bands.append((bottom_tracks, None))
    drawing.terminals = []
    base_y = y + 3.0

    # pnp array in its guard ring, then the start-up sense unit
    unit = kit_pnp(drawing, "pnp_unit")
    size = PNP_PITCH + 0.26
    array_x, array_y = 1.5, base_y + 1.5
    # Each row's emitters leave on met3 at their own offset, so that the lines up one column never meet.
    offsets = [row - (len(PNP_ARRAY) - 1) / 2 for row in range(len(PNP_ARRAY))]
    for row, emitters in enumerate(PNP_ARRAY):
        for column, net in enumerate(emitters):
            x, y = array_x + column * PNP_PITCH, array_y + row * PNP_PITCH
            drawing.top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
            emitter_x, emitter_y = x + size / 2 + offsets[row], y + size / 2
            drawing.via1(emitter_x, emitter_y)
            drawing.via2(emitter_x, emitter_y)
            drawing.terminals.append((net, emitter_x, emitter_y, "up", "met3"))
    array_size = 2 * PNP_PITCH + size
    guard_x0, guard_y0 = array_x - 1.0, array_y - 1.0
    guard_x1, guard_y1 = array_x + array_size + 1.0, array_y + array_size + 1.0
    for x0, y0, x1, y1 in ((guard_x0, guard_y0, guard_x0 + TAP_HEIGHT, guard_y1),
                           (guard_x1 - TAP_HEIGHT, guard_y0, guard_x1, guard_y1),
                           (guard_x0, guard_y0, guard_x1, guard_y0 + TAP_HEIGHT),
                           (guard_x0, guard_y1 - TAP_HEIGHT, guard_x1, guard_y1)):
        drawing.box("tap", x0, y0, x1, y1)
        drawing.box("li", x0, y0, x1, y1)
        drawing.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        inset_x, inset_y = (0.12, 0.6) if y1 - y0 > x1 - x0 else (0.6, 0.12)
        drawing.cuts("licon", x0 + inset_x, y0 + inset_y, x1 - inset_x, y1 - inset_y, 0.17, 0.17)
        drawing.cuts("mcon", x0 + inset_x, y0 + inset_y, x1 - inset_x, y1 - inset_y, 0.17, 0.19)
    for x0, y0, x1, y1 in ((guard_x0, guard_y0, array_x + 0.5, guard_y1), (array_x + array_size - 0.5, guard_y0, guard_x1, guard_y1),
                           (guard_x0, guard_y0, guard_x1, array_y + 0.5), (guard_x0, array_y + array_size - 0.5, guard_x1, guard_y1)):
        drawing.box("met1", x0, y0, x1, y1)
    drawing.terminals.append(("vss", guard_x0 + 0.5, guard_y1, "up", "met1"))

    x = guard_x1 + 2.0
    for net in PNP_SINGLE:
        drawing.top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, array_y)))
        drawing.via1(x + size / 2, array_y + size / 2)
        drawing.via2(x + size / 2, array_y + size / 2)
        drawing.terminals.append((net, x + size / 2, array_y + size / 2, "up", "met3"))
        drawing.terminals.append(("vss", x + 0.6, array_y + size - 0.13, "up", "met1"))
        x += size + 2.0

    # interdigitated resistor array, columns centred on one line
    x += 1.0
    resistor_x0 = x
    columns = resistor_columns()
    heights = [sum(l + 2 * RESISTOR_HEAD + RESISTOR_GAP for _, l, *_ in column) - RESISTOR_GAP for column in columns]
    middle = base_y + 0.5 + max(heights) / 2
    for column, height in zip(columns, heights):
        y = middle - height / 2
        for index, (w, l, bottom, top) in enumerate(column):
            inner = index < len(column) - 1
            drawing.resistor(x, y + RESISTOR_HEAD, w, l, None if inner else top, None if index else bottom)
            y += l + 2 * RESISTOR_HEAD
            if inner:
                # heads of neighbours in a column share a net, or are both on vss in a dummy
                drawing.box("met1", x - w / 2 + 0.05, y - 0.5, x + w / 2 - 0.05, y + RESISTOR_GAP + 0.5)
                y += RESISTOR_GAP
        x += RESISTOR_PITCH
    half = max(w for w, *_ in RESISTORS.values()) / 2
    left, right = resistor_x0 - half, x - RESISTOR_PITCH + half
    bottom, top = middle - max(heights) / 2, middle + max(heights) / 2
    for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        drawing.box(layer, left - margin, bottom - margin, right + margin, top + margin)
    resistor_top = top + 0.4

    # start-up capacitors
    x += 2.0
    for w, l, top, bottom in CAPACITORS.values():
        drawing.capacitor(x, base_y, w, l, top, bottom)
        x += w + 3.0

    y = max(resistor_top, array_y + array_size + 1.5, base_y + max((l for _, l, *_ in CAPACITORS.values()), default=-2.5) + 2.5)
    bands[-1] = (bottom_tracks, [t for t in drawing.terminals if t[3] == "down"])
    top_tracks, y = band(y + 0.5, {t[0] for t in drawing.terminals if t[3] == "up"})
    bands.append((top_tracks, [t for t in drawing.terminals if t[3] == "up"]))
    y += 1.5

    # MOS ROWS
    mos_bottom = y
    for row in rows_of_mos():
        kind = row[0][1]
        gate_tracks, y = band(y, {gate for *_, gate, _ in row})
        bands.append((gate_tracks, None))
        drawing.terminals = []
        lower_tap_y = y + 0.4
        device_y = lower_tap_y + TAP_HEIGHT + 0.6 + HEAD_DEPTH + 0.25
        x = 0.0
        for name, _, w, l, left, gate, right in row:
            x = drawing.mos(x, device_y, w, l, left, gate, right) + GAP
        row_right = x - GAP
        height = max(w for _, _, w, *_ in row)
        implant = "nsdm" if kind == "n" else "psdm"
        drawing.box(implant, -0.125, device_y - 0.125, row_right + 0.125, device_y + height + 0.125)
        if kind == "n":
            drawing.box("hvntm", -0.185, device_y - 0.185, row_right + 0.185, device_y + height + 0.185)

        # tap strips below and above the row, tied to the rail spine
        rail = RAIL[kind]
        tap_y = device_y + height + 0.8
        tap_x0 = spine_x(rail) - 0.3
        for strip_y in (lower_tap_y, tap_y):
            drawing.box("tap", tap_x0, strip_y, row_right, strip_y + TAP_HEIGHT)
            drawing.box("li", tap_x0, strip_y, row_right, strip_y + TAP_HEIGHT)
            drawing.cuts("licon", tap_x0 + 0.12, strip_y + 0.12, row_right - 0.12, strip_y + TAP_HEIGHT - 0.12, 0.17, 0.17)
            drawing.box("psdm" if kind == "n" else "nsdm", tap_x0 - 0.125, strip_y - 0.125, row_right + 0.125, strip_y + TAP_HEIGHT + 0.125)
            rail_taps.append((rail, strip_y + TAP_HEIGHT / 2))
        if kind == "p":
            drawing.box("nwell", tap_x0 - 0.5, lower_tap_y - 0.5, row_right + 1.0, tap_y + TAP_HEIGHT + 0.5)

        bands[-1] = (gate_tracks, [t for t in drawing.terminals if t[3] == "down"])
        source_tracks, y = band(tap_y + TAP_HEIGHT + 0.6, {t[0] for t in drawing.terminals if t[3] == "up"})
        bands.append((source_tracks, [t for t in drawing.terminals if t[3] == "up"]))
        y += 0.5
    mos_top = y

    # SPINES
    count = {}
    for tracks, _ in bands:
        for net in tracks:
            count[net] = count.get(net, 0) + 1
    wanted = [net for net in SPINE_FIRST + SPINE_LAST if net in PORTS or count.get(net, 0) > 1]
    middle = sorted(net for net, seen in count.items() if seen > 1 and net not in PORTS + wanted)
    spined = [net for net in SPINE_FIRST if net in wanted] + middle + [net for net in SPINE_LAST if net in wanted]
    if not plan:
        spine_order[:] = spined
        spans = [{net: (spine_x(net) if net in spined else min(low for name, low, _ in ends(terminals) if name == net),
                        max(high for name, _, high in ends(terminals) if name == net))
                  for net in tracks} for tracks, terminals in bands]
        return {"spined": spined, "spans": spans}
    reach = {}
    for tracks, terminals in bands:
        for net, track_y in tracks.items():
            xs = [edge for name, low, high in ends(terminals) if name == net for edge in (low, high)]
            if net in spined:
                xs.append(spine_x(net))
                drawing.via2(spine_x(net), track_y)
                reach.setdefault(net, []).append(track_y)
            drawing.box("met2", min(xs) - 0.16, track_y - TRACK_WIDTH / 2, max(xs) + 0.16, track_y + TRACK_WIDTH / 2)
        for net, x, y, side, layer in terminals:
            track_y = tracks[net]
            if layer == "met1r":
                drawing.vertical("met1", x, min(y, track_y), max(y, track_y), RESISTOR_TERMINAL_WIDTH)
                for offset in RESISTOR_TERMINAL_VIAS:
                    drawing.via1(x + offset, track_y)
                continue
            width = 0.32 if layer == "met1" else 0.4
            drawing.vertical(layer, x, min(y, track_y), max(y, track_y), width)
            if layer == "met1":
                drawing.via1(x, track_y)
            else:
                drawing.via2(x, track_y)
    for net, tap_y in rail_taps:
        x = spine_x(net)
        drawing.mcon(x, tap_y)
        drawing.via1(x, tap_y)
        drawing.via2(x, tap_y)
        reach[net].append(tap_y)
    for net in spined:
        x = spine_x(net)
        drawing.vertical("met3", x, min(reach[net]) - 0.25, max(reach[net]) + 0.25, SPINE_WIDTH)
        label_y = (min(reach[net]) + max(reach[net])) / 2
        drawing.top.shapes(drawing.index["met3_label"]).insert(db.DText(net, db.DTrans(x, snap(label_y))))
        if net in PORTS:
            drawing.box("met3_pin", x - SPINE_WIDTH / 2, label_y - 0.5, x + SPINE_WIDTH / 2, label_y + 0.5)

    # WELLS AND MARKERS
    drawing.box("hvi", spine_x(spined[-1]) - 1.0, mos_bottom, drawing.top.dbbox().right + 1.0, mos_top)
    for layer, margin in (("nwell", 1.5), ("hvntm", 0.5)):
        index = drawing.index[layer]
        region = db.Region(drawing.top.shapes(index))
        step = int(margin / drawing.layout.dbu)
        drawing.top.shapes(index).clear()
        drawing.top.shapes(index).insert(region.sized(step).sized(-step))

    drawing.bands = bands
    return drawing


def main(path):
    drawing = build(build(None))
    path.parent.mkdir(parents=True, exist_ok=True)
    # No timestamps, so that the same script gives the same file and its hash names the layout.
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    drawing.layout.write(str(path), options)
    area = drawing.top.dbbox()
    print(f"{path}: {area.width():.2f} x {area.height():.2f} um")


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tempo_ref.gds"))
