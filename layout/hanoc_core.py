"""Draws HANOC's core blocks with klayout.db and writes their GDS under build/gds."""

import argparse
from pathlib import Path

import klayout.db as db

# Layers of the sky130A KLayout tech files (layer, purpose)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005


def dbu(value):
    return int(round(value / GRID)) * 5


class Drawing:
    """Shapes of one cell, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.cell.shapes(self.layer(spec)).insert(db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))

    def square(self, spec, x, y, side):
        self.box(spec, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def hwire(self, spec, x1, x2, y, width):
        self.box(spec, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, spec, x, y1, y2, width):
        self.box(spec, x - width / 2, y1, x + width / 2, y2)

    def label(self, spec, x, y, text):
        self.cell.shapes(self.layer(LABEL[spec])).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))


# Contacts and vias

def via1(d, x, y):
    d.square(VIA1, x, y, 0.15)
    d.square(MET1, x, y, 0.32)
    d.square(MET2, x, y, 0.32)


def via2(d, x, y, met3=0.5):
    d.square(VIA2, x, y, 0.2)
    d.square(MET2, x, y, 0.37)
    if met3:
        d.square(MET3, x, y, met3)


def stack(d, x, y, met3=0.5):
    """Vias from met1 up to met3 at one point, with a met3 pad of the given side."""
    via1(d, x, y)
    via2(d, x, y, met3)


def contact_column(d, x, y1, y2, metal=None):
    """Licons, li1, mcons and met1 along a source or drain from y1 to y2 on diffusion.

    metal limits the mcons and met1 to a list of (low, high) ranges, which li1 reaches; by
    default they run along the whole column. Returns the met1's lowest bottom and highest top.
    """
    count = int((y2 - y1 - 0.12 - 0.17) / 0.34 + 1e-9) + 1
    first = (y1 + y2) / 2 - (count - 1) * 0.17
    for index in range(count):
        d.square(LICON, x, first + index * 0.34, 0.17)
    li_bottom = first - 0.085 - 0.08
    li_top = first + (count - 1) * 0.34 + 0.085 + 0.08
    ranges = metal or [(li_bottom, li_top)]
    d.box(LI1, x - 0.085, min([li_bottom] + [low for low, _ in ranges]),
          x + 0.085, max([li_top] + [high for _, high in ranges]))
    ends = []
    for low, high in ranges:
        mcons = int((high - low - 0.17) / 0.36 + 1e-9) + 1
        first = (low + high) / 2 - (mcons - 1) * 0.18
        for index in range(mcons):
            d.square(MCON, x, first + index * 0.36, 0.17)
        ends += [first - 0.145, first + (mcons - 1) * 0.36 + 0.145]
        d.box(MET1, x - 0.115, ends[-2], x + 0.115, ends[-1])
    return min(ends), max(ends)


def poly_contact(d, x, y):
    """A poly pad's licon, npc, li1, mcon and met1 pad centred at (x, y); the caller draws the poly."""
    d.square(LICON, x, y, 0.17)
    d.square(NPC, x, y, 0.37)
    d.box(LI1, x - 0.175, y - 0.085, x + 0.175, y + 0.085)
    d.square(MCON, x, y, 0.17)
    d.box(MET1, x - 0.165, y - 0.16, x + 0.165, y + 0.16)


