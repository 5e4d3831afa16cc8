#!/usr/bin/env python3
"""bor_core layout"""

# The core is drawn bottom to top as: the divider row, the NMOS row, a channel of
# horizontal Metal2 tracks, the PMOS row and the trim DAC's unit array. NMOS pins
# rise to their tracks on Metal1 and PMOS pins fall to theirs on Metal3, so the two
# rows never meet. The divider and the unit array reach the channel on Metal3.

import os
import pathlib
import sys

KLAYOUT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [KLAYOUT, KLAYOUT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/layout/bor_core.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_text": (8, 25),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "thick_oxide": (44, 0),
}

# Wires and tracks
WIDTH = 0.3          # every drawn wire, 0.055 um around a 0.19 um via
PITCH = 0.6          # track pitch of the channel and the DAC rows
VIA = 0.19
CONTACT = 0.16
DEVICE_GAP = 1.6     # active to next device origin, room for the gate pad

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bor_core")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
pcells = {}


def box(name, x1, y1, x2, y2):
    """Draw one rectangle in um on a named layer of the top cell."""
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    """Join Metal1 and Metal2 at a point."""
    square("via1", x, y, VIA)
    square("metal1", x, y, WIDTH)
    square("metal2", x, y, WIDTH)


def via2(x, y):
    """Join Metal2 and Metal3 at a point."""
    square("via2", x, y, VIA)
    square("metal2", x, y, WIDTH)
    square("metal3", x, y, WIDTH)


def stack(x, y, across=False):
    """Join Metal1 to Metal3 at a point, with enough Metal2 between them for its minimum area."""
    via1(x, y)
    via2(x, y)
    if across:
        box("metal2", x - WIDTH, y - WIDTH / 2, x + WIDTH, y + WIDTH / 2)
    else:
        box("metal2", x - WIDTH / 2, y - WIDTH, x + WIDTH / 2, y + WIDTH)


def vertical(name, x, y1, y2):
    box(name, x - WIDTH / 2, min(y1, y2) - WIDTH / 2, x + WIDTH / 2, max(y1, y2) + WIDTH / 2)


def horizontal(name, y, x1, x2):
    box(name, min(x1, x2) - WIDTH / 2, y - WIDTH / 2, max(x1, x2) + WIDTH / 2, y + WIDTH / 2)


def poly_contact(x, y):
    """Contact a poly pad to Metal1 at a point."""
    square("poly", x, y, 0.44)
    square("cont", x, y, CONTACT)
    square("metal1", x, y, WIDTH)


def place(name, params, x, y):
    """Place one SG13_dev PCell variant with its origin at (x, y)."""
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(pcells[key].cell_index(), db.DTrans(x, y)))


# ---------------------------------------------------------------- device rows

class Row:
    """One row of MOS devices and taps whose pins all face the channel."""

    def __init__(self, kind, x, edge):
        self.kind = kind          # "n": pins rise from the top edge; "p": pins fall from the bottom edge
        self.x = x
        self.edge = edge
        self.pins = []            # (net, x, gate pad y or None)
        self.extent = [x, x]

    def mos(self, left, gate, right, w, l):
        """Place a MOS with the nets of its left diffusion, gate and right diffusion."""
        x0 = self.x
        if self.kind == "n":
            y0 = self.edge - w
            place("nmosHV", {"w": f"{w}u", "l": f"{l}u"}, x0, y0)
            bar = (self.edge + 0.12, self.edge + 0.44)
            pad_y = self.edge + 0.34
        else:
            y0 = self.edge
            place("pmosHV", {"w": f"{w}u", "l": f"{l}u"}, x0, y0)
            bar = (self.edge - 0.44, self.edge - 0.12)
            pad_y = self.edge - 0.34
        # Bring the gate out beside the left diffusion
        box("poly", x0 - 0.8, bar[0], x0 + 0.34 + min(l, 1.0), bar[1])
        poly_contact(x0 - 0.58, pad_y)
        self.pins += [(gate, x0 - 0.58, pad_y), (left, x0 + 0.15, None), (right, x0 + l + 0.53, None)]
        self.x = x0 + l + 0.68 + DEVICE_GAP
        self.extent[1] = self.x

    def tap(self, net):
        """Place a substrate or well tie; return its left edge."""
        x0 = self.x
        if self.kind == "n":
            place("ptap1", {"w": "1u", "l": "1u"}, x0, self.edge - 1.0)
        else:
            place("ntap1", {"w": "1u", "l": "1u"}, x0, self.edge)
        self.pins.append((net, x0 + 0.5, None))
        self.x = x0 + 1.0 + DEVICE_GAP
        self.extent[1] = self.x
        return x0

    def strip(self, ties, depth):
        """Lay a substrate tie under the NMOS devices between ties, joined to each tie on Metal1.

        ties are the ties' left edges; depth is the devices' width.
        """
        assert self.kind == "n"
        # 1 um strip, 1 um below the active
        y = self.edge - depth - 1.0 - 1.0
        place("ptap1", {"w": f"{ties[-1] + 1.0 - ties[0]:g}u", "l": "1u"}, ties[0], y)
        for left in ties:
            vertical("metal1", left + 0.5, y + 0.5, self.edge - 0.5)


