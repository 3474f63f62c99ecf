import math
import os

import klayout.db as db

from core import HEAD, resistor_unit, unit_width
from primitives import (GAP, PAD, RING, SUPPLY_GAP, TAP, box, draw_row, geometry, implant, island, label, place,
                        read_sizes, snap, tap_column, tap_row, transistors)

# Connections of each device: drain, gate, source
TERMINALS = {
    "xmb0": ("IBIAS", "IBIAS", "VSS"),
    "xmb0l": ("IBL", "IBIAS", "VSS"),
    "xmb1": ("VBP", "VBN", "VSS"),
    "xmb2": ("VBP", "VBP", "VDD"),
    "xmb3": ("VCBG", "VBP", "VDD"),
    "xmb4": ("VCBG", "VCBG", "YB"),
    "xmb5": ("YB", "VCBG", "VSS"),
    "xmb6": ("VBS", "VBP", "VDD"),
    "xmb7": ("VBS", "VBS", "VSS"),
    "xmsn": ("IBIAS", "PDB", "VBN"),
    "xmsl": ("IBIAS", "LP", "IBL"),
    "xmsb": ("VBN", "LP", "VBL"),
    "xmdb": ("VBL", "LPB", "VSS"),
    "xmdn": ("VBN", "PD", "VSS"),
    "xmup": ("VBP", "PDB", "VDD"),
    "xmds": ("VBS", "PD", "VSS"),
    "xmdc": ("VCB", "PD", "VSS"),
    "xmpi": ("PDB", "PD", "VDD"),
    "xmni": ("PDB", "PD", "VSS"),
    "xmpl": ("LPB", "LP", "VDD"),
    "xmnl": ("LPB", "LP", "VSS"),
    "xccb": ("VSS", "VCB", "VSS"),
}

MARGIN = 0.5  # ring column centre to the nearest diffusion, tighter than in the opamp
STUB = 0.4  # metal3 port stub width
STUB_PITCH = 1.4  # 1.0 um clear between stubs
WELL = 0.18  # nwell beyond an n-tap
RES_SPACE = 0.21  # between filter resistor units (poly.2)
RES_TAP = 0.53  # resistor poly to a tap row or ring (N+ within 0.525 um is refused)
RES_DIFF = 0.55  # resistor poly to the capacitor's N+ diffusion
CAP_TAP = 0.3  # capacitor diffusion to its tap column


def strip_of(one, net, rail):
    strips, _ = geometry(one, rail)
    return next(x for x, name in strips if name == net)


