# Trecho core layout

import os
import sys
import pya

OUTPUT = "build/gds/trecho_core.gds"
GRID = 0.005  # the kit's manufacturing grid, um; every length below is in um

# Kit layers (GDS layer, datatype); text goes on datatype 25 of the same layer
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
NWELL = (31, 0)

# Via sizes and spaces (kit rules Cnt, V1, Vn, TV1, TV2); Via1 to Via4 at the space that arrays of
# more than 3 x 3 need (V1.b1, Vn.b1)
CUTS = {
    CONT: (0.16, 0.18),
    VIA1: (0.19, 0.29),
    VIA2: (0.19, 0.29),
    VIA3: (0.19, 0.29),
    VIA4: (0.19, 0.29),
    TOPVIA1: (0.42, 0.42),
    TOPVIA2: (0.90, 1.06),
}


def fail(message):
    # Exit through sys.exit with a number: klayout -r exits 0 on a SystemExit that carries text
    sys.stderr.write(f"trecho_core: {message}\n")
    sys.exit(1)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """A cell with a few plain drawing helpers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, name, x, y):
        index = self.layout.layer(layer[0], 25)
        self.cell.shapes(index).insert(pya.DText(name, x, y))

    def cuts(self, layer, x1, y1, x2, y2, margin):
        """Fill the box, less margin on each side, with as many cuts as fit, centred."""
        size, space = CUTS[layer]
        x1, y1, x2, y2 = x1 + margin, y1 + margin, x2 - margin, y2 - margin
        columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
        rows = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
        x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
        y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(x0 + column * (size + space))
                y = snap(y0 + row * (size + space))
                self.box(layer, x, y, x + size, y + size)

    def device(self, name, parameters, x, y, mirror=False):
        """Place one kit PCell of SG13_dev; mirror flips it about its own x axis."""
        pcell = self.layout.create_cell(name, "SG13_dev", parameters)
        if pcell is None:
            fail(f"the kit's PCell {name} is missing (is KLAYOUT_PATH set?)")
        transformation = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), transformation))
        return pcell


# ---- Cs array: 16 unit cap_cmim in a 4x4 common centroid, ringed by dummies ----

UNIT = 8.1            # MIM side of one unit (100 fF)
BOTTOM_OVERHANG = 0.6 # the PCell's Metal5 bottom plate beyond its MIM
ROW_GAP = 1.6         # MIM to MIM between rows
TRACK = 2.0           # TopMetal1 summing-node track
TRACK_CLEARANCE = 1.4 # MIM edge to track: 1.67 um to the next plate, 0.27 um inside its MIM (TM1.b)
SHIELD = 1.8          # grounded TopMetal1 between the two tracks on the axis
SHIELD_SPACE = 1.7
SINGLE_GAP = TRACK_CLEARANCE + TRACK + TRACK_CLEARANCE
AXIS_GAP = 2 * TRACK_CLEARANCE + 2 * TRACK + 2 * SHIELD_SPACE + SHIELD
# Gaps between the six columns (dummy, four core columns, dummy); the wide one is on the axis.
COLUMN_GAPS = [SINGLE_GAP, SINGLE_GAP, AXIS_GAP, SINGLE_GAP, SINGLE_GAP]


def cs_unit_net(row, column):
    """Side of core unit (row, column), rows from the bottom: a checkerboard, which mirrors into
    itself about the vertical axis with the sides exchanged, so both sides share the centroid."""
    return "p" if (row + column) % 2 == 0 else "n"


def cs_tab_side(side, column):
    """Which column gap a core unit's top plate reaches its track in: -1 left, +1 right.
    Tracks by gap: sump, sumn, (sump, shield, sumn), sump, sumn."""
    if column == 0:
        return -1 if side == "p" else +1
    if column == 1:
        return -1 if side == "n" else +1
    if column == 2:
        return -1 if side == "n" else +1
    return -1 if side == "p" else +1


def draw_cs_array(layout):
    drawing = Drawing(layout, "trecho_cs_array")
    columns_x = [0.0]
    for gap in COLUMN_GAPS:
        columns_x.append(columns_x[-1] + UNIT + gap)
    rows_y = [row * (UNIT + ROW_GAP) for row in range(6)]
    top = rows_y[-1] + UNIT

    # Place the 36 units
    for column, x in enumerate(columns_x):
        for row, y in enumerate(rows_y):
            drawing.device("cmim", {"w": "8.1u", "l": "8.1u"}, x, y)

    # Place the summing-node tracks in the column gaps: (net, gap, x1, x2)
    tracks = []
    for gap_index in range(5):
        edge = columns_x[gap_index] + UNIT
        first = edge + TRACK_CLEARANCE
        if gap_index == 2:
            tracks.append(("sump", gap_index, first, first + TRACK))
            second = first + TRACK + 2 * SHIELD_SPACE + SHIELD
            tracks.append(("sumn", gap_index, second, second + TRACK))
        else:
            net = "sump" if gap_index in (0, 3) else "sumn"
            tracks.append((net, gap_index, first, first + TRACK))

    def track_for(net, gap_index):
        for track_net, track_gap, x1, x2 in tracks:
            if track_net == net and track_gap == gap_index:
                return x1, x2
        fail(f"no {net} track in Cs gap {gap_index}")

    # Connect each core top plate to its track with a TopMetal1 tab at mid-height
    for row in range(4):
        for column in range(4):
            side = cs_unit_net(row, column)
            net = "sump" if side == "p" else "sumn"
            x = columns_x[column + 1]
            y = rows_y[row + 1]
            direction = cs_tab_side(side, column)
            gap_index = column + (0 if direction < 0 else 1)
            x1, x2 = track_for(net, gap_index)
            tab_y1 = y + UNIT / 2 - TRACK / 2
            if direction < 0:
                drawing.box(TOPMETAL1, x1, tab_y1, x + UNIT / 2, tab_y1 + TRACK)
            else:
                drawing.box(TOPMETAL1, x + UNIT / 2, tab_y1, x2, tab_y1 + TRACK)

    # Run the summing-node tracks down to two TopMetal2 collectors below the array
    sump_collector = (-5.0, -3.0)
    sumn_collector = (-9.5, -7.5)
    track_top = rows_y[4] + UNIT / 2 + TRACK / 2
    for net, gap_index, x1, x2 in tracks:
        collector = sump_collector if net == "sump" else sumn_collector
        drawing.box(TOPMETAL1, x1, collector[0], x2, track_top)
        drawing.cuts(TOPVIA2, x1, collector[0], x2, collector[1], 0.5)
    sump_tracks = [track for track in tracks if track[0] == "sump"]
    sumn_tracks = [track for track in tracks if track[0] == "sumn"]
    drawing.box(TOPMETAL2, sump_tracks[0][2], sump_collector[0], sump_tracks[-1][3], sump_collector[1])
    drawing.box(TOPMETAL2, sumn_tracks[0][2], sumn_collector[0], sumn_tracks[-1][3], sumn_collector[1])
    drawing.label(TOPMETAL2, "sump", sump_tracks[0][2] + 1.0, sum(sump_collector) / 2)
    drawing.label(TOPMETAL2, "sumn", sumn_tracks[-1][3] - 1.0, sum(sumn_collector) / 2)

    # Ground the Metal5 under every column gap (shield under the tracks) and join the dummy ring
    for gap_index in range(5):
        left_edge = columns_x[gap_index] + UNIT + BOTTOM_OVERHANG
        right_edge = columns_x[gap_index + 1] - BOTTOM_OVERHANG
        drawing.box(METAL5, left_edge + 0.3, -BOTTOM_OVERHANG, right_edge - 0.3, top + BOTTOM_OVERHANG)
        for row in (0, 5):
            drawing.box(METAL5, left_edge, rows_y[row] - BOTTOM_OVERHANG, right_edge,
                        rows_y[row] + UNIT + BOTTOM_OVERHANG)
    for column in (0, 5):
        for row in range(5):
            drawing.box(METAL5, columns_x[column] - BOTTOM_OVERHANG, rows_y[row] + UNIT,
                        columns_x[column] + UNIT + BOTTOM_OVERHANG, rows_y[row + 1])

    # Tie each dummy's top plate to its own bottom plate through a TopMetal1 tab and TopVia1
    # outside the MIM (a shorted dummy, which LVS drops)
    for column, x in enumerate(columns_x):
        for row, y in enumerate(rows_y):
            if 1 <= row <= 4 and 1 <= column <= 4:
                continue
            if row == 0:
                direction = (0, -1)
            elif row == 5:
                direction = (0, +1)
            elif column == 0:
                direction = (-1, 0)
            else:
                direction = (+1, 0)
            centre_x, centre_y = x + UNIT / 2, y + UNIT / 2
            dx, dy = direction
            # Reach 1.92 um past the MIM edge: a TopVia1 1.08 um clear of the MIM, enclosed 0.42 um
            reach = UNIT / 2 + 1.92
            if dx == 0:
                tab = (centre_x - 1.0, centre_y, centre_x + 1.0, centre_y + dy * reach)
                via = (centre_x - 0.21, centre_y + dy * (reach - 0.42 - 0.42), centre_x + 0.21,
                       centre_y + dy * (reach - 0.42))
                pad = (centre_x - 1.05, centre_y, centre_x + 1.05, centre_y + dy * (reach + 0.1))
            else:
                tab = (centre_x, centre_y - 1.0, centre_x + dx * reach, centre_y + 1.0)
                via = (centre_x + dx * (reach - 0.42 - 0.42), centre_y - 0.21,
                       centre_x + dx * (reach - 0.42), centre_y + 0.21)
                pad = (centre_x, centre_y - 1.05, centre_x + dx * (reach + 0.1), centre_y + 1.05)
            drawing.box(TOPMETAL1, *tab)
            drawing.box(TOPVIA1, *via)
            drawing.box(METAL5, *pad)

    # Ground the TopMetal1 shield between the two axis tracks, through TopVia1 to the Metal5 below
    shield_x1 = track_for("sump", 2)[1] + SHIELD_SPACE
    drawing.box(TOPMETAL1, shield_x1, sumn_collector[0], shield_x1 + SHIELD, top)
    for row in range(6):
        y = rows_y[row] + UNIT / 2
        drawing.box(TOPVIA1, shield_x1 + 0.69, y - 0.21, shield_x1 + 1.11, y + 0.21)
    drawing.label(METAL5, "vss", columns_x[0] + UNIT / 2, rows_y[0] + UNIT / 2)

    # Join the bottom plates through Via4 to Metal4 tracks under each core column (bp left,
    # bn right), which rise past the top dummy row to two Metal3 collectors
    bp_collector = (top + 3.0, top + 5.0)
    bn_collector = (top + 6.5, top + 8.5)
    bottom_tracks = {"p": [], "n": []}
    for column in range(4):
        x = columns_x[column + 1]
        bottom_tracks["p"].append((x + 0.5, x + 2.5))
        bottom_tracks["n"].append((x + UNIT - 2.5, x + UNIT - 0.5))
    for side, collector in (("p", bp_collector), ("n", bn_collector)):
        for x1, x2 in bottom_tracks[side]:
            drawing.box(METAL4, x1, rows_y[1] + 1.0, x2, collector[1])
            drawing.cuts(VIA3, x1, collector[0], x2, collector[1], 0.1)
        drawing.box(METAL3, bottom_tracks[side][0][0], collector[0], bottom_tracks[side][-1][1], collector[1])
    for row in range(4):
        for column in range(4):
            side = cs_unit_net(row, column)
            x1, x2 = bottom_tracks[side][column]
            y = rows_y[row + 1]
            drawing.cuts(VIA4, x1, y + 2.0, x2, y + UNIT - 2.0, 0.1)
    drawing.label(METAL3, "bp", bottom_tracks["p"][0][0] + 0.5, sum(bp_collector) / 2)
    drawing.label(METAL3, "bn", bottom_tracks["n"][-1][1] - 0.5, sum(bn_collector) / 2)

    # Bring the ports down to Metal2 exits, the p side's to the left and the n side's to the right:
    # the axis tracks through stacks below the collectors, bp and bn from the ends of their
    # collectors, vss from the Metal5 under the first gap. Exits are (net, x1, x2, y1, y2, side).
    drawing.exits = []
    for net, centre_y, side in (("sump", -11.3, -1), ("sumn", -13.8, +1)):
        x1, x2 = track_for(net, 2)
        centre_x = (x1 + x2) / 2
        collector = sump_collector if net == "sump" else sumn_collector
        drawing.box(TOPMETAL1, x1, centre_y - 0.7, x2, collector[0])
        drawing.box(TOPVIA1, centre_x - 0.21, centre_y - 0.21, centre_x + 0.21, centre_y + 0.21)
        draw_via_stack(drawing, centre_x, centre_y)
        drawing.exits.append((net, centre_x - 0.5, centre_x + 0.5, centre_y - 0.2, centre_y + 0.2, side))
    for net, collector, end, side in (("bp", bp_collector, bottom_tracks["p"][0][0], -1),
                                      ("bn", bn_collector, bottom_tracks["n"][-1][1], +1)):
        x1, x2 = sorted((end, end - side * 1.0))
        centre_y = sum(collector) / 2
        drawing.box(METAL2, x1, centre_y - 0.2, x2, centre_y + 0.2)
        drawing.cuts(VIA2, x1, centre_y - 0.2, x2, centre_y + 0.2, 0.0)
        drawing.exits.append((net, x1, x2, centre_y - 0.2, centre_y + 0.2, side))
    shield_centre = columns_x[0] + UNIT + SINGLE_GAP / 2
    draw_via_stack(drawing, shield_centre, -0.1)
    drawing.exits.append(("vss", shield_centre - 0.5, shield_centre + 0.5, -0.3, 0.1, -1))

    print("trecho_core: Cs array drawn: 16 units and 20 dummies")
    return drawing


# ---- Input pair of the first stage: 32 PMOS in two ABBA rows, one n-well at ts ----

PAIR_PITCH = 1.2       # device to device along a row
PAIR_COUNT = 16        # active devices a row
ROW_HEIGHT = 6.5       # Activ height of one 6.5u finger
ROW1_Y = 10.8          # Activ bottom of the upper row (mirrored, gates facing the lower row)
RING_CLEARANCE = 3.0   # device Activ to the n-well tie ring
RING_WIDTH = 0.5


def pair_side(row, index):
    """Side of active device index (0-15) in row 0 or 1: ABBA along the row, BAAB in the other."""
    in_group = index % 4
    side = "a" if in_group in (0, 3) else "b"
    if row == 1:
        side = "b" if side == "a" else "a"
    return side


def draw_ring(drawing, x1, y1, x2, y2, implant):
    """One tie ring of Activ, contacts and Metal1, its inner edge on the given box."""
    width = RING_WIDTH
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [
        (outer[0], outer[1], outer[2], y1),
        (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2),
        (x2, y1, outer[2], y2),
    ]
    for side in sides:
        drawing.box(ACTIV, *side)
        drawing.box(METAL1, *side)
        drawing.cuts(CONT, *side, 0.12)
        if implant:
            drawing.box(PSD, side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
    return outer


def draw_input_pair(layout):
    drawing = Drawing(layout, "trecho_input_pair")
    count = PAIR_COUNT + 2
    width = (count - 1) * PAIR_PITCH + 0.81
    row1_top = ROW1_Y + ROW_HEIGHT

    # Lay source and drain buses on Metal2 over each row (ts, dpn, dpp), gate buses between rows
    buses = {
        (0, "ts"): (0.3, 1.8), (0, "dpn"): (2.6, 3.6), (0, "dpp"): (4.4, 5.4),
        (1, "ts"): (row1_top - 1.8, row1_top - 0.3), (1, "dpn"): (row1_top - 3.6, row1_top - 2.6),
        (1, "dpp"): (row1_top - 5.4, row1_top - 4.4),
    }
    gate_buses = {"a": (7.4, 7.9), "b": (9.3, 9.8)}
    gate_shield = (8.3, 8.9)
    ring_x1, ring_x2 = -RING_CLEARANCE, width + RING_CLEARANCE
    ring_y1, ring_y2 = -RING_CLEARANCE + 1.0, row1_top + RING_CLEARANCE - 1.0
    dpn_spine = (-2.0, -1.2)
    dpp_spine = (width + 1.2, width + 2.0)

    for row in (0, 1):
        base = 0.0 if row == 0 else row1_top
        # Join the devices' pSD along the row (their own pSD leave 0.03 um gaps, under pSD.b)
        implant = (-0.3, ROW_HEIGHT + 0.3) if row == 0 else (ROW1_Y - 0.3, row1_top + 0.3)
        drawing.box(PSD, -0.18, implant[0], width + 0.18, implant[1])
        for index in range(count):
            x = index * PAIR_PITCH
            dummy = index in (0, count - 1)
            drawing.device("pmos", {"w": "6.5u", "l": "0.13u", "ng": "1"}, x, base, mirror=(row == 1))
            side = None if dummy else pair_side(row, index - 1)

            # Contact the gate beyond the Activ edge that faces the other row
            if row == 0:
                poly = (x + 0.255, 6.60, x + 0.555, 6.99)
                pad = (x + 0.275, 6.70, x + 0.535, 6.98)
            else:
                poly = (x + 0.255, ROW1_Y - 0.49, x + 0.555, ROW1_Y - 0.10)
                pad = (x + 0.275, ROW1_Y - 0.48, x + 1.11 if not dummy else x + 0.535, ROW1_Y - 0.20)
            drawing.box(GATPOLY, *poly)
            drawing.cuts(CONT, poly[0], poly[1], poly[2], poly[3], 0.07)
            drawing.box(METAL1, *pad)

            # Widen source and drain Metal1 under their vias
            source = (x + 0.02, x + 0.28)
            drain = (x + 0.53, x + 0.79)
            ts_bus = buses[(row, "ts")]
            drawing.box(METAL1, source[0], ts_bus[0] + 0.1, source[1], ts_bus[1] - 0.1)
            drawing.cuts(VIA1, source[0], ts_bus[0] + 0.1, source[1], ts_bus[1] - 0.1, 0.035)
            if dummy:
                # Turn the dummy off: drain and gate on ts, the gate through Metal1 to the well tie ring
                drawing.box(METAL1, drain[0], ts_bus[0] + 0.1, drain[1], ts_bus[1] - 0.1)
                drawing.cuts(VIA1, drain[0], ts_bus[0] + 0.1, drain[1], ts_bus[1] - 0.1, 0.035)
                if index == 0:
                    drawing.box(METAL1, ring_x1, pad[1], pad[2], pad[3])
                else:
                    drawing.box(METAL1, pad[0], pad[1], ring_x2, pad[3])
                continue
            drain_bus = buses[(row, "dpn" if side == "a" else "dpp")]
            drawing.box(METAL1, drain[0], drain_bus[0] + 0.1, drain[1], drain_bus[1] - 0.1)
            drawing.cuts(VIA1, drain[0], drain_bus[0] + 0.1, drain[1], drain_bus[1] - 0.1, 0.035)

            # Run the gate riser to its bus: the rows' risers sit side by side, never in line
            gate_bus = gate_buses[side]
            if row == 0:
                riser = (x + 0.275, pad[1], x + 0.535, gate_bus[1])
            else:
                riser = (x + 0.85, gate_bus[0], x + 1.11, pad[3])
            drawing.box(METAL1, *riser)
            drawing.cuts(VIA1, riser[0], gate_bus[0], riser[2], gate_bus[1], 0.035)

    # Draw the buses
    for (row, net), (y1, y2) in buses.items():
        if net == "ts":
            drawing.box(METAL2, ring_x1 - RING_WIDTH, y1, ring_x2 + RING_WIDTH, y2)
            drawing.cuts(VIA1, ring_x1 - RING_WIDTH, y1, ring_x1, y2, 0.05)
            drawing.cuts(VIA1, ring_x2, y1, ring_x2 + RING_WIDTH, y2, 0.05)
        elif net == "dpn":
            drawing.box(METAL2, dpn_spine[0], y1, width - PAIR_PITCH, y2)
            drawing.cuts(VIA2, dpn_spine[0], y1, dpn_spine[1], y2, 0.05)
        else:
            drawing.box(METAL2, PAIR_PITCH, y1, dpp_spine[1], y2)
            drawing.cuts(VIA2, dpp_spine[0], y1, dpp_spine[1], y2, 0.05)
    drawing.box(METAL3, dpn_spine[0], buses[(0, "dpn")][0], dpn_spine[1], buses[(1, "dpn")][1])
    drawing.box(METAL3, dpp_spine[0], buses[(0, "dpp")][0], dpp_spine[1], buses[(1, "dpp")][1])
    for side, (y1, y2) in gate_buses.items():
        drawing.box(METAL2, PAIR_PITCH - 0.4, y1, width - PAIR_PITCH + 0.4, y2)

    # Shield the two gate buses from each other with a ts line between them
    drawing.box(METAL2, ring_x1 - RING_WIDTH, gate_shield[0], ring_x2 + RING_WIDTH, gate_shield[1])
    drawing.cuts(VIA1, ring_x1 - RING_WIDTH, gate_shield[0], ring_x1, gate_shield[1], 0.05)
    drawing.cuts(VIA1, ring_x2, gate_shield[0], ring_x2 + RING_WIDTH, gate_shield[1], 0.05)

    # Draw the n-well tie ring (ts) inside one n-well, and the substrate tie ring (vss) around it
    well_outer = draw_ring(drawing, ring_x1, ring_y1, ring_x2, ring_y2, implant=False)
    drawing.box(NWELL, well_outer[0] - 0.4, well_outer[1] - 0.4, well_outer[2] + 0.4, well_outer[3] + 0.4)
    substrate_gap = 0.4 + 0.6
    substrate_outer = draw_ring(drawing, well_outer[0] - substrate_gap, well_outer[1] - substrate_gap,
                                well_outer[2] + substrate_gap, well_outer[3] + substrate_gap, implant=True)

    # Label the ports on metal
    drawing.label(METAL2, "sp", width / 2, sum(gate_buses["a"]) / 2)
    drawing.label(METAL2, "sn", width / 2, sum(gate_buses["b"]) / 2)
    drawing.label(METAL3, "dpn", sum(dpn_spine) / 2, sum(buses[(0, "dpn")]) / 2)
    drawing.label(METAL3, "dpp", sum(dpp_spine) / 2, sum(buses[(0, "dpp")]) / 2)
    drawing.label(METAL2, "ts", width / 2, sum(buses[(0, "ts")]) / 2)
    drawing.label(METAL1, "vss", substrate_outer[0] + RING_WIDTH / 2, (substrate_outer[1] + substrate_outer[3]) / 2)

    # Leave Metal2 exits for every port, sp to the left and the rest to the right, vss through
    # Via1 on the substrate ring
    exits = [
        ("ts", ring_x2, *buses[(0, "ts")], +1),
        ("dpn", width - PAIR_PITCH - 0.5, *buses[(0, "dpn")], +1),
        ("dpp", dpp_spine[0], *buses[(0, "dpp")], +1),
        ("sp", PAIR_PITCH - 0.9, 7.45, 7.85, -1),
        ("sn", width - PAIR_PITCH, 9.35, 9.75, +1),
        ("vss", substrate_outer[2] - RING_WIDTH, 6.2, 6.6, +1),
    ]
    drawing.exits = [(net, x, x + 0.5, y1, y2, side) for net, x, y1, y2, side in exits]
    drawing.box(METAL2, substrate_outer[2] - RING_WIDTH, 6.2, substrate_outer[2], 6.6)
    drawing.cuts(VIA1, substrate_outer[2] - RING_WIDTH, 6.2, substrate_outer[2], 6.6, 0.05)

    print(f"trecho_core: input pair drawn: {2 * PAIR_COUNT} devices and 4 dummies")
    return drawing


# ---- Blocks from the schematic: device rows about an axis, nets on Metal3 tracks at the sides ----

SPICE_FOLDER = "spice"
LINE = 0.4             # Metal2 line and Metal3 track width
SUPPLY_WIDTH = 3.0     # vdd and vss tracks and channel lines: the core draws about 4 mA
SUPPLIES = ("vdd", "vss")
TRACK_PITCH = 1.0
TRACK_OFFSET = 1.5     # widest row to the first track
HALF_GAP = 1.0         # axis to the nearer edge of a mirrored pair's rows
TIE_WIDTH = 0.5
TIE_SPACE = 1.0        # device Activ to its tie
ROW_SPACE = 1.6        # top of one row to the lines of the next
DEVICE_Y = 3.7         # Activ bottom above the row's base
WIDE_DEVICE = 60.0     # total width from which a device's source and drain lines are 1 um wide
# Metal2 line slots under each row: bulk (ties), source, drain; the gate line sits above the
# Activ. Source and drain slots are 1 um wide for the lines that carry the stage currents.
ROW_LINES = {"bulk": (0.0, 0.4), "source": (0.8, 1.8), "drain": (2.2, 3.2)}


def width_of(net):
    return SUPPLY_WIDTH if net in SUPPLIES else LINE


def parse_length(text):
    """A SPICE length such as 6.5u, in um."""
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def read_subcircuit(name):
    """Ports and devices of one subcircuit, read from spice/NAME.spice as it stands now."""
    path = os.path.join(SPICE_FOLDER, name + ".spice")
    if not os.path.exists(path):
        fail(f"{path} is missing")
    lines = []
    for raw in open(path).read().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                fail(f"{path}: a continuation line with nothing before it")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    ports, devices, inside = None, [], False
    for text in lines:
        words = text.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0][0] in "xX":
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=") for word in words[1:] if "=" in word)
            if "m" in parameters:
                fail(f"{path}: {words[0]} has m=, which the layout does not draw")
            devices.append({"name": words[0], "model": nets[-1], "nets": nets[:-1],
                            "parameters": parameters})
    if ports is None:
        fail(f"{path}: no subcircuit {name}")
    return ports, devices


def pcell_boxes(cell, layer):
    """Distinct boxes of one layer in a PCell, sorted by x."""
    index = cell.layout().layer(*layer)
    boxes = {(round(shape.dbbox().left, 3), round(shape.dbbox().bottom, 3),
              round(shape.dbbox().right, 3), round(shape.dbbox().top, 3))
             for shape in cell.shapes(index).each() if not shape.is_text()}
    return sorted(boxes)


def draw_tie(drawing, x1, y1, x2, y2, substrate):
    """A tie of Activ, contacts and Metal1; substrate ties get pSD."""
    drawing.box(ACTIV, x1, y1, x2, y2)
    drawing.box(METAL1, x1, y1, x2, y2)
    drawing.cuts(CONT, x1, y1, x2, y2, 0.07 if min(x2 - x1, y2 - y1) < 0.4 else 0.12)
    if substrate:
        drawing.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def draw_mos_row(drawing, device, base):
    """One MOS device with its ties; returns its Metal2 line requests (net, x1, x2, y1, y2, side):
    a line at y1..y2 over x1..x2, to a track on the given side (+1 right, -1 left, 0 either)."""
    kind = "nmos" if device["model"].endswith("nmos") else "pmos"
    drain, gate, source, bulk = device["nets"]
    parameters = device["parameters"]
    pcell = drawing.device(kind, {"w": parameters["w"], "l": parameters["l"],
                                  "ng": parameters.get("ng", "1")}, 0.0, base + DEVICE_Y)
    activ = pcell_boxes(pcell, ACTIV)
    width = max(box[2] for box in activ)
    top = base + DEVICE_Y + max(box[3] for box in activ)
    strips = [box for box in pcell_boxes(pcell, METAL1) if box[3] - box[1] > 0.2]
    strips = sorted({(box[0], box[2]) for box in strips})
    polys = pcell_boxes(pcell, GATPOLY)
    requests = []

    # Bring sources (even strips) and drains (odd strips) down to their lines, full width only for
    # the supplies and the wide devices, which carry the stage currents
    wide = parse_length(parameters["w"]) >= WIDE_DEVICE

    def line_of(net, slot):
        if wide or net in SUPPLIES:
            return base + slot[0], base + slot[1]
        middle = base + (slot[0] + slot[1]) / 2
        return middle - LINE / 2, middle + LINE / 2

    source_line = line_of(source, ROW_LINES["source"])
    drain_line = line_of(drain, ROW_LINES["drain"])
    for index, (x1, x2) in enumerate(strips):
        line = source_line if index % 2 == 0 else drain_line
        drawing.box(METAL1, x1 - 0.05, base + 0.75, x2 + 0.05, base + DEVICE_Y + 0.1)
        drawing.cuts(VIA1, x1 - 0.05, line[0], x2 + 0.05, line[1], 0.035)
    requests.append((source, strips[0][0] - 0.05, strips[-1 - (len(strips) + 1) % 2][1] + 0.05,
                     *source_line, 0))
    requests.append((drain, strips[1][0] - 0.05, strips[-1 - len(strips) % 2][1] + 0.05, *drain_line, 0))

    # Join the gates with a contacted poly bar above the Activ
    bar_x1 = min(box[0] for box in polys)
    bar_x2 = width + 0.7
    drawing.box(GATPOLY, bar_x1, top + 0.18, bar_x2, top + 0.52)
    drawing.cuts(CONT, bar_x1, top + 0.18, bar_x2, top + 0.52, 0.07)
    drawing.box(METAL1, bar_x1, top + 0.22, bar_x2, top + 0.48)
    drawing.cuts(VIA1, bar_x2 - 0.4, top + 0.22, bar_x2, top + 0.48, 0.035)
    requests.append((gate, bar_x2 - 0.4, bar_x2, top + 0.15, top + 0.55, 0))

    # Tie the bulk on three sides (left, top, right), within reach of every part (LU.a, LU.b)
    substrate = kind == "nmos"
    left = (-TIE_SPACE - TIE_WIDTH, -TIE_SPACE)
    right = (width + TIE_SPACE, width + TIE_SPACE + TIE_WIDTH)
    tie_top = top + 1.05
    for x1, x2 in (left, right):
        draw_tie(drawing, x1, base + DEVICE_Y, x2, tie_top, substrate)
        drawing.box(METAL1, x1, base + ROW_LINES["bulk"][0], x2, base + DEVICE_Y)
        drawing.cuts(VIA1, x1, base + ROW_LINES["bulk"][0], x2, base + ROW_LINES["bulk"][1], 0.05)
    draw_tie(drawing, left[1], top + 0.75, right[0], tie_top, substrate)
    requests.append((bulk, left[0], right[1], base + ROW_LINES["bulk"][0], base + ROW_LINES["bulk"][1], 0))
    if not substrate:
        drawing.box(NWELL, left[0] - 0.34, base + DEVICE_Y - 0.4, right[1] + 0.34, tie_top + 0.34)
    return requests, right[1], tie_top + 0.34 + ROW_SPACE


def draw_resistor_row(drawing, device, base):
    """One rppd or rsil laid along x, its heads brought down to two lines."""
    first, second = device["nets"][:2]
    parameters = device["parameters"]
    pcell = drawing.layout.create_cell(device["model"], "SG13_dev", {"w": parameters["w"], "l": parameters["l"]})
    if pcell is None:
        fail(f"the kit's PCell {device['model']} is missing")
    box = pcell.dbbox()
    # Turn the body along x: (x, y) becomes (-y, x)
    transformation = pya.DTrans(pya.DTrans.R90, pya.DVector(box.top, base + DEVICE_Y - box.left))
    drawing.cell.insert(pya.DCellInstArray(pcell.cell_index(), transformation))
    heads = []
    for head in pcell_boxes(pcell, METAL1):
        moved = transformation * pya.DBox(*head)
        heads.append((moved.left, moved.bottom, moved.right, moved.top))
    heads.sort()
    requests = []
    for (x1, y1, x2, y2), net, line in ((heads[0], first, ROW_LINES["source"]),
                                         (heads[-1], second, ROW_LINES["drain"])):
        drawing.box(METAL1, x1, base + 0.75, x2, y1 + 0.1)
        drawing.cuts(VIA1, x1, base + line[0], x2, base + line[1], 0.035)
        requests.append((net, x1, x2, base + line[0], base + line[1], 0))
    body = transformation * box
    return requests, body.right, body.top + ROW_SPACE


def draw_via_stack(drawing, x, y):
    """Pads and vias from Metal2 up to Metal5, 1 um square, centred on (x, y)."""
    for layer in (METAL2, METAL3, METAL4, METAL5):
        drawing.box(layer, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    for cut in (VIA2, VIA3, VIA4):
        drawing.cuts(cut, x - 0.5, y - 0.5, x + 0.5, y + 0.5, 0.2)


def draw_mim_row(drawing, device, base):
    """One cap_cmim: the top plate (first net) through a TopMetal1 tab at the right, the bottom
    plate through a stack at its lower left corner."""
    plus, minus = device["nets"][:2]
    parameters = device["parameters"]
    side = parse_length(parameters["w"])
    y0 = base + 1.0
    drawing.device("cmim", {"w": parameters["w"], "l": parameters["l"]}, 0.0, y0)
    centre = y0 + side / 2
    # Reach 1.1 um past the MIM to a TopVia1 on its own Metal5 pad, clear of the bottom plate
    drawing.box(TOPMETAL1, side / 2, centre - 1.0, side + 1.94, centre + 1.0)
    drawing.box(TOPVIA1, side + 1.1, centre - 0.21, side + 1.52, centre + 0.21)
    via_x = side + 1.31
    drawing.box(METAL5, via_x - 0.5, centre - 0.5, via_x + 0.5, centre + 0.5)
    draw_via_stack(drawing, via_x, centre)
    bottom_x, bottom_y = -0.1, y0 + 1.25
    draw_via_stack(drawing, bottom_x, bottom_y)
    requests = [(plus, via_x - 0.5, via_x + 0.5, centre - 0.2, centre + 0.2, 0),
                (minus, bottom_x - 0.5, bottom_x + 0.5, bottom_y - 0.2, bottom_y + 0.2, 0)]
    return requests, via_x + 0.5, y0 + side + 0.6 + ROW_SPACE


def draw_row(drawing, device, base):
    """One device row from base up; returns line requests, right edge, next row's base."""
    model = device["model"]
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return draw_mos_row(drawing, device, base)
    if model in ("rppd", "rsil"):
        return draw_resistor_row(drawing, device, base)
    if model == "cap_cmim":
        return draw_mim_row(drawing, device, base)
    fail(f"{device['name']}: no row drawing for model {model}")