def tap(d, x1, y1, x2, y2, p_type):
    """A substrate (p) or well (n) tap contacted along its length; returns the met1 box."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    d.box(TAP, x1, y1, x2, y2)
    d.box(PSDM if p_type else NSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    horizontal = x2 - x1 >= y2 - y1
    if horizontal:
        y = (y1 + y2) / 2
        count = int((x2 - x1 - 0.24 - 0.17) / 0.34 + 1e-9) + 1
        first = (x1 + x2) / 2 - (count - 1) * 0.17
        for index in range(count):
            d.square(LICON, first + index * 0.34, y, 0.17)
        left, right = first - 0.165, first + (count - 1) * 0.34 + 0.165
        d.box(LI1, left, y - 0.085, right, y + 0.085)
        mcons = int((right - left - 0.17) / 0.36 + 1e-9) + 1
        first = (left + right) / 2 - (mcons - 1) * 0.18
        for index in range(mcons):
            d.square(MCON, first + index * 0.36, y, 0.17)
        box = (first - 0.145, y - 0.145, first + (mcons - 1) * 0.36 + 0.145, y + 0.145)
    else:
        x = (x1 + x2) / 2
        bottom, top = contact_column(d, x, y1 + 0.06, y2 - 0.06)
        box = (x - 0.115, bottom, x + 0.115, top)
    d.box(MET1, *box)
    return box


# Transistors

class Mos:
    """Geometry of a drawn transistor: source and drain columns, gate pad and diffusion box."""

    def __init__(self, columns, strip, gate, diffusion):
        self.columns = columns
        self.strip = strip
        self.gate = gate
        self.diffusion = diffusion


def mos_plan(x0, length, fingers=1):
    """Gate left edges, contact column centres and right diffusion edge of mos()."""
    gates = [x0 + 0.3 + index * (length + 0.28) for index in range(fingers)]
    columns = [x0 + 0.16] + [left + length + 0.14 for left in gates]
    return gates, columns, gates[-1] + length + 0.3


def mos(d, x0, y0, width, length, fingers=1, p_type=False, metal=None):
    """A MOSFET with vertical gates whose diffusion starts at (x0, y0).

    Columns alternate source and drain from the left, with each licon 0.055 um from its gate.
    The gates join in a poly bar below the diffusion with one contact in the middle. metal
    optionally gives each column's met1 ranges (see contact_column).
    """
    gates, columns, x1 = mos_plan(x0, length, fingers)
    y1 = y0 + width
    d.box(DIFF, x0, y0, x1, y1)
    d.box(PSDM if p_type else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # Gates and their bar; the pad's licon stays 0.25 clear of the diffusion
    bar_top = y0 - 0.16
    bar_bottom = bar_top - 0.35
    pad_x = (gates[0] + gates[-1] + length) / 2
    for left in gates:
        d.box(POLY, left, bar_top, left + length, y1 + 0.13)
    d.box(POLY, min(gates[0], pad_x - 0.175), bar_bottom, max(gates[-1] + length, pad_x + 0.175), bar_top)
    gate_y = (bar_top + bar_bottom) / 2
    poly_contact(d, pad_x, gate_y)

    metal = metal or [None] * len(columns)
    strips = [contact_column(d, column, y0, y1, ranges) for column, ranges in zip(columns, metal)]
    strip = (min(low for low, _ in strips), max(high for _, high in strips))
    return Mos(columns, strip, (pad_x, gate_y), (x0, y0, x1, y1))


def mos_size(length, fingers=1):
    """Diffusion length along x of mos()."""
    return mos_plan(0, length, fingers)[2]


# MIM capacitor

def mim(d, x0, y0, side, plate=0.4):
    """One cap_mim_m3_1 square with its lower left capm corner at (x0, y0).

    The met3 bottom plate extends plate beyond the capm (0 leaves it to the caller). The top plate
    is reached by one row of via3 under a 1 um met4 strip across the middle. Magic counts met4 over
    the bottom plate as met4 to met3 overlap although the capm lies between them, so a square of
    met4 over the whole capm would add about 4% of the unit in spurious parallel capacitance.
    """
    d.box(CAPM, x0, y0, x0 + side, y0 + side)
    if plate:
        d.box(MET3, x0 - plate, y0 - plate, x0 + side + plate, y0 + side + plate)
    count = int((side - 1.0 - 0.2) / 0.4 + 1e-9) + 1
    first = x0 + side / 2 - (count - 1) * 0.2
    y = y0 + side / 2
    for index in range(count):
        d.square(VIA3, first + index * 0.4, y, 0.2)
    d.hwire(MET4, x0 + 0.2, x0 + side - 0.2, y, 1.0)


# CREF

TRIM_SIDE = 6.91
FIXED_SIDE = 13.94
# A trim unit's plate reaches 0.45 um beyond its capm so that the via2 under it can sit 0.26 um
# from the capm: Magic measures the 0.1 um via2 to capm rule from the via grown by its met2
# overlap. The pitch keeps 1.34 um from each capm to the next plate.
TRIM_PITCH = 8.75
TRIM_PLATE = 0.45
FIXED_PITCH = 14.94

# CTRIM bit of each half column of trim units (two units stacked), left to right, for the half
# below and the half above the bus channel; None is an empty slot. Bits 2 to 4 are point-symmetric
# about the centre of columns 0 to 6, so each has its centroid there, and every strap runs under
# units of its own bit only. Bits 0 and 1 sit next to the switches.
LOWER_BITS = [3, 4, 4, 4, 2, 3, 4, (None, 0)]
UPPER_BITS = [4, 3, 2, 4, 4, 4, 3, 1]
BUS_ORDER = [0, 4, 2, 3, 1]

# Switch of each bit: fingers of 1.68 um, or one narrower finger
SWITCHES = {4: (4, 1.68), 3: (2, 1.68), 2: (1, 1.68), 1: (1, 0.84), 0: (1, 0.42)}


def trim_units():
    """(row, column, bit) of every trim unit, rows 0 and 1 below the channel."""
    units = []
    for column, (lower, upper) in enumerate(zip(LOWER_BITS, UPPER_BITS)):
        for rows, bits in (((0, 1), lower), ((2, 3), upper)):
            pair = bits if isinstance(bits, tuple) else (bits, bits)
            for row, bit in zip(rows, pair):
                if bit is not None:
                    units.append((row, column, bit))
    return units


def draw_cref(layout):
    d = Drawing(layout, "hanoc_cref")
    columns = len(LOWER_BITS)
    channel = 6.2
    row_y = [0, TRIM_PITCH, TRIM_PITCH + TRIM_SIDE + channel, 2 * TRIM_PITCH + TRIM_SIDE + channel]
    units = trim_units()

    def column_centre(column):
        return column * TRIM_PITCH + TRIM_SIDE / 2

    # Trim units
    for row, column, bit in units:
        mim(d, column * TRIM_PITCH, row_y[row], TRIM_SIDE, TRIM_PLATE)

    # Bus lines in the channel between rows 1 and 2; met2 straps from each half column, via2 in
    # the plate margin on the channel side of each unit
    channel_bottom = row_y[1] + TRIM_SIDE
    bus_y = {bit: channel_bottom + 1.1 + index * 1.0 for index, bit in enumerate(BUS_ORDER)}
    bus_x = {bit: [] for bit in bus_y}
    for column in range(columns):
        for side, rows in ((-1, (0, 1)), (1, (2, 3))):
            own = [(row, bit) for row, unit_column, bit in units if unit_column == column and row in rows]
            bit = own[0][1]
            x = column_centre(column) + side * 0.6
            vias = [row_y[row] + TRIM_SIDE + 0.26 if side < 0 else row_y[row] - 0.26 for row, _ in own]
            far = min(vias) if side < 0 else max(vias)
            d.vwire(MET2, x, far - side * 0.185, bus_y[bit], 0.3)
            for y in vias:
                via2(d, x, y, met3=0)
            via1(d, x, bus_y[bit])
            bus_x[bit].append(x)

    # Switches right of the array, level with row 1: drains up to their bus lines, sources up to
    # the VSS rail under the channel
    array_right = (columns - 1) * TRIM_PITCH + TRIM_SIDE + TRIM_PLATE
    diff_top = channel_bottom - 0.7
    rail_y = channel_bottom + 0.3
    x = array_right + 2.0
    taps = []
    for bit in (0, 1, 2, 3, 4):
        if bit in (0, 3):
            taps.append(x)
            x += 0.41 + 0.7
        fingers, finger_width = SWITCHES[bit]
        device = mos(d, x, diff_top - finger_width, finger_width, 0.15, fingers)
        for index, column in enumerate(device.columns):
            if index % 2:
                y = diff_top - 0.2
                d.box(MET1, column - 0.115, min(device.strip[0], y - 0.16), column + 0.115, device.strip[1])
                via1(d, column, y)
                d.vwire(MET2, column, y, bus_y[bit] + 0.16, 0.32)
                via1(d, column, bus_y[bit])
                bus_x[bit].append(column)
            else:
                d.box(MET1, column - 0.115, device.strip[0], column + 0.115, rail_y)
        gate_x, gate_y = device.gate
        bottom = diff_top - 4.0
        via1(d, gate_x, gate_y)
        d.vwire(MET2, gate_x, bottom, gate_y, 0.32)
        d.label(MET2, gate_x, bottom + 0.2, f"CTRIM{bit}")
        x = device.diffusion[2] + 0.7
    taps.append(x)

    for bit, xs in bus_x.items():
        d.hwire(MET1, min(xs) - 0.16, max(xs) + 0.16, bus_y[bit], 0.3)

    # Substrate taps at both ends of the switches and in the middle, tied to the rail
    for x in taps:
        box = tap(d, x, diff_top - 1.2, x + 0.41, diff_top, True)
        d.box(MET1, box[0], box[1], box[2], rail_y)
    rail_right = taps[-1] + 0.41
    d.hwire(MET1, taps[0], rail_right, rail_y, 0.4)
    d.label(MET1, rail_right - 0.3, rail_y, "VSS")

    # Fixed part: sixteen squares on one VSS plate above the trim units, tied to the rail by a
    # met2 riser on the right
    fixed_span = 3 * FIXED_PITCH + FIXED_SIDE
    fixed_x0 = (column_centre(0) + column_centre(columns - 1)) / 2 - fixed_span / 2
    fixed_y0 = row_y[3] + TRIM_SIDE + TRIM_PLATE + 1.2 + 0.6
    d.box(MET3, fixed_x0 - 0.6, fixed_y0 - 0.6, fixed_x0 + fixed_span + 0.6, fixed_y0 + fixed_span + 0.6)
    for row in range(4):
        for column in range(4):
            mim(d, fixed_x0 + column * FIXED_PITCH, fixed_y0 + row * FIXED_PITCH, FIXED_SIDE, plate=0)
    plate_via_x = fixed_x0 + fixed_span + 0.3
    for index in range(3):
        via2(d, plate_via_x, fixed_y0 + 1.0 + index * 0.6, met3=0)
    d.vwire(MET2, plate_via_x, fixed_y0 + 0.8, fixed_y0 + 2.4, 0.37)
    riser = rail_right - 0.2
    via1(d, riser, rail_y)
    d.vwire(MET2, riser, rail_y, fixed_y0 + 1.0 + 0.185, 0.32)
    d.hwire(MET2, plate_via_x, riser + 0.16, fixed_y0 + 1.0, 0.37)

    # Top plate: met4 strips along the rows, joined by links beyond both sides of the array, so
    # that every trim unit sees the same met4 over its own plate and none over another's
    link_x = (-TRIM_PLATE - 1.2, array_right + 1.2)
    fixed_row_y = [fixed_y0 + row * FIXED_PITCH + FIXED_SIDE / 2 for row in range(4)]
    for row in range(4):
        d.hwire(MET4, link_x[0], link_x[1], row_y[row] + TRIM_SIDE / 2, 1.0)
    for y in fixed_row_y:
        d.hwire(MET4, link_x[0], link_x[1], y, 1.0)
    for x in link_x:
        d.vwire(MET4, x, TRIM_SIDE / 2 - 0.5, fixed_row_y[-1] + 0.5, 1.0)
    top_x = fixed_x0 + fixed_span / 2
    top_y = fixed_y0 + fixed_span + 0.6
    d.vwire(MET4, top_x, fixed_row_y[-1] - 0.5, top_y, 1.0)
    d.label(MET4, top_x, top_y - 0.5, "TOP")
    return d.cell


# Switch box

SPINE_PITCH = 0.7
TRACK_PITCH = 0.5

# Logic of the switch box: each chain runs from its NOR to the driver of its gate lines, and
# every stage stacks its PMOS over its NMOS on one poly gate. Stage: name, NMOS W and L, PMOS W
# and L. CHAIN_NETS gives each chain's NOR inputs A and B, then every stage's output.
CHAIN = [
    ("PRE", 1, 0.15, 0.42, 1),
    ("D1", 0.42, 1, 0.42, 1),
    ("D2", 0.42, 1, 0.42, 1),
    ("DRIVE_N", 0.42, 0.15, 1, 0.25),
    ("DRIVE", 0.42, 0.15, 1, 0.25),
]
SWAP_INVERTER = ("SWAPN", 0.42, 0.15, 1, 0.25)
CHAIN_NETS = {
    "DIRECT": ["SWAP", "SWAPPED", "DIRECT_PRE", "DIRECT_D1", "DIRECT_D2", "DIRECT_N", "DIRECT"],
    "SWAPPED": ["SWAP_N", "DIRECT", "SWAPPED_PRE", "SWAPPED_D1", "SWAPPED_D2", "SWAPPED_N", "SWAPPED"],
}

# Heights in a chain: NMOS diffusion below 0, PMOS from GATE_GAP up, the gate contacts between
# them at PAD_Y, and the rails with their taps beyond both rows
GATE_GAP = 1.5
PAD_Y = 0.475
VSS_RAIL_Y = -1.7
VDD_RAIL_Y = GATE_GAP + 1.7

# Spines (met3) from the gates down to the logic's tracks: x in pitches from the centre. The top
# left gate (CX to N1) is driven from -1 and -2, the bottom left (CREF to N1) from -3 and -4, and
# the right side is the mirror image, so N1 and N2 see the same wiring.
SPINES = {
    0: "VDD", -1: "DIRECT_N", -2: "DIRECT", -3: "SWAPPED_N", -4: "SWAPPED", -5: "VSS",
    1: "SWAPPED_N", 2: "SWAPPED", 3: "DIRECT_N", 4: "DIRECT", 5: "VSS",
}

# Heights above the switch box's centre: the top gates' NMOS diffusion, the N bars and the CX bar
# (the CREF bar is at -CX_BAR_Y)
N_BOTTOM = 1.2
N_TOP = N_BOTTOM + 10
N_BAR_Y = N_TOP - 0.5
CX_BAR_Y = N_TOP + 0.5
CX_METAL = (N_TOP + 0.1, N_TOP + 0.65)
N_STRAP_END = N_BOTTOM + 0.3
# Gate lengths of the transmission gates, as in the schematic: the switchbox_ron bench on the
# extracted switch box is what holds the NMOS at minimum length
TG_NMOS_LENGTH = 0.15
TG_PMOS_LENGTH = 0.15


def transmission_gate(d):
    """The gate from CX to N1, left of and above the switch box's centre.

    The other three are its mirror images. The NMOS is one 10 um finger, as in the schematic:
    two 5 um fingers fall in another bin of the kit's model and read 1.93 instead of 1.54 kohm
    on the slow corner's switchbox_ron bench. The PMOS sits between the NMOS and the spines in
    a well that spans the centre. Returns both transistors.
    """
    p_x0 = -(5 * SPINE_PITCH + 0.2) - 0.5 - mos_size(TG_PMOS_LENGTH)
    n_x0 = p_x0 - 0.18 - 0.4 - mos_size(TG_NMOS_LENGTH)
    # N on the left column, CX on the right. Met1 only at the N strap, at the N bar and above
    # the diffusion, so that the columns face each other in li1 alone.
    n_metal = [(N_BOTTOM + 0.05, N_BOTTOM + 0.55), (N_BAR_Y - 0.25, N_BAR_Y + 0.25)]
    nmos = mos(d, n_x0, N_BOTTOM, 10, TG_NMOS_LENGTH, metal=[n_metal, [CX_METAL]])
    pmos = mos(d, p_x0, N_TOP - 1, 1, TG_PMOS_LENGTH, p_type=True)
    d.box(NWELL, p_x0 - 0.18, N_TOP - 1.18, 0, N_TOP + 0.18)

    # CX on the right column of each, N on the left
    for x in (nmos.columns[1], pmos.columns[1]):
        d.box(MET1, x - 0.115, CX_METAL[0] if x == nmos.columns[1] else N_TOP - 0.7, x + 0.115, CX_BAR_Y)
        via1(d, x, CX_BAR_Y)
    for x in (nmos.columns[0], pmos.columns[0]):
        via1(d, x, N_BAR_Y)
    via1(d, nmos.columns[0], N_STRAP_END)
    d.hwire(MET2, nmos.columns[0] - 0.16, pmos.columns[0] + 0.16, N_BAR_Y, 0.3)
    return nmos, pmos


def stage_offset(*lengths):
    """Contact to gate centre distance of a logic stage: 0.5 um, so that its pins can rise on
    met2 side by side, or more for a long gate."""
    return max(0.5, max(lengths) / 2 + 0.14)


def logic_stage(d, x, n_width, n_length, p_width, p_length):
    """An inverter with its source columns at x: NMOS below, PMOS above, one poly gate with its
    contact between them, drains joined in met1. Returns the gate and drain x."""
    offset = stage_offset(n_length, p_length)
    gate = x + offset
    drain = gate + offset
    for y0, y1, p_type in ((-n_width, 0, False), (GATE_GAP, GATE_GAP + p_width, True)):
        d.box(DIFF, x - 0.16, y0, drain + 0.16, y1)
        low, high = contact_column(d, x, y0, y1)
        if p_type:
            d.box(MET1, x - 0.115, low, x + 0.115, VDD_RAIL_Y)
        else:
            d.box(MET1, x - 0.115, VSS_RAIL_Y, x + 0.115, high)
        contact_column(d, drain, y0, y1)
    gate_poly(d, gate, n_width, n_length, p_width, p_length)
    d.box(MET1, drain - 0.115, -0.3, drain + 0.115, GATE_GAP + 0.3)
    return gate, drain


def gate_poly(d, x, n_width, n_length, p_width, p_length):
    pad = max(0.35, n_length, p_length)
    d.box(POLY, x - n_length / 2, -n_width - 0.13, x + n_length / 2, PAD_Y)
    d.box(POLY, x - p_length / 2, PAD_Y, x + p_length / 2, GATE_GAP + p_width + 0.13)
    d.box(POLY, x - pad / 2, PAD_Y - 0.175, x + pad / 2, PAD_Y + 0.175)
    poly_contact(d, x, PAD_Y)


def nor_stage(d, x, n_width, n_length, p_width, p_length):
    """The two-input NOR: parallel NMOS sharing their drain, series PMOS sharing an uncontacted
    diffusion. Returns the two gate x, the output's x in the PMOS row and the right edge."""
    n_offset = stage_offset(n_length)
    p_offset = stage_offset(p_length)
    a = x + p_offset
    b = a + p_length + 0.3
    middle = (a + b) / 2
    right = b + p_offset
    # NMOS: VSS, A, out, B, VSS
    d.box(DIFF, a - n_offset - 0.16, -n_width, b + n_offset + 0.16, 0)
    for column in (a - n_offset, b + n_offset):
        _, high = contact_column(d, column, -n_width, 0)
        d.box(MET1, column - 0.115, VSS_RAIL_Y, column + 0.115, high)
    contact_column(d, middle, -n_width, 0)
    # PMOS: VDD, A, stack, B, out
    d.box(DIFF, x - 0.16, GATE_GAP, right + 0.16, GATE_GAP + p_width)
    low, _ = contact_column(d, x, GATE_GAP, GATE_GAP + p_width)
    d.box(MET1, x - 0.115, low, x + 0.115, VDD_RAIL_Y)
    contact_column(d, right, GATE_GAP, GATE_GAP + p_width)
    for gate in (a, b):
        gate_poly(d, gate, n_width, n_length, p_width, p_length)
    # Output from the NMOS middle over B's contact to the PMOS column
    d.box(MET1, middle - 0.115, -0.3, middle + 0.115, 1.115)
    d.hwire(MET1, middle - 0.115, right + 0.115, 1.0, 0.23)
    d.box(MET1, right - 0.115, 0.885, right + 0.115, GATE_GAP + 0.3)
    return a, b, right