class Channel:
    """Horizontal Metal2 tracks, one per entry, bottom to top."""

    def __init__(self, y0, order):
        self.y0 = y0
        self.order = order
        self.points = {index: [] for index in range(len(order))}

    def track(self, net):
        return self.order.index(net)

    def y(self, net):
        return self.y0 + PITCH * self.track(net)

    def attach(self, net, x):
        self.points[self.track(net)].append(x)

    def draw(self):
        for index, net in enumerate(self.order):
            xs = self.points[index]
            assert xs, f"track {net} has nothing on it"
            horizontal("metal2", self.y0 + PITCH * index, min(xs), max(xs))

    @property
    def top(self):
        return self.y0 + PITCH * (len(self.order) - 1)


def stubs(row, channel):
    """Join each pin of a row to its net's track."""
    for net, x, pad_y in row.pins:
        y = channel.y(net)
        if row.kind == "n":
            start = pad_y if pad_y is not None else row.edge - 0.3
            vertical("metal1", x, start, y)
            via1(x, y)
        else:
            start = pad_y if pad_y is not None else row.edge + 0.3
            level = row.edge - 1.2
            vertical("metal1", x, start, level)
            stack(x, level)
            vertical("metal3", x, level, y)
            via2(x, y)
        channel.attach(net, x)


# ---------------------------------------------------------------- divider

DIVIDER_PITCH = 2.0
DIVIDER_LENGTH = 28.0
DUMMIES = 2