def draw_device_cell(layout, block_name, device):
    """One device row as a cell of its own, its line requests as exits."""
    drawing = Drawing(layout, f"{block_name}_{device['name'].lower()}")
    drawing.exits, _, drawing.height = draw_row(drawing, device, 0.0)
    # Land each line on Metal2 in the cell too, long enough for the area rule (M2.d)
    for net, x1, x2, y1, y2, side in drawing.exits:
        drawing.box(METAL2, x1, y1, max(x2, x1 + 0.5), y2)
    return drawing


def pair_rows(devices):
    """Pair each device with a like one (same model and sizes): the one whose name differs by a
    side letter (A/B, P/N) if there is one, else the next in the schematic's order. A row is
    (first, second), the first right of the axis; a device with no partner rides alone."""
    swaps = {"A": "B", "B": "A", "P": "N", "N": "P"}
    rows, paired = [], set()
    for index, device in enumerate(devices):
        if index in paired:
            continue
        name = device["name"].upper()
        mirrors = {name[:at] + swaps[letter] + name[at + 1:]
                   for at, letter in enumerate(name) if letter in swaps}
        alike = [other for other in range(index + 1, len(devices)) if other not in paired
                 and devices[other]["model"] == device["model"]
                 and devices[other]["parameters"] == device["parameters"]]
        named = [other for other in alike if devices[other]["name"].upper() in mirrors]
        partner = (named + alike + [None])[0]
        if partner is not None:
            paired.add(partner)
        rows.append((device, None if partner is None else devices[partner]))
    return rows