def logic_chain(d, nets, swap_inverter):
    """One break-before-make chain, drawn left to right and ending at x = 0.

    Returns its pins to the tracks as (x, y, net) and its leftmost column.
    """
    stages = ([SWAP_INVERTER] if swap_inverter else []) + CHAIN
    widths = []
    for name, n_width, n_length, p_width, p_length in stages:
        if name == "PRE":
            widths.append(2 * stage_offset(p_length) + p_length + 0.3)
        else:
            widths.append(2 * stage_offset(n_length, p_length))
    start = -(sum(widths) + 0.6 * (len(stages) - 1))
    d.box(NSDM, start - 0.45, -1.125, 0.45, 0.125)
    d.box(PSDM, start - 0.45, GATE_GAP - 0.125, 0.45, GATE_GAP + 1.125)

    swap_in, other, *outputs = nets
    pins, drains = [], []
    x, out_y = start, PAD_Y
    for (name, *sizes), width in zip(stages, widths):
        if name == "PRE":
            a, b, drain = nor_stage(d, x, *sizes)
            if drains:
                d.hwire(MET1, drains[-1], a, PAD_Y, 0.23)
            else:
                pins.append((a, PAD_Y, swap_in))
            pins.append((b, PAD_Y, other))
            out_y = 1.0
        else:
            gate, drain = logic_stage(d, x, *sizes)
            if name == "SWAPN":
                pins.append((gate, PAD_Y, "SWAP"))
            else:
                # from the previous output to this gate, at the height it left at
                d.hwire(MET1, drains[-1], gate, out_y, 0.23)
                d.box(MET1, gate - 0.115, PAD_Y, gate + 0.115, out_y + 0.115)
            out_y = PAD_Y
        drains.append(drain)
        x += width + 0.6
    # the last two stages drive the gate lines
    pins += [(drains[-2], 1.0, outputs[-2]), (drains[-1], 1.0, outputs[-1])]
    return pins, start


