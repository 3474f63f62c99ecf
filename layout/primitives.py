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


def implant(cell, layer, left, bottom, right, top):
    """An implant 0.125 um past a diffusion or tap on all four sides, the kit's least enclosure."""
    box(cell, layer, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)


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


def via_stack(cell, layers, left, bottom, right, top):
    """Cuts of every layer named between metals over one rectangle."""
    margin = {"via": 0.085, "via2": 0.085, "via3": 0.09}
    for layer in layers:
        cuts(cell, layer, left + margin[layer], bottom + margin[layer], right - margin[layer], top - margin[layer])


# TRANSISTOR ROWS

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

QUIET_CONTACT = 1.5  # contact column on a quiet drain, from its bus end


def pattern(unit, first, second, count):
    """Each device count times, in the order of unit (A for first, B for second) repeated."""
    fingers = [first if letter == "A" else second for letter in unit * (2 * count // len(unit) + 1)][:2 * count]
    if fingers.count(first) != count or fingers.count(second) != count:
        raise ValueError(f"{unit} can't hold {count} fingers of {first} and {second}")
    return fingers


def nodes_of(fingers, start, rail, terminals):
    """The net of each diffusion strip, from start at the left; every finger must share a strip with its neighbour."""
    nodes = [start]
    for name in fingers:
        drain, _, source = (rail, rail, rail) if name == DUMMY else terminals[name]
        if nodes[-1] not in (drain, source):
            raise ValueError(f"{name} does not reach {nodes[-1]}")
        nodes.append(source if nodes[-1] == drain else drain)
    return nodes


def island(sizes, terminals, fingers, start, like=None):
    """One diffusion: its fingers, strips and size, before it is placed. terminals maps a device to its
    drain, gate and source nets."""
    names = {name for name in fingers if name != DUMMY} or {like}
    found = {(sizes[name]["model"], sizes[name]["w"] / sizes[name]["nf"], sizes[name]["l"]) for name in names}
    if len(found) != 1:
        raise ValueError(f"fingers of one diffusion differ in model or size: {sorted(names)}")
    model, width, length = found.pop()
    return {"fingers": fingers, "start": start, "terminals": terminals, "model": model, "w": snap(width), "l": snap(length),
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
    nodes = nodes_of(one["fingers"], one["start"], rail, one["terminals"])
    pitch = one["l"] + SD
    strips = [(snap(one["left"] + SD / 2 + index * pitch), net) for index, net in enumerate(nodes)]
    gates = []
    for index, name in enumerate(one["fingers"]):
        net = rail if name == DUMMY else one["terminals"][name][1]
        gates.append((snap(one["left"] + SD + index * pitch + one["l"] / 2), net))
    return strips, gates


def tracks(spans, apart=()):
    """First fit of the buses {net: (left, right)} on tracks: {net: index}. The two nets of apart never get
    neighbouring tracks."""
    ends, found = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if left > end + 1.0:
                ends[index], found[net] = right, index
                break
        else:
            found[net] = len(ends)
            ends.append(right)

    if apart and set(apart) <= found.keys() and abs(found[apart[0]] - found[apart[1]]) == 1:
        gap = max(found[apart[0]], found[apart[1]])
        found = {net: index + (index >= gap) for net, index in found.items()}
    return found


def transistors(cell, one, strips, bottom, quiet=()):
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
        if net in quiet:
            low = max(low, bottom + w - 0.06 - QUIET_CONTACT)
        span = cuts(cell, "licon1", x - 0.085, low, x + 0.085, bottom + w - 0.06)
        box(cell, "li1", x - 0.085, span[1] - 0.08, x + 0.085, span[3] + 0.08)
        span = cuts(cell, "mcon", x - 0.085, span[1], x + 0.085, span[3])
        starts.append(min(span[1] - 0.06, low))
    return starts


def draw_row(cell, islands, kind, rail_below, columns, buses, quiet=(), apart=()):
    """One row of islands between two tap rows, with its buses. Returns the centre of the tap row above.

    Drain and source strips rise to buses above the row, gates fall to buses below it, and the strips and gates
    of the rail run on to the tap rows. buses collects {net: [(bus centre y, left end)]}. Strips of the quiet
    nets are contacted only near their buses, and the pair apart is kept off neighbouring tracks.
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
    above_tracks, below_tracks = tracks(above, apart), tracks(below, apart)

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
        starts = transistors(cell, one, strips, bottom, quiet)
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
    implant(cell, "nsdm" if kind == "n" else "psdm", min(lefts), bottom, max(rights), top)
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
    implant(cell, "psdm" if kind == "n" else "nsdm", left, y - TAP / 2, right, y + TAP / 2)
    cuts(cell, "licon1", left + 0.12, y - 0.085, right - 0.12, y + 0.085)
    box(cell, "li1", left + 0.04, y - 0.085, right - 0.04, y + 0.085)
    cuts(cell, "mcon", left + 0.1, y - 0.085, right - 0.1, y + 0.085)
    box(cell, "met1", left, y - RAIL / 2, right, y + RAIL / 2)


def tap_column(cell, kind, x, rails):
    """A tap column that joins the tap rows at the heights in rails.

    Its implant encloses the ends too, as an end that no tap row closes
    has no other implant around it."""
    box(cell, "tap", x - TAP / 2, rails[0], x + TAP / 2, rails[-1])
    implant(cell, "psdm" if kind == "n" else "nsdm", x - TAP / 2, rails[0], x + TAP / 2, rails[-1])
    box(cell, "met1", x - RAIL / 2, rails[0], x + RAIL / 2, rails[-1])
    for low, high in zip(rails, rails[1:]):
        cuts(cell, "licon1", x - 0.085, low + 0.45, x + 0.085, high - 0.45)
        box(cell, "li1", x - 0.085, low, x + 0.085, high)
        cuts(cell, "mcon", x - 0.085, low + 0.45, x + 0.085, high - 0.45)


