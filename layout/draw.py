# Drawing primitives of the birange-pa core

import json
import os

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


# RF strips and cuts as drawn, for layout/current_density.py

RATED = {}


def rated(cell, name, current, share, metals=(), cuts=()):
    """share of the named operating-point current crosses metals, (layer, width) in parallel,
    or is split over cuts, (layer, count)."""
    RATED.setdefault(cell.name, {})[name] = {"current": current, "share": share,
                                             "metals": [list(m) for m in metals],
                                             "cuts": [list(c) for c in cuts]}


def crowding(finger, contacts, strap, steps=400):
    """Largest share of a strip's current along its met1, and along its li, over one finger.

    The diffusion delivers the current evenly over finger (y1, y2); li carries what lies
    outside the mcon span contacts to its nearest end, met1 takes it over contacts and hands
    it evenly to the strap's vias over strap.
    """
    y1, y2 = finger
    m1, m2 = contacts
    s1, s2 = max(strap[0], m1), min(strap[1], m2)
    if not (y1 <= m1 < m2 <= y2) or s2 <= s1:
        raise ValueError(f"contacts {contacts} or strap {strap} outside finger {finger}")
    width = y2 - y1
    worst = 0.0
    for k in range(steps + 1):
        y = m1 + (m2 - m1) * k / steps
        taken = (m1 - y1) / width + (y - m1) / width
        handed = min(max(y - s1, 0.0), s2 - s1) / (s2 - s1)
        worst = max(worst, abs(taken - handed))
    return worst, max(m1 - y1, y2 - m2) / width


def rate_strips(cell, name, device, span, strap, current, share):
    """Record a row's source or drain strips: met1 over span, li below, and their strap."""
    low, high = span
    y, w = device["y"], device["w"]
    mcons = len(cut_positions(low + 0.08, high - 0.08, *CUTS["mcon"][:2]))
    via1 = len(cut_positions(strap[0] + 0.085, strap[1] - 0.085, *CUTS["via"][:2]))
    metal, local = crowding((y, y + w), (low + 0.08, high - 0.08), strap)
    rated(cell, f"{name} strip, met1", current, share * metal, metals=[("met1", device["strip"])])
    rated(cell, f"{name} strip, mcon", current, share, cuts=[("mcon", mcons)])
    rated(cell, f"{name} strip, via", current, share, cuts=[("via", via1)])
    if local > 0:
        rated(cell, f"{name} strip, li", current, share * local, metals=[("li", 0.17)])


# transistors

def mos(cell, x, y, w, l, sides, thick=False, pmos=False, sd=0.36, gap=0.35, bar=0.37, marks=True, shared="",
        spans=None, strip=0.26, contacts=None):
    """A row of vertical fingers, with diffusion from (x, y) and width w.

    sides gives each finger's gate connection: "b" to the bar below, "t" to the bar
    above, "bt" to both, and "d" for a dummy whose gate goes to the outer diffusion.
    Every source and drain strip gets licon and li over the whole width, and mcon and met1
    too, unless spans(i) gives strip i its own (y1, y2) for mcon and met1, or contacts(i) its
    own (y1, y2) for licon and li.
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
        low, high = contacts(i) if contacts else (y, y + w)
        cuts(cell, "licon", centre - 0.085, low + 0.1, centre + 0.085, high - 0.1)
        box(cell, "li", centre - 0.085, low + 0.02, centre + 0.085, high - 0.02)
        low, high = spans(i) if spans else (y, y + w)
        cuts(cell, "mcon", centre - 0.085, low + 0.08, centre + 0.085, high - 0.08)
        box(cell, "met1", centre - strip / 2, low, centre + strip / 2, high)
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
            "sides": sides, "l": l, "gap": gap, "strip": strip}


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
    for table, suffix in ((FEEDS, "feeds"), (RATED, "rated")):
        if name in table:
            with open(os.path.join(folder, f"{name}.{suffix}.json"), "w") as handle:
                json.dump(table[name], handle, indent=1)
            print(f"wrote build/gds/{name}.{suffix}.json")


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