def assign_tracks(spans):
    """Left-edge track assignment: nets whose spans lie 0.5 um apart share a track."""
    tracks, last = {}, []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for index, end in enumerate(last):
            if low - end >= 0.5:
                tracks[net] = index
                last[index] = high
                break
        else:
            tracks[net] = len(last)
            last.append(high)
    return tracks, len(last)


def draw_switchbox(layout):
    d = Drawing(layout, "hanoc_switchbox")
    gate_cell = Drawing(layout, "hanoc_switchbox_tg")
    nmos, pmos = transmission_gate(gate_cell)
    strap = nmos.columns[0]
    index = gate_cell.cell.cell_index()
    for trans in (db.Trans.R0, db.Trans.M90, db.Trans.M0, db.Trans.R180):
        d.cell.insert(db.CellInstArray(index, db.Trans(trans)))

    # Signal wiring: CX across the top, CREF across the bottom, N1 and N2 across the centre
    bar = -nmos.columns[1] + 0.16
    for y in (CX_BAR_Y, -CX_BAR_Y):
        d.hwire(MET2, -bar, bar, y, 0.3)
    for x in (strap, -strap):
        d.vwire(MET2, x, -N_STRAP_END - 0.16, N_STRAP_END + 0.16, 0.32)
    d.label(MET2, 0, CX_BAR_Y, "CX")
    d.label(MET2, 0, -CX_BAR_Y, "CREF")
    d.label(MET2, strap, 0, "N1")
    d.label(MET2, -strap, 0, "N2")

    # VSS shields in met1 and met2 beyond both bars, which hide the logic's tracks from CREF
    for side in (1, -1):
        for layer in (MET1, MET2):
            d.hwire(layer, -bar, bar, side * (CX_BAR_Y + 1.2), 0.3)
        for x in (-5 * SPINE_PITCH, 5 * SPINE_PITCH):
            stack(d, x, side * (CX_BAR_Y + 1.2), met3=0.4)

    # Well tap between the PMOS of each pair, substrate tap across the centre
    for side in (1, -1):
        tap(d, -0.5, side * (N_BAR_Y - 0.3), 0.5, side * (N_BAR_Y + 0.3), False)
        stack(d, 0, side * N_BAR_Y, met3=0.4)
    tap(d, nmos.columns[0], -0.2, -nmos.columns[0], 0.2, True)
    for side in (1, -1):
        stack(d, side * 5 * SPINE_PITCH, 0, met3=0.4)

    # Gate branches, each to its own spine
    branches = {
        (-1, 1): (-2, -1),
        (1, 1): (2, 1),
        (-1, -1): (-4, -3),
        (1, -1): (4, 3),
    }
    for (sx, sy), spines in branches.items():
        for pad, spine in zip((nmos.gate, pmos.gate), spines):
            x, y = -sx * pad[0], sy * pad[1]
            end = spine * SPINE_PITCH
            d.hwire(MET1, min(x, end) - 0.16, max(x, end) + 0.16, y, 0.32)
            stack(d, end, y, met3=0.4)

    # Logic: the SWAPPED chain left of the spines and the DIRECT chain, mirrored, right of them,
    # both hanging below the tracks that carry their inputs and outputs
    edge = 5 * SPINE_PITCH + 0.2 + 0.45
    chains = []
    for name, mirror in (("SWAPPED", False), ("DIRECT", True)):
        chain = Drawing(layout, f"hanoc_switchbox_{name.lower()}")
        pins, start = logic_chain(chain, CHAIN_NETS[name], swap_inverter=not mirror)
        chains.append((chain, mirror, pins, start))

    points = [(position * SPINE_PITCH, net) for position, net in SPINES.items() if net not in ("VDD", "VSS")]
    for _, mirror, pins, _ in chains:
        points += [(edge - x if mirror else x - edge, net) for x, _, net in pins]
    spans = {}
    for x, net in points:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    tracks, count = assign_tracks(spans)
    # The spines reach as far above the CX bar as the first track lies below the CREF bar, so
    # that with the shields both bars see the same surroundings
    clearance = 2.0
    track_top = -CX_BAR_Y - clearance
    track_y = {net: track_top - track * TRACK_PITCH for net, track in tracks.items()}
    y0 = track_top - (count - 1) * TRACK_PITCH - 0.9 - VDD_RAIL_Y
    track_y["VDD"] = y0 + VDD_RAIL_Y
    track_y["VSS"] = y0 + VSS_RAIL_Y

    for net in tracks:
        low, high = spans[net]
        d.hwire(MET1, low - 0.16, high + 0.16, track_y[net], 0.26)
    d.label(MET1, spans["SWAP"][0], track_y["SWAP"], "SWAP")
    for position, net in SPINES.items():
        x = position * SPINE_PITCH
        d.vwire(MET3, x, track_y[net] - 0.2, -track_top + 0.2, 0.4)
        stack(d, x, track_y[net], met3=0.4)

    for chain, mirror, pins, start in chains:
        if mirror:
            trans = db.Trans(2, True, dbu(edge), dbu(y0))
        else:
            trans = db.Trans(dbu(-edge), dbu(y0))
        d.cell.insert(db.CellInstArray(chain.cell.cell_index(), trans))
        for x, y, net in pins:
            x = edge - x if mirror else x - edge
            via1(d, x, y0 + y)
            d.vwire(MET2, x, y0 + y, track_y[net], 0.26)
            via1(d, x, track_y[net])

    # Rails over their taps, and the well of both PMOS rows
    left = -edge + chains[0][3] - 0.6
    right = edge - chains[1][3] + 0.6
    for y, p_type, net in ((VSS_RAIL_Y, True, "VSS"), (VDD_RAIL_Y, False, "VDD")):
        tap(d, left, y0 + y - 0.205, right, y0 + y + 0.205, p_type)
        d.hwire(MET1, left, right, y0 + y, 0.4)
        d.label(MET1, right - 0.3, y0 + y, net)
    d.box(NWELL, left - 0.2, y0 + 0.5, right + 0.2, y0 + VDD_RAIL_Y + 0.405)
    return d.cell


# Netlist sizes

CELLS = Path(__file__).resolve().parent.parent / "cells"


def read_subcircuit(name):
    """Instances of one subcircuit in cells/*.spice as (name, nets, model, parameters)."""
    for path in sorted(CELLS.glob("*.spice")):
        lines, inside = [], False
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].strip()
            if line.lower().startswith(".subckt") and line.split()[1] == name:
                inside = True
                continue
            if not inside or not line or line.startswith("*"):
                continue
            if line.lower().startswith(".ends"):
                break
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        if not inside:
            continue
        instances = []
        for line in lines:
            words = line.split()
            nets = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = value
            instances.append((words[0], nets[:-1], nets[-1], parameters))
        return instances
    raise SystemExit(f"no subcircuit {name} in {CELLS}")


def ports(name):
    for path in sorted(CELLS.glob("*.spice")):
        text = path.read_text().replace("\n+", " ")
        for line in text.splitlines():
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
                return words[2:]
    raise SystemExit(f"no subcircuit {name} in {CELLS}")


