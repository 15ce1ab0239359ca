# bpa_det layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (  # noqa: E402
    HEAD, RING_WIDTH, box, cap_mim_m3_1, cuts, label, layout, nfet_01v8, res_high_po, stack, strap, tap,
    tap_ring, write,
)


# divider array: 40 equal MIM units in two rows, C1 (A) in the middle, C2 (B) on both
# sides of it and the replica (R) at both ends, every group symmetric about the centre
UNIT = 4.63
UNIT_GAP = 1.6
# C1's g plate keeps the 1.34 um that capm needs from another net's met3
NET_GAP = 3.0
GROUPS = "RRRRRBBBAAAABBBRRRRR"
ARRAY_X, ARRAY_Y = 8.0, 77.5
UNIT_PITCH = UNIT + UNIT_GAP
G_MARGIN = 1.3
WIDE_M4_SPACE = 0.45
GR_BUS = (3.0, 2.0)

# rfout line and its VSSPA shield
RF_WIDTH = 3.0
RF_LENGTH = 8.0
SHIELD_WIDTH = 6.0
GUARD_GAP = 0.6
SHIELD_SETBACK = 1.4

# follower and sink rows
# Main (A) and replica (B) fingers in pairs round their own source strips, with a single
# A finger at each end, so that both devices centre on the row.
FINGERS = "ABBAABBAABBAABBAABBA"
FOLLOWER_Y = 58.0
FOLLOWER_W = 10.0
SINK_Y = 45.0
SINK_W, SINK_L = 2.0, 2.0
SD = 0.36

# resistors, each folded into segments side by side
FOLD_GAP = 1.0
PIN_SEGMENTS, PIN_SEGMENT = 27, 38.04
GATE_SEGMENTS, GATE_SEGMENT = 3, 16.665
BIAS_SEGMENTS, BIAS_SEGMENT = 3, 14.667

# hold and bias caps
BIG_CAP = 30.0
HOLD_Y = 4.0
BIAS_CAP_X, BIAS_CAP_Y = 8.0, 43.5

# nets between the rows
VB_LINE = (49.6, 50.2)
VSS_LINE = (45.15, 45.75)
TIE_BAND = (46.05, 46.85)
TAP_ROW = (54.6, 55.2)
LINE_WIDTH = 1.0


def column_x(column):
    return ARRAY_X + column * UNIT_PITCH + (NET_GAP - UNIT_GAP) * ((column >= 8) + (column >= 12))


def fold(cell, x, y, w, length, count, step):
    """Segments of res_high_po in series, segment k at x + k * step, bodies from y to y + length.

    The free ends are the top of segment 0 and the far end of the last one; returns their heads.
    """
    heads = [res_high_po(cell, x + k * step, y, w, length) for k in range(count)]

    # one implant mark over the fold, so that the segments' marks merge
    left, right = min(x, x + (count - 1) * step), max(x, x + (count - 1) * step) + w
    box(cell, "rpm", left - 0.2, y - HEAD - 0.2, right + 0.2, y + length + HEAD + 0.2)
    for k in range(count - 1):
        end = 0 if k % 2 == 0 else 1
        first, second = heads[k][end], heads[k + 1][end]
        box(cell, "met1", min(first[0], second[0]), first[1] + 0.5, max(first[2], second[2]), first[3] - 0.5)
    last = 0 if (count - 1) % 2 == 0 else 1
    return heads[0][1], heads[-1][last]


