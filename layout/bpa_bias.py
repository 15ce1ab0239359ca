# bpa_bias layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (  # noqa: E402
    HEAD, RING_WIDTH, box, cap_mim_m3_1, cuts, label, layout, mos, nm, res_high_po, snap, strap, tap,
    tap_ring, write,
)


# wiring
# Each row's strips drop in met1 to met2 tracks in the channel below it, and its gates rise to
# tracks in the channel above it. Risers in met3 join a net's tracks in different channels.

PORTS = "iref en mode b3 b2 b1 b0 vga vgb vgd vcas vcasd ibdrv vbn vbp vddpa vdd18 vss".split()
SUPPLIES = ("vss", "vdd18", "vddpa")
TRACK, SUPPLY_TRACK, TRACK_SPACE = 0.34, 0.8, 0.4
CHANNEL_EDGE = 1.0
RISER = 0.4

# left edge, facing bpa_out: the pins, then the supply spines, then the rows from x = 0
X_PIN = -9.0
PIN_LENGTH = 1.0
SPINES = {"vdd18": (-6.0, -4.0), "vddpa": (-3.0, -1.0)}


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


def ma_slice(gap=3.0):
    return {"kind": "slice", "gap": gap, "well": None}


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

    # dummies inside the row, gate tied in li to the strip on their right
    for index, side in enumerate(sides):
        if side != "x":
            continue
        left, right, middle = strips[index] + 0.18, strips[index] + 0.18 + l, sum(pad) / 2
        box(row, "poly", left, pad[0], right, -0.13)
        box(row, "npc", left - 0.1, pad[0], right + 0.1, pad[1])
        cuts(row, "licon", left + 0.05, middle - 0.085, right - 0.05, middle + 0.085)
        tie = strips[index + 1]
        box(row, "li", left - 0.03, middle - 0.085, tie + 0.085, middle + 0.085)
        box(row, "li", tie - 0.085, middle - 0.085, tie + 0.085, 0.1)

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


# one period of MA's row in bpa_out, two MA fingers among six MB fingers
MA_PERIOD = "BABBBBAB"


def draw_slice(row, entry, x, terminals):
    """The class-A replica as a slice of MA's row, with the MB fingers drawn as dummies on vss.

    Each replica finger shares its diffusion with a finger on either side at MA's pitch and
    faces it in MA's orientation, drain strip first for the first and last for the second.
    """
    sides = ["d"] + ["t" if finger == "A" else "b" for finger in MA_PERIOD] + ["d"]
    device = mos(row, x, 0.0, 2.5, 0.15, sides, marks=False)
    strips = device["strips"]
    drains = [MA_PERIOD.index("A") + 1, MA_PERIOD.rindex("A") + 2]

    # dummy gates and source strips on one met1 bar below the row
    bar = device["bars"]["b"]
    middle = (bar[1] + bar[3]) / 2
    box(row, "met1", strips[0] - 0.13, middle - 0.145, strips[-1] + 0.13, middle + 0.145)
    for index, centre in enumerate(strips):
        if index not in drains:
            box(row, "met1", centre - 0.13, middle, centre + 0.13, 0.2)
    terminals.append(("vss", "sd", strips[0], middle, "met1"))

    # drains in met2 over the row, out to a met1 drop at its right end
    strap(row, device, 1.0, 1.6, drains)
    drop = strips[-1] + 0.63
    box(row, "met2", strips[-1], 1.0, drop + 0.13, 1.6)
    cuts(row, "via", drop - 0.075, 1.085, drop + 0.075, 1.515)
    box(row, "met1", drop - 0.13, 1.0, drop + 0.13, 1.6)
    terminals.append(("rep_x", "sd", drop, 1.0, "met1"))

    top = device["bars"]["t"]
    terminals.append(("vga", "gate", (top[0] + top[2]) / 2, top[3] - 0.04, "met1"))
    return device["length"], 2.5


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
        "slice": draw_slice, "ntap": draw_tap, "ptap": draw_tap, "res": draw_resistor, "cap": draw_capacitor}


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



# rows, from the bottom up

def ptat_row():
    # PTAT pair, common centroid
    ptat_b = ["pt_s", "ppt", "pt_s"]
    ptat_a = ["vss", "pt_a", "vss"]
    return [
        substrate_tap(gap=0.0),
        fet("nfet", 10, 2, ["pt_s"] + ptat_b, "pt_a", sides=["d", "t", "t"], gap=1.2),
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
    ]