def size(value):
    scale = {"u": 1, "n": 1e-3}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


# Placed elements
#
# Every element is drawn in its own frame (x from 0 to its width, y from 0 up) and returns its
# pins as (x, y, net): a met2 pad from which a riser leads straight into a channel.

class View(Drawing):
    """Shapes of an element placed at (x, y) in a cell, mirrored about its own centre or upside
    down if asked."""

    def __init__(self, drawing, x, y, width, mirror, flip=False):
        self.layout = drawing.layout
        self.cell = drawing.cell
        self.layers = drawing.layers
        self.x, self.y, self.width, self.mirror = x, y, width, mirror
        self.sign = -1 if flip else 1

    def at(self, x):
        return self.x + (self.width - x if self.mirror else x)

    def box(self, spec, x1, y1, x2, y2):
        Drawing.box(self, spec, self.at(x1), self.y + self.sign * y1, self.at(x2), self.y + self.sign * y2)


class Transistor:
    """One MOSFET of the netlist, with vertical gates joined by a poly bar above the diffusion.

    A device of 14 um or wider is folded into fingers of 7 um or more, which stay in the kit's
    widest model bin, so the folded device simulates as the unfolded one.
    """

    gap = 0.75

    def __init__(self, name, drain, gate, source, p_type, width, length):
        self.name = name
        self.drain, self.gate, self.source = drain, gate, source
        self.p_type = p_type
        self.fingers = max(1, int(width // 7))
        self.finger_width = round(width / self.fingers / GRID) * GRID
        self.length = length
        self.gates = [0.3 + index * (length + 0.28) for index in range(self.fingers)]
        self.columns = [0.16] + [left + length + 0.14 for left in self.gates]
        self.right = self.gates[-1] + length + 0.3
        self.pad = (self.right + 0.45, self.finger_width + 0.335)
        self.width = self.pad[0] + 0.3
        self.diffusion_top = self.finger_width
        self.height = self.finger_width + 1.11

    def draw(self, d):
        top = self.finger_width
        d.box(DIFF, 0, 0, self.right, top)
        d.box(PSDM if self.p_type else NSDM, -0.125, -0.125, self.right + 0.125, top + 0.125)
        for left in self.gates:
            d.box(POLY, left, -0.13, left + self.length, top + 0.16)
        pad_x, pad_y = self.pad
        d.box(POLY, self.gates[0], top + 0.16, pad_x + 0.175, top + 0.51)
        poly_contact(d, pad_x, pad_y)

        # Sources on met1 at the upper strap, drains on met2 at the lower one
        drain_y, source_y = top + 0.35, top + 0.95
        nets = [self.source if index % 2 == 0 else self.drain for index in range(len(self.columns))]
        groups = {}
        for column, net in zip(self.columns, nets):
            groups.setdefault(net, []).append(column)
        pins = []
        for index, (net, columns) in enumerate(groups.items()):
            upper = index == 0
            y = source_y if upper else drain_y
            for column in columns:
                low, _ = contact_column(d, column, 0, top)
                d.box(MET1, column - 0.115, low, column + 0.115, y + 0.16 if upper else y)
                if not upper:
                    via1(d, column, y)
            if upper:
                d.hwire(MET1, columns[0] - 0.16, columns[-1] + 0.16, y, 0.32)
                via1(d, columns[0], y)
            else:
                d.hwire(MET2, columns[0] - 0.16, columns[-1] + 0.16, y, 0.32)
            pins.append((columns[0], y, net))
        via1(d, pad_x, pad_y)
        pins.append((pad_x, pad_y, self.gate))
        return pins


class Capacitor:
    """One cap_mim_m3_1 square with its bottom plate 1 um beyond the capm and both plates led up
    to met2 pads above it. The top plate's strip runs up the middle of the capm, so no other met4
    lies over the plate."""

    gap = 1.5

    def __init__(self, name, top, bottom, side):
        self.name, self.top, self.bottom, self.side = name, top, bottom, side
        self.width = side + 2
        self.tab_y = side + 3
        self.height = self.tab_y + 1.1
        self.p_type = False

    def draw(self, d):
        side = self.side
        d.box(CAPM, 1, 1, 1 + side, 1 + side)
        d.box(MET3, 0, 0, side + 2, side + 2)
        middle = 1 + side / 2
        count = int((side - 1.2) / 0.4 + 1e-9) + 1
        first = 1 + side / 2 - (count - 1) * 0.2
        for index in range(count):
            d.square(VIA3, middle, first + index * 0.4, 0.2)
        d.vwire(MET4, middle, 1.2, self.tab_y + 0.35, 1.0)

        pin_y = self.tab_y + 0.6
        d.box(MET3, middle - 0.35, self.tab_y - 0.35, middle + 0.35, pin_y + 0.3)
        d.square(VIA3, middle, self.tab_y, 0.2)
        d.vwire(MET3, 0.5, side + 1, pin_y + 0.3, 0.6)
        for x in (0.5, middle):
            via2(d, x, pin_y, met3=0)
        return [(0.5, pin_y, self.bottom), (middle, pin_y, self.top)]


class Ladder:
    """A chain of res_high_po segments side by side, joined by met1 at alternate ends, drawn as
    the kit's generator draws one segment of w = 0.35 um. pins names the chain's end and inner
    nets that are led up; every such net sits at the upper end of its segments."""

    gap = 1.5
    pitch = 1.0

    def __init__(self, segments, pins):
        self.segments = segments
        self.pin_nets = pins
        self.length = size(segments[0][3]["l"])
        self.segment = size(segments[0][3].get("w", "0.35"))
        self.pitch = max(1.0, self.segment + 0.65)
        self.body = 3.0
        self.width = 1.55 + self.segment + (len(segments) - 1) * self.pitch
        self.pin_y = self.body + self.length + 2.6
        self.height = self.pin_y + 0.3
        self.p_type = False

    def draw(self, d):
        bottom, top = self.body, self.body + self.length
        half = self.segment / 2
        xs = [0.775 + half + index * self.pitch for index in range(len(self.segments))]
        d.box(PSDM, 0, bottom - 2.855, self.width, top + 2.855)
        d.box((86, 20), 0.315, bottom - 2.28, self.width - 0.315, top + 2.28)
        for x in xs:
            d.box(POLY, x - half, bottom - 2.08, x + half, top + 2.08)
            d.box(NPC, x - half - 0.095, bottom - 2.175, x + half + 0.095, top + 2.175)
            d.box((66, 13), x - half, bottom, x + half, top)
            for edge, sign in ((top, 1), (bottom, -1)):
                d.box(LICON, x - 0.095, edge, x + 0.095, edge + sign * 2)
                d.box(LI1, x - 0.175, edge - sign * 0.08, x + 0.175, edge + sign * 2.08)
                for index in range(6):
                    d.square(MCON, x, edge + sign * (0.095 + index * 0.36), 0.17)
                d.box(MET1, x - 0.125, edge - sign * 0.055, x + 0.125, edge + sign * 2.05)

        # Joints at alternate ends, then the pins on the upper ends
        ends = {}
        for index in range(len(self.segments) - 1):
            upper = index % 2 == 1
            y = top + 1.8 if upper else bottom - 1.8
            d.hwire(MET1, xs[index] - 0.125, xs[index + 1] + 0.125, y, 0.4)
            net = self.segments[index][1][1]
            if upper:
                ends[net] = (xs[index] + xs[index + 1]) / 2
        ends[self.segments[0][1][0]] = xs[0]
        if len(self.segments) % 2 == 0:
            ends[self.segments[-1][1][1]] = xs[-1]
        pins = []
        for net in self.pin_nets:
            if net not in ends:
                # The far end of an odd chain sits at the bottom, so its pin is there
                via1(d, xs[-1], bottom - 1.5)
                pins.append((xs[-1], bottom - 1.5, net))
                continue
            x = ends[net]
            d.box(MET1, x - 0.125, top + 1.6, x + 0.125, self.pin_y)
            via1(d, x, self.pin_y)
            pins.append((x, self.pin_y, net))
        return pins


# Oscillator rows
#
# Rows from the bottom up, each as (type, side, centre, swapped, upside down): side lists one
# oscillator's devices from the outer edge towards the axis. In the core the left side is OSC1's
# and the right side OSC2's mirror image, except in rows marked swapped, where the sides change
# owner. The centre holds the charging source units of both oscillators, A for OSC1 and B for
# OSC2, between dummies. The comparator loads are upside down, with their pins facing the input
# devices' row below and their tap above.
SOURCE = "XMc"
SOURCE_UNITS = 8
OSC_ROWS = [
    ("p", ["XMb1", "XMb3", "XMb4"], ["D", "B", "A", "A", "B", "B", "A", "A", "B", "D"], True, False),
    ("n", ["XMtn", "XMcn", "XMvd", "XMk", "XMh", "XMsc", "XMsd",
           "XMs0", "XMs1", "XMs2", "XMs3", "XMs4", "XMrn"], [], False, False),
    ("p", ["XMb0", "XMb2", "XMtd", "XMcc"], ["D", "A", "B", "B", "A", "A", "B", "B", "A", "D"], False, False),
    ("p", ["XMvp", "XMl", "XMcp", "XMt", "XMt2"], [], False, False),
    ("p", ["XMrp", "XMqp", "XMbp", "XMop", "XMwp1", "XMwp2", "XMup1", "XMup2", "XMdp", "XMgp",
           "XMol", "XMol2", "XMok", "XMq1", "XMq2",
           "XMin_1", "XMrf_1", "XMrf_2", "XMin_2"], [], False, False),
    ("n", ["XMon", "XMbn", "XMqn", "XMsh", "XMsl", "XMwn1", "XMwn2", "XMun1", "XMun2", "XMdn", "XMgn", "XMo",
           "XMy1", "XMe1", "XMe2", "XMy2", "XMx1", "XMa1", "XMa2", "XMx2"], [], False, True),
    ("n", ["ladder", "XCcp", "XCh", "XCl"], [], False, False),
]

TRACK_PITCH_OSC = 0.7
# Supply of each row's tap; pins on it drop straight onto the tap's rail
RAILS = {"n": "VSS", "p": "VDD"}
SPINE_PITCH_OSC = 0.8


class Oscillators:
    """The elements of one or two oscillators, with nets named as in the cell that holds them."""

    def __init__(self, instances):
        self.instances = instances
        devices = read_subcircuit("hanoc_osc")
        self.devices = {name: (nets, model, parameters) for name, nets, model, parameters in devices}
        self.osc_ports = ports("hanoc_osc")

    def net(self, osc, net):
        name, nets = self.instances[osc]
        mapping = dict(zip(self.osc_ports, nets))
        return mapping.get(net, f"{name}.{net}")

    def element(self, osc, key):
        if key == "D":
            width, length = self.unit_size()
            return Transistor("dummy", "VDD", "VDD", "VDD", True, width, length)
        if key == "unit":
            nets, _, _ = self.devices[SOURCE]
            width, length = self.unit_size()
            return Transistor(SOURCE, *[self.net(osc, net) for net in nets[:3]], True, width, length)
        if key == "ladder":
            segments = [item for item in self.devices.items() if "res_high_po" in item[1][1]]
            chain = [(name, [self.net(osc, net) for net in nets], model, parameters)
                     for name, (nets, model, parameters) in segments]
            used = {net for name, (nets, model, _) in self.devices.items()
                    if "res_high_po" not in model for net in nets}
            inner = [segment[1][1] for segment in chain[:-1]]
            pins = [chain[0][1][0]] + [net for net, raw in zip(inner, [s[1][0][1] for s in segments])
                                       if raw in used] + [chain[-1][1][1]]
            return Ladder(chain, pins)
        nets, model, parameters = self.devices[key]
        nets = [self.net(osc, net) for net in nets]
        if "cap_mim" in model:
            return Capacitor(key, nets[0], nets[1], size(parameters["w"]))
        return Transistor(key, nets[0], nets[1], nets[2], "pfet" in model, size(parameters["w"]), size(parameters["l"]))

    def unit_size(self):
        _, _, parameters = self.devices[SOURCE]
        return size(parameters["w"]) / SOURCE_UNITS, size(parameters["l"])

    def rows(self):
        """Each row as (type, [(element, mirrored)] from left to right, upside down)."""
        oscs = list(self.instances)
        rows = []
        for kind, side, centre, swapped, flipped in OSC_ROWS:
            left_osc, right_osc = (oscs[-1], oscs[0]) if swapped else (oscs[0], oscs[-1])
            items = []
            if len(oscs) == 2 or not swapped:
                items += [(self.element(left_osc, key), False) for key in side]
            owners = {"A": oscs[0], "B": oscs[-1]}
            middle = [key for key in centre if key == "D" or owners[key] in oscs and
                      (len(oscs) == 2 or key == "A")]
            for index, key in enumerate(middle):
                osc = owners.get(key)
                items.append((self.element(osc, "D" if key == "D" else "unit"), index >= len(middle) / 2))
            if len(oscs) == 2 or swapped:
                items += [(self.element(right_osc, key), True) for key in reversed(side)]
            rows.append((kind, items, flipped))
        return rows


def order_tracks(ups, downs):
    """Track order within a channel for nets that rise into it from both rows.

    A net rising from below must take a lower track than a net dropping from above whose pin lies
    within 0.45 um of its own, or the two risers would overlap. Returns the nets from the lowest
    track up, or None where the risers cross in a loop.
    """
    above = {net: set() for net in ups}
    for low in ups:
        for high in downs:
            if low != high and high in ups and any(abs(a - b) < 0.45 for a in ups[low] for b in downs[high]):
                above[low].add(high)
    below = {net: sum(net in higher for higher in above.values()) for net in ups}
    order = []
    ready = sorted(net for net, count in below.items() if count == 0)
    while ready:
        net = ready.pop(0)
        order.append(net)
        for high in sorted(above[net]):
            below[high] -= 1
            if below[high] == 0:
                ready.append(high)
    return order if len(order) == len(ups) else None


def draw_rows(d, rows, x_centre, y0, spine_side, forced, shielded=()):
    """Places the rows centred on x_centre from y0 up and wires every pin into a channel by a met2
    riser, onto one met3 track for each net. A pin on the row's own supply goes to its tap rail.
    An upside down row has its pins below its diffusion and its tap above; its pins of nets that
    need spines rise across it into the channel above.

    A net used in one row, or in two neighbouring rows, stays in the channel between them: the
    lower row's pins rise into it and the upper row's pins drop into it. Every other net is joined
    across channels by a met2 spine beyond the rows, as is every net in forced. spine_side(net)
    gives "left", "right" or "both". shielded lists groups of nets that run together between two
    VSS tracks in every channel, and whose spines lie between two supply spines. Returns the spines as {(net, side): [x, low, high]} and the
    top.
    """

    # Element positions, and their pins from a scratch drawing. A row may open a gap in its
    # middle, which moves its pins against those of the row below until no two risers in the
    # channel between them cross in a loop.
    scratch = Drawing(db.Layout(), "scratch")

    def plan(kind, items, opening, top=False, flip=False):
        height = max(element.height for element, _ in items)
        width = sum(element.width for element, _ in items) + opening + sum(
            max(a.gap, b.gap) for (a, _), (b, _) in zip(items, items[1:]))
        x = x_centre - width / 2
        places, pins = [], []
        for index, (element, mirror) in enumerate(items):
            if index:
                x += max(element.gap, items[index - 1][0].gap)
            if index and index == len(items) // 2:
                x += opening
            lift = height - element.height if top or flip else 0
            sign = -1 if flip else 1
            view = View(scratch, x, sign * lift, element.width, mirror, flip)
            pins += [(view.at(px), sign * (lift + py), net) for px, py, net in element.draw(view) if net != RAILS[kind]]
            places.append((element, mirror, x, lift))
            x += element.width
        return kind, places, pins, width, height

    flipped = [row[2] for row in rows]
    rows_of = {}
    for index, (kind, items, _) in enumerate(rows):
        for _, _, net in plan(kind, items, 0)[2]:
            rows_of.setdefault(net, set()).add(index)
    local = {}
    for net, where in rows_of.items():
        if max(where) - min(where) <= 1 and net not in forced:
            local[net] = min(where) - (1 if len(where) == 1 and flipped[min(where)] else 0)

    # A spined net's pin goes into whichever neighbouring channel holds fewer local nets
    busy = [sum(channel == index for channel in local.values()) for index in range(len(rows))]

    def target(row, net):
        if net in local:
            return local[net]
        return row - 1 if not flipped[row] and row and busy[row - 1] < busy[row] else row

    # A row whose pins mostly go up is aligned at the top, so that its short devices' pins sit
    # close to the channel above
    upward = []
    for index, (kind, items, _) in enumerate(rows):
        pins = plan(kind, items, 0)[2]
        up = sum(target(index, net) == index for _, _, net in pins)
        upward.append(2 * up >= len(pins))

    def channel_pins(index, lower, upper):
        pins = [(x, py, net, index) for x, py, net in lower[2] if target(index, net) == index]
        if upper:
            pins += [(x, py, net, index + 1) for x, py, net in upper[2] if target(index + 1, net) == index]
        return pins

    def crossing(pins, index):
        ups, downs = {}, {}
        for x, _, net, row in pins:
            (ups if row == index else downs).setdefault(net, []).append(x)
        return ups, downs

    plans = []
    for index, (kind, items, _) in enumerate(rows):
        for step in range(41):
            candidate = plan(kind, items, 0.2 * step, upward[index], flipped[index])
            if not plans:
                break
            ups, downs = crossing(channel_pins(index - 1, plans[-1], candidate), index - 1)
            if order_tracks({net: ups[net] for net in ups if net in downs}, downs) is not None:
                break
        else:
            raise SystemExit(f"row {index}: risers into the channel below cross in a loop")
        plans.append(candidate)
    half = max(plan[3] for plan in plans) / 2 + 1.5
    spined = (set(rows_of) - set(local)) | set(forced) | {"VDD", "VSS"}
    channels = [channel_pins(index, plans[index], plans[index + 1] if index + 1 < len(plans) else None)
                for index in range(len(plans))]

    grouped = {net for group in shielded for net in group}
    spine_x = {}
    for side, sign in (("left", -1), ("right", 1)):
        names = sorted(net for net in spined if spine_side(net) in (side, "both"))
        names.sort(key=lambda net: net.split(".")[-1])
        order = [("VSS", side)]
        for index, group in enumerate(shielded):
            order += [(net, side) for net in names if net in group]
            order.append(("VDD", side) if index == 0 else ("VSS", f"{side}{index}"))
        if not shielded:
            order.append(("VDD", side))
        order += [(net, side) for net in names if net not in ("VDD", "VSS") and net not in grouped]
        for index, key in enumerate(order):
            spine_x[key] = x_centre + sign * (half + index * SPINE_PITCH_OSC)
    reach = {}
    for (net, _), x in spine_x.items():
        reach.setdefault(net, []).append(x)
    spines = {key: [] for key in spine_x}

    # Tracks: nets rising from below first, then those from both rows, then those from above
    assignments = []
    for index, pins in enumerate(channels):
        ups, downs, spans = {}, {}, {}
        for x, _, net, row in pins:
            (ups if row == index else downs).setdefault(net, []).append(x)
            spans.setdefault(net, list(reach.get(net, []))).append(x)
        padded = {net: (min(xs) - 0.4, max(xs) + 0.4) for net, xs in spans.items()}
        lower = [net for net in ups if net not in downs and net not in grouped]
        upper = [net for net in downs if net not in ups and net not in grouped]
        both = order_tracks({net: ups[net] for net in ups if net in downs}, downs)
        track = {}

        # Shielded groups below or above the rest, as their risers come, each between VSS
        # tracks that reach the VSS spines
        blocks = {}
        for index_group, group in enumerate(shielded):
            for side in ("left", "right"):
                nets = [net for net in group if net in spans and (net, side) in spine_x]
                if not nets:
                    continue
                if all(net in ups and net not in downs for net in nets):
                    where = "below"
                elif all(net in downs and net not in ups for net in nets):
                    where = "above"
                else:
                    raise SystemExit(f"{group} must reach channel {index} from one side only")
                sign = -1 if side == "left" else 1
                vss = [x for x in reach["VSS"] if (x - x_centre) * sign > 0]
                xs = [x for net in nets for x in spans[net]] + vss
                blocks[(index_group, side)] = (nets, (min(xs), max(xs)), where)
        shields = set()
        offset = 0

        def stack_blocks(where, offset):
            for size in sorted({len(nets) for nets, _, at in blocks.values() if at == where}):
                same = {key: span for key, (nets, span, at) in blocks.items() if len(nets) == size and at == where}
                places, count = assign_tracks({key: (low - 0.4, high + 0.4) for key, (low, high) in same.items()})
                for key, place in places.items():
                    nets, span, _ = blocks[key]
                    first = offset + place * (size + 2)
                    shields.update({(first, span), (first + size + 1, span)})
                    for position, net in enumerate(nets):
                        track[net] = first + 1 + position
                offset += count * (size + 2)
            return offset

        offset = stack_blocks("below", offset)
        for group in (lower, None, upper):
            if group is None:
                for position, net in enumerate(both):
                    track[net] = offset + position
                offset += len(both)
                continue
            tracks, count = assign_tracks({net: padded[net] for net in group})
            for net, position in tracks.items():
                track[net] = offset + position
            offset += count
        offset = stack_blocks("above", offset)
        assignments.append((track, offset, spans, shields))

    # Heights: each row's tap, its diffusion's edge facing the tap (base), and its channel
    y = y0
    bases, bottoms = [], []
    for index, ((kind, places, pins, width, height), (track, count, spans, _)) in enumerate(zip(plans, assignments)):
        if flipped[index]:
            base = y + 0.3 + height
            bottom = base + 1.01 + 0.3
        else:
            base = y + 1.01
            bottom = base + height + 0.3
        bases.append(base)
        bottoms.append(bottom)
        y = bottom + 0.3 + count * TRACK_PITCH_OSC

    for index, ((kind, places, pins, width, height), (track, count, spans, shields)) in enumerate(zip(plans, assignments)):
        base, sign = bases[index], -1 if flipped[index] else 1
        rail_y = base - sign * 0.805
        for element, mirror, x, lift in places:
            view = View(d, x, base + sign * lift, element.width, mirror, flipped[index])
            for px, py, net in element.draw(view):
                if net == RAILS[kind]:
                    d.vwire(MET2, view.at(px), base + sign * (lift + py), rail_y, 0.2)
                    via1(d, view.at(px), rail_y)
        left, right = x_centre - width / 2, x_centre + width / 2
        tap(d, left, base - sign * 1.01, right, base - sign * 0.6, kind == "n")
        if kind == "p":
            top = max(lift + element.diffusion_top for element, _, _, lift in places)
            d.box(NWELL, left - 0.4, base - 1.31, right + 0.4, base + top + 0.3)
        rail = RAILS[kind]
        for (name, side), x in spine_x.items():
            if name == rail:
                d.hwire(MET1, min(x, left), max(x, right), rail_y, 0.3)
                via1(d, x, rail_y)
                spines[(name, side)].append(rail_y)

        # Channel above the row
        bottom = bottoms[index]
        track_y = {net: bottom + 0.3 + position * TRACK_PITCH_OSC for net, position in track.items()}
        for position, (low, high) in sorted(shields):
            shield_y = bottom + 0.3 + position * TRACK_PITCH_OSC
            d.hwire(MET3, low - 0.2, high + 0.2, shield_y, 0.34)
            for key, x in spine_x.items():
                if key[0] == "VSS" and low <= x <= high:
                    via2(d, x, shield_y, met3=0)
                    spines[key].append(shield_y)
        for net, xs in spans.items():
            d.hwire(MET3, min(xs) - 0.2, max(xs) + 0.2, track_y[net], 0.34)
            for key, x in spine_x.items():
                if key[0] == net:
                    via2(d, x, track_y[net], met3=0)
                    spines[key].append(track_y[net])
        # Risers of one net closer than a via pitch share one via2 and a met2 bridge
        landed = {}
        for x, py, net, row in channels[index]:
            d.vwire(MET2, x, bases[row] + py, track_y[net], 0.14)
            landed.setdefault(net, []).append(x)
        for net, xs in landed.items():
            xs.sort()
            vias = []
            for previous, x in zip([None] + xs, xs):
                if previous is not None and x - previous < 0.5:
                    d.hwire(MET2, previous, x, track_y[net], 0.37)
                if not vias or x - vias[-1] >= 0.4:
                    via2(d, x, track_y[net], met3=0)
                    vias.append(x)

    result = {}
    for key, ys in spines.items():
        if ys:
            x = spine_x[key]
            d.vwire(MET2, x, min(ys) - 0.185, max(ys) + 0.185, 0.3)
            result[key] = [x, min(ys), max(ys)]
    return result, y


def draw_osc(layout):
    d = Drawing(layout, "hanoc_osc")
    osc_ports = ports("hanoc_osc")
    oscillators = Oscillators({1: ("X1", osc_ports)})
    spines, _ = draw_rows(d, oscillators.rows(), 0, 0, lambda net: "right", osc_ports,
                          [("NODE",), ("X1.Q", "X1.QB")])
    for (net, _), (x, low, high) in spines.items():
        if net in osc_ports:
            d.label(MET2, x, high, net)
    return d.cell


# Bias
#
# Rows from the bottom up, each as (type, devices from left to right). D is a dummy of the
# neighbouring units' size with every terminal on the row's supply. The K = 4 side of the NMOS
# pair sits two units either side of XMn1, so both sides share one centroid.
BIAS_ROWS = [
    ("n", ["D", "XMn2a", "XMn2b", "XMn1", "XMn2c", "XMn2d", "D"]),
    ("n", ["XMenn", "XMds", "XMdg", "XMdn", "XMsi", "XMsd", "XMn3"]),
    ("p", ["D", "XMp3", "XMp1", "XMp2", "D"]),
    ("p", ["XMenp", "XMsu0", "XMsu1", "XMsu2"]),
    ("p", ["XMdp", "XMsu5", "XMsu4", "XMsu3"]),
    ("n", ["XRb", "XCbp", "XCbn"]),
]


def draw_bias(layout):
    d = Drawing(layout, "hanoc_bias")
    bias_ports = ports("hanoc_bias")
    devices = {name: (nets, model, parameters) for name, nets, model, parameters in read_subcircuit("hanoc_bias")}

    def element(key, neighbour, kind):
        nets, model, parameters = devices[key]
        if "res_high_po" in model:
            return Ladder([(key, nets, model, parameters)], nets[:2])
        if "cap_mim" in model:
            return Capacitor(key, nets[0], nets[1], size(parameters["w"]))
        width, length = size(parameters["w"]), size(parameters["l"])
        if neighbour:
            supply = RAILS[kind]
            return Transistor("dummy", supply, supply, supply, kind == "p", width, length)
        return Transistor(key, nets[0], nets[1], nets[2], "pfet" in model, width, length)

    rows = []
    for kind, keys in BIAS_ROWS:
        items = []
        for index, key in enumerate(keys):
            if key == "D":
                neighbour = keys[index + 1] if index == 0 else keys[index - 1]
                items.append((element(neighbour, True, kind), False))
            else:
                items.append((element(key, False, kind), False))
        rows.append((kind, items, False))

    spines, _ = draw_rows(d, rows, 0, 0, lambda net: "right", bias_ports)
    for (net, _), (x, low, high) in spines.items():
        if net in bias_ports:
            d.label(MET2, x, high, net)
    return d.cell


# Core

def pins_of(cell, trans):
    """Labels of a placed cell as {text: (x, y, layer)} in the parent's um."""
    layout = cell.layout()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = trans * db.DPoint(shape.text_dpos.x, shape.text_dpos.y)
                layer = next(spec for spec, label in LABEL.items() if label == (info.layer, info.datatype))
                found[shape.text_string] = (point.x, point.y, layer)
    return found


def stack_up(d, x, y, layers):
    """Vias at one point from met2 up to the last of layers, each on its own pads."""
    if MET3 in layers:
        via2(d, x, y, met3=0.5)
    if MET4 in layers:
        d.square(VIA3, x, y, 0.2)
        d.square(MET4, x, y, 0.6)


def draw_core(layout, switchbox, cref):
    d = Drawing(layout, "hanoc_core")
    core_ports = ports("hanoc_core")
    instances = {}
    for name, nets, model, _ in read_subcircuit("hanoc_core"):
        if model == "hanoc_osc":
            instances[len(instances) + 1] = (name, nets)
    oscillators = Oscillators(instances)
    rows = oscillators.rows()

    # Each net's spines sit on the side of the oscillator that uses it, or on both
    users = {}
    for osc in instances:
        for nets, _, _ in oscillators.devices.values():
            for net in nets:
                users.setdefault(oscillators.net(osc, net), set()).add(osc)

    def side(net):
        owners = users.get(net, {1, 2})
        return "both" if len(owners) > 1 else ("left" if 1 in owners else "right")
    node = {osc: nets[oscillators.osc_ports.index("NODE")] for osc, (_, nets) in instances.items()}
    forced = [net for net in core_ports if net in users] + list(node.values())
    quiet = [tuple(node.values())] + [tuple(f"{name}.{net}" for name, _ in instances.values() for net in ("Q", "QB"))]
    spines, _ = draw_rows(d, rows, 0, 0, side, forced, quiet)

    # Switch box below the rows on the axis, CREF below it
    box = switchbox.dbbox()
    switch_trans = db.DCplxTrans(db.DVector(0, -3.0 - box.top))
    d.cell.insert(db.DCellInstArray(switchbox.cell_index(), switch_trans))
    switch_pins = pins_of(switchbox, switch_trans)
    switch_bottom = switch_trans.disp.y + box.bottom
    cref_box = cref.dbbox()
    cref_local = pins_of(cref, db.DCplxTrans())
    top_x = cref_local["TOP"][0]
    cref_trans = db.DCplxTrans(db.DVector(-top_x, switch_bottom - 6.0 - cref_box.top))
    d.cell.insert(db.DCellInstArray(cref.cell_index(), cref_trans))
    cref_pins = pins_of(cref, cref_trans)

    # NODE of each oscillator from the switch box's strap out to its spine in met3
    for osc, net in node.items():
        x, y, _ = switch_pins[net]
        for (name, where), (spine, low, high) in spines.items():
            if name == net:
                stack_up(d, x, y, [MET3])
                d.hwire(MET3, min(x, spine) - 0.25, max(x, spine) + 0.25, y, 0.5)
                via2(d, spine, y, met3=0)
                d.vwire(MET2, spine, y - 0.185, low, 0.3)

    # Supplies of the switch box and CREF along met1 to the right-hand supply spines
    for pins in (switch_pins, cref_pins):
        for net in ("VDD", "VSS"):
            if net not in pins:
                continue
            x, y, _ = pins[net]
            spine, low, high = spines[(net, "right")]
            d.hwire(MET1, x, spine + 0.16, y, 0.3)
            via1(d, spine, y)
            d.vwire(MET2, spine, y - 0.16, low, 0.3)

    # CREF's top plate up to the switch box's CREF bar, with the via stack off the bar's centre,
    # clear of the switch box's met3 spines
    cref_x, cref_y, _ = switch_pins["CREF"]
    drop_x = cref_x + 5.0
    via2(d, drop_x, cref_y, met3=0)
    d.vwire(MET3, drop_x, cref_y + 0.25, cref_y - 0.85, 0.5)
    d.square(VIA3, drop_x, cref_y - 0.6, 0.2)
    plate_x, plate_y, _ = cref_pins["TOP"]
    jog_y = switch_bottom - 3.0
    d.vwire(MET4, drop_x, cref_y - 0.3, jog_y - 0.5, 1.0)
    d.hwire(MET4, plate_x - 0.5, drop_x + 0.5, jog_y, 1.0)
    d.vwire(MET4, plate_x, plate_y, jog_y + 0.5, 1.0)

    # Ports
    for net in core_ports:
        if net in ("CX", "SWAP"):
            x, y, layer = switch_pins[net]
        elif net.startswith("CTRIM"):
            x, y, layer = cref_pins[net]
        else:
            key = (net, "right") if (net, "right") in spines else (net, "left")
            x, _, y = spines[key]
            layer = MET2
        d.label(layer, x, y, net)
    return d.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cref = draw_cref(layout)
    switchbox = draw_switchbox(layout)
    for cell in (cref, switchbox, draw_osc(layout), draw_core(layout, switchbox, cref), draw_bias(layout)):
        options = db.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        path = out / f"{cell.name}.gds"
        layout.write(str(path), options)
        box = cell.dbbox()
        print(f"{path}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