def place_cell(drawing, child, base, offset, half=0):
    """Place a child cell with its origin at (offset, base), or mirrored about the axis for the
    left half of a pair; returns its exits moved along, a half's all to its own side."""
    if half < 0:
        transformation = pya.DTrans(pya.DTrans.M90, pya.DVector(-offset, base))
    else:
        transformation = pya.DTrans(pya.DTrans.R0, pya.DVector(offset, base))
    drawing.cell.insert(pya.DCellInstArray(child.cell.cell_index(), transformation))
    exits = []
    for net, x1, x2, y1, y2, side in child.exits:
        x1, x2 = sorted(((transformation * pya.DPoint(x1, 0)).x, (transformation * pya.DPoint(x2, 0)).x))
        exits.append((net, x1, x2, y1 + base, y2 + base, half or side))
    return exits


def stack_rows(drawing, rows):
    """Stack rows up from 0 about the axis x = 0: a pair side by side (the second mirrored to the
    left), a single device or a drawn child (the input pair, the Cs array) centred. Returns the
    line requests and the top."""
    requests, base = [], 0.0
    for first, second in rows:
        if isinstance(first, Drawing):
            child = first
            box = child.cell.dbbox()
            row_base, height = base - box.bottom, box.height() + ROW_SPACE
        else:
            child = draw_device_cell(drawing.layout, drawing.cell.name, first)
            box = child.cell.dbbox()
            row_base, height = base, child.height
        if second is None:
            requests += place_cell(drawing, child, row_base, -(box.left + box.right) / 2)
        else:
            partner = draw_device_cell(drawing.layout, drawing.cell.name, second)
            requests += place_cell(drawing, child, row_base, HALF_GAP - box.left, +1)
            requests += place_cell(drawing, partner, row_base, HALF_GAP - box.left, -1)
        base += height
    return requests, base


