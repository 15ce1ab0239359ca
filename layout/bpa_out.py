# bpa_out layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (  # noqa: E402
    LAYERS, box, cap_mim_m3_1, cuts, drain_strips, drains, either, fingers, label, layout,
    nfet_01v8, nfet_g5v0d10v5, nm, rate_strips, rated, record, res_high_po, run, sheet,
    source_strips, sources, stack, strap, tap, tap_ring, vias, write,
)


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
    # the straps reach the diffusion's edge, three vias a strip, because two carry half of
    # their rated current at full drive
    strap(cell, ab1, 1.6, 2.7, sources(ab1))
    strap(cell, ab1, 3.0, 4.1, drains(ab1))
    strap(cell, ab2, 33.64, 34.74, drains(ab2))
    strap(cell, ab2, 35.04, 36.14, sources(ab2))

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

    # current density: an inner strip serves two fingers of the stage's current
    share = 2 / (len(mc1["sides"]) + len(mc2["sides"]))
    rate_strips(cell, "MC drain", mc1, (11.39, 17.04), (11.64, 16.84), "stage", share)
    rate_strips(cell, "MC source", mc1, (7.04, 11.59), (7.24, 11.34), "stage", share)
    share = 2 / (2 * len(pattern))
    rate_strips(cell, "MA and MB drain", ab1, (2.75, 4.1), (3.0, 4.1), "stage", share)
    rate_strips(cell, "MA and MB source", ab1, (1.6, 2.95), (1.6, 2.7), "stage", share)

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

    rated(cell, "RFOUT sheet", "stage", 1.0, metals=[("met2", 2 * 5.2), ("met3", 14.46), ("met4", 14.46)])

    # VSSPA buses in met3 below and above, each with its port label
    for y1, y2 in ((-12.5, -1.5), (39.5, 50.0)):
        box(cell, "met3", x0 - 2.0, y1, x0 + 100.0, y2)
        cuts(cell, "via2", fill + 0.2, max(y1, -11.5) + 0.2, end - 0.2, min(y2, 49.5) - 0.2, pitch=0.8)
        label(cell, "met3", "vss", x0 + 40.0, y1 + 2.0, x0 + 50.0, y2 - 2.0)
    rated(cell, "VSSPA bus", "stage", 0.5, metals=[("met3", 11.0), ("met2", 14.2)])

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


if __name__ == "__main__":
    write(bpa_out(), "bpa_out")
