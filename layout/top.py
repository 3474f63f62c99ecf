import os

import klayout.db as db

from primitives import LAYER, box, cuts, implant, label, snap, via_stack

LEAVES = ("opamp", "feedback_network", "bias_network")

GAP = 2.0  # between cells, and from the cells to the ring
WIRE = 0.4  # metal3 and metal4 wires
SPACE = 0.3  # metal3 and metal4 spacing
TRACK = 0.8  # metal4 track pitch in the channel
RING = 2.0  # metal1 width of the VSS ring
RING_TAP = 0.5
STRAP = 2.5  # height of the VDD strap over the opamp
SUPPLY = 2.0  # width of the VDD column and the supply stubs
PIN = 1.0  # pin shape length at the edge

# Channel tracks from the bottom. VOUT is lowest, because it drops onto the
# top plate of Cc, under every track that passes over it. The rest follow
# the columns that risers and drops share (checked below).
ORDER = ["VOUT", "Y", "VCB", "PDB", "IBIAS", "VBN", "VBL", "VBP", "VBS", "INN", "VREF", "PD", "LP"]

# opamp port of each top-level net
OPAMP = {"VOUT": "OUT", "Y": "Y", "VCB": "VCB", "PDB": "PDB", "VBS": "VBS", "VBN": "VBN", "VBL": "VBL", "VBP": "VBP",
         "INN": "INN", "VREF": "INP"}
BIAS = ("VCB", "PDB", "VBS", "VBN", "VBL", "VBP", "PD", "LP", "IBIAS")
LEFT_PINS = ("VREF", "PD", "LP", "IBIAS")


# LEAF PORTS


def leaf_ports(cell):
    """{label: (metal, DBox, DPoint)} of a leaf cell: the piece of metal that each of its own labels sits on, and
    where the label is. A piece may reach far beyond the label, such as a rail merged with its tap columns."""
    layout = cell.layout()
    found = {}
    for metal in ("met1", "met2", "met3"):
        pieces = db.Region(cell.begin_shapes_rec(layout.layer(*LAYER[metal]))).merged()
        for text in cell.shapes(layout.layer(*LAYER[metal + ".label"])).each():
            point = db.Point(text.text.trans.disp)
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            under = list(pieces.interacting(probe).each())
            if len(under) != 1:
                raise ValueError(f"{cell.name}: label {text.text_string} sits on {len(under)} pieces of {metal}")
            found[text.text_string] = (metal, under[0].bbox().to_dtype(layout.dbu), point.to_dtype(layout.dbu))
    return found


class Placed:
    """A leaf cell placed in the top cell, with its ports in top coordinates."""

    def __init__(self, top, cell, quarter_turns, left, bottom):
        self.cell = cell
        turn = db.DTrans(quarter_turns, False, 0, 0)
        extent = cell.dbbox().transformed(turn)
        self.trans = db.DTrans(quarter_turns, False, snap(left - extent.left), snap(bottom - extent.bottom))
        self.box = cell.dbbox().transformed(self.trans)
        self.ports = {name: (metal, shape.transformed(self.trans), self.trans * point)
                      for name, (metal, shape, point) in leaf_ports(cell).items()}
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))

    def extent(self, layer):
        """Bounding box of one layer of the cell, in top coordinates."""
        layout = self.cell.layout()
        region = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYER[layer])))
        return region.bbox().to_dtype(layout.dbu).transformed(self.trans)

    def centres(self, layer, area):
        """x of the centres of the shapes of one layer inside area, in top coordinates, sorted."""
        layout = self.cell.layout()
        region = db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYER[layer])))
        region.transform(self.trans.to_itype(layout.dbu))
        inside = region & db.Region(area.to_itype(layout.dbu))
        return sorted(piece.bbox().center().x * layout.dbu for piece in inside.each())


# WIRES


def vertical(cell, layer, x, low, high, width=WIRE):
    box(cell, layer, x - width / 2, min(low, high), x + width / 2, max(low, high))