def divider(x0, y0):
    """Draw the 120 rhigh units, the taps interleaved, with two dummies at each end.

    The top section (T, 74 units) and the bottom section with the hysteresis unit
    (B and H, 46 units) alternate in segments that mirror about the centre:
    T12 B11 T13 B11 T12 [B H] T12 B11 T13 B11 T12. T and B+H share the array's
    centre, so a linear gradient moves the falling tap not at all; B alone sits
    the hysteresis unit's half slot over 45 units (0.011 slot) off it, which is
    all that a linear gradient moves the rising tap.
    Returns the points where the divider nets leave it on Metal3.
    """
    total = 120 + 2 * DUMMIES
    x_of = [x0 + DIVIDER_PITCH * slot for slot in range(total)]
    for slot in range(total):
        place("rhigh", {"w": "1u", "l": f"{DIVIDER_LENGTH:g}u"}, x_of[slot], y0)
    bottom_y = y0 - 0.28
    top_y = y0 + DIVIDER_LENGTH + 0.28

    def terminal(slot, side):
        return (x_of[slot] + 0.5, top_y if side == "top" else bottom_y)

    def run(start, stop):
        """Return the slots of one segment, walked from start to stop."""
        step = 1 if stop >= start else -1
        return [DUMMIES + slot for slot in range(start, stop + step, step)]

    # Chain: VDD, the top segments ending next to the hysteresis unit (FALL), the
    # hysteresis unit, RISE, the bottom segments, VSS.
    top_section = run(0, 11) + run(23, 35) + run(47, 58) + run(119, 108) + run(96, 84) + run(72, 61)
    hysteresis = DUMMIES + 60
    bottom_section = run(59, 59) + run(46, 36) + run(22, 12) + run(73, 83) + run(97, 107)
    chain = top_section + [hysteresis] + bottom_section
    assert len(top_section) == 74 and len(bottom_section) == 45 and len(set(chain)) == 120
    enter = "top"
    sides = []
    for slot in chain:
        leave = "bottom" if enter == "top" else "top"
        sides.append((slot, enter, leave))
        enter = leave
    index = chain.index(hysteresis)
    if sides[index][1] != "top":
        raise SystemExit("divider: the falling tap must enter the hysteresis unit from the top")

    # Links between consecutive units
    jump_tracks = {"top": [], "bottom": []}

    def jump(side, a, b):
        """Join two terminals on one side across the array on Metal2."""
        level = len(jump_tracks[side])
        jump_tracks[side].append((a, b))
        y = (top_y + 1.2 + PITCH * level) if side == "top" else (bottom_y - 1.2 - PITCH * level)
        for point in (a, b):
            vertical("metal1", point[0], point[1], y)
            via1(point[0], y)
        horizontal("metal2", y, a[0], b[0])
        return y


    for (slot, enter_side, leave_side), following in zip(sides, sides[1:]):
        next_slot, next_enter, _ = following
        a = terminal(slot, leave_side)
        b = terminal(next_slot, next_enter)
        if abs(next_slot - slot) == 1:
            box("metal1", min(a[0], b[0]) - 0.48, a[1] - 0.13, max(a[0], b[0]) + 0.48, a[1] + 0.13)
        else:
            jump(leave_side, a, b)

    # Nets that leave the divider, above or below its jumps
    # FALL and RISE leave from the links on either side of the hysteresis unit.
    above = top_y + 1.2 + PITCH * (len(jump_tracks["top"]) + 1)
    below = bottom_y - 1.2 - PITCH * len(jump_tracks["bottom"])
    leaving = {}
    for net, (x, y) in (("VDD", terminal(chain[0], sides[0][1])),
                        ("VSS", terminal(chain[-1], sides[-1][2])),
                        ("fall", (x_of[hysteresis] + 1.5, top_y)),
                        ("rise", (x_of[hysteresis] - 0.5, bottom_y))):
        level = above if y > y0 else below
        vertical("metal1", x, y, level)
        stack(x, level, across=level == below)
        leaving[net] = (x, level)

    # Dummies: both ends and the substrate on VSS
    rail_y = bottom_y - 1.2 - PITCH * (len(jump_tracks["bottom"]) + 2)
    for group, side_x in ((range(DUMMIES), x0 - 1.5),
                          (range(total - DUMMIES, total), x_of[-1] + 2.5)):
        xs = [x_of[slot] + 0.5 for slot in group]
        box("metal1", min(xs + [side_x]) - 0.48, top_y - 0.13, max(xs + [side_x]) + 0.48, top_y + 0.13)
        vertical("metal1", side_x, rail_y, top_y)
        for x in xs:
            vertical("metal1", x, rail_y, bottom_y)
    box("metal1", x0 - 3.0, rail_y - 0.5, x_of[-1] + 4.0, rail_y + 0.5)
    for x in range(int(x0), int(x_of[-1]), 20):
        place("ptap1", {"w": "1u", "l": "1u"}, x + 0.5, rail_y - 0.5)
    stack(x0 - 1.5, rail_y)
    leaving["VSS_rail"] = (x0 - 1.5, rail_y)
    return leaving, rail_y - 1.0


# ---------------------------------------------------------------- trim DAC array

UNIT_W = 2.0
UNIT_L = 20.0
UNIT_PITCH_X = 22.0
UNIT_PITCH_Y = 4.6
ACTIVE = 9           # active grid is 9 by 9 inside a ring of dummies


def dac_plan():
    """Assign the 81 active slots: bit k gets 2^k units, the diode 16, two dummies.

    Every group but bit 0 is a set of pairs mirrored through the centre, and the
    pairs are dealt out from the centre outward in proportion to each group's size,
    so every group reaches from the middle to the edge of the array.
    """
    half = ACTIVE // 2
    plan = {(0, 0): "bit0", (-half, -half): "dummy", (half, half): "dummy"}
    pairs = [(i, j) for j in range(-half, half + 1) for i in range(-half, half + 1)
             if (j > 0 or (j == 0 and i > 0)) and (i, j) != (half, half)]
    pairs.sort(key=lambda point: (point[0] ** 2 + point[1] ** 2, point[1], point[0]))
    quota = {"bit1": 1, "bit2": 2, "bit3": 4, "bit4": 8, "bit5": 16, "gate": 8}
    dealt = {group: 0 for group in quota}
    for count, point in enumerate(pairs, start=1):
        group = max(quota, key=lambda g: (quota[g] * count / len(pairs) - dealt[g], quota[g]))
        dealt[group] += 1
        plan[point] = group
        plan[(-point[0], -point[1])] = group
    assert dealt == quota
    return plan