def draw_block_tracks(drawing, ports, requests, top, exit, order=(), guard=False):
    """Metal3 tracks beside the rows, one a net and side, in the given order, then the ports, then
    the rest; a free request goes to the side where its net already runs, else right. Every
    request becomes a Metal2 line to its track with a Via2. A net on both sides is joined by a
    Metal4 strap in a band beyond the rows on the exit side; each port's track runs on to the
    block's edge there and is labelled. An optional guard ring of substrate ties goes round."""
    box = drawing.cell.dbbox()
    sides = {+1: [], -1: []}
    for net, *_, side in requests:
        if side and net not in sides[side]:
            sides[side].append(net)
    for net, *_, side in requests:
        if not side and net not in sides[+1] + sides[-1]:
            sides[+1].append(net)
    resolved = []
    for net, x1, x2, y1, y2, side in requests:
        resolved.append((net, x1, x2, y1, y2, side or (+1 if net in sides[+1] else -1)))
    rank = {}
    for net in list(order) + list(ports):
        rank.setdefault(net, len(rank))
    tracks = {}
    for side, edge in ((+1, box.right), (-1, box.left)):
        x = edge + side * TRACK_OFFSET
        for net in sorted(sides[side], key=lambda net: rank.get(net, len(rank))):
            width = width_of(net)
            tracks[(net, side)] = (x, x + width) if side > 0 else (x - width, x)
            x += side * (width + TRACK_PITCH - LINE)
    both = [net for net in sides[+1] if net in sides[-1]]

    # Lay the band of straps and find the block's edges
    band = sum(width_of(net) + TRACK_PITCH - LINE for net in both)
    if exit == "top":
        strap_y, low_edge, high_edge = top, 0.0, top + band + 1.0
    else:
        strap_y, low_edge, high_edge = -band, -band - 1.0, top
    straps = {}
    for net in both:
        straps[net] = (strap_y, strap_y + width_of(net))
        strap_y += width_of(net) + TRACK_PITCH - LINE
    if guard:
        left = min([x1 for x1, _ in tracks.values()] + [box.left])
        right = max([x2 for _, x2 in tracks.values()] + [box.right])
        inner = (left - 1.0, low_edge - 1.0, right + 1.0, high_edge + 1.0)
        outer = draw_ring(drawing, *inner, implant=True)
        low_edge, high_edge = (outer[1], high_edge) if exit == "bottom" else (low_edge, outer[3])
    edge = high_edge if exit == "top" else low_edge

    # Draw the lines, then the tracks over their lines, straps and the edge
    spans = {}
    for net, x1, x2, y1, y2, side in resolved:
        track = tracks[(net, side)]
        drawing.box(METAL2, min(x1, track[0]), y1, max(x2, track[1]), y2)
        drawing.cuts(VIA2, track[0], y1, track[1], y2, 0.05)
        spans.setdefault((net, side), []).extend([y1, y2])
    port_tracks = {}
    for port in ports:
        port_tracks[port] = (port, +1) if (port, +1) in tracks else (port, -1)
    for (net, side), (x1, x2) in tracks.items():
        ys = spans.get((net, side), [])
        if net in straps:
            ys += list(straps[net])
            drawing.cuts(VIA3, x1, straps[net][0], x2, straps[net][1], 0.05)
        if port_tracks.get(net) == (net, side):
            ys.append(edge)
            drawing.label(METAL3, net, (x1 + x2) / 2, (min(ys) + max(ys)) / 2)
        drawing.box(METAL3, x1, min(ys), x2, max(ys))
    for net, (y1, y2) in straps.items():
        drawing.box(METAL4, tracks[(net, -1)][0], y1, tracks[(net, +1)][1], y2)
    if guard:
        x1, x2 = tracks[port_tracks["vss"]]
        drawing.box(METAL2, x1, outer[1], x2, inner[1])
        drawing.cuts(VIA1, x1, outer[1], x2, inner[1], 0.05)
        drawing.cuts(VIA2, x1, outer[1], x2, inner[1], 0.05)
    for port in ports:
        if port_tracks[port] not in tracks:
            fail(f"{drawing.cell.name}: port {port} reaches no device")
    drawing.tracks = {port: tracks[port_tracks[port]] for port in ports}
    drawing.track_span = (low_edge, high_edge)
    drawing.ports = ports


