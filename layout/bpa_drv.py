# bpa_drv layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (  # noqa: E402
    HEAD, RING_WIDTH, box, cap_column, cap_mim_m3_1, cuts, drains, fingers, gate_bar, label, layout,
    m1_stub, nfet_01v8, nfet_g5v0d10v5, rate_strips, rated, record, res_high_po, run, sheet, sources,
    stack, strap, tap, tap_ring, write,
)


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

    # gain device; its strips are as wide as the pitch allows, because the half of a strip
    # that runs past its strap carries half of its two fingers' current
    gain = nfet_01v8(cell, 45.0, 10.0, 5.0, ["b"] * 12, strip=0.37)
    strap(cell, gain, 10.2, 12.4, sources(gain))
    strap(cell, gain, 12.6, 14.8, drains(gain))
    rate_strips(cell, "M1 drain", gain, (10.0, 15.0), (12.6, 14.8), "driver", 2 / 12)
    rate_strips(cell, "M1 source", gain, (10.0, 15.0), (10.2, 12.4), "driver", 2 / 12)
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
    for row, name in ((low, "M2 lower row"), (high, "M2 upper row")):
        middle = row["y"] + 5.0
        span = (row["y"], row["y"] + row["w"])
        rate_strips(cell, f"{name} drain", row, span, (middle + 0.15, row["y"] + 9.8), "driver", 2 / 40)
        rate_strips(cell, f"{name} source", row, span, (row["y"] + 0.2, middle - 0.15), "driver", 2 / 40)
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

    # drvo to the load resistor, and out to the pin below the drain straps; the upper row's
    # half of the current comes down the 2 um riser, the whole of it leaves through the pin
    box(cell, "met2", 119.0, 19.1, 121.0, 34.87)
    load = res_high_po(cell, 124.0, 20.0, 5.0, 5.2)
    box(cell, "met2", 119.0, 18.0, 124.5, 20.0)
    stack(cell, 124.1, 17.9, 128.9, 19.9, "met1", "met2")
    box(cell, "met2", 117.8, 14.5, 122.0, 19.2)
    label(cell, "met2", "drvo", 117.8, 14.5, 122.0, 16.0)
    rated(cell, "drvo riser", "driver", 0.5, metals=[("met2", 2.0)])
    rated(cell, "drvo pin", "driver", 1.0, metals=[("met2", 4.2)])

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
    rated(cell, "VDDPA strap", "driver", 1.0, metals=[("met4", 3.0)])

    # VSS tap ring; it joins the sink's tap below and the capacitors' VSS plate on the side that
    # faces bpa_out
    x1, y1, x2, y2 = tap_ring(cell, cell.dbbox())
    box(cell, "met1", 60.04, y1 + 0.04, 110.34, 0.5)
    box(cell, "met3", 158.3, base - 0.5, x2, base + 5.0)
    stack(cell, x2 - RING_WIDTH, base - 0.5, x2, base + 5.0, "met1", "met3")
    return cell


if __name__ == "__main__":
    write(bpa_drv(), "bpa_drv")