def bpa_det():
    cell = layout.create_cell("bpa_det")
    centre = column_x(0) + (column_x(19) + UNIT - column_x(0)) / 2
    rows = (ARRAY_Y, ARRAY_Y + UNIT_PITCH)
    top = rows[1] + UNIT

    # divider units and their top plates joined within each group
    for column, group in enumerate(GROUPS):
        x = column_x(column)
        for y in rows:
            cap_mim_m3_1(cell, x, y, UNIT, UNIT)
        box(cell, "met4", x + 0.2 * UNIT, rows[0] + UNIT, x + 0.8 * UNIT, rows[1])
        if column < 19 and GROUPS[column + 1] == group:
            for y in rows:
                box(cell, "met4", x + UNIT, y + 0.2 * UNIT, column_x(column + 1), y + 0.8 * UNIT)

    # bottom plates: VSS under B and R, g under A
    box(cell, "met3", column_x(0) - 0.5, rows[0] - 0.5, column_x(7) + UNIT + 0.5, top + 0.5)
    box(cell, "met3", column_x(12) - 0.5, rows[0] - 0.5, column_x(19) + UNIT + 0.5, top + 0.5)
    box(cell, "met3", column_x(8) - G_MARGIN, rows[0] - 0.5, column_x(11) + UNIT + G_MARGIN, top + 0.5)

    # C2's top plates down to the g plate beside C1
    for edge, inner in ((column_x(7) + UNIT, column_x(8)), (column_x(12), column_x(11) + UNIT)):
        side = 1 if inner > edge else -1
        box(cell, "met4", edge, rows[0], inner - side * WIDE_M4_SPACE, top)
        near, far = inner - side * (WIDE_M4_SPACE + 0.08), inner - side * (G_MARGIN - 0.08)
        cuts(cell, "via3", min(near, far), rows[0] + 0.1, max(near, far), top - 0.1)

    # replica top plates to the gr bus below the array
    bus_low, bus_high = rows[0] - GR_BUS[0], rows[0] - GR_BUS[1]
    box(cell, "met4", column_x(0), bus_low, column_x(19) + UNIT, bus_high)
    for column in (2, 17):
        x = column_x(column)
        box(cell, "met4", x + 0.2 * UNIT, bus_high, x + 0.8 * UNIT, rows[0])

    # rfout line onto C1's top plates, over a VSSPA sheet with VSSPA guards beside it
    end = top + RF_LENGTH
    box(cell, "met4", centre - RF_WIDTH / 2, top, centre + RF_WIDTH / 2, end)
    box(cell, "met3", centre - SHIELD_WIDTH / 2, top + SHIELD_SETBACK, centre + SHIELD_WIDTH / 2, end)
    for side in (-1, 1):
        inner = centre + side * (RF_WIDTH / 2 + GUARD_GAP)
        outer = centre + side * SHIELD_WIDTH / 2
        box(cell, "met4", inner, top + SHIELD_SETBACK, outer, end)
        cuts(cell, "via3", min(inner, outer) + 0.09, top + SHIELD_SETBACK + 0.09, max(inner, outer) - 0.09,
             end - 0.09)
    label(cell, "met4", "rfout", centre - RF_WIDTH / 2, end - 1.5, centre + RF_WIDTH / 2, end)
    label(cell, "met3", "vsspa", centre + RF_WIDTH / 2 + GUARD_GAP, end - 1.5, centre + SHIELD_WIDTH / 2, end)

    # followers: A fingers are the main one (gate bar above), B fingers the replica (below)
    length = (len(FINGERS) + 2) * 0.5 + (len(FINGERS) + 3) * SD
    follower_x = centre - length / 2
    sides = ["d"] + ["t" if finger == "A" else "b" for finger in FINGERS] + ["d"]
    follower = nfet_01v8(cell, follower_x, FOLLOWER_Y, FOLLOWER_W, sides, l=0.5)
    count = len(follower["strips"])
    main_sources = [0] + [k + 1 for k in range(len(FINGERS) + 1) if k % 4 == 0] + [count - 1]
    replica_sources = [k + 1 for k in range(len(FINGERS) + 1) if k % 4 == 2]
    drains = list(range(2, count - 2, 2))
    low, high = FOLLOWER_Y, FOLLOWER_Y + FOLLOWER_W
    strap(cell, follower, low + 0.2, low + 3.1, main_sources)
    strap(cell, follower, low + 3.4, low + 6.3, replica_sources)
    strap(cell, follower, low + 6.6, high - 0.2, drains)

    # g from C1's plate down to the main gate bar
    bar = follower["bars"]["t"]
    stack(cell, centre - 0.6, bar[1] + 0.04, centre + 0.6, bar[3] + 0.9, "met1", "met3")
    box(cell, "met3", centre - 0.6, bar[1] + 0.04, centre + 0.6, rows[0] - 0.5)

    # gr from the bus down the west side to the replica gate bar
    gr_x = follower_x - 1.85
    stack(cell, gr_x, bus_low, gr_x + LINE_WIDTH, bus_high, "met3", "met4")
    bar = follower["bars"]["b"]
    box(cell, "met3", gr_x, low - 1.7, gr_x + LINE_WIDTH, bus_high)
    stack(cell, gr_x, low - 1.7, gr_x + LINE_WIDTH, low - 0.9, "met2", "met3")
    box(cell, "met2", gr_x, low - 1.7, centre + 1.0, low - 0.9)
    stack(cell, centre - 1.0, low - 1.7, centre + 1.0, low - 0.9, "met1", "met2")
    box(cell, "met1", centre - 1.0, low - 1.7, centre + 1.0, bar[1] + 0.2)

    # substrate tap between the rows, down to the sinks' VSS line
    tap(cell, follower_x + 1.5, TAP_ROW[0], follower_x + length - 1.5, TAP_ROW[1])
    stack(cell, centre - 0.6, TAP_ROW[0], centre + 0.6, TAP_ROW[1], "met1", "met3")
    box(cell, "met3", centre - 0.6, VSS_LINE[0], centre + 0.6, TAP_ROW[1])
    stack(cell, centre - 0.3, VSS_LINE[0], centre + 0.3, VSS_LINE[1], "met2", "met3")

    # gate resistors, RG east of the row and RGR west of it, tops at the gate bar
    step = 0.69 + FOLD_GAP
    gate_y = high - GATE_SEGMENT
    rg_x = follower_x + length + 2.5
    rg_top, rg_bottom = fold(cell, rg_x, gate_y, 0.69, GATE_SEGMENT, GATE_SEGMENTS, step)
    rgr_x = follower_x - 2.5 - 0.69
    rgr_top, rgr_bottom = fold(cell, rgr_x, gate_y, 0.69, GATE_SEGMENT, GATE_SEGMENTS, -step)
    bar = follower["bars"]["t"]
    box(cell, "met1", bar[2], bar[1] + 0.04, rg_top[0] + 0.3, bar[3] - 0.04)
    stack(cell, rgr_top[0], rgr_top[1] + 0.2, rgr_top[2], rgr_top[3] - 0.2, "met1", "met3")
    box(cell, "met3", rgr_top[0], rgr_top[1] + 0.2, gr_x + LINE_WIDTH, rgr_top[3] - 0.2)

    # RB west of RGR, vdd18 at its top on the drain strap
    step = 1.41 + FOLD_GAP
    rb_x = rgr_x - 2 * (0.69 + FOLD_GAP) - 2.5 - 1.41
    rb_top, rb_bottom = fold(cell, rb_x, high - 2.5 - BIAS_SEGMENT, 1.41, BIAS_SEGMENT, BIAS_SEGMENTS, -step)
    box(cell, "met2", rb_top[0], low + 6.6, follower_x + 0.5, high - 0.2)
    cuts(cell, "via", rb_top[0] + 0.1, rb_top[1] + 0.2, rb_top[2] - 0.1, rb_top[3] - 0.2)
    label(cell, "met2", "vdd18", rb_top[0], low + 6.6, rb_top[2], high - 0.2)

    # sinks, one diffusion with the shared VSS source in the middle, and MB west of them
    pair_x = centre - (4 * SINK_L + 5 * SD) / 2
    pair = nfet_01v8(cell, pair_x, SINK_Y, SINK_W, ["d", "t", "t", "d"], l=SINK_L)
    bias_x = rb_bottom[0] + 1.5
    bias = nfet_01v8(cell, bias_x, SINK_Y, SINK_W, ["d", "t", "d"], l=SINK_L)
    box(cell, "met1", bias["bars"]["t"][2], SINK_Y + SINK_W + 0.39, pair["bars"]["t"][0],
        SINK_Y + SINK_W + 0.68)
    label(cell, "met1", "vbn", bias["bars"]["t"][2], SINK_Y + SINK_W + 0.39, bias["bars"]["t"][2] + 2.0,
          SINK_Y + SINK_W + 0.68)

    def via1(x, y1, y2):
        box(cell, "met2", x - 0.3, y1, x + 0.3, y2)
        cuts(cell, "via", x - 0.075, y1 + 0.085, x + 0.075, y2 - 0.085)

    # strip ties and the VSS sources
    for device, ties in ((pair, ((0, 1), (3, 4))), (bias, ((0, 1), (2, 3)))):
        strips = device["strips"]
        for first, second in ties:
            box(cell, "met2", strips[first] - 0.3, TIE_BAND[0], strips[second] + 0.3, TIE_BAND[1])
            for index in (first, second):
                via1(strips[index], TIE_BAND[0], TIE_BAND[1])
    for x in (pair["strips"][2], bias["strips"][0], bias["strips"][1]):
        via1(x, VSS_LINE[0], VSS_LINE[1])
    tap(cell, bias_x - 1.2, SINK_Y, bias_x - 0.6, SINK_Y + SINK_W)
    via1(bias_x - 0.9, VSS_LINE[0], VSS_LINE[1])
    box(cell, "met2", BIAS_CAP_X + BIG_CAP + 0.5, VSS_LINE[0], pair["strips"][2] + 0.3, VSS_LINE[1])

    # bias cap CB west of the rows; its plate joins the array's VSS plate above it
    cap_mim_m3_1(cell, BIAS_CAP_X, BIAS_CAP_Y, BIG_CAP, BIG_CAP)
    box(cell, "met3", BIAS_CAP_X - 0.5, BIAS_CAP_Y + BIG_CAP, BIAS_CAP_X + BIG_CAP + 0.5, rows[0])
    box(cell, "met3", BIAS_CAP_X + BIG_CAP, VSS_LINE[0] - 0.4, BIAS_CAP_X + BIG_CAP + 2.6, VSS_LINE[1] + 0.4)
    cuts(cell, "via2", BIAS_CAP_X + BIG_CAP + 0.6, VSS_LINE[0] + 0.02, BIAS_CAP_X + BIG_CAP + 2.5,
         VSS_LINE[1] - 0.02)

    # vb: MB's drain, RB, RG, RGR and CB's top plate on one met2 line
    west = BIAS_CAP_X + BIG_CAP + 2.3
    box(cell, "met2", west, VB_LINE[0], rg_bottom[2], VB_LINE[1])
    for head in (rb_bottom, rgr_bottom, rg_bottom):
        cuts(cell, "via", head[0] + 0.05, VB_LINE[0] + 0.02, head[2] - 0.05, VB_LINE[1] - 0.02)
    strips = bias["strips"]
    box(cell, "met2", strips[2] - 0.3, TIE_BAND[0], strips[2] + 0.3, VB_LINE[1])
    box(cell, "met4", BIAS_CAP_X + BIG_CAP, VB_LINE[0] - 0.3, west + 1.3, VB_LINE[1] + 0.3)
    stack(cell, west, VB_LINE[0] - 0.3, west + 1.3, VB_LINE[1] + 0.3, "met2", "met4")

    # hold caps, CH under the main side and CHR under the replica side
    hold = {"vhold": centre - 0.8 - BIG_CAP, "vholdr": centre + 0.8}
    for x in hold.values():
        cap_mim_m3_1(cell, x, HOLD_Y, BIG_CAP, BIG_CAP)
    box(cell, "met3", hold["vhold"] - 0.5, HOLD_Y - 0.5, hold["vholdr"] + BIG_CAP + 0.5, HOLD_Y + BIG_CAP + 0.5)

    # pin resistors folded beside the hold caps, the hold node at the top of the segment
    # nearest the caps and the pin at the bottom of the outermost one
    step = 0.35 + FOLD_GAP
    pin_y = HEAD
    rp_top, rp_bottom = fold(cell, hold["vhold"] - 2.6 - 0.35, pin_y, 0.35, PIN_SEGMENT, PIN_SEGMENTS, -step)
    rpr_top, rpr_bottom = fold(cell, hold["vholdr"] + BIG_CAP + 2.6, pin_y, 0.35, PIN_SEGMENT, PIN_SEGMENTS, step)
    label(cell, "met1", "vdet", *rp_bottom)
    label(cell, "met1", "vdetr", *rpr_bottom)

    # hold nodes: a met3 line on each side from the follower's strap down to the hold cap
    hold_top = HOLD_Y + BIG_CAP
    for net, x, strap_y, sink_strip, head in (
            ("vhold", follower_x + 0.25, (low + 0.2, low + 3.1), pair["strips"][1], rp_top),
            ("vholdr", follower_x + length - 0.25 - LINE_WIDTH, (low + 3.4, low + 6.3), pair["strips"][3], rpr_top)):
        box(cell, "met3", x, hold_top + 1.5, x + LINE_WIDTH, strap_y[1])
        cuts(cell, "via2", x + 0.085, strap_y[0] + 0.085, x + LINE_WIDTH - 0.085, strap_y[1] - 0.085)
        box(cell, "met2", min(x, sink_strip), TIE_BAND[0], max(x + LINE_WIDTH, sink_strip), TIE_BAND[1])
        cuts(cell, "via2", x + 0.085, TIE_BAND[0] + 0.085, x + LINE_WIDTH - 0.085, TIE_BAND[1] - 0.085)
        box(cell, "met4", x, hold_top, x + LINE_WIDTH, hold_top + 2.9)
        cuts(cell, "via3", x + 0.09, hold_top + 1.59, x + LINE_WIDTH - 0.09, hold_top + 2.81)
        middle = (head[1] + head[3]) / 2
        box(cell, "met2", min(x, head[0]), middle - 0.4, max(x + LINE_WIDTH, head[2]), middle + 0.4)
        cuts(cell, "via", head[0] + 0.05, middle - 0.3, head[2] - 0.05, middle + 0.3)
        cuts(cell, "via2", x + 0.085, middle - 0.315, x + LINE_WIDTH - 0.085, middle + 0.315)
        label(cell, "met3", net, x, hold_top + 4.0, x + LINE_WIDTH, hold_top + 6.0)

    # VSS tap ring, joined to the plates of CB and of the hold caps
    x1, y1, x2, y2 = tap_ring(cell, cell.dbbox())
    box(cell, "met3", x1, BIAS_CAP_Y + 2.0, BIAS_CAP_X, BIAS_CAP_Y + 8.0)
    stack(cell, x1, BIAS_CAP_Y + 2.0, x1 + RING_WIDTH, BIAS_CAP_Y + 8.0, "met1", "met3")
    box(cell, "met3", centre - 3.0, y1, centre + 3.0, HOLD_Y)
    box(cell, "met3", column_x(19) + UNIT, rows[0] - 0.5, x2, top + 0.5)
    stack(cell, x2 - RING_WIDTH, rows[0] - 0.5, x2, top + 0.5, "met1", "met3")
    stack(cell, centre - 3.0, y1, centre + 3.0, y1 + RING_WIDTH, "met1", "met3")
    label(cell, "met3", "vss", BIAS_CAP_X + 2.0, BIAS_CAP_Y + BIG_CAP + 0.2, BIAS_CAP_X + 8.0, rows[0] - 0.2)
    return cell


if __name__ == "__main__":
    write(bpa_det(), "bpa_det")