def sink_row():
    # reference and sinks
    sinks = ["vss", "cas_gate", "vss", "iref", "vss", "vbp", "vss", "sink_casd_c", "vss", "pb18_cas",
             "pb18_cas"]
    return [
        substrate_tap(gap=0.0),
        fet("nfet", 4, 4, ["vss", "vss", "sink_ppa_c", "vss", "npt", "vss"], "npt",
            sides=["d", "t", "t", "t", "t"], gap=1.2),
        abut(fet("nfet", 4, 4, sinks, "iref", sides=["t"] * 9 + ["d"])),
        fet("nfet", 4.2, 4, ["vss", "vss", "pb18", "vss", "vss"], "iref", sides=["d", "t", "t", "d"],
            gap=1.0),
        substrate_tap(),
    ]


def pulldown_row():
    # replicas, pull-downs and the vgd and cascode stacks
    return [
        substrate_tap(gap=0.0),
        fet("nfet", 2, 2, ["vss", "vbn"], "vbn", gap=1.2),
        fet("nfet", 1, 0.15, ["vss", "vga"], "en_n"),
        fet("nfet", 1, 0.15, ["vss", "ibdrv"], "en_n"),
        fet("nfet", 1, 0.8, ["vss", "vgb"], "gb_off"),
        fet("nfet", 2.5, 0.15, alternate("vss", "vgb", 64), "vgb"),
        fet("nfet", 5, 0.15, alternate("vss", "vgd", 4), "gd_g"),
        fet("nfet", 5, 0.15, alternate("vss", "cas_low", 16), "cas_low"),
        fet("nfet", 5, 0.15, alternate("vss", "casd_low", 4), "casd_low"),
        fet("nfet", 2.5, 0.15, ["vss", "rdy_n"], "vga"),
        substrate_tap(),
    ]


def decode_n_row():
    logic = [substrate_tap(gap=0.0)]
    logic.append(fet("nfet", 1, 0.15, ["vss", "en_n"], "en", gap=1.2))
    logic.append(fet("nfet", 1, 0.15, ["vss", "mode_n"], "mode"))
    stacks = [("full_n", "nand_full_s", "en", "mode"), ("bo_n", "nand_bo_s", "en", "mode_n")]
    stacks += [(f"bit{k}_n", f"nand_bit{k}_s", "full", f"b{k}") for k in range(4)]
    stacks += [("fd_n", "fd_s", "full", "dly"), ("bod_n", "bod_s", "rdy", "fd_n")]
    for out, middle, top, bottom in stacks:
        logic.append(fet("nfet", 2, 0.15, [out, middle], top))
        logic.append(fet("nfet", 2, 0.15, [middle, "vss"], bottom))
    for out, gate in (("full", "full_n"), ("dly_n", "dly_rc"), ("dly", "dly_n")):
        logic.append(fet("nfet", 1, 0.15, ["vss", out], gate))
    logic.append(fet("nfet", 1, 0.15, ["vss", "gb_off"], "full"))
    logic.append(fet("nfet", 1, 0.15, ["gb_off", "vss"], "dly"))
    logic.append(fet("nfet", 1, 0.15, ["vss", "rdy"], "rdy_n"))
    logic.append(fet("nfet", 1, 0.15, ["vss", "base_n"], "full"))
    logic.append(fet("nfet", 2, 0.15, ["base_n", "base_ns"], "en"))
    logic.append(fet("nfet", 2, 0.15, ["base_ns", "vss"], "rdy_n"))
    logic.append(substrate_tap())
    return logic


def decode_p_row():
    logic = [well_tap("vdd18", gap=0.0)]
    for out, gate in (("en_n", "en"), ("mode_n", "mode"), ("full", "full_n"), ("dly_n", "dly_rc"),
                      ("dly", "dly_n")):
        logic.append(fet("pfet", 2, 0.15, ["vdd18", out], gate, well="vdd18"))
    pairs = [("full_n", "en", "mode"), ("bo_n", "en", "mode_n"), ("fd_n", "full", "dly"),
             ("bod_n", "rdy", "fd_n")]
    pairs += [(f"bit{k}_n", "full", f"b{k}") for k in range(4)]
    for out, first, second in pairs:
        logic.append(fet("pfet", 2, 0.15, ["vdd18", out], first, well="vdd18"))
        logic.append(fet("pfet", 2, 0.15, [out, "vdd18"], second, well="vdd18"))
    logic.append(fet("pfet", 4, 0.15, ["vdd18", "nor_gb_s"], "full", well="vdd18"))
    logic.append(fet("pfet", 4, 0.15, ["nor_gb_s", "gb_off"], "dly", well="vdd18"))
    logic.append(fet("pfet", 2, 0.15, ["vdd18", "rdy"], "rdy_n", well="vdd18"))
    logic.append(fet("pfet", 4, 0.15, ["vdd18", "base_ps"], "full", well="vdd18"))
    logic.append(fet("pfet", 4, 0.15, ["base_ps", "base_n"], "en", well="vdd18"))
    logic.append(fet("pfet", 4, 0.15, ["base_n", "base_ps"], "rdy_n", well="vdd18"))
    logic.append(well_tap("vdd18"))
    return logic


