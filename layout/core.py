import os
import re

import klayout.db as db

from primitives import (COLUMN, DUMMY, GAP, MARGIN, RING, SUPPLY_GAP, TAP, VT_GAP, box, cuts, draw_row, island,
                        label, pattern, place, read_sizes, snap, tap_column, tap_row, via_stack)

# FEEDBACK NETWORK

# res_high_po heads as Magic's generator draws them: 0.19 x 2.0 um contact
# slots at a 0.71 um pitch, 0.08 um inside the poly end.
SLOT = (0.19, 2.0)
SLOT_SPACE = 0.52
HEAD = 0.08 + SLOT[1]  # poly beyond the body at each end
UNIT_SPACE = 0.48  # poly to poly, and poly to the dummies
TAP_SPACE = 0.6  # poly to tap
TAP_WIDTH = 0.5
BAND = (0.25, 0.85, 1.25, 1.85)  # metal2 tracks over a head, from its outer end

# common centroid, R2 R1 R2 R2 R1 R2 between two dummies
ROW = ["dummy", "xr2a", "xr1a", "xr2b", "xr2c", "xr1b", "xr2d", "dummy"]


def unit_width(model):
    """The width that Magic extracts for a res_high_po model name, such as 2.85 for _2p85."""
    found = re.fullmatch(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)", model)
    if not found:
        raise ValueError(f"{model} is not a res_high_po unit of fixed width")
    return float(f"{found[1]}.{found[2]}")


def resistor_unit(cell, x, width, length):
    """One res_high_po unit with its lower poly end at (x, 0)."""
    top = length + 2 * HEAD
    box(cell, "poly", x, 0, x + width, top)
    box(cell, "poly.res", x, HEAD, x + width, HEAD + length)

    for bottom in (0, top - HEAD - 0.08):
        pad = (x, bottom, x + width, bottom + HEAD + 0.08)
        box(cell, "li1", *pad)
        box(cell, "met1", *pad)
        cuts(cell, "mcon", pad[0] + 0.06, pad[1] + 0.06, pad[2] - 0.06, pad[3] - 0.06)

    for end in (0.08, top - HEAD):
        cuts(cell, "licon1", x + 0.08, end, x + width - 0.08, end + SLOT[1], size=SLOT, space=SLOT_SPACE)


def head_band(x, width, top, end, band):
    """A metal2 track's rectangle over one head: band 0 is the outer, 1 the inner."""
    low, high = BAND[2 * band], BAND[2 * band + 1]
    if end == "bottom":
        return x, low, x + width, high
    return x, top - high, x + width, top - low