def draw_bias_network(layout):
    cell = layout.create_cell("bias_network")
    sizes = read_sizes("spice/bias_network.spice")

    def unit(names, start):
        return island(sizes, TERMINALS, names, start)

    def fingers(name):
        return int(sizes[name]["nf"])

    # FLOORPLAN
    # PMOS row along the VDD rail, NMOS row under the VSS rail at the top,
    # the filter resistor right of the PMOS row and the capacitor in a
    # column of its own at the right edge. MB0 sits between MB0L and MB1 in
    # one diffusion. The LP switches and inverter sit left of the mirror,
    # under the stubs of LP, VBL and VBN, so that their buses stay short.
    # The 0.15 um switches each get a diffusion of their own, as two gate
    # contact pads of that length at one pitch would be 0.11 um apart.
    inverter_p = unit(["xmpi"], "PDB")
    pull_up = unit(["xmup"], "VDD")
    lp_inverter_p = unit(["xmpl"], "LPB")
    sources = unit(["xmb2"] * fingers("xmb2") + ["xmb6"], "VDD")
    cascode_source = unit(["xmb3"] * fingers("xmb3"), "VDD")
    pmos = [inverter_p, pull_up, lp_inverter_p, sources, cascode_source]

    inverter_n = unit(["xmni"], "PDB")
    lp_inverter_n = unit(["xmnl"], "VSS")
    lp_pull_down = unit(["xmdb"], "VSS")
    lp_switch = unit(["xmsb"], "VBL")
    pull_down = unit(["xmdn"], "VBN")
    select = unit(["xmsn", "xmsl"], "VBN")
    mirror = unit(["xmb0l"] * fingers("xmb0l") + ["xmb0"] * fingers("xmb0") + ["xmb1"] * fingers("xmb1"), "VSS")
    sink = unit(["xmb7"], "VSS")
    sink_switch = unit(["xmds"], "VBS")
    triode = unit(["xmb5"], "VSS")
    cascode_diode = unit(["xmb4"] * fingers("xmb4"), "YB")
    filter_switch = unit(["xmdc"], "VSS")
    nmos = [inverter_n, lp_inverter_n, lp_pull_down, lp_switch, pull_down, select, mirror, sink, sink_switch, triode,
            cascode_diode, filter_switch]

    left = RING + MARGIN
    for islands in (pmos, nmos):
        total = sum(one["width"] for one in islands) + GAP * (len(islands) - 1)
        place(islands, [GAP] * (len(islands) - 1), left + total / 2)
    pmos_right = snap(pmos[-1]["left"] + pmos[-1]["width"] + MARGIN + RING)
    nmos_right = snap(nmos[-1]["left"] + nmos[-1]["width"] + MARGIN + RING)

    # port stubs and inner columns on metal3
    res_left = snap(pmos_right + RES_TAP)
    x_pdb = strip_of(inverter_p, "PDB", "VDD")
    stubs = {
        "PDB": x_pdb,
        "PD": snap(x_pdb + STUB_PITCH),
        "LP": snap(x_pdb + 2 * STUB_PITCH),
        "VBL": snap(x_pdb + 3 * STUB_PITCH),
        "VBN": snap(x_pdb + 4 * STUB_PITCH),
        "VBS": strip_of(sources, "VBS", "VDD"),
        "IBIAS": strip_of(mirror, "IBIAS", "VSS"),
        "VBP": strip_of(mirror, "VBP", "VSS"),
    }
    resistor = sizes["xrcb"]
    width = unit_width(resistor["model"])
    columns = dict(stubs, VCBG=snap(res_left + width / 2), LPB=snap(x_pdb + 1.5 * STUB_PITCH))

    # PMOS ROW
    buses = {}
    p_top = draw_row(cell, pmos, "p", 0.0, columns, buses)
    n_bottom = snap(p_top + SUPPLY_GAP)

    # FILTER RESISTOR
    # Straight units, as long as the PMOS row allows, joined at alternate
    # ends. VCBG enters at the top of the first unit, over the VCBG bus of
    # MB3, and VCB leaves at the free end of the last.
    res_bottom = snap(TAP / 2 + RES_TAP)
    room = n_bottom - TAP / 2 - RES_TAP - res_bottom - 2 * HEAD
    count = math.ceil(resistor["l"] / room)
    length = snap(resistor["l"] / count)
    res_top = snap(res_bottom + length + 2 * HEAD)
    res_xs = [snap(res_left + index * (width + RES_SPACE)) for index in range(count)]
    res_right = res_xs[-1] + width

    piece = layout.create_cell("rcb_unit")
    resistor_unit(piece, 0.0, width, length)
    for x in res_xs:
        cell.insert(db.DCellInstArray(piece.cell_index(), db.DTrans(x, res_bottom)))
    for layer in ("rpm", "psdm"):
        box(cell, layer, res_left - 0.2, res_bottom - 0.2, res_right + 0.2, res_top + 0.2)
    box(cell, "npc", res_left - 0.095, res_bottom - 0.095, res_right + 0.095, res_top + 0.095)
    pad = HEAD + 0.08
    for index in range(count - 1):
        low, high = (res_bottom, res_bottom + pad) if index % 2 == 0 else (res_top - pad, res_top)
        box(cell, "met1", res_xs[index], low, res_xs[index + 1] + width, high)

    x_vcbg = columns["VCBG"]
    vcbg_y = buses["VCBG"][0][0]
    box(cell, "via", x_vcbg - 0.075, vcbg_y - 0.075, x_vcbg + 0.075, vcbg_y + 0.075)

    # CAPACITOR
    # One finger, gates upright like the rows, in a column beside both of
    # them because its 20 um do not fit in either row.
    capacitor = unit(["xccb"], "VSS")
    capacitor["left"] = snap(max(res_right + RES_DIFF, nmos_right + CAP_TAP))
    cap_right = capacitor["left"] + capacitor["width"]
    cap_ring = snap(cap_right + CAP_TAP + TAP / 2)
    right = snap(cap_ring + RING)
    stubs["VCB"] = columns["VCB"] = snap(capacitor["left"] + 1.0)

    # The top cell carries the stubs on as risers, 1.0 um clear of each other.
    ordered = sorted(stubs.items(), key=lambda item: item[1])
    for (first, low), (second, high) in zip(ordered, ordered[1:]):
        if high - low < STUB_PITCH - 0.001:
            raise ValueError(f"the stubs {first} and {second} are {high - low:.2f} um apart")

    # NMOS ROW
    n_top = draw_row(cell, nmos, "n", n_bottom, columns, buses)

    cap_top = snap(n_top - TAP / 2 - 0.3)
    cap_bottom = snap(cap_top - capacitor["w"])
    strips, gates = geometry(capacitor, "VSS")
    starts = transistors(cell, capacitor, strips, cap_bottom)
    for (x, _), start in zip(strips, starts):
        box(cell, "met1", x - 0.13, start, x + 0.13, n_top)
    implant(cell, "nsdm", capacitor["left"], cap_bottom, cap_right, cap_top)

    # TAPS
    tap_row(cell, "p", 0.0, 0.0, right)
    tap_row(cell, "p", p_top, 0.0, pmos_right)
    tap_row(cell, "n", n_bottom, 0.0, nmos_right)
    tap_row(cell, "n", n_top, 0.0, right)
    for x in (RING, pmos_right - RING):
        tap_column(cell, "p", x, [0.0, p_top])
    for x in (RING, nmos_right - RING):
        tap_column(cell, "n", x, [n_bottom, n_top])
    well_top = snap(TAP / 2 + 0.3)  # nwell.1 asks 0.84 um of strip
    tap_column(cell, "n", cap_ring, [snap(well_top + 0.6), n_top])
    box(cell, "nwell", -WELL, -TAP / 2 - WELL, pmos_right + WELL, p_top + TAP / 2 + WELL)
    box(cell, "nwell", -WELL, -TAP / 2 - WELL, right + WELL, well_top)

    # VCB from the capacitor's gate and the last unit's free end to its stub
    x_vcb = stubs["VCB"]
    vcb_y = snap(cap_bottom - 0.8)
    gate = gates[0][0]
    box(cell, "met1", gate - 0.13, vcb_y - 0.16, gate + 0.13, cap_bottom - PAD)
    box(cell, "via", gate - 0.075, vcb_y - 0.075, gate + 0.075, vcb_y + 0.075)
    box(cell, "met2", min(gate, x_vcb) - 0.25, vcb_y - 0.15, max(gate, x_vcb) + 0.25, vcb_y + 0.15)
    buses["VCB"].append((vcb_y, gate))
    end_y = snap(res_bottom + pad / 2 if count % 2 else res_top - pad / 2)
    last = res_xs[-1] + width / 2
    box(cell, "via", last - 0.075, end_y - 0.075, last + 0.075, end_y + 0.075)
    box(cell, "met2", res_xs[-1], end_y - 0.15, x_vcb + 0.25, end_y + 0.15)
    buses["VCB"].append((end_y, res_xs[-1]))

    # METAL3
    top = snap(n_top + TAP / 2 + 0.125)
    bottom = snap(-TAP / 2 - WELL)
    for net, x in columns.items():
        heights = sorted(y for y, _ in buses[net])
        end = top if net in stubs else heights[-1] + 0.2
        box(cell, "met3", x - STUB / 2, heights[0] - 0.2, x + STUB / 2, end)
        for y in heights:
            box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # rails flush with the outline
    outline = cell.dbbox()
    box(cell, "met1", outline.left, bottom, outline.right, 0.0)
    box(cell, "met1", outline.left, n_top, outline.right, top)

    # PORTS
    label(cell, "met1.label", right / 2, 0.0, "VDD")
    label(cell, "met1.label", right / 2, n_top, "VSS")
    for net, x in stubs.items():
        label(cell, "met3.label", x, top - 0.3, net)

    cell.flatten(-1, True)
    outline = cell.dbbox()
    cell.transform(db.DTrans(-outline.left, -outline.bottom))
    return cell


if __name__ == "__main__":
    os.makedirs("build/gds", exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_bias_network(layout)
    layout.write(f"build/gds/{cell.name}.gds")
    print(f"{cell.name}: {cell.dbbox()}")