def switch_row():
    switches = [well_tap("vdd18", gap=0.0)]
    for w, fingers, source, drain, gate in (
            (2, 1, "p18_switch", "pb18", "vss"), (2, 1, "ppt_switch", "ppt", "vss"),
            (8, 2, "sw_base", "vga", "base_n"), (4, 1, "sw_bit0", "vga", "bit0_n"),
            (8, 1, "sw_bit1", "vga", "bit1_n"), (8, 2, "sw_bit2", "vga", "bit2_n"),
            (8, 4, "sw_bit3", "vga", "bit3_n"), (8, 1, "sw_bo", "vga", "bo_n"),
            (4, 1, "sw_gb", "vgb", "gb_off"), (8, 1, "sw_drv_full", "ibdrv", "fd_n"),
            (6, 1, "sw_drv_bo", "ibdrv", "bod_n")):
        switches.append(fet("pfet", w, 0.15, alternate(source, drain, fingers), gate, well="vdd18"))
    switches.append(well_tap("vdd18"))
    return switches


def cascode_row():
    # 4 um fingers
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
    return cascodes


def mirror_row():
    # class-A DAC round the reference
    # Every unit is two fingers on one drain strip, mirrored about the middle. The
    # reference is one more finger in the same diffusion, beside the bit0 unit, and a
    # dummy on vdd18 closes its drain strip.
    order = ["dac_bit3", "dac_base", "dac_bit2", "dac_bit3", "dac_bit1", "dac_bit3", "dac_bit2",
             "dac_base", "dac_bit3"]
    half = []
    for net in order:
        half += [net, "vdd18"]
    middle = ["dac_bit0", "vdd18", "p18_drain", "vdd18"]
    strips = ["vdd18", "vdd18"] + half + middle + half[-2::-1] + ["vdd18", "vdd18"]
    sides = ["d"] + ["t"] * 21 + ["x"] + ["t"] * 18 + ["d"]
    unit = 5.46
    mirror = [well_tap("vdd18", gap=0.0)]
    mirror.append(fet("pfet", unit, 0.5, strips, "pb18", sides=sides, gap=0.8, well="vdd18"))
    mirror.append(fet("pfet", 7.565, 0.5, alternate("vdd18", "dac_bo", 3), "pb18", well="vdd18"))
    for w, fingers, drain, gate in (
            (5.2, 1, "pcas_top", "pcas_top"), (5.2, 1, "vbn_drain", "pb18"),
            (5.2, 1, "pt_drain", "pb18"), (4.725, 6, "gb_leg", "pb18"), (11.85, 2, "vgd", "pb18"),
            (5.2, 1, "ppt_drain", "ppt"), (5.2, 1, "npt_drain", "ppt"),
            (9.68, 5, "drv_full", "ppt"), (6.775, 4, "drv_bo", "ppt")):
        mirror.append(fet("pfet", w, 0.5, alternate("vdd18", drain, fingers), gate, well="vdd18"))
    mirror.append(fet("pfet", 4, 2, ["vdd18", "vbp"], "vbp", well="vdd18"))
    mirror.append(fet("pfet", 2.73, 0.5, ["vdd18", "rdy_n"], "pb18", well="vdd18"))
    mirror.append(well_tap("vdd18"))
    return mirror


def thick_row():
    # thick cascodes, and the class-A replica beside its own
    return [
        substrate_tap(thick=True, gap=0.0),
        fet("nfet_hv", 4, 0.5, ["sink_ppa_c", "pbpa"], "vdd18", gap=1.5),
        fet("nfet_hv", 4, 0.5, ["sink_casd_c", "casd_gate"], "vdd18"),
        fet("nfet_hv", 4, 0.5, ["cas_mid", "cas_top"], "cas_top"),
        fet("nfet_hv", 4, 0.5, ["casd_mid", "casd_top"], "casd_top"),
        fet("nfet_hv", 10, 0.5, alternate("vga", "rep_x", 5), "vcas_rep"),
        ma_slice(),
        substrate_tap(),
    ]