def draw_feedback_network(layout):
    cell = layout.create_cell("feedback_network")
    sizes = read_sizes("spice/feedback_network.spice")

    units = [sizes[name] for name in ROW if name != "dummy"]
    models = {unit["model"] for unit in units}
    lengths = {unit["l"] for unit in units}
    if len(models) != 1 or len(lengths) != 1:
        raise ValueError(f"the resistor units differ: {sorted(models)}, l = {sorted(lengths)}")
    width, length = unit_width(models.pop()), lengths.pop()
    top = length + 2 * HEAD
    pitch = width + UNIT_SPACE
    xs = [index * pitch for index in range(len(ROW))]
    row_right = xs[-1] + width

    # RESISTOR ROW
    for x in xs:
        resistor_unit(cell, x, width, length)
    box(cell, "rpm", -0.2, -0.2, row_right + 0.2, top + 0.2)
    box(cell, "npc", -0.095, -0.095, row_right + 0.095, top + 0.095)

    # SUBSTRATE TAPS
    inner = (-TAP_SPACE, -TAP_SPACE, row_right + TAP_SPACE, top + TAP_SPACE)
    outer = (inner[0] - TAP_WIDTH, inner[1] - TAP_WIDTH, inner[2] + TAP_WIDTH, inner[3] + TAP_WIDTH)
    across = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3])]
    upright = [(outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]
    for side in across + upright:
        for layer in ("tap", "li1", "met1"):
            box(cell, layer, *side)
        # The upright strips keep their cuts 0.2 um off their ends, clear of the corner cuts.
        end = 0.2 if side in upright else 0.12
        cuts(cell, "licon1", side[0] + 0.12, side[1] + end, side[2] - 0.12, side[3] - end)
        cuts(cell, "mcon", side[0] + 0.06, side[1] + end, side[2] - 0.06, side[3] - end)
    box(cell, "psdm", outer[0] - 0.13, outer[1] - 0.13, outer[2] + 0.13, outer[3] + 0.13)

    # DUMMIES
    for x, side in ((xs[0], inner[0]), (xs[-1] + width, inner[2])):
        for bottom in (0, top - HEAD - 0.08):
            box(cell, "met1", min(x, side), bottom, max(x, side), bottom + HEAD + 0.08)

    # SERIES WIRES
    def column(name):
        return xs[ROW.index(name)]

    def track(first, last, end, band, net=None):
        left = head_band(column(first), width, top, end, band)
        right = head_band(column(last), width, top, end, band)
        box(cell, "met2", left[0], left[1], right[2], right[3])
        for name in (first, last):
            via_stack(cell, ["via"], *head_band(column(name), width, top, end, band))
        if net:
            label(cell, "met2.label", (left[2] + right[0]) / 2, (left[1] + left[3]) / 2, net)

    track("xr2a", "xr2b", "top", 0, "N2")
    track("xr2c", "xr2d", "top", 0, "N4")
    track("xr1a", "xr1b", "top", 1, "N1")
    track("xr2a", "xr1b", "bottom", 1)  # INN
    bridge = (column("xr2b") + width, 0, column("xr2c"), HEAD + 0.08)
    box(cell, "met1", *bridge)
    label(cell, "met1.label", (bridge[0] + bridge[2]) / 2, (bridge[1] + bridge[3]) / 2, "N3")

    # PORT WIRES
    exit_bottom = outer[1] - 1.0
    inn = column("xr2a") + width / 2
    box(cell, "met2", inn - 0.5, exit_bottom, inn + 0.5, BAND[3])
    vin = head_band(column("xr1a"), width, top, "bottom", 0)
    via_stack(cell, ["via"], *vin)
    box(cell, "met2", vin[0], vin[1], vin[2], vin[3])
    middle = (vin[0] + vin[2]) / 2
    box(cell, "met2", middle - 0.5, exit_bottom, middle + 0.5, vin[3])

    # COMPENSATION CAPACITOR
    # The VOUT stack's metal3 stays at least 1.34 um from capm (capm.11 in Magic's rules).
    cap = sizes["xcc"]
    vout = head_band(column("xr2d"), width, top, "bottom", 0)
    via_stack(cell, ["via"], *vout)
    stack_left = outer[2] + 1.0
    stack = (stack_left, vout[1] - 0.3, stack_left + 1.2, vout[3] + 0.3)
    box(cell, "met2", vout[0], vout[1], stack[2], vout[3])
    for layer in ("met2", "met3", "met4"):
        box(cell, layer, *stack)
    via_stack(cell, ["via2", "via3"], *stack)

    capm_left, capm_bottom = stack[2] + 1.6, stack[1] - 1.0
    capm = (capm_left, capm_bottom, capm_left + cap["w"], capm_bottom + cap["l"])
    box(cell, "capm", *capm)
    plate = (capm[0] - 0.2, capm[1] - 0.2, capm[2] + 0.2, capm[3] + 0.2)
    box(cell, "met3", *plate)
    top_plate = (capm[0] + 0.195, capm[1] + 0.195, capm[2] - 0.195, capm[3] - 0.195)
    box(cell, "met4", *top_plate)
    cuts(cell, "via3", top_plate[0] + 0.1, top_plate[1] + 0.1, top_plate[2] - 0.1, top_plate[3] - 0.1)
    box(cell, "met4", stack[0], stack[1], top_plate[0], stack[3])
    y_tab = (plate[2], plate[3] - 2.0, plate[2] + 1.0, plate[3])
    box(cell, "met3", *y_tab)

    # PORTS
    label(cell, "met2.label", inn, exit_bottom + 0.5, "INN")
    label(cell, "met2.label", middle, exit_bottom + 0.5, "VIN")
    label(cell, "met2.label", (outer[2] + stack[0]) / 2, (vout[1] + vout[3]) / 2, "VOUT")
    label(cell, "met3.label", (y_tab[0] + y_tab[2]) / 2, (y_tab[1] + y_tab[3]) / 2, "Y")
    label(cell, "met1.label", (outer[0] + inner[0]) / 2, top / 2, "VSS")
    return cell


# OPAMP

# Connections of each device: drain, gate, source
TERMINALS = {
    "xm1": ("D", "INN", "TAIL"),
    "xm2": ("X", "INP", "TAIL"),
    "xm3": ("D", "D", "VDD"),
    "xm4": ("X", "D", "VDD"),
    "xm5": ("TAIL", "VBN", "VSS"),
    "xm5l": ("TAIL", "VBL", "VSS"),
    "xm6": ("OUT", "X", "VDD"),
    "xm6off": ("X", "PDB", "VDD"),
    "xm7": ("OUT", "VBN", "VSS"),
    "xm7l": ("OUT", "VBL", "VSS"),
    "xm8": ("X", "VBP", "VDD"),
    "xm9": ("X", "VCB", "Y"),
    "xm10": ("Y", "VBS", "VSS"),
    "xm11": ("D", "VBP", "VDD"),
    "xm12": ("D", "VCB", "YR"),
    "xm13": ("YR", "VBS", "VSS"),
}

# The drains on X and D are contacted only near their buses, which keeps their
# contacts and strips away from most of the gate edge beside them. X swings far
# more than D, so their coupling acts on D many times over, and two buses of
# theirs in one channel are kept a track apart.
QUIET = ("X", "D")


def draw_opamp(layout):
    cell = layout.create_cell("opamp")
    sizes = read_sizes("spice/opamp.spice")

    def fingers(name):
        return int(sizes[name]["nf"])

    def unit(names, start, like=None):
        return island(sizes, TERMINALS, names, start, like)

    # floorplan, rows from the bottom
    # The LP sections sit beside M7 and M5 in their rows: xm7l as whole
    # fingers in the middle of M7, xm5l, half of M5's finger, in a diffusion
    # of its own next to M5.
    half = fingers("xm7") // 2
    sinks = [unit(["xm7"] * half + ["xm7l"] * fingers("xm7l") + ["xm7"] * (fingers("xm7") - half), "VSS")]
    buffer_sinks = [unit(pattern("ABBA", "xm13", "xm10", fingers("xm10")), "YR")]
    pair = unit(pattern("ABBA", "xm2", "xm1", fingers("xm1")), "X")
    first_stage = [unit(["xm5"] * fingers("xm5"), "VSS"), unit(["xm5l"] * fingers("xm5l"), "VSS"),
                   unit([DUMMY], "VSS", like="xm1"), pair, unit([DUMMY], "VSS", like="xm1"),
                   unit(["xm9"] * fingers("xm9"), "Y"), unit(["xm12"] * fingers("xm12"), "YR")]
    mirror = unit([DUMMY] + pattern("AABBBBAA", "xm3", "xm4", fingers("xm3")) + [DUMMY], "VDD")
    loads = [mirror, unit(["xm6off"], "VDD")]
    driver = [unit(["xm6"] * fingers("xm6"), "VDD")]
    sources = [unit(pattern("AABBBBAA", "xm8", "xm11", fingers("xm8")), "VDD")]

    rows = [("n", sinks, []), ("n", buffer_sinks, []), ("n", first_stage, [GAP, VT_GAP, GAP, GAP, VT_GAP, GAP]),
            ("p", loads, [VT_GAP]), ("p", driver, []), ("p", sources, [])]
    inner = max(sum(one["width"] for one in islands) + sum(gaps) for _, islands, gaps in rows)
    right = snap(2 * RING + 2 * MARGIN + inner)
    centre = right / 2
    for _, islands, gaps in rows:
        place(islands, gaps, centre)

    # metal3 columns between rows
    pair_centre = pair["left"] + pair["width"] / 2
    edge = RING + MARGIN
    columns = {
        "OUT": snap(edge + 0.5),
        "VBP": snap(edge + 2.0),
        "VBN": snap(edge + 3.5),
        "VBS": snap(edge + 5.0),
        "X": snap(pair_centre - 0.8),
        "D": snap(pair_centre + 6.0),
        "VBL": snap(edge + 6.5),
        "Y": snap(first_stage[5]["left"] + first_stage[5]["width"] / 2),
        "YR": snap(first_stage[6]["left"] + first_stage[6]["width"] / 2),
    }

    # rows and tap rows
    buses = {}
    y = 0.0
    rails = {"n": [y], "p": []}
    for kind, islands, _ in rows:
        if kind == "p" and not rails["p"]:
            y = snap(y + SUPPLY_GAP)
            rails["p"].append(y)
        y = draw_row(cell, islands, kind, y, columns, buses, QUIET, QUIET)
        rails[kind].append(y)
    for kind, heights in rails.items():
        for height in heights:
            tap_row(cell, kind, height, 0.0, right)
        for x in (RING, right - RING):
            tap_column(cell, kind, x, heights)
    box(cell, "nwell", -0.3, rails["p"][0] - TAP / 2 - 0.3, right + 0.3, rails["p"][-1] + TAP / 2 + 0.3)

    for net, x in columns.items():
        heights = sorted(y for y, _ in buses[net])
        # a column that meets one bus only (VBP, VBS) is kept long enough for met3.6
        top = max(heights[-1] + 0.2, heights[0] + 0.6)
        box(cell, "met3", x - COLUMN / 2, heights[0] - 0.2, x + COLUMN / 2, top)
        for height in heights:
            box(cell, "via2", x - 0.1, height - 0.1, x + 0.1, height + 0.1)

    # ports
    label(cell, "met1.label", right / 2, rails["p"][-1], "VDD")
    label(cell, "met1.label", right / 2, rails["n"][0], "VSS")
    for net in ("OUT", "Y", "VBN", "VBP", "VBS", "VBL"):
        label(cell, "met3.label", columns[net], buses[net][0][0], net)
    for net in ("INP", "INN", "VCB", "PDB"):
        y, x = buses[net][0]
        label(cell, "met2.label", x, y, net)
    return cell


# MAIN

if __name__ == "__main__":
    os.makedirs("build/gds", exist_ok=True)
    for draw in (draw_opamp, draw_feedback_network):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(f"build/gds/{cell.name}.gds")