def draw_block(layout, name, exit, order=(), guard=False, mirrored=True):
    """A leaf block drawn row by row from its subcircuit, like devices paired about the axis
    (or one a row), MIM capacitors last."""
    ports, devices = read_subcircuit(name)
    devices.sort(key=lambda device: device["model"] == "cap_cmim")
    drawing = Drawing(layout, name)
    rows = pair_rows(devices) if mirrored else [(device, None) for device in devices]
    requests, top = stack_rows(drawing, rows)
    draw_block_tracks(drawing, ports, requests, top, exit, order, guard)
    print(f"trecho_core: block {name} drawn: {len(devices)} devices in {len(rows)} rows")
    return drawing


def draw_ota1(layout):
    """The first stage, stacked as it conducts: loads, cascodes, the input pair, the tail."""
    ports, devices = read_subcircuit("trecho_ota1")
    pair_devices = [device for device in devices if device["name"].upper().startswith("XMP1")]
    if len(pair_devices) != 2 * PAIR_COUNT:
        fail(f"trecho_ota1 has {len(pair_devices)} input devices; the drawn pair has {2 * PAIR_COUNT}")
    others = [device for device in devices if device not in pair_devices]
    tail = [device for device in others if device["nets"][0] == "ts"]
    below = [device for device in others if device not in tail]

    # Stack from the bottom: NMOS loads, NMOS cascodes, PMOS cascodes
    def stack_position(device):
        if device["nets"][2] == "vss":
            return 0
        return 1 if device["model"] == "sg13_lv_nmos" else 2

    below.sort(key=stack_position)
    drawing = Drawing(layout, "trecho_ota1")
    rows = pair_rows(below) + [(draw_input_pair(layout), None)] + pair_rows(tail)
    requests, top = stack_rows(drawing, rows)
    # Put the gate tracks nearest the rows, sp's left and sn's right, each beside a vss track
    draw_block_tracks(drawing, ports, requests, top, "top", ("sp", "sn", "vss", "vdd"))
    print(f"trecho_core: block trecho_ota1 drawn: {len(devices)} devices")
    return drawing


