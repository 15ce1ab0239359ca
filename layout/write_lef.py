# LEF abstracts of the drawn blocks

import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECHNOLOGY_LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                              "techlef", "sky130_fd_sc_hd__nom.tlef")

# routing layer of the technology LEF, and its GDS layer
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
DRAWING = 20
PIN = 16

# direction and use of every port
PORTS = {
    "bpa_drv": {
        "rfin": ("INPUT", "ANALOG"),
        "drvo": ("OUTPUT", "ANALOG"),
        "vgd": ("INPUT", "ANALOG"),
        "vcasd": ("INPUT", "ANALOG"),
        "ibdrv": ("INPUT", "ANALOG"),
        "vddpa": ("INOUT", "POWER"),
        "vss": ("INOUT", "GROUND"),
    },
    "bpa_out": {
        "drvo": ("INPUT", "ANALOG"),
        "rfout": ("OUTPUT", "ANALOG"),
        "vga": ("INPUT", "ANALOG"),
        "vgb": ("INPUT", "ANALOG"),
        "vcas": ("INPUT", "ANALOG"),
        "vss": ("INOUT", "GROUND"),
    },
    "bpa_bias": {
        "iref": ("INPUT", "ANALOG"),
        "en": ("INPUT", "SIGNAL"),
        "mode": ("INPUT", "SIGNAL"),
        "b3": ("INPUT", "SIGNAL"),
        "b2": ("INPUT", "SIGNAL"),
        "b1": ("INPUT", "SIGNAL"),
        "b0": ("INPUT", "SIGNAL"),
        "vga": ("OUTPUT", "ANALOG"),
        "vgb": ("OUTPUT", "ANALOG"),
        "vgd": ("OUTPUT", "ANALOG"),
        "vcas": ("OUTPUT", "ANALOG"),
        "vcasd": ("OUTPUT", "ANALOG"),
        "ibdrv": ("OUTPUT", "ANALOG"),
        "vbn": ("OUTPUT", "ANALOG"),
        "vbp": ("OUTPUT", "ANALOG"),
        "vddpa": ("INOUT", "POWER"),
        "vdd18": ("INOUT", "POWER"),
        "vss": ("INOUT", "GROUND"),
    },
    "bpa_det": {
        "rfout": ("INPUT", "ANALOG"),
        "vbn": ("INPUT", "ANALOG"),
        "vdet": ("OUTPUT", "ANALOG"),
        "vdetr": ("OUTPUT", "ANALOG"),
        "vhold": ("OUTPUT", "ANALOG"),
        "vholdr": ("OUTPUT", "ANALOG"),
        "vdd18": ("INOUT", "POWER"),
        "vss": ("INOUT", "GROUND"),
        "vsspa": ("INOUT", "GROUND"),
    },
    "bpa_cmp": {
        "vhold": ("INPUT", "ANALOG"),
        "vholdr": ("INPUT", "ANALOG"),
        "vbn": ("INPUT", "ANALOG"),
        "vbp": ("INPUT", "ANALOG"),
        "clo": ("OUTPUT", "SIGNAL"),
        "chi": ("OUTPUT", "SIGNAL"),
        "vdd18": ("INOUT", "POWER"),
        "vss": ("INOUT", "GROUND"),
    },
}


def fail(message):
    raise SystemExit(f"write_lef: {message}")


def check_layers(path=TECHNOLOGY_LEF):
    if not os.path.exists(path):
        fail(f"{path} is missing")
    layers, layer = set(), None
    with open(path) as handle:
        for line in handle:
            words = line.split("#")[0].replace(";", " ").split()
            if words[:1] == ["LAYER"] and len(words) == 2:
                layer = words[1]
            elif layer and words == ["TYPE", "ROUTING"]:
                layers.add(layer)
    missing = sorted(set(METALS) - layers)
    if missing:
        fail(f"{path} has no routing layer {', '.join(missing)}")


def schematic_ports(name, root=ROOT):
    path = os.path.join(root, "cells", f"{name}.sp")
    if not os.path.exists(path):
        fail(f"{path} is missing")
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    fail(f"{path} has no subcircuit {name}")


def top_cell(name, root=ROOT):
    path = os.path.join(root, "build", "gds", f"{name}.gds")
    if not os.path.exists(path):
        fail(f"{path} is missing: run make layout first")
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        fail(f"{path} must hold the one top cell {name}, not {', '.join(cell.name for cell in tops)}")
    return layout, tops[0]


