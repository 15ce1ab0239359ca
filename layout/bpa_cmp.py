# bpa_cmp layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from draw import (  # noqa: E402
    RING_WIDTH, box, cap_mim_m3_1, cuts, label, layout, mos, nm, res_high_po, strap, tap, tap_ring,
    write,
)

# centre line of the block; the lo side sits left of it and the hi side right of it
CENTRE = 69.4

# wiring: straps and lanes in met2, risers in met3
STRAP, LANE, RISER, PAD = 0.5, 0.5, 0.5, 0.4

# threshold resistors: 8 low and 48 high segments of one size, a dummy at each end
RES_W, RES_PITCH, RES_L = 1.41, 2.41, 9.33
LOW = (3, 10, 17, 24, 31, 38, 45, 52)
ACTIVE = 56

# finger patterns: A is the main device, B the replica
FOLLOWERS = "A" + "BBAA" * 6 + "BB" + "A"
PAIR = "A" + "BBAA" * 3 + "B"

# sink units of two fingers round a drain, mirrored about the middle
SINKS = ["lo_b", "lo_r", "nb", "hi_b", "hi_r", "nb"]
SINKS += SINKS[::-1]

# vbp mirror of the tails and the sink bias, one finger an island, every source on the left;
# both tails have their centroid on the middle island
MIRROR = ["lo_t", "hi_t", "hi_t", "lo_t", "hi_t", "nb", "lo_t", "lo_t", "hi_t", "lo_t", "hi_t"]
ISLAND_GAP = 0.5

# The end dummies of the followers and the pairs sit on their own diffusion, so that they can
# be shorted to vdd18 or the tail. Shorted to their neighbouring strip they would hang some
# 80 fF of gate on the mirror nodes and double the comparator's delay.
DUMMY_GAP = 0.4

# rows from the bottom (diffusion's lower edge)
Y_SINK, Y_FOLLOWER, Y_PAIR, Y_SMALL, Y_MIRROR = 18.5, 27.5, 42.0, 55.0, 69.5

# pair straps: the tail along the bottom, the mirror nodes along the top next to the small row
PAIR_LEVELS = {"t": Y_PAIR + 1.0, "dm": Y_PAIR + 7.6, "dr": Y_PAIR + 9.0}

# small row of the low side, the high side is its mirror image about CENTRE:
# name, x, w, l, left strip, right strip, pmos
SMALL = [("dl1", 44.0, 2.0, 2.0, "vss", "vss", False), ("nlm", 47.22, 2.0, 2.0, "vss", "dm", False),
         ("nlr", 50.44, 2.0, 2.0, "vss", "dr", False), ("dl2", 53.66, 2.0, 2.0, "vss", "vss", False),
         ("nl2", 57.0, 1.0, 1.0, "vss", "o", False), ("iln", 59.4, 0.5, 0.15, "vss", "out", False),
         ("ilp", 61.1, 1.0, 0.15, "out", "vdd18", True), ("pl2", 62.6, 2.0, 2.0, "vdd18", "o", True)]

# met2 and met1 lanes under the small row
Y_VSS, Y_SUPPLY, Y_OUT, Y_LOAD = Y_SMALL - 1.25, Y_SMALL - 0.4, Y_SMALL + 0.7, Y_SMALL + 1.0

# gain stage well, shared by both sides across the middle, and the points where the middle
# feeds it: vdd18 from the follower drains' riser and vbp down from the mirror's gate line
GAIN_WELL = (60.75, Y_SMALL - 0.5, 2 * CENTRE - 60.75, Y_SMALL + 3.3)
X_SUPPLY, X_BIAS = 72.0, 64.0

# low pair's left edge, the tail riser beyond it, and the inverter output's pin
X_PAIR = 38.0
TAIL_X, OUT_X = X_PAIR - 0.9, 60.65


# wiring helpers

