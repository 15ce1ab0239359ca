# Current density of the drawn RF strips and cuts

import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the kit's figures, from the technology LEF of its standard cells (Tj = 90 C)
LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                   "techlef", "sky130_fd_sc_hd__nom.tlef")

# Full-mode operating point at 6 dBm of drive, the largest of the four corners, in mA, from the
# pout bench of the CI run at 75a2afe on the extracted blocks (ff_cold for the stage, ss_hot for
# the driver). The stage figure is the whole VDDPA current, so it holds the driver's too.
CURRENTS = {"stage": 60.4, "driver": 4.04}

# Both stages conduct for at least half of each cycle, so a half-wave rectified sine bounds a
# strip's RMS current at pi/2 times its average.
RMS_OVER_AVERAGE = math.pi / 2

# layer names of the drawing and of the LEF
NAMES = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4",
         "mcon": "mcon", "via": "via", "via2": "via2", "via3": "via3"}

# a strip above this share of its figure is widened or given more cuts
HALF = 0.5


def lef_figures(path=LEF):
    """Average and RMS figure of each LEF layer that has one (mA/um, or mA a cut)."""
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing")
    figures, layer = {}, None
    with open(path) as handle:
        for line in handle:
            words = line.split("#")[0].replace(";", " ").split()
            if words[:1] == ["LAYER"] and len(words) == 2:
                layer = words[1]
            elif words[:1] == ["END"]:
                layer = None
            elif layer and words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
                figures.setdefault(layer, {})["average"] = float(words[2])
            elif layer and words[:2] == ["ACCURRENTDENSITY", "RMS"]:
                figures.setdefault(layer, {})["rms"] = float(words[2])
    if "met1" not in figures or "via" not in figures:
        raise SystemExit(f"{path}: no current density figures for met1 and via")
    return figures


def ratios(entry, figures, currents=CURRENTS):
    """Average and RMS current over the figure of one strip; None where the LEF rates no layer."""
    if entry["current"] not in currents:
        raise SystemExit(f"no operating-point current named {entry['current']}")
    average = currents[entry["current"]] * entry["share"]
    rms = average * RMS_OVER_AVERAGE
    capacity = {"average": 0.0, "rms": 0.0}
    rated = False
    for layer, width in entry["metals"]:
        figure = figures.get(NAMES[layer], {})
        if "average" in figure:
            rated = True
            capacity["average"] += width * figure["average"]
            capacity["rms"] += width * figure.get("rms", math.inf)
    for layer, count in entry["cuts"]:
        figure = figures.get(NAMES[layer], {})
        if "average" in figure:
            if count < 1:
                raise SystemExit(f"a cut array of {layer} holds no cut")
            rated = True
            capacity["average"] += count * figure["average"]
            capacity["rms"] = math.inf
    if not rated:
        return average, None, None
    rms_ratio = rms / capacity["rms"] if math.isfinite(capacity["rms"]) else None
    return average, average / capacity["average"], rms_ratio


def report(cell, figures):
    path = os.path.join(ROOT, "build", "gds", f"{cell}.rated.json")
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing: run make layout first")
    with open(path) as handle:
        entries = json.load(handle)
    if not entries:
        raise SystemExit(f"{path} lists no strip")
    worst = {"average": (0.0, ""), "rms": (0.0, "")}
    print(f"{cell}: current density against the kit's figures (average, RMS)")
    for name, entry in entries.items():
        average, by_average, by_rms = ratios(entry, figures)
        if by_average is None:
            print(f"  {name}: {average:.3f} mA, not rated by the kit's LEF")
            continue
        flag = "  above half" if max(by_average, by_rms or 0.0) > HALF else ""
        rms_text = f"{by_rms:.0%}" if by_rms is not None else "-"
        print(f"  {name}: {average:.3f} mA, {by_average:.0%} and {rms_text}{flag}")
        worst["average"] = max(worst["average"], (by_average, name))
        if by_rms is not None:
            worst["rms"] = max(worst["rms"], (by_rms, name))
    print(f"{cell}: worst average {worst['average'][0]:.0%} ({worst['average'][1]}), "
          f"worst RMS {worst['rms'][0]:.0%} ({worst['rms'][1]})")
    return max(worst["average"][0], worst["rms"][0])


def main():
    cells = sys.argv[1:]
    if not cells:
        raise SystemExit("usage: current_density.py CELL ...")
    figures = lef_figures()
    over = [cell for cell in cells if report(cell, figures) > 1.0]
    if over:
        raise SystemExit(f"current above the kit's figure in {', '.join(over)}")


if __name__ == "__main__":
    main()
