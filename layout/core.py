import math
import os
import re

import klayout.db as db

# LAYERS

LAYER = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nwell": (64, 20),
    "poly": (66, 20),
    "poly.res": (66, 13),  # poly resistor id
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "capm": (89, 44),
}

# cut size and spacing
CUT = {
    "licon1": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via": (0.15, 0.17),
    "via2": (0.2, 0.2),
    "via3": (0.2, 0.2),
}

GRID = 0.005

# PRIMITIVES


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, left, bottom, right, top):
    shape = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(cell.layout().layer(*LAYER[layer])).insert(shape)


def label(cell, layer, x, y, text):
    cell.shapes(cell.layout().layer(*LAYER[layer])).insert(db.DText(text, snap(x), snap(y)))


def cuts(cell, layer, left, bottom, right, top, size=None, space=None):
    """Fill a rectangle, already shrunk by the enclosures, with a centred array of cuts."""
    width, height = size if size else (CUT[layer][0],) * 2
    space = CUT[layer][1] if space is None else space
    columns = math.floor((right - left + space) / (width + space) + 1e-6)
    rows = math.floor((top - bottom + space) / (height + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no {layer} cut fits in ({left:g}, {bottom:g}, {right:g}, {top:g})")
    x0 = snap(left + (right - left - columns * width - (columns - 1) * space) / 2)
    y0 = snap(bottom + (top - bottom - rows * height - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (width + space)
            y = y0 + row * (height + space)
            box(cell, layer, x, y, x + width, y + height)


def read_sizes(path):
    """{instance: {"model": name, parameter: value}} of a SPICE file and the files it includes."""
    text = open(path).read()
    text = re.sub(r"\n\s*\+", " ", text)
    sizes = {}
    for line in text.splitlines():
        line = line.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".include":
            included = os.path.join(os.path.dirname(path), words[1].strip("\"'"))
            sizes.update(read_sizes(included))
            continue
        if words[0][0].lower() not in "xmrc":
            continue
        values = {"model": next(word for word in reversed(words) if "=" not in word)}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                values[key.lower()] = float(value)
        sizes[words[0].lower()] = values
    return sizes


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


def via_stack(cell, layers, left, bottom, right, top):
    """Cuts of every layer named between metals over one rectangle."""
    margin = {"via": 0.085, "via2": 0.085, "via3": 0.09}
    for layer in layers:
        cuts(cell, layer, left + margin[layer], bottom + margin[layer], right - margin[layer], top - margin[layer])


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


# MAIN

if __name__ == "__main__":
    os.makedirs("build/gds", exist_ok=True)
    for draw in (draw_feedback_network,):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(f"build/gds/{cell.name}.gds")