def dac_array(x0, y0, bus_x):
    """Draw the unit array with its origin at the lower left unit; return its buses and their tops."""
    plan = dac_plan()
    size = ACTIVE + 2
    half = ACTIVE // 2
    ox = [x0 + UNIT_PITCH_X * column for column in range(size + 1)]
    oy = [y0 + UNIT_PITCH_Y * row for row in range(size)]
    groups = {}
    for row in range(size):
        for column in range(size):
            place("pmosHV", {"w": f"{UNIT_W:g}u", "l": f"{UNIT_L:g}u"}, ox[column], oy[row])
            ring = row in (0, size - 1) or column in (0, size - 1)
            groups[(column, row)] = "dummy" if ring else plan[(column - 1 - half, row - 1 - half)]

    # Rails and sources on VDD
    bottom_rail = oy[0] - 1.6
    top_rail = oy[-1] + UNIT_W + 1.6
    for y in (bottom_rail, top_rail):
        box("metal1", ox[0] - 2.0, y - 0.3, ox[-1] + 2.0, y + 0.3)
        for column in range(size + 1):
            place("ntap1", {"w": "1u", "l": "1u"}, ox[column] + 8.5, y - 0.5)
    for column in range(size + 1):
        vertical("metal1", ox[column] + 0.15, bottom_rail, top_rail)

    # Gate ladders: a dummy's gate joins VDD, an active unit's the gate line
    def gate_group(column, row):
        return "VDD" if groups[(column, row)] == "dummy" else "gate"

    for column in range(size):
        for row in range(size - 1):
            if gate_group(column, row) == gate_group(column, row + 1):
                box("poly", ox[column] + 2.0, oy[row] + 2.1, ox[column] + 18.0, oy[row + 1] - 0.1)
        # Tie the dummy ends of each column to VDD at the rails
        for row, outward in ((0, -1), (size - 1, 1)):
            if gate_group(column, row) != "VDD":
                continue
            edge = oy[row] + (UNIT_W if outward > 0 else 0)
            pad_y = edge + 0.6 * outward
            box("poly", ox[column] + 0.8, edge + 0.1 * outward, ox[column] + 3.0, pad_y + 0.2 * outward)
            poly_contact(ox[column] + 1.0, pad_y)
            horizontal("metal1", pad_y, ox[column] + 0.15, ox[column] + 1.0)

    # Well ties in three row gaps, for the 20 um latch-up reach
    for row in (1, 4, 7):
        for column in range(size):
            y = oy[row] + UNIT_W + 0.8
            place("ntap1", {"w": "1u", "l": "1u"}, ox[column] + 0.5, y)
            horizontal("metal1", y + 0.5, ox[column] + 0.15, ox[column] + 1.0)

    # Dummy drains on VDD, through the source line of the next column
    for (column, row), group in groups.items():
        if group == "dummy":
            box("metal1", ox[column] + UNIT_L + 0.45, oy[row] + 0.8, ox[column + 1] + 0.3, oy[row] + 1.2)

    # Row tracks to the buses at the left
    nets = ["VDD", "gate"] + [f"bit{k}" for k in range(6)]
    bus = {net: bus_x - PITCH * index for index, net in enumerate(nets)}
    gate_row = 1 + half        # gate contacts in the gap above the middle row
    for row in range(1, size - 1):
        wanted = sorted({groups[(column, row)] for column in range(1, size - 1)} - {"dummy"})
        if row == gate_row:
            wanted = [net for net in wanted if net != "gate"]
        slots = {}
        for index, net in enumerate(wanted):
            slots[net] = index
        if row == gate_row:
            slots["gate"] = 6
        for net, slot in slots.items():
            y = oy[row] + 0.3 + PITCH * slot
            xs = []
            for column in range(1, size - 1):
                if groups[(column, row)] == net:
                    x = ox[column] + UNIT_L + 0.53
                    vertical("metal1", x, oy[row] + 1.0, y)
                    via1(x, y)
                    xs.append(x)
            if net == "gate" and row == gate_row:
                for column in range(1, size - 1):
                    x = ox[column] + 10.0
                    square("cont", x, y, CONTACT)
                    box("metal1", x - WIDTH / 2, y - 0.2, x + WIDTH / 2, y + 0.2)
                    via1(x, y)
                    xs.append(x)
            horizontal("metal2", y, bus[net], max(xs))
            via2(bus[net], y)

    # VDD bus from the bottom rail
    stack(bus["VDD"], bottom_rail)
    horizontal("metal1", bottom_rail, bus["VDD"], ox[0])

    # Well and thick oxide over the array and its rails
    box("nwell", ox[0] - 2.0, bottom_rail - 2.0, ox[-1] + 3.0, top_rail + 2.0)
    box("thick_oxide", ox[0] - 2.0, bottom_rail - 2.0, ox[-1] + 3.0, top_rail + 2.0)
    tops = {net: (bus[net], oy[-1]) for net in nets}
    return bus, tops