def draw_sampnet(layout):
    """The sampling network: the P1s switches below the Cs array and its summing-node exits."""
    ports, devices = read_subcircuit("trecho_sampnet")
    switches = [device for device in devices if device["model"] != "cap_cmim"]
    if len(devices) - len(switches) != 16:
        fail("trecho_sampnet has other than 16 Cs units; the drawn array has 16")
    drawing = Drawing(layout, "trecho_sampnet")
    # Put the sump side's switch left of the axis, where the array's sump exit goes
    rows = [(second, first) if second else (first, None) for first, second in pair_rows(switches)]
    rows.append((draw_cs_array(layout), None))
    requests, top = stack_rows(drawing, rows)
    # Put p1e nearest the switches and a vss track between it and the summing nodes, so that the
    # summing-node lines of both sides cross it alike
    draw_block_tracks(drawing, ports, requests, top, "bottom",
                      ("p1e", "vss", "sump", "sumn", "vcmi", "bp", "bn"))
    print(f"trecho_core: block trecho_sampnet drawn: {len(switches)} switches and the Cs array")
    return drawing


def draw_switch(layout):
    """The bootstrapped switch, one device a row in a guard ring, its capacitor on top."""
    # Keep the boosted nodes' tracks nearest the rows, and the clocks' beyond the signal's
    order = ("g", "t", "bp", "a", "b", "vss", "phi", "phib", "vdd")
    return draw_block(layout, "trecho_bootsw", "bottom", order, guard=True, mirrored=False)


