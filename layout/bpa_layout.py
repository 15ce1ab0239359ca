# birange-pa drawn core

import json
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "capm": (89, 44), "subcut": (81, 53),
}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, cut spacing and the metal margin around a cut array
CUTS = {
    "licon": (0.17, 0.17, 0.08),
    "mcon": (0.17, 0.19, 0.06),
    "via": (0.15, 0.17, 0.085),
    "via2": (0.2, 0.2, 0.085),
    "via3": (0.2, 0.2, 0.09),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

layout = db.Layout()
layout.dbu = 0.001


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(db.Box(nm(snap(x1)), nm(snap(y1)), nm(snap(x2)), nm(snap(y2))))


def label(cell, layer, text, x1, y1, x2, y2):
    pin = layout.layer(*PINS[layer])
    cell.shapes(pin).insert(db.Box(nm(snap(x1)), nm(snap(y1)), nm(snap(x2)), nm(snap(y2))))
    for purpose in (PINS, TEXTS):
        index = layout.layer(*purpose[layer])
        where = db.Trans(nm(snap((x1 + x2) / 2)), nm(snap((y1 + y2) / 2)))
        cell.shapes(index).insert(db.Text(text, where))


def cut_positions(low, high, size, space):
    """Cut origins along one axis, centred in [low, high] on the 5 nm grid."""
    low, high, size, space = nm(snap(low)), nm(snap(high)), nm(size), nm(space)
    count = (high - low - size) // (size + space) + 1
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = low + (high - low - span) // 10 * 5
    return [(start + i * (size + space)) / 1000 for i in range(count)]


def cuts(cell, layer, x1, y1, x2, y2, pitch=None):
    size, space, _ = CUTS[layer]
    if pitch:
        space = pitch - size
    columns, rows = cut_positions(x1, x2, size, space), cut_positions(y1, y2, size, space)
    for x in columns:
        for y in rows:
            box(cell, layer, x, y, x + size, y + size)
    return len(columns) * len(rows)


def stack(cell, x1, y1, x2, y2, low, high, pitch=None):
    """Metal on every layer from low to high over one rectangle, with cut arrays between."""
    first, last = METALS.index(low), METALS.index(high)
    for metal in METALS[first:last + 1]:
        box(cell, metal, x1, y1, x2, y2)
    counts = []
    for metal in METALS[first:last]:
        cut = CUT_ABOVE[metal]
        margin = CUTS[cut][2]
        counts.append(vias(cut, cuts(cell, cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, pitch)))
    return counts


# gate feeds as drawn, for layout/gate_feeds.py

FEEDS = {}


def record(cell, node, **parts):
    FEEDS.setdefault(cell.name, {})[node] = parts


def run(layer, length, width):
    return {"layer": layer, "length": round(abs(length), 3), "width": width}


def sheet(layer, length, width, ends=1):
    """A run that the current leaves along its length, fed from one end or both."""
    return {"layer": layer, "length": round(abs(length), 3), "width": width, "ends": ends}


def vias(layer, count):
    return {"cut": layer, "count": count}


def either(*paths):
    return {"parallel": list(paths)}


def gate_bar(pad, ends):
    return [sheet("met1", pad["length"], pad["width"], ends), vias("mcon", pad["mcon"]),
            vias("licon", pad["licon"])]


def fingers(devices, keys):
    """Finger poly of one gate node; the neck is the poly between the bar and the diffusion."""
    sides = [side for device, key in zip(devices, keys) for side in device["sides"] if key in side]
    first = devices[0]
    ends = 2 if all(len(side) == 2 for side in sides) else 1
    return {"count": len(sides), "width": first["w"], "length": first["l"], "neck": first["gap"], "ends": ends}


# transistors

def mos(cell, x, y, w, l, sides, thick=False, pmos=False, sd=0.36, gap=0.35, bar=0.37, marks=True, shared="",
        spans=None):
    """A row of vertical fingers, with diffusion from (x, y) and width w.

    sides gives each finger's gate connection: "b" to the bar below, "t" to the bar
    above, "bt" to both, and "d" for a dummy whose gate goes to the outer diffusion.
    Every source and drain strip gets licon and li over the whole width, and mcon and met1
    too, unless spans(i) gives strip i its own (y1, y2) for them.
    """
    nf = len(sides)
    pitch = l + sd
    length = nf * l + (nf + 1) * sd
    box(cell, "diff", x, y, x + length, y + w)
    implant = "psdm" if pmos else "nsdm"
    box(cell, implant, x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    strips = []
    for i in range(nf + 1):
        centre = x + i * pitch + sd / 2
        strips.append(centre)
        cuts(cell, "licon", centre - 0.085, y + 0.1, centre + 0.085, y + w - 0.1)
        box(cell, "li", centre - 0.085, y + 0.02, centre + 0.085, y + w - 0.02)
        low, high = spans(i) if spans else (y, y + w)
        cuts(cell, "mcon", centre - 0.085, low + 0.08, centre + 0.085, high - 0.08)
        box(cell, "met1", centre - 0.13, low, centre + 0.13, high)
    low_bar, high_bar = y - gap - bar, y + w + gap
    gates = {"b": [], "t": []}
    for i, side in enumerate(sides):
        left = x + sd + i * pitch
        bottom = low_bar if ("b" in side or side == "d") else y - 0.13
        top = high_bar + bar if "t" in side else y + w + 0.13
        box(cell, "poly", left, bottom, left + l, top)
        for key in "bt":
            if key in side:
                gates[key].append(left)
        if side == "d":
            outer = strips[0] if i == 0 else strips[-1]
            pad = (left - 0.12, left + l) if i == 0 else (left, left + l + 0.12)
            middle = low_bar + bar / 2
            gate_pad(cell, pad[0], low_bar, pad[1], low_bar + bar)
            box(cell, "li", min(outer - 0.085, pad[0] - 0.03), middle - 0.085,
                max(outer + 0.085, pad[1] + 0.03), middle + 0.085)
            box(cell, "li", outer - 0.085, middle - 0.085, outer + 0.085, y + 0.1)
    bars, pads = {}, {}
    for key, bar_y in (("b", low_bar), ("t", high_bar)):
        if gates[key]:
            left, right = min(gates[key]), max(gates[key]) + l
            if right - left < 0.37:
                centre = (left + right) / 2
                left, right = centre - 0.185, centre + 0.185
            if key not in shared:
                pads[key] = gate_pad(cell, left, bar_y, right, bar_y + bar)
            bars[key] = (left, bar_y, right, bar_y + bar)
    for key, bar_y in (("b", low_bar), ("t", high_bar)):
        if gates[key] or (key == "b" and "d" in sides):
            box(cell, "npc", x, bar_y, x + length, bar_y + bar)
    if marks and thick:
        box(cell, "hvi", x - 0.5, low_bar - 0.4, x + length + 0.5, high_bar + bar + 0.4)
        if not pmos:
            box(cell, "hvntm", x - 0.185, y - 0.185, x + length + 0.185, y + w + 0.185)
    if marks and pmos:
        margin = 0.33 if thick else 0.18
        box(cell, "nwell", x - margin - 0.3, low_bar - 0.4, x + length + margin + 0.3, high_bar + bar + 0.4)
    return {"strips": strips, "bars": bars, "pads": pads, "length": length, "x": x, "y": y, "w": w,
            "sides": sides, "l": l, "gap": gap}


def gate_pad(cell, x1, y1, x2, y2):
    """Poly bar with contacts, li, mcon and met1 along its length."""
    box(cell, "poly", x1, y1, x2, y2)
    middle = (y1 + y2) / 2
    licons = cuts(cell, "licon", x1 + 0.05, middle - 0.085, x2 - 0.05, middle + 0.085)
    box(cell, "li", x1 - 0.03, middle - 0.085, x2 + 0.03, middle + 0.085)
    mcons = cuts(cell, "mcon", x1, middle - 0.085, x2, middle + 0.085)
    box(cell, "met1", x1 - 0.03, middle - 0.145, x2 + 0.03, middle + 0.145)
    return {"length": x2 - x1 + 0.06, "width": 0.29, "licon": licons, "mcon": mcons}


def nfet_01v8(cell, x, y, w, sides, l=0.15, **options):
    return mos(cell, x, y, w, l, sides, **options)


def pfet_01v8(cell, x, y, w, sides, l=0.15, **options):
    return mos(cell, x, y, w, l, sides, pmos=True, **options)


def nfet_g5v0d10v5(cell, x, y, w, sides, l=0.5, **options):
    return mos(cell, x, y, w, l, sides, thick=True, **options)


def pfet_g5v0d10v5(cell, x, y, w, sides, l=0.5, **options):
    return mos(cell, x, y, w, l, sides, thick=True, pmos=True, **options)


def strap(cell, device, y1, y2, which):
    """Horizontal met2 strap over a row, joined by via1 to the strips listed in which."""
    strips = device["strips"]
    box(cell, "met2", strips[0] - 0.13, y1, strips[-1] + 0.13, y2)
    for index in which:
        centre = strips[index]
        cuts(cell, "via", centre - 0.075, y1 + 0.085, centre + 0.075, y2 - 0.085)


def source_strips(count, dummies):
    """Even strips, with the outer ones of a row that ends in dummies."""
    if dummies:
        return [0] + list(range(1, count - 1, 2)) + [count - 1]
    return list(range(0, count, 2))


def drain_strips(count, dummies):
    if dummies:
        return list(range(2, count - 2, 2))
    return list(range(1, count, 2))


def sources(device):
    return source_strips(len(device["strips"]), device["sides"][0] == "d")


def drains(device):
    return drain_strips(len(device["strips"]), device["sides"][0] == "d")


def tap(cell, x1, y1, x2, y2, ntap=False, thick=False):
    """Substrate or well tap with licon, li, mcon and met1 over its whole area."""
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, "nsdm" if ntap else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts(cell, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    box(cell, "li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    cuts(cell, "mcon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    box(cell, "met1", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    if ntap:
        margin = 0.33 if thick else 0.18
        box(cell, "nwell", x1 - margin, y1 - margin, x2 + margin, y2 + margin)
    if thick:
        box(cell, "hvi", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)


# a tap ring keeps a block's substrate at its ground along the block's whole edge; blocks sit
# BLOCK_SPACE apart in the core, so their rings face each other across that space, and the
# ring of bpa_out (VSSPA) and the ring of bpa_drv (VSS) set the substrate link between the grounds
RING_GAP, RING_WIDTH = 1.0, 1.0
BLOCK_SPACE = 20.0


def tap_ring(cell, bounds, gap=RING_GAP, width=RING_WIDTH):
    """Substrate tap ring gap outside the DBox bounds; returns its outer (x1, y1, x2, y2).

    The horizontal sides run the full length and the vertical sides fit between them, so the
    four taps abut without overlapping cut arrays.
    """
    x1, y1 = bounds.left - gap - width, bounds.bottom - gap - width
    x2, y2 = bounds.right + gap + width, bounds.top + gap + width
    tap(cell, x1, y1, x2, y1 + width)
    tap(cell, x1, y2 - width, x2, y2)
    tap(cell, x1, y1 + width, x1 + width, y2 - width)
    tap(cell, x2 - width, y1 + width, x2, y2 - width)
    for layer in ("li", "met1"):
        # the sides' li and met1 run the full height, over the corners the taps leave notched
        box(cell, layer, x1 + 0.04, y1 + 0.04, x1 + width - 0.04, y2 - 0.04)
        box(cell, layer, x2 - width + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    return x1, y1, x2, y2


# passives

HEAD = 2.16


def res_high_po(cell, x, y, w, l):
    """Vertical res_high_po with its body from y to y + l; returns the met1 heads.

    Magic reports l as the length of the 66/13 marker, because its contact heads reach
    0.08 um into the body and it adds 0.16 back, so the marker is drawn exactly l.
    Widths of 0.35, 0.69, 1.41, 2.85 and 5.73 extract under the fixed-width names.
    """
    bottom, top = y - HEAD, y + l + HEAD
    box(cell, "poly", x, bottom, x + w, top)
    box(cell, "polyres", x, y, x + w, y + l)
    box(cell, "rpm", x - 0.2, bottom - 0.2, x + w + 0.2, top + 0.2)
    box(cell, "psdm", x - 0.11, bottom - 0.11, x + w + 0.11, top + 0.11)
    box(cell, "npc", x - 0.095, bottom - 0.095, x + w + 0.095, top + 0.095)
    heads = []
    for end in (bottom, y + l):
        slots = cut_positions(x + 0.08, x + w - 0.08, 0.19, 0.52)
        for slot in slots:
            box(cell, "licon", slot, end + 0.08, slot + 0.19, end + 2.08)
        box(cell, "li", x, end, x + w, end + HEAD)
        cuts(cell, "mcon", x + 0.06, end + 0.06, x + w - 0.06, end + HEAD - 0.06)
        box(cell, "met1", x, end, x + w, end + HEAD)
        heads.append((x, end, x + w, end + HEAD))
    return heads


def cap_mim_m3_1(cell, x, y, w, l, plate=0.5, pitch=2.0):
    """MIM over met3: the met3 bottom plate reaches plate beyond capm, met4 covers it.

    Caps on one bottom net sit 1.6 um apart so that their plates merge and capm.2b
    holds. A plate of another net needs 1.34 um to any capm, so leave 3 um there.
    """
    box(cell, "met3", x - plate, y - plate, x + w + plate, y + l + plate)
    box(cell, "capm", x, y, x + w, y + l)
    box(cell, "met4", x, y, x + w, y + l)
    cuts(cell, "via3", x + 0.5, y + 0.5, x + w - 0.5, y + l - 0.5, pitch)


def write(cell, name):
    folder = os.path.join(ROOT, "build", "gds")
    os.makedirs(folder, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(os.path.join(folder, f"{name}.gds"), options)
    print(f"wrote build/gds/{name}.gds")
    if name in FEEDS:
        with open(os.path.join(folder, f"{name}.feeds.json"), "w") as handle:
            json.dump(FEEDS[name], handle, indent=1)
        print(f"wrote build/gds/{name}.feeds.json")


def cap_column(cell, x, y, count, size, gap=1.6):
    """Equal MIMs stacked upwards, their top plates joined in met4."""
    for row in range(count):
        bottom = y + row * (size + gap)
        cap_mim_m3_1(cell, x, bottom, size, size)
        if row:
            box(cell, "met4", x + size * 0.2, bottom - gap, x + size * 0.8, bottom)
    return y + count * (size + gap) - gap


def m1_stub(cell, x, y1, y2, width=0.3):
    box(cell, "met1", x - width / 2, y1, x + width / 2, y2)


# driver

def bpa_drv():
    cell = layout.create_cell("bpa_drv")

    # capacitor columns
    base, size = 45.0, 30.0
    columns = {"ci": 0.0, "cg": 33.0, "cs": 64.6, "cd": 96.2, "cp": 127.8}
    counts = {"ci": 4, "cg": 5, "cs": 5, "cd": 3, "cp": 5}
    tops = {name: cap_column(cell, x, base, counts[name], size) for name, x in columns.items()}
    box(cell, "met3", -0.5, base - 0.5, 30.5, tops["ci"] + 0.5)
    box(cell, "met3", 32.5, base - 0.5, 158.3, max(tops.values()) + 0.5)
    label(cell, "met4", "rfin", 5, base + 5, 25, base + 25)
    label(cell, "met3", "vss", 140, base - 0.5, 150, base)

    # current sink, two halves round the reference device
    half_a = nfet_01v8(cell, 60.0, 2.0, 4.0, ["d"] + ["t"] * 24 + ["d"], l=0.5)
    reference = nfet_01v8(cell, 83.72, 2.0, 4.0, ["t"], l=0.5)
    half_b = nfet_01v8(cell, 85.94, 2.0, 4.0, ["d"] + ["t"] * 26 + ["d"], l=0.5)
    for half in (half_a, half_b):
        strap(cell, half, 2.1, 3.93, sources(half))
        strap(cell, half, 4.07, 5.9, drains(half))
    strap(cell, reference, 2.1, 3.93, [0])
    box(cell, "met2", 60.0, 2.1, 110.38, 3.93)
    box(cell, "met2", 60.0, 4.07, 110.38, 5.9)
    tap(cell, 60.0, 0.2, 110.38, 0.8)
    for half in (half_a, half_b):
        for index in (0, -1):
            m1_stub(cell, half["strips"][index], 0.76, 2.0, 0.26)

    # sink gate bridge and reference drain
    box(cell, "met2", 60.5, 7.05, 110.0, 7.55)
    for half in (half_a, half_b):
        left, _, right, _ = half["bars"]["t"]
        for x in (left + 1.0, (left + right) / 2, right - 1.0):
            m1_stub(cell, x, 6.39, 7.55)
            cuts(cell, "via", x - 0.075, 7.085, x + 0.075, 7.465)
    drain = reference["strips"][1]
    left = reference["bars"]["t"][0]
    box(cell, "met1", left - 0.03, 6.39, drain + 0.13, 6.68)
    box(cell, "met1", drain - 0.13, 6.0, drain + 0.13, 6.68)
    box(cell, "met1", 84.05, 6.39, 84.61, 8.6)

    # gate filter resistor, ibdrv below and gs above
    heads = res_high_po(cell, 83.83, 10.66, 1.0, 29.6)
    label(cell, "met1", "ibdrv", *heads[0])
    stack(cell, 83.83, heads[1][1], 84.83, heads[1][3], "met1", "met3")
    box(cell, "met3", 83.83, 7.05, 84.83, heads[1][3])
    cuts(cell, "via2", 83.9, 7.135, 84.76, 7.465)

    # filter capacitor on its own plate
    cap_mim_m3_1(cell, 66.0, 14.0, 15.0, 15.0)
    box(cell, "met4", 80.0, 20.0, 84.83, 22.0)
    cuts(cell, "via3", 83.92, 20.09, 84.74, 21.91)
    for x in (67.0, 75.0):
        box(cell, "met3", x, 2.1, x + 2.0, 14.0)
        cuts(cell, "via2", x + 0.085, 2.185, x + 1.915, 3.845)
    box(cell, "met3", 67.0, 29.0, 80.0, base)
    box(cell, "met3", 92.0, 2.1, 94.0, base)
    cuts(cell, "via2", 92.085, 2.185, 93.915, 3.845)

    # gain device
    gain = nfet_01v8(cell, 45.0, 10.0, 5.0, ["b"] * 12)
    strap(cell, gain, 10.2, 12.4, sources(gain))
    strap(cell, gain, 12.6, 14.8, drains(gain))
    tap(cell, 43.5, 10.0, 44.3, 15.0)
    stack(cell, 43.54, 10.04, 44.26, 15.0, "met1", "met3")
    box(cell, "met3", 43.54, 15.0, 44.26, base)

    # source node s1 up to its capacitors
    box(cell, "met2", 51.0, 10.2, 62.5, 12.4)
    box(cell, "met3", 61.0, 4.07, 62.5, 42.0)
    cuts(cell, "via2", 61.085, 4.155, 62.415, 5.815)
    cuts(cell, "via2", 61.085, 10.285, 62.415, 12.315)
    cuts(cell, "via3", 61.09, 40.09, 62.41, 41.91)
    box(cell, "met4", 61.0, 40.0, 67.0, 42.0)
    box(cell, "met4", 65.0, 40.0, 67.0, base + 0.5)

    # termination and feed resistors
    termination = res_high_po(cell, 22.0, 10.0, 20.0, 1.77)
    feed = res_high_po(cell, 16.0, 12.0, 1.0, 2.0)
    label(cell, "met1", "vgd", *feed[0])
    box(cell, "met1", 16.0, 14.0, 23.0, 16.16)
    box(cell, "met1", 22.0, 13.0, 23.0, 16.16)
    box(cell, "met1", 42.0, 9.32, gain["bars"]["b"][0], 9.61)
    drop = stack(cell, 22.1, 7.9, 25.9, 9.9, "met1", "met3")
    box(cell, "met3", 22.1, 7.9, 25.9, base)
    line = [sheet("met3", tops["ci"] + 0.5 - (base - 0.5), 31.0), run("met3", base - 0.5 - 8.9, 3.8)]
    wiring = [run("met1", 42.0 - 24.0, HEAD), run("met1", gain["bars"]["b"][0] - 42.0, 0.29)]
    record(cell, "g1", plate="Cin", line=line + drop[::-1], wiring=wiring + gate_bar(gain["pads"]["b"], 1),
           fingers=fingers([gain], "b"))
    stack(cell, 34.0, 11.9, 38.0, 13.8, "met1", "met4")
    box(cell, "met4", 34.0, 11.9, 38.0, base + 0.5)

    # cascode pair
    low = nfet_g5v0d10v5(cell, 100.0, 14.0, 10.0, ["t"] * 20, marks=False)
    high = nfet_g5v0d10v5(cell, 100.0, 25.07, 10.0, ["b"] * 20, marks=False)
    for row in (low, high):
        middle = row["y"] + 5.0
        strap(cell, row, row["y"] + 0.2, middle - 0.15, sources(row))
        strap(cell, row, middle + 0.15, row["y"] + 9.8, drains(row))
        box(cell, "met2", 97.5, row["y"] + 0.2, 100.2, middle - 0.15)
        box(cell, "met2", 117.3, middle + 0.15, 121.0, row["y"] + 9.8)
    box(cell, "hvi", 97.8, 12.0, 119.5, 37.0)
    box(cell, "hvntm", 99.815, 13.815, 117.745, 35.255)
    tap(cell, 98.5, 12.8, 118.5, 13.3, thick=True)
    tap(cell, 98.5, 35.8, 118.5, 36.3, thick=True)
    box(cell, "met1", 98.6, 12.84, 99.0, 36.26)
    stack(cell, 105.0, 35.84, 110.0, 36.26, "met1", "met3")
    box(cell, "met3", 105.0, 35.84, 110.0, base)

    # n1 from the gain device to the cascode sources
    box(cell, "met2", 51.0, 12.6, 99.5, 14.8)
    box(cell, "met2", 97.5, 12.6, 99.5, 29.97)

    # drvo to the load resistor
    box(cell, "met2", 119.0, 19.1, 121.0, 34.87)
    load = res_high_po(cell, 124.0, 20.0, 5.0, 5.2)
    box(cell, "met2", 119.0, 18.0, 124.5, 20.0)
    stack(cell, 124.1, 17.9, 128.9, 19.9, "met1", "met2")
    label(cell, "met2", "drvo", 119.0, 18.0, 121.0, 20.0)

    # cascode gate to its capacitors
    gate = low["bars"]["t"]
    box(cell, "met1", gate[2], 24.39, 123.6, 24.68)
    drop = stack(cell, 121.6, 24.0, 123.6, 25.07, "met1", "met4")
    box(cell, "met4", 121.6, 24.0, 123.6, base + 0.5)
    label(cell, "met4", "vcasd", 121.6, 30.0, 123.6, 32.0)
    line = [sheet("met4", counts["cd"] * (size + 1.6) - 1.6, size), run("met4", base - 24.535, 2.0)]
    wiring = [run("met1", 122.6 - gate[2], 0.29)] + gate_bar(low["pads"]["t"], 1)
    record(cell, "vcasd", plate="CD", line=line + drop[::-1], wiring=wiring, fingers=fingers([low, high], "tb"))

    # supply through the load resistor
    stack(cell, 124.2, 25.26, 128.8, 27.26, "met1", "met4")
    box(cell, "met4", 128.0, 25.26, 131.0, base + 0.5)
    label(cell, "met4", "vddpa", 128.0, 30.0, 131.0, 32.0)

    # VSS tap ring; it joins the sink's tap below and the capacitors' VSS plate on the side that
    # faces bpa_out
    x1, y1, x2, y2 = tap_ring(cell, cell.dbbox())
    box(cell, "met1", 60.04, y1 + 0.04, 110.34, 0.5)
    box(cell, "met3", 158.3, base - 0.5, x2, base + 5.0)
    stack(cell, x2 - RING_WIDTH, base - 0.5, x2, base + 5.0, "met1", "met3")
    return cell



# output stage

PITCH = 4.0


def split(y, w, lower, cut=None):
    """met1 and mcon of a strip only under its own strap.

    Strips in lower reach from the diffusion's lower edge to cut + 0.1, the others from
    cut - 0.1 to the upper edge, so that a source strip and its drain neighbours never
    run side by side in met1 (that coupling is most of what joins RFOUT to X).
    """
    cut = y + w / 2 if cut is None else cut
    return lambda i: (y, cut + 0.1) if i in lower else (cut - 0.1, y + w)


def bpa_out():
    """Two pairs of rows, each a class-A/B row beside a cascode row with X between them.

    From the bottom: VSSPA bus, AB1 (sources down, drains up), the X sheet, MC1 (sources
    down, drains up), the RFOUT sheet over a tap, MC2 (drains down, sources up), the
    second X sheet, AB2 (drains down, sources up), the second VSSPA bus. X never crosses
    RFOUT, and each X sheet carries its pair's current straight across, so the only
    current that runs along the array is the drain's, in the RFOUT sheet to its right end.

    Current density, at about 50 mA of stage current (ff_cold, full drive) and the
    estimated aluminium limits of 0.65 mA/um for met1 and met2 and 1.5 mA/um for met3
    and met4 (the kit itself gives none): the RFOUT sheet is 14.5 um of met2, met3 and
    met4 (52 mA); each VSSPA bus is 10 um of met3 and met4 (30 mA) and carries one pair;
    an X sheet carries 0.26 mA per um of its length.
    """
    cell = layout.create_cell("bpa_out")
    x0 = 165.0

    # class-A and class-B fingers of 2.5 um share one diffusion, two in every eight are MA,
    # 48 MA and 144 MB fingers a row; MA's gate is the outer bar, MB's the inner one
    pattern = ["A" if i % 8 in (1, 6) else "B" for i in range(192)]
    strips = len(pattern) + 3
    outer = set(source_strips(strips, True))
    drains_ab = set(drain_strips(strips, True))
    ab1 = nfet_01v8(cell, x0, 1.6, 2.5, ["d"] + ["b" if p == "A" else "t" for p in pattern] + ["d"],
                    spans=split(1.6, 2.5, outer))
    ab2 = nfet_01v8(cell, x0, 33.64, 2.5, ["d"] + ["t" if p == "A" else "b" for p in pattern] + ["d"],
                    spans=split(33.64, 2.5, drains_ab))
    strap(cell, ab1, 1.8, 2.7, sources(ab1))
    strap(cell, ab1, 3.0, 3.9, drains(ab1))
    strap(cell, ab2, 33.84, 34.74, drains(ab2))
    strap(cell, ab2, 35.04, 35.94, sources(ab2))

    # cascode, 2.25 mm in two rows of 10 um fingers fed from both ends; sources get the smaller
    # part of each finger (4.1 um), drains the larger (5.2 um), which makes the RFOUT sheet taller
    mc1 = nfet_g5v0d10v5(cell, x0, 7.04, 10.0, ["bt"] * 113, marks=False,
                         spans=split(7.04, 10.0, set(source_strips(114, False)), cut=7.04 + 4.45))
    mc2 = nfet_g5v0d10v5(cell, x0, 20.7, 10.0, ["bt"] * 112, marks=False,
                         spans=split(20.7, 10.0, set(drain_strips(113, False)), cut=20.7 + 5.55))
    strap(cell, mc1, 7.24, 11.34, sources(mc1))
    strap(cell, mc1, 11.64, 16.84, drains(mc1))
    strap(cell, mc2, 20.9, 26.1, drains(mc2))
    strap(cell, mc2, 26.4, 30.5, sources(mc2))
    for row in (mc1, mc2):
        box(cell, "hvntm", x0 - 0.185, row["y"] - 0.185, x0 + row["length"] + 0.185, row["y"] + 10.185)
    box(cell, "hvi", x0 - 3.0, 5.92, x0 + 101.5, 31.82)

    # substrate taps; a met1 rail at the right end joins the middle one to the outer ones
    right = x0 + ab1["length"]
    tap(cell, x0 - 2.5, 0.0, right + 1.0, 0.6)
    tap(cell, x0 - 0.6, 18.6, right + 1.0, 19.1, thick=True)
    tap(cell, x0 - 2.5, 37.37, right + 1.0, 37.97)
    box(cell, "met1", right + 0.5, 0.04, right + 1.0, 37.93)
    # the outer taps reach the VSSPA sheets above them through via1
    for y in (0.0, 37.37):
        cuts(cell, "via", x0 + 2.7, y + 0.155, x0 + 98.8, y + 0.445, pitch=0.8)

    # gate straps in met3 below the RFOUT sheet (band A) and above it (band B), each reaching
    # its bar through met2 islands cut out of the sheets every PITCH
    end = x0 + 99.0
    fill = x0 + 2.5
    holes = db.Region()

    def islands(device, key, offset, slot=None):
        bar, pad = device["bars"][key], device["pads"][key]
        middle = (bar[1] + bar[3]) / 2
        count = int((bar[2] - bar[0] - offset - 1.0) // PITCH) + 1
        via1 = via2 = 0
        for k in range(count):
            x = bar[0] + offset + k * PITCH
            box(cell, "met2", x, middle - 0.215, x + 1.0, middle + 0.215)
            via1 += cuts(cell, "via", x + 0.05, middle - 0.075, x + 0.95, middle + 0.075)
            via2 += cuts(cell, "via2", x + 0.085, middle - 0.1, x + 0.915, middle + 0.1)
            holes.insert(db.Box(nm(x - 0.3), nm(middle - 0.515), nm(x + 1.3), nm(middle + 0.515)))
            if slot and k < count - 1:
                for gap in ((x + 1.3, x + 2.1), (x + 2.9, x + 3.7)):
                    holes.insert(db.Box(nm(gap[0]), nm(slot[0]), nm(gap[1]), nm(slot[1])))
        pieces = sheet("met1", PITCH, pad["width"], 2) | {"count": count}
        return [vias("via2", via2), vias("via", via1), pieces, vias("mcon", pad["mcon"]),
                vias("licon", pad["licon"])]

    # Each strap adds its overlap of the sheets to the gate, so the ga and gb straps over the
    # rows are narrow, the sheets below them are open but for a bridge between islands, and
    # the vcasf met4 reaches its straps in a few fingers only.
    bands = {"ga": ((0.465, 1.665), (36.075, 37.275)), "gb": ((4.035, 5.235), (32.505, 33.705)),
             "vcasf": ((6.0, 11.24), (26.5, 31.8))}
    outer = {"ga": ((ab1, "b"), (ab2, "t")), "gb": ((ab1, "t"), (ab2, "b")),
             "vcasf": ((mc1, "b"), (mc2, "t"))}
    offsets = {"ga": 0.5, "gb": 0.5, "vcasf": 3.0}
    reach = {}
    for net, (low, high) in bands.items():
        reach[net] = []
        for (y1, y2), (device, key) in zip((low, high), outer[net]):
            bar = device["bars"][key]
            strap_path = [sheet("met3", bar[2] - x0, y2 - y1)]
            slot = (y1, y2) if net != "vcasf" else None
            reach[net].append(strap_path + islands(device, key, offsets[net], slot))
            box(cell, "met3", x0 + 0.3, y1, end, y2)

    # sheets in met2 between the straps of each region, less the islands' clearance
    # (wide met2 keeps 0.28 um apart)
    sheets = db.Region()
    for x1, y1, x2, y2 in ((fill, -11.5, end, 2.7),          # VSSPA, AB1 sources
                           (fill, 3.0, end, 11.34),          # X, AB1 drains to MC1 sources
                           (fill, 26.4, end, 34.74),         # X, MC2 sources to AB2 drains
                           (fill, 35.04, end, 49.5)):        # VSSPA, AB2 sources
        sheets.insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    cell.shapes(layout.layer(*LAYERS["met2"])).insert(sheets - holes)

    # the two X sheets are one node: a met1 link at the left end, clear of the middle tap
    for y in (8.0, 27.0):
        box(cell, "met2", x0 - 1.6, y, x0 + 0.3, y + 1.0)
        cuts(cell, "via", x0 - 1.5, y + 0.1, x0 - 1.0, y + 0.9)
    box(cell, "met1", x0 - 1.6, 8.0, x0 - 0.9, 28.0)

    # RFOUT: the drain straps in met2, met3 and met4 over both, out to the right end
    box(cell, "met2", x0 + 0.05, 11.64, end, 16.84)
    box(cell, "met2", x0 + 0.05, 20.9, end, 26.1)
    box(cell, "met3", x0 + 0.05, 11.64, x0 + 107.0, 26.1)
    box(cell, "met4", x0 + 0.05, 11.64, x0 + 107.0, 26.1)
    cuts(cell, "via2", x0 + 0.2, 11.8, end - 0.2, 16.7, pitch=0.8)
    cuts(cell, "via2", x0 + 0.2, 21.05, end - 0.2, 25.95, pitch=0.8)
    cuts(cell, "via3", x0 + 0.2, 11.8, x0 + 106.8, 25.95, pitch=0.8)
    label(cell, "met3", "rfout", x0 + 100.5, 15.0, x0 + 106.0, 22.0)

    # the middle bars of the cascode under a met2 strap between the drain straps, fed from
    # both ends
    middle_bars = []
    for device, key in ((mc1, "t"), (mc2, "b")):
        bar, pad = device["bars"][key], device["pads"][key]
        centre = (bar[1] + bar[3]) / 2
        count = cuts(cell, "via", bar[0] + 0.05, centre - 0.075, bar[2] - 0.05, centre + 0.075)
        middle_bars.append([vias("via", count), vias("mcon", pad["mcon"]), vias("licon", pad["licon"])])
    box(cell, "met2", x0 - 4.5, 17.12, x0 + 104.5, 20.62)

    # VSSPA buses in met3 below and above, each with its port label
    for y1, y2 in ((-12.5, -1.5), (39.5, 50.0)):
        box(cell, "met3", x0 - 2.0, y1, x0 + 100.0, y2)
        cuts(cell, "via2", fill + 0.2, max(y1, -11.5) + 0.2, end - 0.2, min(y2, 49.5) - 0.2, pitch=0.8)
        label(cell, "met3", "vss", x0 + 40.0, y1 + 2.0, x0 + 50.0, y2 - 2.0)

    # cascode gate decap, five caps beside each bus, their bottom plates part of the bus and
    # their top plates in met4 fingers over the bus down to met4 over the vcasf straps
    for y in (-38.0, 50.5):
        for column in range(5):
            x = 148.0 + column * 26.6
            cap_mim_m3_1(cell, x, y, 25.0, 25.0)
            if column:
                box(cell, "met4", x - 1.6, y + 5.0, x, y + 20.0)
        box(cell, "met3", 147.5, y - 0.5, 279.9, y + 25.5)
    box(cell, "met4", x0 - 4.5, 6.0, x0 + 104.5, 11.24)
    box(cell, "met4", x0 - 4.5, 26.5, x0 + 104.5, 31.8)
    fingers_x = (x0 - 4.5, x0 + 23.0, x0 + 48.0, x0 + 73.0, x0 + 100.5)
    for x in fingers_x:
        box(cell, "met4", x, -14.0, x + 4.0, 6.0)
        box(cell, "met4", x, 31.8, x + 4.0, 51.5)
    lower = cuts(cell, "via3", x0 + 0.5, 6.2, end - 0.2, 11.04, pitch=0.8)
    upper = cuts(cell, "via3", x0 + 0.5, 26.7, end - 0.2, 31.6, pitch=0.8)
    count = len(fingers_x)
    crossing = [run("met4", 6.0 + 13.0, 4.0) | {"count": count},
                sheet("met4", 25.0, 11.24 - 6.0, 2) | {"count": count - 1}, vias("via3", lower)]
    reach["vcasf"][0][:0] = crossing
    crossing = [run("met4", 50.5 - 31.8, 4.0) | {"count": count},
                sheet("met4", 25.0, 31.8 - 26.5, 2) | {"count": count - 1}, vias("via3", upper)]
    reach["vcasf"][1][:0] = crossing

    # the middle strap's feeds: a met4 column at the left end, met2 risers at the right
    box(cell, "met4", x0 - 4.5, 11.24, x0 - 0.5, 26.5)
    left = stack(cell, x0 - 4.5, 17.12, x0 - 0.5, 20.62, "met2", "met4")[::-1]
    box(cell, "met2", x0 + 101.0, 8.0, x0 + 104.5, 29.9)
    down = stack(cell, x0 + 101.0, 8.0, x0 + 104.5, 11.24, "met2", "met4")[::-1]
    up = stack(cell, x0 + 101.0, 26.5, x0 + 104.5, 29.9, "met2", "met4")[::-1]
    span = mc1["bars"]["t"][2] - x0
    ends = [[either([run("met4", 18.87 - 11.24, 4.0)], [run("met4", 26.5 - 18.87, 4.0)])] + left
            + [run("met2", 2.4, 3.5)],
            [either(down + [run("met2", 18.87 - 9.67, 3.5)], up + [run("met2", 28.15 - 18.87, 3.5)]),
             run("met2", x0 + 102.75 - (x0 + span), 3.5)]]
    middle = [sheet("met2", span, 3.5, 2) | {"feeds": ends}, either(*middle_bars)]

    # coupling capacitors, CcA beside the rows and CcB above it
    size = 27.4
    for x in (60.0, 89.0, 118.0):
        cap_mim_m3_1(cell, x, 0.5, size, size)
    for x in (89.0, 118.0):
        cap_mim_m3_1(cell, x, 31.0, size, size)
    box(cell, "met4", 87.4, 5.0, 89.0, 23.0)
    box(cell, "met4", 116.4, 5.0, 118.0, 23.0)
    box(cell, "met4", 116.4, 36.0, 118.0, 54.0)
    box(cell, "met4", 123.0, 27.9, 141.0, 31.0)
    box(cell, "met3", 59.5, 0.0, 145.9, 28.4)
    box(cell, "met3", 88.5, 30.5, 145.9, 58.9)
    label(cell, "met4", "drvo", 65.0, 5.0, 80.0, 20.0)

    # class-A gate: band A's strap is the ga plate drawn out, a met4 riser joins band B's,
    # RA lands on band A's strap
    box(cell, "met3", 145.0, -1.1, x0 + 0.3, 1.8)
    box(cell, "met3", 152.0, 35.9, x0 + 0.3, 39.1)
    box(cell, "met4", 152.0, -1.1, 156.0, 39.1)
    below = cuts(cell, "via3", 152.1, -0.9, 155.9, 1.6)
    above = cuts(cell, "via3", 152.1, 36.1, 155.9, 38.9)
    reach["ga"][0][:0] = [run("met3", x0 - 145.9, 2.9)]
    reach["ga"][1][:0] = [vias("via3", below), run("met4", 37.5 - 0.35, 4.0), vias("via3", above),
                          run("met3", x0 - 154.0, 3.2)]
    feed_a = res_high_po(cell, 150.0, 2.5, 1.0, 11.14)
    label(cell, "met1", "vga", *feed_a[1])
    stack(cell, 150.05, 0.4, 150.95, 1.75, "met1", "met3")
    record(cell, "ga", plate="CcA", line=[sheet("met3", 145.9 - 59.5, 28.4)], wiring=[either(*reach["ga"])],
           fingers=fingers([ab1, ab2], "bt"))

    # class-B gate: a met4 riser from the gb plate's tab to both bands, RB on band A's strap
    box(cell, "met3", 145.9, 42.0, 151.0, 45.0)
    box(cell, "met3", 147.0, 2.4, x0 + 0.3, 5.235)
    box(cell, "met3", 147.0, 32.505, x0 + 0.3, 35.5)
    box(cell, "met4", 147.0, 2.4, 151.0, 45.0)
    tab = cuts(cell, "via3", 147.1, 42.2, 150.9, 44.8)
    below = cuts(cell, "via3", 147.1, 2.6, 150.9, 5.0)
    above = cuts(cell, "via3", 147.1, 32.7, 150.9, 35.3)
    reach["gb"][0][:0] = [run("met4", 43.5 - 3.8, 4.0), vias("via3", below), run("met3", x0 - 149.0, 2.8)]
    reach["gb"][1][:0] = [run("met4", 43.5 - 34.0, 4.0), vias("via3", above), run("met3", x0 - 149.0, 3.0)]
    feed_b = res_high_po(cell, 154.0, 9.5, 1.0, 14.22)
    label(cell, "met1", "vgb", *feed_b[1])
    stack(cell, 154.05, 7.4, 154.95, 9.45, "met1", "met3")
    box(cell, "met3", 154.05, 5.0, 154.95, 9.45)
    line = [sheet("met3", 145.9 - 88.5, 28.4), run("met3", 151.0 - 145.9, 3.0), vias("via3", tab)]
    record(cell, "gb", plate="CcB", line=line, wiring=[either(*reach["gb"])], fingers=fingers([ab1, ab2], "tb"))

    # cascode gate: RV from vcas to the met4 column
    feed_v = res_high_po(cell, 157.5, 40.0, 1.41, 5.3)
    label(cell, "met1", "vcas", *feed_v[0])
    stack(cell, 157.5, 45.4, 158.91, 47.4, "met1", "met4")
    box(cell, "met4", 157.5, 45.4, x0 - 4.5, 47.4)
    back = [either([sheet("met3", 25.5, 132.4)], [sheet("met3", 25.5, 132.4)])]
    record(cell, "vcasf", plate="CV", line=[sheet("met4", 25.0, 2 * 131.4)],
           wiring=[either(reach["vcasf"][0], reach["vcasf"][1], middle)], fingers=fingers([mc1, mc2], "bt"),
           back=back)

    # VSSPA tap ring, joined to the rail that ties the tap rows at both of their ends, and the
    # separate substrate for the VSSPA ground just outside it
    x1, y1, x2, y2 = tap_ring(cell, cell.dbbox())
    box(cell, "met1", right + 0.5, 0.04, x2, 0.56)
    box(cell, "met1", right + 0.5, 37.41, x2, 37.93)
    box(cell, "subcut", x1 - 1.0, y1 - 1.0, x2 + 1.0, y2 + 1.0)
    return cell


# bias network

PORTS = "iref en mode b3 b2 b1 b0 vga vgb vgd vcas vcasd ibdrv vbn vbp vddpa vdd18 vss".split()
SUPPLIES = ("vss", "vdd18", "vddpa")
TRACK, SUPPLY_TRACK, TRACK_SPACE = 0.34, 0.8, 0.4
BUS, SUPPLY_BUS = 0.4, 2.0


def alternate(first, second, fingers):
    return [first if i % 2 == 0 else second for i in range(fingers + 1)]


def fet(kind, w, l, nets, gate, sides=None, gap=0.7, well=None):
    sides = sides or ["t"] * (len(nets) - 1)
    return {"kind": kind, "w": w, "l": l, "nets": nets, "gate": gate, "sides": sides,
            "gap": gap, "well": well}


def abut(entry):
    """Share the first strip with the end strip of the entry before."""
    entry["gap"] = -0.36
    return entry


def well_tap(net, thick=False, gap=0.8):
    return {"kind": "ntap", "net": net, "thick": thick, "gap": gap, "well": net}


def substrate_tap(thick=False, gap=1.2):
    return {"kind": "ptap", "net": "vss", "thick": thick, "gap": gap, "well": None}


def resistor(w, length, count, nets, gap=1.0):
    return {"kind": "res", "w": w, "segment": length / count, "count": count, "nets": nets,
            "gap": gap, "well": None}


def capacitor(size, net, gap=1.6):
    return {"kind": "cap", "size": size, "net": net, "gap": gap, "well": None}


def draw_fet(row, entry, x, terminals):
    kind, w, l, sides, nets = entry["kind"], entry["w"], entry["l"], entry["sides"], entry["nets"]
    device = mos(row, x, 0.0, w, l, sides, thick=kind.endswith("hv"),
                 pmos=kind.startswith("pfet"), marks=False)
    strips = device["strips"]

    # join each dummy's outer strip, gate pad and inner strip in met1
    pad = (-0.72, -0.35)
    if sides[0] == "d":
        box(row, "met1", strips[0] - 0.13, pad[0], strips[1] + 0.13, pad[1])
    if sides[-1] == "d":
        box(row, "met1", strips[-2] - 0.13, pad[0], strips[-1] + 0.13, pad[1])

    # diode strips up to the gate pad
    bar = device["bars"].get("t")
    diode = False
    if bar:
        pad_low, pad_high = bar[1] + 0.04, bar[3] - 0.04
        for index, net in enumerate(nets):
            if net != entry["gate"]:
                continue
            diode = True
            centre = strips[index]
            box(row, "met1", centre - 0.13, w - 0.1, centre + 0.13, pad_high)
            if not bar[0] <= centre <= bar[2]:
                box(row, "met1", min(centre, bar[0]), pad_low, max(centre, bar[2]), pad_high)

    for index, net in enumerate(nets):
        terminals.append((net, "sd", strips[index], 0.0, "met1"))
    if bar and not diode:
        terminals.append((entry["gate"], "gate", (bar[0] + bar[2]) / 2, bar[3] - 0.04, "met1"))
    return device["length"], w


def draw_tap(row, entry, x, terminals):
    tap(row, x, 0.0, x + 0.6, 2.0, ntap=entry["kind"] == "ntap", thick=entry["thick"])
    terminals.append((entry["net"], "sd", x + 0.3, 0.04, "met1"))
    return 0.6, 2.0


def draw_resistor(row, entry, x, terminals):
    w, segment, count = entry["w"], entry["segment"], entry["count"]
    pitch = w + 1.0
    heads = [res_high_po(row, x + k * pitch, 0.0, w, segment) for k in range(count)]

    # series chain, tops and bottoms joined in turn
    for k in range(count - 1):
        end = 1 if k % 2 == 0 else 0
        left, right = heads[k][end], heads[k + 1][end]
        box(row, "met1", left[0], left[1] + 0.5, right[2], left[3] - 0.5)
    first, second = entry["nets"]
    terminals.append((first, "sd", x + w / 2, -HEAD, "met1"))
    if count % 2:
        terminals.append((second, "gate", x + (count - 1) * pitch + w / 2, segment + HEAD, "met1"))
    else:
        terminals.append((second, "sd", x + (count - 1) * pitch + w / 2, -HEAD, "met1"))
    return count * pitch - 1.0, segment


def draw_capacitor(row, entry, x, terminals):
    size = entry["size"]
    cap_mim_m3_1(row, x, 0.0, size, size)

    # top plate down to a met3 landing clear of the bottom plate
    centre = x + size / 2
    box(row, "met4", centre - 1.0, -3.5, centre + 1.0, 0.0)
    box(row, "met3", centre - 1.0, -3.5, centre + 1.0, -2.5)
    cuts(row, "via3", centre - 0.9, -3.41, centre + 0.9, -2.59)
    terminals.append((entry["net"], "sd", centre, -3.5, "met3"))
    return size, size


DRAW = {"nfet": draw_fet, "pfet": draw_fet, "nfet_hv": draw_fet, "pfet_hv": draw_fet,
        "ntap": draw_tap, "ptap": draw_tap, "res": draw_resistor, "cap": draw_capacitor}


STRIP = (-1.65, -1.2)


def tap_strip(cell, x1, x2, ntap, thick):
    """A tap under a whole row, with licon and li only, so that met1 drops cross it."""
    y1, y2 = STRIP
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, "nsdm" if ntap else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts(cell, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    box(cell, "li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    if thick:
        box(cell, "hvi", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)


def draw_row(name, entries):
    """Draw one row at y = 0 in a cell of its own and list its terminals."""
    row = layout.create_cell(name)
    terminals, placed = [], []
    x = 0.0
    for entry in entries:
        x += entry["gap"]
        length, height = DRAW[entry["kind"]](row, entry, x, terminals)
        placed.append((entry, x, x + length, height))
        x += length

    # tap strips under the devices, in li, joined to the tap entries
    runs = []
    for entry, left, right, height in placed:
        if entry["kind"] in ("res", "cap"):
            continue
        net = entry["well"] or "substrate"
        hv = entry["kind"].endswith("hv") or entry.get("thick", False)
        if runs and runs[-1][0] == net and runs[-1][4] == hv:
            runs[-1][2] = right
            runs[-1][3] = max(runs[-1][3], height)
            runs[-1][5].append((entry, left))
        else:
            runs.append([net, left, right, height, hv, [(entry, left)]])
    for net, left, right, height, hv, members in runs:
        tap_strip(row, left, right, net != "substrate", hv)
        for entry, x in members:
            if entry["kind"] in ("ntap", "ptap"):
                box(row, "li", x + 0.04, STRIP[0] + 0.04, x + 0.56, 0.2)

    # wells, one for each run of entries on the same net
    for net, left, right, height, hv, _ in runs:
        if net != "substrate":
            margin = 0.6 if hv else 0.45
            box(row, "nwell", left - margin, STRIP[0] - margin, right + margin,
                height + 0.72 + margin)

    # thick oxide marks
    thick = [p for p in placed if p[0]["kind"].endswith("hv") or p[0].get("thick")]
    if thick:
        box(row, "hvi", min(p[1] for p in thick) - 0.7, STRIP[0] - 0.7,
            max(p[2] for p in thick) + 0.7, max(p[3] for p in thick) + 1.5)
    nfets = [p for p in placed if p[0]["kind"] == "nfet_hv"]
    if nfets:
        box(row, "hvntm", min(p[1] for p in nfets) - 0.185, -0.185,
            max(p[2] for p in nfets) + 0.185, max(p[3] for p in nfets) + 0.185)

    # one implant mark over a run of resistors
    resistors = [p for p in placed if p[0]["kind"] == "res"]
    if resistors:
        box(row, "rpm", min(p[1] for p in resistors) - 0.2, -HEAD - 0.2,
            max(p[2] for p in resistors) + 0.2, max(p[3] for p in resistors) + HEAD + 0.2)
    caps = [p for p in placed if p[0]["kind"] == "cap"]
    if caps:
        left = min(p[1] for p in caps)
        box(row, "met3", left - 0.5, -0.5, max(p[2] for p in caps) + 0.5, max(p[3] for p in caps) + 0.5)
        terminals.append(("vss", "sd", left - 0.3, -0.5, "met3"))
    return row, terminals


def bias_rows():
    """Device rows from the bottom up."""
    rows = []

    # reference and sinks, then the PTAT pair, common centroid
    sinks = ["vss", "cas_gate", "vss", "pb18", "vss", "iref", "vss", "vbp", "vss", "sink_casd_c",
             "vss", "pb18_cas", "pb18_cas"]
    ptat_b = ["pt_s", "ppt", "pt_s"]
    ptat_a = ["vss", "pt_a", "vss"]
    rows.append([
        substrate_tap(gap=0.0),
        fet("nfet", 4, 4, ["vss", "vss", "sink_ppa_c", "vss", "npt", "vss"], "npt",
            sides=["d", "t", "t", "t", "t"], gap=1.2),
        abut(fet("nfet", 4, 4, sinks, "iref", sides=["t"] * 11 + ["d"])),
        fet("nfet", 10, 2, ["pt_s"] + ptat_b, "pt_a", sides=["d", "t", "t"], gap=2.0),
        abut(fet("nfet", 10, 2, ptat_b, "pt_a")),
        fet("nfet", 10, 2, ptat_a, "pt_a"),
        fet("nfet", 10, 2, ptat_b, "pt_a"),
        abut(fet("nfet", 10, 2, ptat_b, "pt_a")),
        abut(fet("nfet", 10, 2, ptat_b, "pt_a")),
        abut(fet("nfet", 10, 2, ptat_b, "pt_a")),
        fet("nfet", 10, 2, ptat_a, "pt_a"),
        fet("nfet", 10, 2, ptat_b, "pt_a"),
        abut(fet("nfet", 10, 2, ptat_b + ["pt_s"], "pt_a", sides=["t", "t", "d"])),
        substrate_tap(),
    ])

    # replicas, pull-downs and the vgd and cascode stacks
    rows.append([
        substrate_tap(gap=0.0),
        fet("nfet", 2, 2, ["vss", "vbn"], "vbn", gap=1.2),
        fet("nfet", 1, 0.15, ["vss", "vga"], "en_n"),
        fet("nfet", 1, 0.15, ["vss", "ibdrv"], "en_n"),
        fet("nfet", 1, 0.8, ["vss", "vgb"], "gb_off"),
        fet("nfet", 2.5, 0.15, alternate("vss", "vgb", 64), "vgb"),
        fet("nfet", 5, 0.15, alternate("vss", "vgd", 4), "gd_g"),
        fet("nfet", 5, 0.15, alternate("vss", "cas_low", 16), "cas_low"),
        fet("nfet", 5, 0.15, alternate("vss", "casd_low", 4), "casd_low"),
        substrate_tap(),
    ])

    # decode, n side
    logic = [substrate_tap(gap=0.0)]
    logic.append(fet("nfet", 1, 0.15, ["vss", "en_n"], "en", gap=1.2))
    logic.append(fet("nfet", 1, 0.15, ["vss", "mode_n"], "mode"))
    stacks = [("full_n", "nand_full_s", "en", "mode"), ("bo_n", "nand_bo_s", "en", "mode_n")]
    stacks += [(f"bit{k}_n", f"nand_bit{k}_s", "full", f"b{k}") for k in range(4)]
    stacks += [("fd_n", "fd_s", "full", "dly"), ("bod_n", "bod_s", "en", "fd_n")]
    for out, middle, top, bottom in stacks:
        logic.append(fet("nfet", 2, 0.15, [out, middle], top))
        logic.append(fet("nfet", 2, 0.15, [middle, "vss"], bottom))
    for out, gate in (("full", "full_n"), ("dly_n", "dly_rc"), ("dly", "dly_n")):
        logic.append(fet("nfet", 1, 0.15, ["vss", out], gate))
    logic.append(fet("nfet", 1, 0.15, ["vss", "gb_off"], "full"))
    logic.append(fet("nfet", 1, 0.15, ["gb_off", "vss"], "dly"))
    logic.append(substrate_tap())
    rows.append(logic)

    # decode, p side
    logic = [well_tap("vdd18", gap=0.0)]
    for out, gate in (("en_n", "en"), ("mode_n", "mode"), ("full", "full_n"), ("dly_n", "dly_rc"),
                      ("dly", "dly_n")):
        logic.append(fet("pfet", 2, 0.15, ["vdd18", out], gate, well="vdd18"))
    pairs = [("full_n", "en", "mode"), ("bo_n", "en", "mode_n"), ("fd_n", "full", "dly"),
             ("bod_n", "en", "fd_n")]
    pairs += [(f"bit{k}_n", "full", f"b{k}") for k in range(4)]
    for out, first, second in pairs:
        logic.append(fet("pfet", 2, 0.15, ["vdd18", out], first, well="vdd18"))
        logic.append(fet("pfet", 2, 0.15, [out, "vdd18"], second, well="vdd18"))
    logic.append(fet("pfet", 4, 0.15, ["vdd18", "nor_gb_s"], "full", well="vdd18"))
    logic.append(fet("pfet", 4, 0.15, ["nor_gb_s", "gb_off"], "dly", well="vdd18"))
    logic.append(well_tap("vdd18"))
    rows.append(logic)

    # leg switches
    switches = [well_tap("vdd18", gap=0.0)]
    for w, fingers, source, drain, gate in (
            (2, 1, "p18_switch", "pb18", "vss"), (2, 1, "ppt_switch", "ppt", "vss"),
            (8, 2, "sw_base", "vga", "full_n"), (4, 1, "sw_bit0", "vga", "bit0_n"),
            (8, 1, "sw_bit1", "vga", "bit1_n"), (8, 2, "sw_bit2", "vga", "bit2_n"),
            (8, 4, "sw_bit3", "vga", "bit3_n"), (8, 1, "sw_bo", "vga", "bo_n"),
            (4, 1, "sw_gb", "vgb", "gb_off"), (8, 1, "sw_drv_full", "ibdrv", "fd_n"),
            (6, 1, "sw_drv_bo", "ibdrv", "bod_n")):
        switches.append(fet("pfet", w, 0.15, alternate(source, drain, fingers), gate, well="vdd18"))
    switches.append(well_tap("vdd18"))
    rows.append(switches)

    # leg cascodes, 4 um fingers
    cascodes = [well_tap("vdd18", gap=0.0)]
    for fingers, source, drain in (
            (1, "p18_drain", "p18_switch"), (1, "ppt_drain", "ppt_switch"), (1, "vbn_drain", "vbn"),
            (1, "pt_drain", "pt_a"), (1, "npt_drain", "npt"), (8, "dac_base", "sw_base"),
            (2, "dac_bit0", "sw_bit0"), (4, "dac_bit1", "sw_bit1"), (8, "dac_bit2", "sw_bit2"),
            (16, "dac_bit3", "sw_bit3"), (5, "dac_bo", "sw_bo"), (9, "gb_leg", "sw_gb"),
            (10, "drv_full", "sw_drv_full"), (7, "drv_bo", "sw_drv_bo")):
        cascodes.append(fet("pfet", 4, 0.15, alternate(source, drain, fingers), "pb18_cas",
                            well="vdd18"))
    cascodes.append(well_tap("vdd18"))
    rows.append(cascodes)

    # class-A DAC round the reference, then the other mirror legs
    # Every unit is two fingers on one drain strip, mirrored about xp18_ref, and the
    # bit0 unit is split across it.
    order = ["dac_bit3", "dac_base", "dac_bit2", "dac_bit3", "dac_bit1", "dac_bit3", "dac_bit2",
             "dac_base", "dac_bit3"]
    left = ["vdd18", "vdd18"]
    for net in order:
        left += [net, "vdd18"]
    left.append("dac_bit0")
    right = ["dac_bit0", "vdd18"]
    for net in reversed(order):
        right += [net, "vdd18"]
    right.append("vdd18")
    unit = 5.46
    mirror = [well_tap("vdd18", gap=0.0)]
    mirror.append(fet("pfet", unit, 0.5, left, "pb18", sides=["d"] + ["t"] * 19, gap=0.8,
                      well="vdd18"))
    mirror.append(fet("pfet", 5.2, 0.5, ["vdd18", "p18_drain"], "pb18", well="vdd18"))
    mirror.append(fet("pfet", unit, 0.5, right, "pb18", sides=["t"] * 19 + ["d"], well="vdd18"))
    mirror.append(fet("pfet", 7.565, 0.5, alternate("vdd18", "dac_bo", 3), "pb18", well="vdd18"))
    for w, fingers, drain, gate in (
            (5.2, 1, "pcas_top", "pcas_top"), (5.2, 1, "vbn_drain", "pb18"),
            (5.2, 1, "pt_drain", "pb18"), (9.45, 6, "gb_leg", "pb18"), (11.85, 2, "vgd", "pb18"),
            (5.2, 1, "ppt_drain", "ppt"), (5.2, 1, "npt_drain", "ppt"),
            (9.68, 5, "drv_full", "ppt"), (6.775, 4, "drv_bo", "ppt")):
        mirror.append(fet("pfet", w, 0.5, alternate("vdd18", drain, fingers), gate, well="vdd18"))
    mirror.append(fet("pfet", 4, 2, ["vdd18", "vbp"], "vbp", well="vdd18"))
    mirror.append(well_tap("vdd18"))
    rows.append(mirror)

    # thick cascodes, and the class-A replica beside its own
    rows.append([
        substrate_tap(thick=True, gap=0.0),
        fet("nfet_hv", 4, 0.5, ["sink_ppa_c", "pbpa"], "vdd18", gap=1.5),
        fet("nfet_hv", 4, 0.5, ["sink_casd_c", "casd_gate"], "vdd18"),
        fet("nfet_hv", 4, 0.5, ["cas_mid", "cas_top"], "cas_top"),
        fet("nfet_hv", 4, 0.5, ["casd_mid", "casd_top"], "casd_top"),
        fet("nfet_hv", 10, 0.5, alternate("vga", "rep_x", 5), "vcas_rep"),
        fet("nfet", 2.5, 0.15, ["vss", "rep_x", "vss"], "vga", gap=3.0),
        substrate_tap(),
    ])

    # VDDPA mirror, then the shift and follower devices each in their own well
    row = [well_tap("vddpa", thick=True, gap=0.0)]
    row.append(fet("pfet_hv", 10, 1, alternate("vddpa", "vcas", 9), "pbpa", well="vddpa"))
    row.append(fet("pfet_hv", 10, 1, ["vddpa", "cas_top", "vddpa", "casd_top", "vddpa", "pbpa"],
                   "pbpa", well="vddpa"))
    row.append(fet("pfet_hv", 10, 1, alternate("vcasd", "vddpa", 9), "pbpa", well="vddpa"))
    for top, out, gate in (("cas_top", "vcas", "cas_gate"), ("casd_top", "vcasd", "casd_gate")):
        row.append(well_tap(top, thick=True, gap=4.0))
        row.append(fet("pfet_hv", 10, 1, [top, gate, top], gate, well=top))
        row.append(well_tap(out, thick=True, gap=4.0))
        row.append(fet("pfet_hv", 10, 1, alternate(out, "vss", 18), gate, well=out))
    rows.append(row)

    # poly resistors, long ones in series segments
    rows.append([
        resistor(0.35, 720, 12, ("vddpa", "vcas_rep"), gap=0.0),
        resistor(0.35, 20, 1, ("vcas_rep", "vcas")),
        resistor(0.69, 80, 2, ("pcas_top", "pb18_cas")),
        resistor(0.69, 100, 2, ("full", "dly_rc")),
        resistor(0.69, 130, 2, ("vgd", "gd_g")),
        resistor(0.69, 139, 2, ("gd_g", "vss")),
        resistor(0.69, 90, 2, ("cas_mid", "cas_low")),
        resistor(0.69, 109, 2, ("casd_mid", "casd_low")),
        resistor(0.69, 9.8, 1, ("pt_s", "vss")),
    ])

    # decoupling on one vss plate
    rows.append([capacitor(11, "dly_rc", gap=0.0), capacitor(22, "vga"), capacitor(22, "vgb"),
                 capacitor(32, "vgd")])
    return rows


def channel_height(nets):
    widths = [SUPPLY_TRACK if net in SUPPLIES else TRACK for net in nets]
    return max(2.0, 2.0 + sum(widths) + TRACK_SPACE * max(0, len(widths) - 1))


def bpa_bias():
    cell = layout.create_cell("bpa_bias")

    # rows at y = 0, each in a cell of its own
    drawn = []
    for index, entries in enumerate(bias_rows()):
        row, terminals = draw_row(f"bias_row{index}", entries)
        drawn.append((row, terminals))

    # nets that need a wire: ports, and nets with two or more terminals
    places, channels = {}, {}
    for index, (_, terminals) in enumerate(drawn):
        for net, side, x, _, _ in terminals:
            places.setdefault(net, set()).add((side, index, round(x, 3)))
            channels.setdefault(net, set()).add((side, index))
    wired = {net for net in places if net in PORTS or len(places[net]) > 1}
    bussed = sorted(net for net in wired if net in PORTS or len(channels[net]) > 1)

    # tracks of each channel, supplies next to the devices
    def tracks(side, index):
        nets = sorted({t[0] for t in drawn[index][1] if t[1] == side and t[0] in wired},
                      key=lambda net: (net not in SUPPLIES, net))
        return nets

    # stack rows and channels upwards
    track_y = {}
    level = 0.0
    for index, (row, terminals) in enumerate(drawn):
        below = tracks("sd", index)
        height = channel_height(below)
        bounds = row.bbox()
        offset = level + height - bounds.bottom / 1000
        y = offset + bounds.bottom / 1000 - 1.0
        for net in below:
            width = SUPPLY_TRACK if net in SUPPLIES else TRACK
            track_y[("sd", index, net)] = (y - width / 2, width)
            y -= width + TRACK_SPACE
        cell.insert(db.CellInstArray(row.cell_index(), db.Trans(0, nm(snap(offset)))))
        top = offset + bounds.top / 1000
        above = tracks("gate", index)
        y = top + 1.0
        for net in above:
            width = SUPPLY_TRACK if net in SUPPLIES else TRACK
            track_y[("gate", index, net)] = (y + width / 2, width)
            y += width + TRACK_SPACE
        drawn[index] = (row, terminals, offset)
        level = top + channel_height(above)

    # bus lines left of the rows, one per net
    bus_x = {}
    x = -2.0
    for net in bussed:
        width = SUPPLY_BUS if net in SUPPLIES else BUS
        bus_x[net] = (x - width, x)
        x -= width + 0.4

    # drops from terminals to their tracks
    spans = {}
    for index, (row, terminals, offset) in enumerate(drawn):
        for net, side, x, y, metal in terminals:
            if net not in wired:
                continue
            centre, width = track_y[(side, index, net)]
            y += offset
            if metal == "met1":
                end = centre - 0.16 if side == "sd" else centre + 0.16
                box(cell, "met1", x - 0.13, y, x + 0.13, end)
                box(cell, "via", x - 0.075, centre - 0.075, x + 0.075, centre + 0.075)
            else:
                box(cell, "met3", x - 0.2, y, x + 0.2, centre - 0.2)
                box(cell, "via2", x - 0.1, centre - 0.1, x + 0.1, centre + 0.1)
            left, right = spans.get((side, index, net), (x, x))
            spans[(side, index, net)] = (min(left, x), max(right, x))

    # tracks in met2, out to the bus where the net has one
    reach = {}
    for (side, index, net), (left, right) in spans.items():
        centre, width = track_y[(side, index, net)]
        if net in bus_x:
            bus_left, bus_right = bus_x[net]
            box(cell, "met2", bus_left, centre - width / 2, right + 0.3, centre + width / 2)
            cuts(cell, "via2", bus_left + 0.1, centre - width / 2 + 0.07, bus_right - 0.1,
                 centre + width / 2 - 0.07)
            low, high = reach.get(net, (centre, centre))
            reach[net] = (min(low, centre - width / 2), max(high, centre + width / 2))
        else:
            box(cell, "met2", left - 0.3, centre - width / 2, right + 0.3, centre + width / 2)

    # bus lines and port labels
    for net, (low, high) in reach.items():
        left, right = bus_x[net]
        if high - low < 1.0:
            low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
        box(cell, "met3", left, low, right, high)
        if net in PORTS:
            middle = (low + high) / 2
            label(cell, "met3", net, left, middle - 0.5, right, middle + 0.5)

    cell.flatten(True)
    return cell


if __name__ == "__main__":
    wanted = sys.argv[1:] or ["bpa_drv", "bpa_out", "bpa_bias"]
    for name in wanted:
        print(f"drawing {name}")
        write(globals()[name](), name)
