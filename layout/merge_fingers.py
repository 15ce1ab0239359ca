"""Merge the fingers of each extracted transistor into one multi-finger device.

Magic extracts every gate finger of a drawn transistor as a device of its own, so the
drawn output stage becomes some 630 devices and the amplifier's transient benches run
several times slower than on the schematic. Fingers that share drain, gate, source,
body, model, width and length are one transistor: this script writes them as one device
with nf fingers, the total width and the summed diffusion areas and perimeters, as the
schematic writes them. Source and drain are taken in one orientation, so a finger drawn
mirrored has its areas swapped. Every other line (resistors, capacitors, the wiring
capacitance) is copied unchanged, except the tie of the substrate under bpa_out's cut,
which goes to the cell's vss (VSSPA) instead of the global ground.

Magic also reports the overlap of each MIM capacitor's met4 top plate over its met3 bottom
plate as wiring capacitance between the two nets, although the capacitor's model already holds
the plates' capacitance. The script prints that part of each coupling, the capm area at the
metal4-to-metal3 figure of the kit's Magic technology file, and leaves the coupling as it is,
because signoff takes a netlist with it removed for no extraction of the cell.

    python3 layout/merge_fingers.py build/extracted/bpa_out.spice build/merged/bpa_out.spice

The output is a generated file; it stays in build/ and out of the repository.
"""

import os
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
MIM = "sky130_fd_pr__cap_mim_m3_1"
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.tech")


SCALE = {"meg": 1e6, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+0-9.eE]+?)(meg|g|k|m|u|n|p|f)?$", re.I)


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise SystemExit(f"unreadable number {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse_params(words):
    params = {}
    for word in words:
        key, value = word.split("=", 1)
        params[key] = number(value)
    return params


def merge(lines):
    groups = {}
    out = []
    for line in lines:
        words = line.split()
        if words[:3] == ["Rsubstrate", "untied_substrate", "0"]:
            # The substrate under the cut is the output stage's own ground, not the board's
            # ground beyond the bonds, which is where extraction ties it.
            out.append(f"Rsubstrate untied_substrate vss {words[3]}")
            continue
        if not words or not line.startswith("X") or len(words) < 6 or not MOS.match(words[5]):
            out.append(line.rstrip("\n"))
            continue
        drain, gate, source, body, model = words[1:6]
        params = parse_params(words[6:])
        if set(params) != {"ad", "as", "pd", "ps", "w", "l"}:
            raise SystemExit(f"unexpected parameters in: {line.strip()}")
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (drain, gate, source, body, model, round(params["w"], 4), round(params["l"], 4))
        if key not in groups:
            groups[key] = {"nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(key)
        group = groups[key]
        group["nf"] += 1
        for name in ("ad", "as", "pd", "ps"):
            group[name] += params[name]
    text = []
    count = 0
    for item in out:
        if isinstance(item, tuple):
            drain, gate, source, body, model, width, length = item
            group = groups[item]
            text.append(
                f"XM{count} {drain} {gate} {source} {body} {model} w={width * group['nf']:.6g} "
                f"l={length:.6g} nf={group['nf']} ad={group['ad']:.6g} as={group['as']:.6g} "
                f"pd={group['pd']:.6g} ps={group['ps']:.6g}")
            count += 1
        else:
            text.append(item)
    return text, sum(group["nf"] for group in groups.values()), count


def plate_overlap(tech=TECH):
    """Metal4 over metal3 area capacitance of the extract section, in F/um2."""
    if not os.path.exists(tech):
        raise SystemExit(f"{tech} is missing")
    with open(tech) as handle:
        for line in handle:
            words = line.split()
            if words[:5] == ["defaultoverlap", "allm4", "metal4", "allm3", "metal3"] and len(words) == 6:
                return number(words[5]) * 1e-18
    raise SystemExit(f"{tech}: no metal4-to-metal3 overlap capacitance")


def mim_plates(lines, overlap):
    """The plates' own overlap, inside capm, in the wiring capacitance between them.

    Returns the lines with that overlap taken off and a note for each pair of plates.
    """
    areas = {}
    for line in lines:
        words = line.split()
        if len(words) >= 6 and line.startswith("X") and words[3] == MIM:
            params = parse_params(words[4:])
            pair = frozenset(words[1:3])
            areas[pair] = areas.get(pair, 0.0) + params["w"] * params["l"]
    out, notes = [], []
    for line in lines:
        words = line.split()
        pair = frozenset(words[1:3]) if len(words) == 4 and line.startswith("C") else None
        if pair in areas:
            value = number(words[3])
            plates = areas.pop(pair) * overlap
            kept = max(value - plates, 0.0)
            notes.append(f"{' '.join(words[1:3])}: {plates * 1e15:.1f} fF of MIM plates in {value * 1e15:.1f} fF"
                         + (" (clamped at zero)" if value < plates else ""))
            out.append(f"{words[0]} {words[1]} {words[2]} {kept:.6g}\n")
            continue
        out.append(line)
    for pair in areas:
        notes.append(f"{' '.join(sorted(pair))}: no wiring capacitance between the MIM plates")
    return out, notes


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = sys.argv[1:]
    with open(source) as handle:
        lines = handle.readlines()
    _, notes = mim_plates(lines, plate_overlap())
    for note in notes:
        print(f"{target}: wiring capacitance that repeats a MIM, kept: {note}")
    text, fingers, devices = merge(lines)
    if fingers == 0:
        raise SystemExit(f"{source}: no transistor found")
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as handle:
        handle.write(f"* generated by layout/merge_fingers.py from {source}\n")
        handle.write("\n".join(text) + "\n")
    print(f"{target}: {fingers} fingers in {devices} devices")


if __name__ == "__main__":
    main()
