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
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, left, bottom, right, top):
    shape = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(cell.layout().layer(*LAYER[layer])).insert(shape)


def label(cell, layer, x, y, text):
    cell.shapes(cell.layout().layer(*LAYER[layer])).insert(db.DText(text, snap(x), snap(y)))


def cuts(cell, layer, left, bottom, right, top, size=None, space=None):
    """Fill a rectangle, already shrunk by the enclosures, with a centred array of cuts. Returns its span."""
    width, height = size if size else (CUT[layer][0],) * 2
    space = CUT[layer][1] if space is None else space
    columns = math.floor((right - left + space) / (width + space) + 1e-6)
    rows = math.floor((top - bottom + space) / (height + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no {layer} cut fits in ({left:g}, {bottom:g}, {right:g}, {top:g})")
    span_x = columns * width + (columns - 1) * space
    span_y = rows * height + (rows - 1) * space
    x0 = snap(left + math.floor((right - left - span_x) / 2 / GRID + 1e-6) * GRID)
    y0 = snap(bottom + math.floor((top - bottom - span_y) / 2 / GRID + 1e-6) * GRID)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (width + space)
            y = y0 + row * (height + space)
            box(cell, layer, x, y, x + width, y + height)
    return x0, y0, snap(x0 + span_x), snap(y0 + span_y)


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


# OPAMP

# Connections of each device: drain, gate, source
TERMINALS = {
    "xm1": ("D", "INN", "TAIL"),
    "xm2": ("X", "INP", "TAIL"),
    "xm3": ("D", "D", "VDD"),
    "xm4": ("X", "D", "VDD"),
    "xm5": ("TAIL", "VBN", "VSS"),
    "xm6": ("OUT", "X", "VDD"),
    "xm6off": ("X", "PDB", "VDD"),
    "xm7": ("OUT", "VBN", "VSS"),
    "xm8": ("X", "VBP", "VDD"),
    "xm9": ("X", "VCB", "Y"),
    "xm10": ("Y", "VBS", "VSS"),
    "xm11": ("D", "VBP", "VDD"),
    "xm12": ("D", "VCB", "YR"),
    "xm13": ("YR", "VBS", "VSS"),
}
DUMMY = "-"  # a finger with every terminal on the rail

SD = 0.29  # diffusion between gates, and at the ends
PAD = 0.25  # diffusion to poly contact (licon.14 with psdm.5a)
STRIP = 0.26  # metal1 over a contact column
BUS = 0.30  # metal2 bus width
TRACK = 0.60  # bus pitch
COLUMN = 0.40  # metal3 column width
RAIL = 0.60  # metal1 over a tap row
TAP = 0.41  # tap row height
RING = 0.30  # tap ring column centre from the cell's left edge
MARGIN = 1.30  # ring column centre to the nearest diffusion
GAP = 0.60  # between islands of one kind
VT_GAP = 1.00  # between low-Vt and standard islands
SUPPLY_GAP = 1.20  # VSS rail to VDD rail at the well edge

# The drains on X and D are contacted only near their buses, which keeps their
# contacts and strips away from most of the gate edge beside them.
QUIET = ("X", "D")
QUIET_CONTACT = 1.5


def pattern(unit, first, second, count):
    """Each device count times, in the order of unit (A for first, B for second) repeated."""
    fingers = [first if letter == "A" else second for letter in unit * (2 * count // len(unit) + 1)][:2 * count]
    if fingers.count(first) != count or fingers.count(second) != count:
        raise ValueError(f"{unit} can't hold {count} fingers of {first} and {second}")
    return fingers


def nodes_of(fingers, start, rail):
    """The net of each diffusion strip, from start at the left; every finger must share a strip with its neighbour."""
    nodes = [start]
    for name in fingers:
        drain, _, source = (rail, rail, rail) if name == DUMMY else TERMINALS[name]
        if nodes[-1] not in (drain, source):
            raise ValueError(f"{name} does not reach {nodes[-1]}")
        nodes.append(source if nodes[-1] == drain else drain)
    return nodes


def island(sizes, fingers, start, like=None):
    """One diffusion: its fingers, strips and size, before it is placed."""
    names = {name for name in fingers if name != DUMMY} or {like}
    found = {(sizes[name]["model"], sizes[name]["w"] / sizes[name]["nf"], sizes[name]["l"]) for name in names}
    if len(found) != 1:
        raise ValueError(f"fingers of one diffusion differ in model or size: {sorted(names)}")
    model, width, length = found.pop()
    return {"fingers": fingers, "start": start, "model": model, "w": snap(width), "l": snap(length),
            "width": snap(2 * SD + len(fingers) * length + (len(fingers) - 1) * SD)}


def place(islands, gaps, centre):
    """Lay islands left to right with the gaps between them, centred on centre."""
    total = sum(one["width"] for one in islands) + sum(gaps)
    x = snap(centre - total / 2)
    for index, one in enumerate(islands):
        one["left"] = x
        x = snap(x + one["width"] + (gaps[index] if index < len(gaps) else 0))
    return islands


def geometry(one, rail):
    """Centres of the strips and gates of a placed island, with their nets."""
    nodes = nodes_of(one["fingers"], one["start"], rail)
    pitch = one["l"] + SD
    strips = [(snap(one["left"] + SD / 2 + index * pitch), net) for index, net in enumerate(nodes)]
    gates = []
    for index, name in enumerate(one["fingers"]):
        net = rail if name == DUMMY else TERMINALS[name][1]
        gates.append((snap(one["left"] + SD + index * pitch + one["l"] / 2), net))
    return strips, gates


def tracks(spans):
    """First fit of the buses {net: (left, right)} on tracks: {net: index}."""
    ends, found = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if left > end + 1.0:
                ends[index], found[net] = right, index
                break
        else:
            found[net] = len(ends)
            ends.append(right)

    # X swings far more than D, so their coupling acts on D many times over.
    # Two buses of theirs in one channel are kept a track apart.
    if {"X", "D"} <= found.keys() and abs(found["X"] - found["D"]) == 1:
        gap = max(found["X"], found["D"])
        found = {net: index + (index >= gap) for net, index in found.items()}
    return found


def transistors(cell, one, strips, bottom):
    """Diffusion, gates with their contacts, and the contacted strips of one island."""
    left, width, length, w = one["left"], one["width"], one["l"], one["w"]
    pitch = length + SD
    box(cell, "diff", left, bottom, left + width, bottom + w)

    # gates and their contacts
    for index in range(len(one["fingers"])):
        x = left + SD + index * pitch
        spread = max(0.0, (0.33 - length) / 2)
        inset = 0.08 if spread else 0.05
        box(cell, "poly", x, bottom - 0.2, x + length, bottom + w + 0.13)
        box(cell, "poly", x - spread, bottom - PAD - 0.25, x + length + spread, bottom - 0.2)
        span = cuts(cell, "licon1", x - spread + inset, bottom - PAD - 0.17, x + length + spread - inset, bottom - PAD)
        box(cell, "li1", span[0] - 0.08, bottom - PAD - 0.2, span[2] + 0.08, bottom - PAD + 0.03)
        span = cuts(cell, "mcon", span[0] - 0.08 + 0.06, bottom - PAD - 0.17, span[2] + 0.08 - 0.06, bottom - PAD)
        box(cell, "met1", span[0] - 0.06, bottom - PAD - 0.2, span[2] + 0.06, bottom - PAD + 0.03)
    box(cell, "npc", left, bottom - PAD - 0.27, left + width, bottom - PAD + 0.1)

    # contacted strips
    starts = []
    for x, net in strips:
        low = bottom + 0.06
        if net in QUIET:
            low = max(low, bottom + w - 0.06 - QUIET_CONTACT)
        span = cuts(cell, "licon1", x - 0.085, low, x + 0.085, bottom + w - 0.06)
        box(cell, "li1", x - 0.085, span[1] - 0.08, x + 0.085, span[3] + 0.08)
        span = cuts(cell, "mcon", x - 0.085, span[1], x + 0.085, span[3])
        starts.append(min(span[1] - 0.06, low))
    return starts


def draw_row(cell, islands, kind, rail_below, columns, buses):
    """One row of islands between two tap rows, with its buses. Returns the centre of the tap row above.

    Drain and source strips rise to buses above the row, gates fall to buses below it, and the strips and gates
    of the rail run on to the tap rows. buses collects {net: [(bus centre y, left end)]}.
    """
    rail = "VSS" if kind == "n" else "VDD"
    above, below = {}, {}
    shapes = []
    for one in islands:
        strips, gates = geometry(one, rail)
        shapes.append((one, strips, gates))
        for side, points in ((above, strips), (below, gates)):
            for x, net in points:
                if net != rail:
                    low, high = side.get(net, (x, x))
                    side[net] = (min(low, x), max(high, x))
    for side in (above, below):
        for net, (low, high) in side.items():
            if net in columns:
                side[net] = (min(low, columns[net]), max(high, columns[net]))
    above_tracks, below_tracks = tracks(above), tracks(below)

    # heights
    first_below = rail_below + 0.65
    bottom = snap(first_below + max(below_tracks.values()) * TRACK + 0.8)
    top = snap(bottom + max(one["w"] for one in islands))
    first_above = snap(top + 0.6)
    rail_above = snap(first_above + max(above_tracks.values()) * TRACK + 0.65)
    below_y = {net: snap(first_below + (max(below_tracks.values()) - index) * TRACK) for net, index in below_tracks.items()}
    above_y = {net: snap(first_above + index * TRACK) for net, index in above_tracks.items()}

    # devices and their strips
    for one, strips, gates in shapes:
        starts = transistors(cell, one, strips, bottom)
        for (x, net), start in zip(strips, starts):
            end = rail_above if net == rail else above_y[net] + 0.16
            box(cell, "met1", x - STRIP / 2, start, x + STRIP / 2, end)
            if net != rail:
                box(cell, "via", x - 0.075, above_y[net] - 0.075, x + 0.075, above_y[net] + 0.075)
        for centre, net in gates:
            end = rail_below if net == rail else below_y[net] - 0.16
            box(cell, "met1", centre - STRIP / 2, end, centre + STRIP / 2, bottom - PAD)
            if net != rail:
                box(cell, "via", centre - 0.075, below_y[net] - 0.075, centre + 0.075, below_y[net] + 0.075)

    # buses
    for side, heights in ((above, above_y), (below, below_y)):
        for net, (low, high) in side.items():
            y = heights[net]
            box(cell, "met2", low - 0.25, y - BUS / 2, high + 0.25, y + BUS / 2)
            buses.setdefault(net, []).append((y, low))

    # implants and threshold
    lefts = [one["left"] for one in islands]
    rights = [one["left"] + one["width"] for one in islands]
    box(cell, "nsdm" if kind == "n" else "psdm", min(lefts) - 0.125, bottom - 0.125, max(rights) + 0.125, top + 0.125)
    groups = []
    for index, one in enumerate(islands):
        if one["model"].endswith("_lvt"):
            if groups and groups[-1][-1] is islands[index - 1]:
                groups[-1].append(one)
            else:
                groups.append([one])
    for group in groups:
        box(cell, "lvtn", group[0]["left"] - 0.18, bottom - 0.18, group[-1]["left"] + group[-1]["width"] + 0.18,
            bottom + max(one["w"] for one in group) + 0.18)
    return rail_above


def tap_row(cell, kind, y, left, right):
    box(cell, "tap", left, y - TAP / 2, right, y + TAP / 2)
    box(cell, "psdm" if kind == "n" else "nsdm", left - 0.125, y - TAP / 2 - 0.125, right + 0.125, y + TAP / 2 + 0.125)
    cuts(cell, "licon1", left + 0.12, y - 0.085, right - 0.12, y + 0.085)
    box(cell, "li1", left + 0.04, y - 0.085, right - 0.04, y + 0.085)
    cuts(cell, "mcon", left + 0.1, y - 0.085, right - 0.1, y + 0.085)
    box(cell, "met1", left, y - RAIL / 2, right, y + RAIL / 2)


def tap_column(cell, kind, x, rails):
    """A tap column that joins the tap rows at the heights in rails."""
    box(cell, "tap", x - TAP / 2, rails[0], x + TAP / 2, rails[-1])
    box(cell, "psdm" if kind == "n" else "nsdm", x - TAP / 2 - 0.125, rails[0], x + TAP / 2 + 0.125, rails[-1])
    box(cell, "met1", x - RAIL / 2, rails[0], x + RAIL / 2, rails[-1])
    for low, high in zip(rails, rails[1:]):
        cuts(cell, "licon1", x - 0.085, low + 0.45, x + 0.085, high - 0.45)
        box(cell, "li1", x - 0.085, low, x + 0.085, high)
        cuts(cell, "mcon", x - 0.085, low + 0.45, x + 0.085, high - 0.45)


def draw_opamp(layout):
    cell = layout.create_cell("opamp")
    sizes = read_sizes("spice/opamp.spice")

    def fingers(name):
        return int(sizes[name]["nf"])

    # floorplan, rows from the bottom
    sinks = [island(sizes, ["xm7"] * fingers("xm7"), "VSS")]
    buffer_sinks = [island(sizes, pattern("ABBA", "xm13", "xm10", fingers("xm10")), "YR")]
    pair = island(sizes, pattern("ABBA", "xm2", "xm1", fingers("xm1")), "X")
    first_stage = [island(sizes, ["xm5"] * fingers("xm5"), "VSS"),
                   island(sizes, [DUMMY], "VSS", like="xm1"), pair, island(sizes, [DUMMY], "VSS", like="xm1"),
                   island(sizes, ["xm9"] * fingers("xm9"), "Y"), island(sizes, ["xm12"] * fingers("xm12"), "YR")]
    mirror = island(sizes, [DUMMY] + pattern("AABBBBAA", "xm3", "xm4", fingers("xm3")) + [DUMMY], "VDD")
    loads = [mirror, island(sizes, ["xm6off"], "VDD")]
    driver = [island(sizes, ["xm6"] * fingers("xm6"), "VDD")]
    sources = [island(sizes, pattern("AABBBBAA", "xm8", "xm11", fingers("xm8")), "VDD")]

    rows = [("n", sinks, []), ("n", buffer_sinks, []), ("n", first_stage, [VT_GAP, GAP, GAP, VT_GAP, GAP]),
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
        "Y": snap(first_stage[4]["left"] + first_stage[4]["width"] / 2),
        "YR": snap(first_stage[5]["left"] + first_stage[5]["width"] / 2),
    }

    # rows and tap rows
    buses = {}
    y = 0.0
    rails = {"n": [y], "p": []}
    for kind, islands, _ in rows:
        if kind == "p" and not rails["p"]:
            y = snap(y + SUPPLY_GAP)
            rails["p"].append(y)
        y = draw_row(cell, islands, kind, y, columns, buses)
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
    for net in ("OUT", "Y", "VBN", "VBP", "VBS"):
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