def vddpa_row():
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
    return row


def resistor_row():
    # long ones in series segments
    return [
        resistor(0.35, 720, 12, ("vddpa", "vcas_rep"), gap=0.0),
        resistor(0.35, 20, 1, ("vcas_rep", "vcas")),
        resistor(0.69, 80, 2, ("pcas_top", "pb18_cas")),
        resistor(0.69, 100, 2, ("full", "dly_rc")),
        resistor(0.69, 130, 2, ("vgd", "gd_g")),
        resistor(0.69, 139, 2, ("gd_g", "vss")),
        resistor(0.69, 90, 2, ("cas_mid", "cas_low")),
        resistor(0.69, 109, 2, ("casd_mid", "casd_low")),
        resistor(0.69, 9.8, 1, ("pt_s", "vss")),
    ]


def cap_row():
    # decoupling on one vss plate
    return [capacitor(11, "dly_rc", gap=0.0), capacitor(22, "vga"), capacitor(22, "vgb"),
            capacitor(32, "vgd")]


# floorplan, from the bottom up
ROWS = [("ptat", ptat_row), ("sinks", sink_row), ("pulldowns", pulldown_row),
        ("decode_n", decode_n_row), ("decode_p", decode_p_row), ("switches", switch_row),
        ("cascodes", cascode_row), ("mirror", mirror_row), ("thick", thick_row),
        ("vddpa", vddpa_row), ("resistors", resistor_row), ("caps", cap_row)]


# tracks of the channel below each row, from the bottom up
CHANNELS = {
    "ptat": ("ppt", "pt_a", "pt_s", "vss"),
    "sinks": ("pt_a", "cas_gate", "iref", "npt", "pb18", "pb18_cas", "sink_casd_c", "sink_ppa_c",
              "vbp", "vss"),
    "pulldowns": ("iref", "cas_low", "casd_low", "ibdrv", "vbn", "vga", "vgb", "vgd", "rdy_n", "vss"),
    "decode_n": ("gd_g", "en_n", "gb_off", "bit0_n", "bit1_n", "bit2_n", "bit3_n", "bo_n", "bod_n",
                 "bod_s", "dly", "dly_n", "fd_n", "fd_s", "full", "full_n", "mode_n", "nand_bit0_s",
                 "nand_bit1_s", "nand_bit2_s", "nand_bit3_s", "nand_bo_s", "nand_full_s", "rdy",
                 "base_n", "base_ns", "vga", "vss"),
    "decode_p": ("b0", "b1", "b2", "b3", "dly_rc", "en", "mode", "dly", "dly_n", "fd_n", "full",
                 "mode_n", "full_n", "bit0_n", "bit1_n", "bit2_n", "bit3_n", "bo_n", "bod_n",
                 "en_n", "gb_off", "nor_gb_s", "rdy_n", "rdy", "base_n", "base_ps", "vdd18"),
    "switches": ("b0", "b1", "b2", "b3", "dly", "dly_n", "dly_rc", "en", "rdy", "rdy_n", "fd_n", "full",
                 "full_n", "mode", "mode_n", "ibdrv", "p18_switch", "pb18", "ppt", "ppt_switch",
                 "sw_base", "sw_bit0", "sw_bit1", "sw_bit2", "sw_bit3", "sw_bo", "sw_drv_bo",
                 "sw_drv_full", "sw_gb", "vga", "vgb", "vdd18"),
    "cascodes": ("vss", "bit0_n", "bit1_n", "bit2_n", "bit3_n", "bo_n", "bod_n", "fd_n", "base_n",
                 "gb_off", "dac_base", "dac_bit0", "dac_bit1", "dac_bit2", "dac_bit3", "dac_bo",
                 "drv_bo", "drv_full", "gb_leg", "npt", "npt_drain", "p18_drain", "p18_switch",
                 "ppt_drain", "ppt_switch", "pt_a", "pt_drain", "sw_base", "sw_bit0", "sw_bit1",
                 "sw_bit2", "sw_bit3", "sw_bo", "sw_drv_bo", "sw_drv_full", "sw_gb", "vbn",
                 "vbn_drain", "vdd18"),
    "mirror": ("pb18_cas", "dac_base", "dac_bit0", "dac_bit1", "dac_bit2", "dac_bit3", "dac_bo",
               "drv_bo", "drv_full", "gb_leg", "npt_drain", "p18_drain", "pcas_top", "ppt_drain",
               "pt_drain", "vbn_drain", "vbp", "vgd", "rdy_n", "vdd18"),
    "thick": ("pb18", "ppt", "cas_mid", "cas_top", "casd_gate", "casd_mid", "casd_top", "pbpa",
              "rep_x", "sink_casd_c", "sink_ppa_c", "vga", "vss"),
    "vddpa": ("vdd18", "vcas_rep", "vga", "cas_gate", "cas_top", "casd_gate", "casd_top", "pbpa",
              "vcas", "vcasd", "vddpa", "vss"),
    "resistors": ("cas_gate", "casd_gate", "pbpa", "cas_low", "cas_mid", "casd_low", "casd_mid",
                  "dly_rc", "full", "gd_g", "pb18_cas", "pcas_top", "pt_s", "vcas_rep", "vgd",
                  "vddpa", "vss"),
    "caps": ("vcas", "vss", "dly_rc", "vga", "vgb", "vgd"),
}