# ---- The core: switches and the sampling network above a channel, the amplifier below ----

CHANNEL_MARGIN = 2.0   # block edge to the first or last channel line
UPPER_ROW = ["XP1CP", "XP2P", "XRSO", "XS", "XRS1", "XP2N", "XP1CN"]
LOWER_ROW = ["XC1", "XLS", "XA2", "XA1", "XC2"]
BLOCK_SPACE = 4.0
# Channel lines from the amplifier side up: the loop-break pairs first, side by side, so that
# their pins sit next to each other on the edge, the outputs and o1 apart; at the top the summing
# nodes between grounded lines, then the clocks, which reach the switches above without crossing them
CHANNEL_BOTTOM = ["outp", "yp", "outn", "yn", "vdd", "x1p", "o1p", "vss", "o1n", "x1n"]
CHANNEL_TOP = ["vss", "sump", "vss", "sumn", "vss", "vdd", "p1e", "p1", "p1b", "p2", "p2b"]


def place_row(top, blocks, instances, names, anchor, y, upper):
    """Place a row of blocks, the anchor block's own axis on the core's, upper blocks right of it
    mirrored; returns each port's track as (net, x, block edge y, width)."""
    widths = [blocks[instances[name]["model"]].cell.dbbox().width() for name in names]
    index = names.index(anchor)
    x = blocks[instances[anchor]["model"]].cell.dbbox().left - sum(widths[:index]) - BLOCK_SPACE * index
    ends = []
    for index, name in enumerate(names):
        instance = instances[name]
        block = blocks[instance["model"]]
        box = block.cell.dbbox()
        mirror = upper and index > names.index(anchor)
        y_offset = y - box.bottom if upper else y - box.top
        if mirror:
            transformation = pya.DTrans(pya.DTrans.M90, pya.DVector(x + box.right, y_offset))
        else:
            transformation = pya.DTrans(pya.DTrans.R0, pya.DVector(x - box.left, y_offset))
        top.insert(pya.DCellInstArray(block.cell.cell_index(), transformation))
        for port, net in zip(block.ports, instance["nets"]):
            end = block.track_span[0] if upper else block.track_span[1]
            x1, x2 = block.tracks[port]
            track = transformation * pya.DPoint((x1 + x2) / 2, end)
            ends.append((net, track.x, track.y, x2 - x1))
        x += widths[index] + BLOCK_SPACE
    return ends