def via1(cell, x, y):
    box(cell, "met1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    box(cell, "met2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    box(cell, "met2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    box(cell, "met3", x - RISER / 2, y - RISER / 2, x + RISER / 2, y + RISER / 2)
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(cell, x, y, size=1.6):
    box(cell, "met3", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    box(cell, "met4", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    cuts(cell, "via3", x - size / 2 + 0.09, y - size / 2 + 0.09, x + size / 2 - 0.09, y + size / 2 - 0.09)


def riser(cell, x, y1, y2):
    box(cell, "met3", x - RISER / 2, min(y1, y2) - RISER / 2, x + RISER / 2, max(y1, y2) + RISER / 2)


def lane(cell, x1, x2, y):
    box(cell, "met2", min(x1, x2) - PAD / 2, y - LANE / 2, max(x1, x2) + PAD / 2, y + LANE / 2)


def m1(cell, x, y1, y2, width=0.26):
    box(cell, "met1", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def middle(bar):
    return (bar[1] + bar[3]) / 2


def strip_nets(pattern, shared, nets):
    """Strip nets of a row of fingers: even strips take their finger's net, odd ones the shared net."""
    strips = []
    for index in range(len(pattern) + 1):
        finger = pattern[min(index, len(pattern) - 1)]
        strips.append(shared if index % 2 else nets[finger])
    return strips


def group(cell, x, y, w, l, pattern, pmos, spans=None, contacts=None):
    """A row of fingers, A on the lower bar and B on the upper one, between two dummy islands."""
    dummy = l + 0.72
    left = mos(cell, x, y, w, l, ["d"], pmos=pmos, marks=False)
    sides = ["b" if f == "A" else "t" for f in pattern]
    device = mos(cell, x + dummy + DUMMY_GAP, y, w, l, sides, pmos=pmos, marks=False, spans=spans,
                 contacts=contacts)
    right_x = x + dummy + DUMMY_GAP + device["length"] + DUMMY_GAP
    right = mos(cell, right_x, y, w, l, ["d"], pmos=pmos, marks=False)
    end = right_x + dummy
    box(cell, "psdm" if pmos else "nsdm", x - 0.125, y - 0.125, end + 0.125, y + w + 0.125)
    device["dummies"] = left["strips"] + right["strips"]
    device["span"] = (x, end)
    return device


def straps(cell, device, nets, levels):
    """One met2 strap inside the row for each net in levels, via1 to its strips."""
    for net, y in levels.items():
        strap(cell, device, y - STRAP / 2, y + STRAP / 2, [i for i, n in enumerate(nets) if n == net])


def island(cell, x, y, w, l, left, right, pmos=False, dummy=False):
    """One finger with its own diffusion and gate bar above; source strip on the left."""
    device = mos(cell, x, y, w, l, ["t"], pmos=pmos, marks=False)
    strips, bar = device["strips"], device["bars"]["t"]
    if dummy:
        for centre in strips:
            m1(cell, centre, y + w - 0.1, middle(bar) + 0.145)
        box(cell, "met1", strips[0] - 0.13, middle(bar) - 0.145, strips[1] + 0.13, middle(bar) + 0.145)
    device["nets"] = (left, right)
    return device


def tap_strip(cell, x1, y1, x2, y2, ntap=False):
    """Tap with licon and li only, so that met1 can cross it; its li runs onto the taps it abuts."""
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, "nsdm" if ntap else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts(cell, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    box(cell, "li", x1 - 0.1, y1 + 0.04, x2 + 0.1, y2 - 0.04)


def drop(cell, device, levels, source_only):
    """Strips of an island down to their straps."""
    for centre, net in zip(device["strips"], device["nets"]):
        if source_only and net != device["nets"][0]:
            continue
        y = levels[net]
        m1(cell, centre, y - PAD / 2, device["y"] + 0.1)
        box(cell, "via", centre - 0.075, y - 0.075, centre + 0.075, y + 0.075)


# rows

def resistors(cell):
    """56 equal segments and two dummies; both chains end at the top near the middle."""
    heads = [res_high_po(cell, i * RES_PITCH, 0.0, RES_W, RES_L) for i in range(ACTIVE + 2)]
    box(cell, "rpm", -0.2, -2.36, (ACTIVE + 1) * RES_PITCH + RES_W + 0.2, RES_L + 2.36)
    box(cell, "psdm", -0.11, -2.27, (ACTIVE + 1) * RES_PITCH + RES_W + 0.11, RES_L + 2.27)
    box(cell, "npc", -0.095, -2.255, (ACTIVE + 1) * RES_PITCH + RES_W + 0.095, RES_L + 2.255)

    def centre(position):
        return (position + 1) * RES_PITCH + RES_W / 2

    def head(position, side):
        return heads[position + 1][0 if side == "bottom" else 1]

    # chain orders: each runs out from the middle, crosses once and comes back
    high = [p for p in range(27, -1, -1) if p not in LOW] + [p for p in range(55, 27, -1) if p not in LOW]
    low = [24, 17, 10, 3, 52, 45, 38, 31]
    bottom_track, tracks = -2.95, {"short": 10.41, "low": 12.55, "high": 13.45}

    for order in (high, low):
        for k in range(len(order) - 1):
            first, second = order[k], order[k + 1]
            side = "bottom" if k % 2 == 0 else "top"
            a, b = head(first, side), head(second, side)
            y = (a[1] + a[3]) / 2
            if abs(first - second) == 1:
                box(cell, "met1", min(a[0], b[0]), a[1] + 0.5, max(a[2], b[2]), a[3] - 0.5)
            elif order is high and abs(first - second) == 2:
                lane(cell, centre(first), centre(second), y - 0.3)
                for p in (first, second):
                    via1(cell, centre(p), y - 0.3)
            elif order is low and side == "bottom":
                lane(cell, centre(first), centre(second), bottom_track)
                for p in (first, second):
                    m1(cell, centre(p), bottom_track, a[1], 0.5)
                    via1(cell, centre(p), bottom_track)
            else:
                name = "high" if order is high else ("low" if abs(first - second) > 7 else "short")
                track = tracks[name]
                lane(cell, centre(first), centre(second), track)
                for p in (first, second):
                    if name != "short":
                        m1(cell, centre(p), a[3], track, 0.5)
                    via1(cell, centre(p), track)

    # dummies shorted over their bodies, down to the ring later
    for i in (0, ACTIVE + 1):
        box(cell, "met1", i * RES_PITCH, -2.16, i * RES_PITCH + RES_W, RES_L + 2.16)

    # terminals: via stacks on the top heads
    ends = {"lo_a": 24, "hi_a": 27, "hi_b": 28, "lo_b": 31}
    for net, p in ends.items():
        y = (head(p, "top")[1] + head(p, "top")[3]) / 2
        via1(cell, centre(p), y)
        via2(cell, centre(p), y)
    return {net: (centre(p), (head(p, "top")[1] + head(p, "top")[3]) / 2) for net, p in ends.items()}


def low_side():
    """Pair, load mirror and gain stage of the low comparator; the high side is its mirror image."""
    cell = layout.create_cell("bpa_cmp_low")

    # input pair in its own well on its tail
    # Drain strips are contacted over 1.2 um at their strap only. Their li would otherwise run
    # beside the gates over the whole finger and add to the drains' gate coupling, which the
    # models already hold once. Each strip carries about 3 uA, so the diffusion beyond the
    # contacts (at most 4.5 kohm) drops under 10 mV.
    nets = strip_nets(PAIR, "t", {"A": "dm", "B": "dr"})

    def band(index, half):
        level = PAIR_LEVELS[nets[index]]
        return level - half, level + half

    def contacts(index):
        return (Y_PAIR, Y_PAIR + 10.0) if nets[index] == "t" else band(index, 0.6)

    device = group(cell, X_PAIR, Y_PAIR, 10.0, 1.0, PAIR, True, spans=lambda i: band(i, 0.35),
                   contacts=contacts)
    strips = device["strips"]
    left, right = X_PAIR - 1.2, device["span"][1] + 0.6
    for net, y in PAIR_LEVELS.items():
        which = [i for i, n in enumerate(nets) if n == net]
        x1, x2 = strips[which[0]] - 0.13, strips[which[-1]] + 0.13
        if net == "t":
            x1, x2 = left + 0.1, right + 0.5
        box(cell, "met2", x1, y - STRAP / 2, x2, y + STRAP / 2)
        for index in which:
            cuts(cell, "via", strips[index] - 0.075, y - STRAP / 2 + 0.085, strips[index] + 0.075,
                 y + STRAP / 2 - 0.085)
    tail = PAIR_LEVELS["t"]
    for centre in device["dummies"] + [left + 0.3, right + 0.3]:
        box(cell, "via", centre - 0.075, tail - 0.075, centre + 0.075, tail + 0.075)
    for tap_x in (left, right):
        tap(cell, tap_x, Y_PAIR, tap_x + 0.6, Y_PAIR + 10.0, ntap=True)
    box(cell, "nwell", left - 0.5, Y_PAIR - 1.2, right + 1.1, Y_PAIR + 11.2)

    # small row: load mirror between dummies, gain stage and output inverter
    small = {}
    for name, x, w, l, first, second, pmos in SMALL:
        small[name] = island(cell, x, Y_SMALL, w, l, first, second, pmos=pmos, dummy=name.startswith("d"))
    n_end = small["iln"]["x"] + small["iln"]["length"]
    box(cell, "nsdm", SMALL[0][1] - 0.125, Y_SMALL - 0.125, n_end + 0.125, Y_SMALL + 2.125)
    p_end = small["pl2"]["x"] + small["pl2"]["length"]
    box(cell, "psdm", small["ilp"]["x"] - 0.125, Y_SMALL - 0.125, p_end + 0.125, Y_SMALL + 2.125)

    # n sources down to the vss strap
    for name in ("dl1", "nlm", "nlr", "dl2", "nl2", "iln"):
        drop(cell, small[name], {"vss": Y_VSS}, name not in ("dl1", "dl2"))
    box(cell, "met2", SMALL[0][1] - 0.2, Y_VSS - STRAP / 2, small["iln"]["strips"][0] + 0.3, Y_VSS + STRAP / 2)

    # load mirror: diode, shared gate, and both drains straight down onto the pair's straps
    nlm, nlr = small["nlm"], small["nlr"]
    bar = nlm["bars"]["t"]
    m1(cell, nlm["strips"][1], Y_SMALL + 1.9, middle(bar) + 0.145)
    box(cell, "met1", bar[0], middle(bar) - 0.145, nlr["bars"]["t"][2], middle(bar) + 0.145)
    for device, net in ((nlm, "dm"), (nlr, "dr")):
        x = device["strips"][1]
        via1(cell, x, Y_LOAD)
        via2(cell, x, Y_LOAD)
        via2(cell, x, PAIR_LEVELS[net])
        riser(cell, x, PAIR_LEVELS[net], Y_LOAD)

    # gain stage gate down onto the pair's dr strap, beside the island
    bar = small["nl2"]["bars"]["t"]
    x = small["nl2"]["x"] - 0.31
    box(cell, "met1", x - PAD / 2, middle(bar) - 0.145, bar[2], middle(bar) + 0.145)
    via1(cell, x, middle(bar))
    via2(cell, x, middle(bar))
    via2(cell, x, PAIR_LEVELS["dr"])
    riser(cell, x, PAIR_LEVELS["dr"], middle(bar))

    # gain stage output: one met2 lane from the n drain to the p drain, both inverter gates on it
    start, end = small["nl2"]["strips"][1], small["pl2"]["strips"][1]
    box(cell, "met2", start - PAD / 2, Y_OUT - STRAP / 2, end + PAD / 2, Y_OUT + STRAP / 2)
    for x in (start, end):
        box(cell, "via", x - 0.075, Y_OUT - 0.075, x + 0.075, Y_OUT + 0.075)
    for name in ("iln", "ilp"):
        bar = small[name]["bars"]["t"]
        x = (bar[0] + bar[2]) / 2
        box(cell, "met2", x - PAD / 2, Y_OUT - STRAP / 2, x + PAD / 2, middle(bar) + PAD / 2)
        box(cell, "via", x - 0.075, middle(bar) - 0.075, x + 0.075, middle(bar) + 0.075)

    # inverter output and p sources joined in met1 under the row; vdd18 runs on to the middle
    ends = {"out": (small["iln"]["strips"][1], small["ilp"]["strips"][0]),
            "vdd18": (small["ilp"]["strips"][1], CENTRE)}
    for net, (x1, x2) in ends.items():
        box(cell, "met1", x1 - 0.13, Y_SUPPLY - 0.14, x2 + 0.13 if net == "out" else x2, Y_SUPPLY + 0.14)
    for x in (small["iln"]["strips"][1], small["ilp"]["strips"][0], small["ilp"]["strips"][1],
              small["pl2"]["strips"][0]):
        m1(cell, x, Y_SUPPLY - 0.14, Y_SMALL + 0.1)

    # load gate up to vbp
    bar = small["pl2"]["bars"]["t"]
    via1(cell, X_BIAS, middle(bar))
    via2(cell, X_BIAS, middle(bar))
    return cell


def bpa_cmp():
    cell = layout.create_cell("bpa_cmp")

    # threshold resistors, terminals jogged to the risers above the rows
    ends = resistors(cell)
    jogs = {"hi_a": (14.3, 80.0), "hi_b": (15.2, 96.0), "lo_b": (16.1, 55.0)}
    x_of = {"lo_a": ends["lo_a"][0]}
    for net, (y, x) in jogs.items():
        start, head_y = ends[net]
        riser(cell, start, head_y, y)
        via2(cell, start, y)
        lane(cell, start, x, y)
        via2(cell, x, y)
        x_of[net] = x
    start_y = {net: jogs[net][0] if net in jogs else ends[net][1] for net in ends}

    # sink mirror from nb, 24 fingers of 6 um with a dummy at each end
    x_sink = CENTRE - 43.86
    sink = mos(cell, x_sink, Y_SINK, 6.0, 3.0, ["d"] + ["t"] * 24 + ["d"], marks=False)
    nets = ["vss"] * 27
    for unit, net in enumerate(SINKS):
        nets[2 + 2 * unit] = net
    levels = {"vss": Y_SINK + 0.45, "lo_b": Y_SINK + 1.35, "lo_r": Y_SINK + 2.25, "hi_b": Y_SINK + 3.15,
              "hi_r": Y_SINK + 4.05}
    straps(cell, sink, nets, levels)
    bar = sink["bars"]["t"]
    for index, net in enumerate(nets):
        if net == "nb":
            m1(cell, sink["strips"][index], Y_SINK + 5.9, middle(bar))
    sink_levels = levels

    # level shift followers, lo group left of the centre and hi group right of it
    followers = {}
    for side, x in (("lo", 36.0), ("hi", 76.0)):
        device = group(cell, x, Y_FOLLOWER, 10.0, 0.5, FOLLOWERS, False)
        nets = strip_nets(FOLLOWERS, "vdd18", {"A": f"{side}_a", "B": f"{side}_r"})
        levels = {f"{side}_a": Y_FOLLOWER + 1.0, f"{side}_r": Y_FOLLOWER + 3.0, "vdd18": Y_FOLLOWER + 6.0}
        straps(cell, device, nets, levels)
        for centre in device["dummies"]:
            box(cell, "via", centre - 0.075, levels["vdd18"] - 0.075, centre + 0.075, levels["vdd18"] + 0.075)
        followers[side] = device
    lo, hi = followers["lo"], followers["hi"]

    # join the two groups: drains in met2, vholdr in met1, vhold over the dummies in met2
    box(cell, "met2", lo["span"][0], Y_FOLLOWER + 6.0 - STRAP / 2, hi["span"][1], Y_FOLLOWER + 6.0 + STRAP / 2)
    top_lo, top_hi = lo["bars"]["t"], hi["bars"]["t"]
    box(cell, "met1", top_lo[2], middle(top_lo) - 0.145, top_hi[0], middle(top_lo) + 0.145)
    label(cell, "met1", "vholdr", 66.0, middle(top_lo) - 0.145, 67.0, middle(top_lo) + 0.145)
    low_lo, low_hi = lo["bars"]["b"], hi["bars"]["b"]
    for x in (low_lo[2] - 0.5, low_hi[0] + 0.5):
        via1(cell, x, middle(low_lo))
    lane(cell, low_lo[2] - 0.5, low_hi[0] + 0.5, middle(low_lo))
    label(cell, "met2", "vhold", 66.0, middle(low_lo) - 0.25, 67.0, middle(low_lo) + 0.25)

    # both pairs with their load mirrors and gain stages, the high side mirrored about CENTRE
    half = low_side()
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(0, False, 0, 0)))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(2, True, nm(2 * CENTRE), 0)))
    bar_top = Y_PAIR + 10.0 + 0.35 + 0.185
    bar_bottom = Y_PAIR - 0.35 - 0.185

    # vbp mirror islands in one vdd18 well
    mirror_levels = {"vdd18": Y_MIRROR - 6.25, "lo_t": Y_MIRROR - 5.35, "hi_t": Y_MIRROR - 4.45,
                     "nb": Y_MIRROR - 1.75}
    pitch = 2.0 + 0.72 + ISLAND_GAP
    count = len(MIRROR) + 2
    x_mirror = CENTRE - (count * pitch - ISLAND_GAP) / 2
    x_end = x_mirror + count * pitch - ISLAND_GAP
    islands = []
    for k, net in enumerate(["vdd18"] + MIRROR + ["vdd18"]):
        device = island(cell, x_mirror + k * pitch, Y_MIRROR, 2.0, 2.0, "vdd18", net, pmos=True,
                        dummy=k in (0, count - 1))
        drop(cell, device, mirror_levels, False)
        islands.append(device)
    box(cell, "psdm", x_mirror - 0.125, Y_MIRROR - 0.125, x_end + 0.125, Y_MIRROR + 2.125)
    first, last = islands[1]["bars"]["t"], islands[-2]["bars"]["t"]
    box(cell, "met1", first[0], middle(first) - 0.145, last[2], middle(first) + 0.145)
    label(cell, "met1", "vbp", CENTRE - 0.5, middle(first) - 0.145, CENTRE + 0.5, middle(first) + 0.145)
    x1, x2 = x_mirror - 0.2, x_end + 0.2
    spans = {"vdd18": (x_mirror - 2.0, x_end + 2.0), "lo_t": (TAIL_X - 0.25, x2),
             "hi_t": (x1, 2 * CENTRE - TAIL_X + 0.25), "nb": (x1, x2)}
    for net, y in mirror_levels.items():
        box(cell, "met2", spans[net][0], y - STRAP / 2, spans[net][1], y + STRAP / 2)
    label(cell, "met2", "vdd18", CENTRE - 0.5, mirror_levels["vdd18"] - STRAP / 2, CENTRE + 0.5,
          mirror_levels["vdd18"] + STRAP / 2)

    # well taps at both ends of the islands, and a strip under them so that no source is far from one
    for x in (x_mirror - 1.8, x_end + 1.2):
        tap(cell, x, Y_MIRROR - 1.05, x + 0.6, Y_MIRROR + 2.0, ntap=True)
        m1(cell, x + 0.3, mirror_levels["vdd18"] - PAD / 2, Y_MIRROR - 1.0, 0.4)
        box(cell, "via", x + 0.225, mirror_levels["vdd18"] - 0.075, x + 0.375, mirror_levels["vdd18"] + 0.075)
    tap_strip(cell, x_mirror - 1.2, Y_MIRROR - 1.05, x_end + 1.2, Y_MIRROR - 0.55, ntap=True)
    box(cell, "nwell", x_mirror - 2.5, Y_MIRROR - 1.6, x_end + 2.5, Y_MIRROR + 3.4)

    # tails up to the mirror, past the outer end of each pair
    for net, x in (("lo_t", TAIL_X), ("hi_t", 2 * CENTRE - TAIL_X)):
        via2(cell, x, PAIR_LEVELS["t"])
        via2(cell, x, mirror_levels[net])
        riser(cell, x, PAIR_LEVELS["t"], mirror_levels[net])

    # gain stage well with its tap in the middle, fed from the follower drains' vdd18 riser
    box(cell, "nwell", *GAIN_WELL)
    tap(cell, CENTRE - 0.3, Y_SUPPLY - 0.3, CENTRE + 0.3, Y_SUPPLY + 0.3, ntap=True)
    via1(cell, X_SUPPLY, Y_SUPPLY)
    via2(cell, X_SUPPLY, Y_SUPPLY)

    # vbp down to the gain stages' loads
    for x in (X_BIAS, 2 * CENTRE - X_BIAS):
        via1(cell, x, middle(first))
        via2(cell, x, middle(first))
        riser(cell, x, Y_SMALL + 2.0 + 0.35 + 0.185, middle(first))

    # comparator outputs
    for net, x in (("clo", OUT_X), ("chi", 2 * CENTRE - OUT_X)):
        label(cell, "met1", net, x - 0.25, Y_SUPPLY - 0.1, x + 0.25, Y_SUPPLY + 0.1)

    # risers between the rows
    bar_s = sink["bars"]["t"]
    risers = [
        ("lo_r", 43.0, [sink_levels["lo_r"], Y_FOLLOWER + 3.0], bar_top),
        ("hi_r", 93.0, [sink_levels["hi_r"], Y_FOLLOWER + 3.0], bar_top),
        ("lo_b", x_of["lo_b"], [start_y["lo_b"], sink_levels["lo_b"]], bar_bottom),
        ("hi_b", x_of["hi_b"], [start_y["hi_b"], sink_levels["hi_b"]], bar_bottom),
        ("lo_a", x_of["lo_a"], [start_y["lo_a"], Y_FOLLOWER + 1.0], None),
        ("hi_a", x_of["hi_a"], [start_y["hi_a"], Y_FOLLOWER + 1.0], None),
        ("nb", 66.0, [mirror_levels["nb"]], middle(bar_s)),
        ("vdd18", X_SUPPLY, [Y_FOLLOWER + 6.0, mirror_levels["vdd18"]], None),
    ]
    for net, x, levels, bar_y in risers:
        for y in levels:
            if y != levels[0] or net not in ("lo_b", "hi_b", "lo_a", "hi_a"):
                via2(cell, x, y)
        ends = list(levels)
        if bar_y is not None:
            via1(cell, x, bar_y)
            via2(cell, x, bar_y)
            ends.append(bar_y)
        riser(cell, x, min(ends), max(ends))

    # threshold capacitors beside the rows: top plate on the pair's gate, bottom plate by a tab
    # on the follower's source, which drives the plate's substrate capacitance
    for side, x, top_x, tab_x in (("lo", 3.0, 25.0, 28.0), ("hi", 114.0, 114.0, 111.0)):
        cap_mim_m3_1(cell, x, 27.0, 22.0, 22.0)
        plate = (x - 0.5, x + 22.5)
        tab = (plate[1], tab_x + 0.9) if side == "lo" else (tab_x - 0.9, plate[0])
        box(cell, "met3", tab[0], 32.2, tab[1], 33.8)
        via3(cell, tab_x, 33.0)
        via3(cell, x_of[f"{side}_b"], 30.5)
        via3(cell, x_of[f"{side}_a"], 33.0)
        box(cell, "met4", min(x_of[f"{side}_b"], top_x), 29.7, max(x_of[f"{side}_b"], top_x), 31.3)
        box(cell, "met4", min(x_of[f"{side}_a"], tab_x), 32.2, max(x_of[f"{side}_a"], tab_x), 33.8)
    riser(cell, x_of["lo_a"], Y_FOLLOWER + 1.0, 33.0)
    riser(cell, x_of["hi_a"], Y_FOLLOWER + 1.0, 33.0)

    # vbn is not used inside; its pin sits alone
    box(cell, "met3", 5.0, 60.0, 7.0, 62.0)
    label(cell, "met3", "vbn", 5.0, 60.0, 7.0, 62.0)

    # VSS tap ring, joined by the sink sources, the small devices' sources and the resistor dummies
    x1, y1, x2, y2 = tap_ring(cell, cell.dbbox())
    vss_s = sink_levels["vss"]
    box(cell, "met2", x_sink + sink["length"] - 0.2, vss_s - STRAP / 2, x2 - 0.1, vss_s + STRAP / 2)
    via1(cell, x2 - RING_WIDTH / 2, vss_s)
    box(cell, "met2", x1 + 0.1, Y_VSS - STRAP / 2, SMALL[0][1], Y_VSS + STRAP / 2)
    box(cell, "met2", 2 * CENTRE - SMALL[0][1], Y_VSS - STRAP / 2, x2 - 0.1, Y_VSS + STRAP / 2)
    via1(cell, x1 + RING_WIDTH / 2, Y_VSS)
    via1(cell, x2 - RING_WIDTH / 2, Y_VSS)
    for i in (0, ACTIVE + 1):
        box(cell, "met1", i * RES_PITCH, y1 + 0.5, i * RES_PITCH + RES_W, -2.16)

    # substrate strips across the block under the sinks, the followers and the small devices
    for y in (Y_SINK - 1.6, Y_FOLLOWER - 1.8):
        tap_strip(cell, x1 + RING_WIDTH, y, x2 - RING_WIDTH, y + 0.5)
    y = Y_SMALL - 1.05
    tap_strip(cell, x1 + RING_WIDTH, y, GAIN_WELL[0] - 0.5, y + 0.5)
    tap_strip(cell, GAIN_WELL[2] + 0.5, y, x2 - RING_WIDTH, y + 0.5)
    label(cell, "met1", "vss", x1 + 0.1, 30.0, x1 + RING_WIDTH - 0.1, 31.0)
    cell.flatten(True)
    return cell


if __name__ == "__main__":
    write(bpa_cmp(), "bpa_cmp")