def pins(name, layout, cell, ports, metal):
    """The metal pieces under each port's labels, layer by layer."""
    found = {port: {} for port in ports}
    for layer, number in METALS.items():
        index = layout.find_layer(number, PIN)
        if index is None:
            continue
        boxes = db.Region()
        texts = []
        for shape in cell.shapes(index).each():
            if shape.is_text():
                texts.append(shape.text)
            elif shape.is_box() or shape.is_polygon():
                boxes.insert(shape.polygon)
        for text in texts:
            port = text.string
            if port not in found:
                fail(f"{name}: label {port} on {layer} is no port of the schematic")
            where = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            area = boxes.interacting(where)
            if area.is_empty():
                fail(f"{name}: label {port} on {layer} has no pin shape under it")
            if not (area - metal[layer]).is_empty():
                fail(f"{name}: pin {port} on {layer} is not wholly on drawn metal")
            piece = metal[layer].interacting(area)
            found[port][layer] = found[port].get(layer, db.Region()) + piece
    for port, layers in found.items():
        if not layers:
            fail(f"{name}: port {port} has no labelled shape in the top cell")
    for layer in METALS:
        taken = [(port, layers[layer]) for port, layers in found.items() if layer in layers]
        for i, (first, first_piece) in enumerate(taken):
            for second, second_piece in taken[i + 1:]:
                if not (first_piece & second_piece).is_empty():
                    fail(f"{name}: pins {first} and {second} share metal on {layer}")
    return {port: {layer: piece.merged() for layer, piece in layers.items()} for port, layers in found.items()}


def um(value):
    return f"{value / 1000:.3f}"


def geometry(region, indent):
    lines = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        else:
            points = " ".join(f"{um(point.x)} {um(point.y)}" for point in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def write_lef(name, root=ROOT):
    folder = os.path.join(root, "build", "lef")
    target = os.path.join(folder, f"{name}.lef")
    if os.path.exists(target):
        os.remove(target)

    # match the table to the schematic
    ports = schematic_ports(name, root)
    if name not in PORTS:
        fail(f"{name} has no direction and use table")
    table = PORTS[name]
    unlisted = [port for port in ports if port not in table]
    if unlisted:
        fail(f"{name}: ports {', '.join(unlisted)} have no direction and use")
    stale = [port for port in table if port not in ports]
    if stale:
        fail(f"{name}: {', '.join(stale)} in the table are no ports of the schematic")

    # merge the drawn metal
    layout, cell = top_cell(name, root)
    if layout.dbu != 0.001:
        fail(f"{name}: database unit {layout.dbu} um, not 0.001 um")
    metal = {}
    for layer, number in METALS.items():
        index = layout.find_layer(number, DRAWING)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        metal[layer] = region.merged()

    # find the pins and cover the rest
    shapes = pins(name, layout, cell, ports, metal)
    obstructions = {}
    for layer in METALS:
        rest = metal[layer].dup()
        for layers in shapes.values():
            if layer in layers:
                rest -= layers[layer]
        if not rest.is_empty():
            obstructions[layer] = rest

    # write the abstract
    bounds = cell.bbox()
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {name} ;",
        f"  ORIGIN {um(-bounds.left)} {um(-bounds.bottom)} ;",
        f"  SIZE {um(bounds.width())} BY {um(bounds.height())} ;",
    ]
    for port in ports:
        direction, use = table[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, piece in shapes[port].items():
            lines.append(f"      LAYER {layer} ;")
            lines += geometry(piece, "        ")
        lines += ["    END", f"  END {port}"]
    if obstructions:
        lines.append("  OBS")
        for layer, rest in obstructions.items():
            lines.append(f"    LAYER {layer} ;")
            lines += geometry(rest, "      ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]

    os.makedirs(folder, exist_ok=True)
    with open(target, "w") as handle:
        handle.write("\n".join(lines))
    rectangles = sum(1 for line in lines if line.lstrip().startswith(("RECT", "POLYGON")))
    print(f"wrote build/lef/{name}.lef ({len(ports)} pins, {rectangles} shapes, "
          f"{um(bounds.width())} by {um(bounds.height())} um)")


def main(names):
    if not names:
        fail("name at least one drawn block")
    check_layers()
    for name in names:
        write_lef(name)


if __name__ == "__main__":
    main(sys.argv[1:])