def draw_core(layout, blocks):
    """The core from trecho_core.spice: both rows of blocks and the channel between them."""
    ports, instances = read_subcircuit("trecho_core")
    instances = {instance["name"]: instance for instance in instances
                 if not instance["name"].upper().startswith("CW")}
    missing = set(instances) - set(UPPER_ROW) - set(LOWER_ROW)
    if missing:
        fail(f"trecho_core has instances with no place: {sorted(missing)}")
    drawing = Drawing(layout, "trecho_core")
    nets = []
    for name in UPPER_ROW + LOWER_ROW:
        for net in instances[name]["nets"]:
            if net not in nets:
                nets.append(net)
    middle = [net for net in ports + nets if net not in CHANNEL_BOTTOM + CHANNEL_TOP]
    order = CHANNEL_BOTTOM + list(dict.fromkeys(middle)) + CHANNEL_TOP
    line_y, y = {}, CHANNEL_MARGIN
    for net in order:
        line_y.setdefault(net, []).append(y)
        y += width_of(net) + TRACK_PITCH - LINE
    channel_height = y - (TRACK_PITCH - LINE) + CHANNEL_MARGIN
    lower = place_row(drawing.cell, blocks, instances, LOWER_ROW, "XA1", 0.0, upper=False)
    upper = place_row(drawing.cell, blocks, instances, UPPER_ROW, "XS", channel_height, upper=True)

    # Drop the upper tracks on Metal3 to their lines; raise the lower on Metal5 through a stack
    reach = {}
    for net, x, y, width in upper:
        drawing.box(METAL3, x - width / 2, min(line_y[net]), x + width / 2, y)
        for line in line_y[net]:
            drawing.cuts(VIA3, x - width / 2, line, x + width / 2, line + width_of(net), 0.05)
        reach.setdefault(net, []).append((x - width / 2, x + width / 2))
    for net, x, y, width in lower:
        drawing.box(METAL4, x - width / 2, y - LINE, x + width / 2, y)
        drawing.cuts(VIA3, x - width / 2, y - LINE, x + width / 2, y, 0.05)
        drawing.cuts(VIA4, x - width / 2, y - LINE, x + width / 2, y, 0.05)
        drawing.box(METAL5, x - width / 2, y - LINE, x + width / 2, max(line_y[net]) + width_of(net))
        for line in line_y[net]:
            drawing.cuts(VIA4, x - width / 2, line, x + width / 2, line + width_of(net), 0.05)
        reach.setdefault(net, []).append((x - width / 2, x + width / 2))
    for net in ports:
        if net not in reach:
            fail(f"port {net} of trecho_core reaches no block")

    # Run each net's Metal4 lines, labelled: ports run on to the right edge, but the summing
    # nodes, which only a bench reaches, stay short; the supplies reach both edges
    box = drawing.cell.dbbox()
    for net, ys in line_y.items():
        x1 = box.left if net in SUPPLIES else min(x for x, _ in reach[net])
        x2 = max(x for _, x in reach[net])
        if net in ports and net not in ("sump", "sumn"):
            x2 = box.right
        for y in ys:
            drawing.box(METAL4, x1, y, x2, y + width_of(net))
        drawing.label(METAL4, net, x2 - 0.5, ys[0] + width_of(net) / 2)
        if net in SUPPLIES:
            drawing.label(METAL4, net, x1 + 0.5, ys[0] + width_of(net) / 2)
    print(f"trecho_core: core drawn: {len(instances)} instances, {len(order)} channel lines")
    return drawing.cell


# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/trecho_core.py
def main():
    if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
        fail("the kit's PCell library SG13_dev is not registered; "
             "set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    print("trecho_core: drawing")
    # Draw the blocks, the switch cell last; blocks below the channel leave it at their top,
    # those above at their bottom
    blocks = {}
    for block in (draw_ota1(layout), draw_sampnet(layout), draw_block(layout, "trecho_ota2", "top"),
                  draw_block(layout, "trecho_shift", "top"),
                  draw_block(layout, "trecho_cmfb1", "top"), draw_block(layout, "trecho_cmfb2", "top"),
                  draw_block(layout, "trecho_o1reset", "bottom", mirrored=False), draw_switch(layout)):
        blocks[block.cell.name] = block
    top = draw_core(layout, blocks)
    for cell in [top] + [block.cell for block in blocks.values()]:
        box = cell.dbbox()
        print(f"trecho_core: cell {cell.name}: {box.width():.2f} x {box.height():.2f} um")
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"trecho_core: wrote {OUTPUT}")


main()