# the track of each port that runs out to its pin
PINS = {
    "iref": "sinks", "en": "switches", "mode": "switches", "b3": "decode_p", "b2": "decode_p",
    "b1": "decode_p", "b0": "decode_p", "vga": "switches", "vgb": "pulldowns", "vgd": "resistors",
    "vcas": "vddpa", "vcasd": "vddpa", "ibdrv": "pulldowns", "vbn": "pulldowns", "vbp": "sinks",
}

# one met3 riser for each net with tracks in several channels, at x in um
# A decode riser keeps 1.6 um from an analog one, and analog risers keep 0.8 um from each
# other, so that the decode edges stay off the bias lines.
RISERS = {
    # reference, PTAT and mirror legs
    "iref": 77.45, "pb18": 44.75, "pb18_cas": 19.6, "pcas_top": 43.25, "ppt": 36.9, "pt_a": 17.2,
    "pt_s": 38.15, "npt": 18.4, "vbp": 73.2, "vbn": 5.1, "p18_drain": 18.4, "p18_switch": 51.1,
    "ppt_drain": 7.1, "ppt_switch": 52.3, "vbn_drain": 40.65, "pt_drain": 17.2, "npt_drain": 59.9,
    # decode
    "en": 31.45, "mode": 0.85, "b0": 33.0, "b1": 50.05, "b2": 50.75, "b3": 51.45, "en_n": 1.55,
    "mode_n": 2.3, "full": 22.15, "full_n": 3.05, "bit0_n": 8.0, "bit1_n": 7.25, "bit2_n": 30.05,
    "bit3_n": 23.65, "bo_n": 8.7, "fd_n": 30.75, "bod_n": 24.35, "dly_rc": 22.95, "dly": 33.9,
    "dly_n": 32.3, "gb_off": 34.85, "rdy": 40.0, "base_n": 59.5,
    # DAC and driver legs
    "dac_base": 9.5, "dac_bit0": 24.95, "dac_bit1": 8.3, "dac_bit2": 29.25, "dac_bit3": 30.45,
    "dac_bo": 35.65, "gb_leg": 34.4, "drv_full": 58.45, "drv_bo": 55.5, "sw_base": 40.55,
    "sw_bit0": 39.35, "sw_bit1": 1.0, "sw_bit2": 12.2, "sw_bit3": 14.8, "sw_bo": 16.0,
    "sw_gb": 32.8, "sw_drv_full": 43.5, "sw_drv_bo": 49.9,
    # outputs and their replicas
    "vga": 13.4, "vgb": 26.55, "vgd": 46.0, "gd_g": 28.05, "ibdrv": 16.0, "vcas_rep": 15.0,
    "rdy_n": 62.5,
    # cascode stacks
    "pbpa": 18.4, "sink_ppa_c": 10.7, "sink_casd_c": 54.3, "cas_gate": 41.9, "cas_top": 12.2,
    "cas_mid": 31.4, "cas_low": 48.05, "vcas": 16.4, "casd_gate": 80.4, "casd_top": 17.2,
    "casd_mid": 34.75, "casd_low": 57.25,
}


def track_width(net):
    return SUPPLY_TRACK if net in SUPPLIES else TRACK