def via3(cell, x, y):
    box(cell, "met3", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
    box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met4", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)


def via2(cell, x, y):
    box(cell, "met2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met3", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)


def pin(cell, metal, net, left, bottom, right, top):
    box(cell, metal + ".pin", left, bottom, right, top)
    label(cell, metal + ".pin", (left + right) / 2, (bottom + top) / 2, net)


def substrate_ring(cell, outer):
    left, bottom, right, top = outer
    inner = (left + RING, bottom + RING, right - RING, top - RING)
    sides = [(left, bottom, right, inner[1]), (left, inner[3], right, top),
             (left, inner[1], inner[0], inner[3]), (inner[2], inner[1], right, inner[3])]
    for side in sides:
        box(cell, "met1", *side)
    centre = (left + RING / 2, bottom + RING / 2, right - RING / 2, top - RING / 2)
    half = RING_TAP / 2
    taps = [(centre[0] - half, centre[1] - half, centre[2] + half, centre[1] + half),
            (centre[0] - half, centre[3] - half, centre[2] + half, centre[3] + half),
            (centre[0] - half, centre[1] + half, centre[0] + half, centre[3] - half),
            (centre[2] - half, centre[1] + half, centre[2] + half, centre[3] - half)]
    for index, strip in enumerate(taps):
        box(cell, "tap", *strip)
        box(cell, "li1", *strip)

        # the upright strips keep their cuts clear of the corner cuts
        inset = (0.1, 0.165) if index < 2 else (0.165, 0.3)
        cuts(cell, "licon1", strip[0] + inset[0], strip[1] + inset[1], strip[2] - inset[0], strip[3] - inset[1])
        cuts(cell, "mcon", strip[0] + inset[0], strip[1] + inset[1], strip[2] - inset[0], strip[3] - inset[1])
        implant(cell, "psdm", *strip)
    return inner


# TOP CELL


def draw_top(layout):
    top = layout.create_cell("mahogany_driver")
    cells = {name: layout.cell(name) for name in LEAVES}

    # PLACEMENT
    # The resistor row lies along the bottom, with Cc at its right end. The bias
    # network fills the notch beside Cc, under the NMOS rows of the opamp, whose
    # right edge is aligned with the row's, so that Y runs short to Cc. The row
    # starts far enough right for the notch to hold the bias network.
    # The VDD column runs up the left side, between the ring and the cells.
    column = RING + GAP / 2 + SUPPLY / 2
    start = column + SUPPLY / 2 + GAP
    turn = db.DTrans(1, False, 0, 0)
    resistors = cells["feedback_network"]
    metal3 = db.Region(resistors.begin_shapes_rec(layout.layer(*LAYER["met3"]))).bbox().to_dtype(layout.dbu)
    notch = metal3.transformed(turn).left - resistors.dbbox().transformed(turn).left
    feedback = Placed(top, resistors, 1, max(start, start + cells["bias_network"].dbbox().width() + GAP - notch),
                      RING + GAP)
    row = feedback.extent("tap")
    capacitor = feedback.extent("met3")
    bias = Placed(top, cells["bias_network"], 0, start, row.top + GAP)
    # The row is placed so that the gap is exact, so half a database unit
    # absorbs the rounding of the sum.
    if bias.box.right + GAP > capacitor.left + layout.dbu / 2:
        raise ValueError(f"bias_network ({bias.box.width():.2f} um wide) does not fit beside Cc")
    channel = max(bias.box.top, capacitor.top) + GAP
    tracks = {net: snap(channel + index * TRACK) for index, net in enumerate(ORDER)}
    opamp = Placed(top, cells["opamp"], 0, row.right - cells["opamp"].dbbox().width(), tracks[ORDER[-1]] + GAP)
    content = feedback.box + bias.box + opamp.box
    outer = (0.0, 0.0, content.right + 2 * GAP + RING, content.top + STRAP + GAP + RING)
    outer = tuple(snap(value) for value in outer)
    inner = substrate_ring(top, outer)

    # OPAMP DROPS
    # Each opamp port falls on metal3 to its track. A metal2 bus is tapped
    # midway between two of its gate vias, clear of the vias.
    lower, upper = {}, {}
    for net, port in OPAMP.items():
        metal, shape, _ = opamp.ports[port]
        if metal == "met3":
            x, start = shape.center().x, shape.bottom
        else:
            centres = opamp.centres("via", shape)
            gaps = [(right - left, (left + right) / 2) for left, right in zip(centres, centres[1:])]
            x = max(gaps)[1] if gaps else centres[0]
            start = shape.center().y
            via2(top, snap(x), start)
        upper[net] = (snap(x), start)

    # BIAS STUBS
    for net in BIAS:
        metal, shape, point = bias.ports[net]
        if metal != "met3" or shape.top != bias.box.top:
            raise ValueError(f"bias_network port {net} is no metal3 stub at the top edge")
        lower[net] = (snap(point.x), shape.top - 0.5)

    # Y AND INN FROM THE FEEDBACK NETWORK
    # The exits of INN and VIN are 1 um wide and end at the cell's edge.
    _, _, point = feedback.ports["Y"]
    lower["Y"] = (snap(point.x), snap(point.y))
    _, _, point = feedback.ports["INN"]
    riser = snap(feedback.box.right + GAP / 2)
    box(top, "met2", point.x, point.y - 0.5, riser + 0.15, point.y + 0.5)
    via2(top, riser, snap(point.y))
    lower["INN"] = (riser, snap(point.y))

    # CHANNEL
    # A riser from below and a drop from above that share a column must meet
    # their tracks without overlapping, so the riser's track is the lower.
    for net, (x, _) in lower.items():
        for other, (other_x, _) in upper.items():
            if other != net and abs(x - other_x) < WIRE + SPACE and tracks[net] > tracks[other]:
                raise ValueError(f"the {net} riser crosses the {other} drop at x = {x:.2f}; "
                                 f"put {net} below {other} in ORDER")
    for net in ORDER:
        y = tracks[net]
        ends = [end for end in (lower.get(net), upper.get(net)) if end]
        for x, start in ends:
            vertical(top, "met3", x, start, y)
            via3(top, x, y)
        left, right = min(x for x, _ in ends), max(x for x, _ in ends)
        if net in LEFT_PINS:
            left = outer[0]
            pin(top, "met4", net, outer[0], y - WIRE / 2, outer[0] + PIN, y + WIRE / 2)
        if net == "VOUT":
            right = outer[2]
            pin(top, "met4", net, outer[2] - PIN, y - WIRE / 2, outer[2], y + WIRE / 2)
        box(top, "met4", max(left - WIRE / 2, outer[0]), y - WIRE / 2, min(right + WIRE / 2, outer[2]), y + WIRE / 2)

    # VOUT ONTO CC
    plate = feedback.extent("met4")
    landing = snap(plate.right - 3.0)
    box(top, "met4", landing - 1.0, plate.top - 1.0, landing + 1.0, tracks["VOUT"] + WIRE / 2)

    # VIN
    _, _, point = feedback.ports["VIN"]
    box(top, "met2", point.x, point.y - 0.5, outer[2], point.y + 0.5)
    pin(top, "met2", "VIN", outer[2] - PIN, point.y - 0.5, outer[2], point.y + 0.5)

    # VSS
    # Rails are found by their labels, and their straps are thinner than them.
    _, _, point = opamp.ports["VSS"]
    box(top, "met1", inner[0], point.y - 0.25, inner[2], point.y + 0.25)
    _, _, point = bias.ports["VSS"]
    box(top, "met1", inner[0], point.y - 0.25, point.x, point.y + 0.25)
    for x in (row.left + 5.0, row.center().x, row.right - 5.0):
        box(top, "met1", x - SUPPLY / 2, inner[1], x + SUPPLY / 2, row.bottom + 0.3)
    middle = (outer[0] + outer[2]) / 2
    pin(top, "met1", "VSS", middle - SUPPLY / 2, outer[1], middle + SUPPLY / 2, outer[1] + PIN)

    # VDD
    # A strap over the opamp's top tap row, a column down the left side to the
    # bias network's rail, and a metal2 stub across the ring to the pin.
    _, _, point = opamp.ports["VDD"]
    strap = (column - SUPPLY / 2, point.y - 0.25, inner[2] - GAP / 2, point.y + STRAP)
    box(top, "met1", *strap)
    _, _, point = bias.ports["VDD"]
    stack_top = (column - SUPPLY / 2, strap[3] - SUPPLY, column + SUPPLY / 2, strap[3])
    stack_bottom = (column - SUPPLY / 2, point.y - SUPPLY / 2, column + SUPPLY / 2, point.y + SUPPLY / 2)
    for stack in (stack_top, stack_bottom):
        for layer in ("met1", "met2", "met3"):
            box(top, layer, *stack)
        via_stack(top, ["via", "via2"], *stack)
    box(top, "met1", column, point.y - 0.25, point.x, point.y + 0.25)
    vertical(top, "met3", column, stack_bottom[1], stack_top[3], SUPPLY)
    middle = snap((strap[0] + strap[2]) / 2)
    entry = (middle - SUPPLY / 2, strap[3] - SUPPLY, middle + SUPPLY / 2, outer[3])
    box(top, "met2", *entry)
    via_stack(top, ["via"], entry[0], entry[1], entry[2], strap[3])
    pin(top, "met2", "VDD", entry[0], outer[3] - PIN, entry[2], outer[3])
    return top


# MAIN

if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    for name in LEAVES:
        layout.read(f"build/gds/{name}.gds")
    top = draw_top(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/mahogany_driver.gds")