# ---------------------------------------------------------------- the core

def main():
    print("layout: divider")
    leaving, bottom = divider(0.0, 0.0)

    # NMOS row
    print("layout: NMOS row")
    n_edge = DIVIDER_LENGTH + 16.0
    nrow = Row("n", 1.0, n_edge)
    nrow.tap("VSS")
    # comparator bias and second-stage sinks, 3 by 24 um units
    # (a tie after each, for the 20 um latch-up reach)
    for drain in ("IB_CMP", "tail", "tail", "second", "second"):
        nrow.mos("VSS", "IB_CMP", drain, 3, 24)
        nrow.tap("VSS")
    # input pair as A B B A halves, dummies at both ends,
    # a tie at the centre for the latch-up reach of the 10 um halves
    nrow.mos("VSS", "VSS", "VSS", 10, 5)
    nrow.mos("tail", "VBG", "mirror", 10, 5)
    nrow.mos("tail", "tap", "first", 10, 5)
    nrow.tap("VSS")
    nrow.mos("first", "tap", "tail", 10, 5)
    nrow.mos("mirror", "VBG", "tail", 10, 5)
    nrow.mos("VSS", "VSS", "VSS", 10, 5)
    nrow.tap("VSS")
    # clamp and output inverter
    nrow.mos("first", "mirror", "VDD", 0.5, 2)
    nrow.mos("VSS", "second", "BELOW", 0.5, 0.45)
    # tap select
    nrow.mos("VSS", "RSTN", "select_rise", 0.5, 0.45)
    nrow.mos("select_rise", "HOLD", "VSS", 0.5, 0.45)
    nrow.mos("VSS", "select_rise", "select_fall", 0.5, 0.45)
    nrow.mos("rise", "select_rise", "tap", 1, 0.45)
    nrow.mos("tap", "select_fall", "fall", 1, 0.45)
    nrow.tap("VSS")
    # DAC bit inverters
    for bit in range(6):
        nrow.mos("VSS", f"D{bit}", f"D{bit}_bar", 0.5, 0.45)
    # reference mirror, with a tie strip along its 48 um devices for the latch-up reach
    ties = [nrow.tap("VSS")]
    nrow.mos("VSS", "IB_DAC", "IB_DAC", 1.5, 48)
    ties.append(nrow.tap("VSS"))
    nrow.mos("VSS", "IB_DAC", "gate", 1.5, 48)
    ties.append(nrow.tap("VSS"))
    nrow.strip(ties, 1.5)
    box("thick_oxide", 0.0, n_edge - 11.0, nrow.x, n_edge + 1.0)

    # Channel: the comparator's first stage low and far from its second stage
    # (a Miller capacitance there slows the decision), the taps between quiet
    # neighbours, the gate line between VDD tracks, switching nets at the top.
    order = (["VSS", "first", "tail", "mirror", "IB_CMP", "VBG", "tap", "rise", "fall", "IB_DAC",
              "VDD", "gate", "VDD_shield"] + [f"bit{k}" for k in range(6)]
             + [f"D{k}" for k in range(6)] + [f"D{k}_bar" for k in range(6)]
             + ["second", "BELOW", "RSTN", "HOLD", "select_mid", "select_rise", "select_fall"])
    channel = Channel(n_edge + 1.5, order)

    # PMOS row
    print("layout: PMOS row")
    p_edge = channel.top + 2.0
    prow = Row("p", 176.0, p_edge)
    prow.tap("VDD")
    # mirror load as A B B A halves, dummies at both ends, ties placed symmetrically
    prow.mos("VDD", "VDD", "VDD", 2.5, 10)
    prow.mos("VDD", "mirror", "mirror", 2.5, 10)
    prow.tap("VDD")
    prow.mos("VDD", "mirror", "first", 2.5, 10)
    prow.mos("first", "mirror", "VDD", 2.5, 10)
    prow.tap("VDD")
    prow.mos("mirror", "mirror", "VDD", 2.5, 10)
    prow.mos("VDD", "VDD", "VDD", 2.5, 10)
    prow.tap("VDD")
    # second stage and output inverter
    prow.mos("VDD", "first", "second", 3, 3)
    prow.mos("VDD", "second", "BELOW", 1, 0.45)
    # tap select
    prow.mos("VDD", "RSTN", "select_mid", 1, 0.45)
    prow.mos("select_mid", "HOLD", "select_rise", 1, 0.45)
    prow.tap("VDD")
    prow.mos("VDD", "select_rise", "select_fall", 1, 0.45)
    prow.mos("rise", "select_fall", "tap", 1, 0.45)
    prow.mos("tap", "select_rise", "fall", 1, 0.45)
    prow.tap("VDD")
    # DAC bit inverters and steering switches
    for bit in range(6):
        prow.mos("VDD", f"D{bit}", f"D{bit}_bar", 1, 0.45)
    prow.tap("VDD")
    for bit in range(6):
        prow.mos("fall", f"D{bit}_bar", f"bit{bit}", 1, 0.45)
        prow.mos(f"bit{bit}", f"D{bit}", "VSS", 1, 0.45)
        if bit % 2:
            prow.tap("VDD")
    box("nwell", prow.extent[0] - 2.0, p_edge - 1.0, prow.x, p_edge + 5.0)
    box("thick_oxide", prow.extent[0] - 2.0, p_edge - 1.0, prow.x, p_edge + 5.0)

    # Pins to tracks (the shield track takes no pin)
    stubs(nrow, channel)
    stubs(prow, channel)

    # Divider nets up to the channel
    for net, (x, y) in leaving.items():
        track = "VSS" if net == "VSS_rail" else net
        vertical("metal3", x, y, channel.y(track))
        via2(x, channel.y(track))
        channel.attach(track, x)

    # DAC array above the PMOS row, buses down its left side
    print("layout: DAC array")
    bus_x = -8.0
    array_y = p_edge + 5.0 + 4.0
    bus, tops = dac_array(-4.0, array_y + 3.6, bus_x)
    for net, x in bus.items():
        target = "VDD_shield" if net == "VDD" else net
        vertical("metal3", x, tops[net][1], channel.y(target))
        via2(x, channel.y(target))
        channel.attach(target, x)
    # The shield track meets VDD at the bus
    x = bus["VDD"]
    via2(x, channel.y("VDD"))
    vertical("metal3", x, channel.y("VDD"), channel.y("VDD_shield"))
    channel.attach("VDD", x)

    # Ports: a Metal1 pad with its label at the left end of each port's track
    ports = ["VDD", "VSS", "VBG", "IB_CMP", "IB_DAC"] + [f"D{k}" for k in range(6)] + ["RSTN", "HOLD", "BELOW"]
    port_x = -14.0
    for net in ports:
        y = channel.y(net)
        via1(port_x, y)
        box("metal1", port_x - 0.3, y - 0.15, port_x + 0.3, y + 0.15)
        top.shapes(layer["metal1_text"]).insert(db.DText(net, db.DTrans(db.DVector(port_x, y))))
        channel.attach(net, port_x)

    # The shield runs the length of the gate track
    gate_points = channel.points[channel.track("gate")]
    channel.points[channel.track("VDD_shield")] += [min(gate_points), max(gate_points)]
    channel.draw()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    bbox = top.dbbox()
    print(f"layout: wrote {OUTPUT.relative_to(ROOT)}, {bbox.width():.1f} by {bbox.height():.1f} um")


if __name__ == "__main__":
    main()