def place_rows(cell):
    """Stack the rows, each above its channel, and list the tracks and the terminals in place."""
    tracks, terminals = {}, []
    names = [name for name, _ in ROWS]
    floor = 0.0
    for index, (name, entries) in enumerate(ROWS):
        row, row_terminals = draw_row(f"bias_{name}", entries())

        # tracks of the channel below, from the bottom up
        y = floor + CHANNEL_EDGE
        for net in CHANNELS[name]:
            width = track_width(net)
            tracks[(name, net)] = y + width / 2
            y += width + TRACK_SPACE
        offset = snap(max(y - TRACK_SPACE, floor + CHANNEL_EDGE) + CHANNEL_EDGE - row.dbbox().bottom)
        cell.insert(db.CellInstArray(row.cell_index(), db.Trans(0, nm(offset))))

        # strips drop to this channel, gates rise to the next one
        above = names[index + 1] if index + 1 < len(names) else None
        for net, side, x, y, metal in row_terminals:
            channel = name if side == "sd" else above
            terminals.append((channel, net, side, x, y + offset, metal))
        floor = offset + row.dbbox().top
    return tracks, terminals


def bpa_bias():
    cell = layout.create_cell("bpa_bias")
    tracks, terminals = place_rows(cell)

    # check that a riser, a spine or the ring joins every net with tracks in several channels
    channels = {}
    for channel, net in tracks:
        channels.setdefault(net, []).append(channel)
    for net, names in channels.items():
        if len(names) > 1 and net not in RISERS and net not in SPINES and net != "vss":
            raise ValueError(f"{net} has tracks below {', '.join(names)} and no riser")

    # drops from the terminals to their tracks
    reach = {}
    for channel, net, side, x, y, metal in terminals:
        if (channel, net) not in tracks:
            raise ValueError(f"{net} has no track in the channel below {channel}")
        centre = tracks[(channel, net)]
        if metal == "met1":
            end = centre - 0.16 if side == "sd" else centre + 0.16
            box(cell, "met1", x - 0.13, y, x + 0.13, end)
            box(cell, "via", x - 0.075, centre - 0.075, x + 0.075, centre + 0.075)
        else:
            box(cell, "met3", x - 0.2, y, x + 0.2, centre - 0.2)
            box(cell, "via2", x - 0.1, centre - 0.1, x + 0.1, centre + 0.1)
        reach.setdefault((channel, net), []).append(x)

    # risers between channels
    for net, x in RISERS.items():
        levels = [centre for (channel, name), centre in tracks.items() if name == net]
        box(cell, "met3", x - RISER / 2, min(levels) - 0.2, x + RISER / 2, max(levels) + 0.2)
        for (channel, name), centre in tracks.items():
            if name == net:
                box(cell, "via2", x - 0.1, centre - 0.1, x + 0.1, centre + 0.1)
                reach[(channel, name)].append(x)

    # supply spines on the left edge
    for net, (left, right) in SPINES.items():
        levels = [(centre, channel) for (channel, name), centre in tracks.items() if name == net]
        low, high = min(levels)[0] - 0.4, max(levels)[0] + 0.4
        box(cell, "met3", left, low, right, high)
        for centre, channel in levels:
            cuts(cell, "via2", left + 0.1, centre - 0.33, right - 0.1, centre + 0.33)
            reach[(channel, net)].append(left)
        middle = (low + high) / 2
        label(cell, "met3", net, left, middle - 0.5, right, middle + 0.5)

    # pins on the left edge
    for net, channel in PINS.items():
        centre = tracks[(channel, net)]
        reach[(channel, net)].append(X_PIN + 0.3)
        label(cell, "met2", net, X_PIN, centre - TRACK / 2, X_PIN + PIN_LENGTH, centre + TRACK / 2)

    # tracks in met2
    for (channel, net), xs in reach.items():
        centre, width = tracks[(channel, net)], track_width(net)
        box(cell, "met2", min(xs) - 0.3, centre - width / 2, max(xs) + 0.3, centre + width / 2)

    # VSS tap ring, every vss track out to its left side
    x1, _, _, _ = tap_ring(cell, cell.dbbox())
    for (channel, net), xs in reach.items():
        if net == "vss":
            centre = tracks[(channel, net)]
            box(cell, "met2", x1 + 0.04, centre - 0.4, min(xs), centre + 0.4)
            cuts(cell, "via", x1 + 0.1, centre - 0.33, x1 + RING_WIDTH - 0.1, centre + 0.33)
    label(cell, "met1", "vss", x1 + 0.1, 0.0, x1 + RING_WIDTH - 0.1, 1.0)

    cell.flatten(True)
    return cell


if __name__ == "__main__":
    write(bpa_bias(), "bpa_bias")
