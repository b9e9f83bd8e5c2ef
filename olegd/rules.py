"""Latch-up tie reach (LU.b) and wide-metal spacing, measured on a GDS with KLayout."""

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT_LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "Cont": "Cont.drawing",
    "nSD.block": "nSD.block",
    "pSD": "pSD.drawing",
    "NWell": "NWell.drawing",
    "PWell.block": "PWell.block",
    "DigiSub": "DigiSub.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}

TIE_REACH_UM = 20.0

# figure: layers, line wider than, run above, least space (um)
SPACE_RULES = {
    "m1_space_violations": (["Metal1"], 0.30, 1.0, 0.22),
    "mx_space_violations": (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    "wide10_space_violations": (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    "tm2_space_violations": (["TopMetal2"], 5.0, 50.0, 5.0),
}


class RulesError(Exception):
    pass


def kit_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RulesError("PDK_ROOT is not set, so the kit's layer map can't be found")
    return os.path.join(root, KIT_LAYER_MAP)


def read_layer_map(path):
    """GDS layer and datatype of each layer that the rules read, from a KLayout layer properties file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RulesError(f"cannot load the layer map {path}: {error}") from None

    sources = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources.setdefault(name.strip(), source.strip())

    layers = {}
    for key, name in LAYER_NAMES.items():
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", sources.get(name, ""))
        if not match:
            raise RulesError(f"the layer map {path} gives no GDS layer for {name}")
        layers[key] = (int(match.group(1)), int(match.group(2)))
    return layers


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RulesError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"cannot read {path}: {error}") from None

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops)
            raise RulesError(f"{path} has {len(tops)} top cells ({names}), so one must be named")
        return layout, tops[0]
    if not layout.has_cell(cell_name):
        raise RulesError(f"{path} has no cell {cell_name}")
    return layout, layout.cell(cell_name)


def subckt_ports(path, cell_name):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RulesError(f"cannot read the netlist {path}: {error}") from None
    for line in re.sub(r"\n\s*\+", " ", text).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell_name.lower():
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            return ports
    raise RulesError(f"the netlist {path} has no subcircuit {cell_name}")


def check_labels(cell, ports, netlist):
    """Every port of the netlist's subcircuit is a label in the top cell, so the two are one circuit."""
    labels = set()
    for index in cell.layout().layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string.lower())
    missing = [port for port in ports if port.lower() not in labels]
    if missing:
        raise RulesError(f"cell {cell.name} has no label for the ports {', '.join(missing)} of {netlist}")


def flat_layers(layout, cell, layers):
    regions = {}
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        raise RulesError(f"cell {cell.name} holds no shape on any layer that the rules read")
    return regions


def disk(radius):
    """Polygon inside the circle of the given radius (dbu), 256 vertices on it."""
    count = 256
    points = [db.Point(math.floor(radius * math.cos(2 * math.pi * k / count)),
                       math.floor(radius * math.sin(2 * math.pi * k / count))) for k in range(count)]
    return db.Polygon(points)


def lu_b(regions, chip, dbu):
    """Parts of N+ Activ in PWell that lie beyond 20 um of every contacted substrate tie."""
    digisub = regions["DigiSub"]
    pwell = db.Region(chip) - regions["PWell.block"] - regions["NWell"] - (digisub - digisub.sized(-1))

    # N+ and ties as the kit's deck forms them
    activ = regions["Activ"]
    n_plus = (activ - (regions["pSD"] + regions["nSD.block"])) & pwell
    ties = (activ & regions["pSD"] & pwell).interacting(regions["Cont"])

    # The reach is a 256-gon inside the 20 um circle, so it errs toward a violation by 4 nm at most.
    reach = ties.minkowski_sum(disk(round(TIE_REACH_UM / dbu) - 1))
    return (n_plus - reach).merged()


def along(edge, point):
    """Distance of point's projection from edge.p1, along edge."""
    return ((point.x - edge.p1.x) * edge.dx() + (point.y - edge.p1.y) * edge.dy()) / edge.length()


def run_on(edge, other, wide_edges):
    """Longest part of edge that lies on a wide line's boundary, projected onto the other edge of its pair."""
    best = 0.0
    for boundary in wide_edges:
        if not edge.coincident(boundary):
            continue

        # shared segment, then its shadow on the other edge
        low = max(0.0, min(along(edge, boundary.p1), along(edge, boundary.p2)))
        high = min(edge.length(), max(along(edge, boundary.p1), along(edge, boundary.p2)))
        if high <= low:
            continue
        ends = [db.DPoint(edge.p1.x + edge.dx() * t / edge.length(), edge.p1.y + edge.dy() * t / edge.length())
                for t in (low, high)]
        shadow = [((p.x - other.p1.x) * other.dx() + (p.y - other.p1.y) * other.dy()) / other.length() for p in ends]
        best = max(best, min(other.length(), max(shadow)) - max(0.0, min(shadow)))
    return best


def wide_space(metal, wider_than, run_above, space, dbu, tile=10000):
    """Gaps narrower than space beside a wide line, over a parallel run above run_above."""
    half = round(wider_than / 2 / dbu)
    run = round(run_above / dbu)
    wide = metal.sized(-half).sized(half)

    # Every short gap first, then those with a wide line on one side. A separation check between
    # the metal and its wide part would need shielding off, because KLayout takes a wide part's
    # own line edges as a shield and misses every pair of wide lines.
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Euclidian, None, run + 1, None, True)

    # wide edges by tile
    tiles = {}
    for boundary in wide.edges().each():
        box = boundary.bbox()
        for column in range(box.left // tile, box.right // tile + 1):
            for row in range(box.bottom // tile, box.top // tile + 1):
                tiles.setdefault((column, row), []).append(boundary)

    gaps = db.Region()
    kept = db.EdgePairs()
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            box = edge.bbox()
            nearby = {id(boundary): boundary for column in range(box.left // tile, box.right // tile + 1)
                      for row in range(box.bottom // tile, box.top // tile + 1)
                      for boundary in tiles.get((column, row), [])}
            if run_on(edge, other, nearby.values()) > run + 0.5:
                gaps.insert(pair.polygon(0))
                kept.insert(pair)
                break
    return gaps.merged(), kept


def box_um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def measure(path, cell_name=None, layer_map=None, netlist=None, report=sys.stderr):
    layers = read_layer_map(layer_map or kit_layer_map())
    layout, cell = load(path, cell_name)
    if netlist:
        check_labels(cell, subckt_ports(netlist, cell.name), netlist)
    dbu = layout.dbu
    regions = flat_layers(layout, cell, layers)
    figures = {}

    # LU.b
    far = lu_b(regions, cell.bbox(), dbu)
    for polygon in far.each():
        print(f"lu_b: N+ beyond {TIE_REACH_UM:g} um of a substrate tie, {box_um(polygon.bbox(), dbu)}", file=report)
    figures["lu_b_violations"] = far.count()

    # wide-metal spacing
    for figure, (names, wider_than, run_above, space) in SPACE_RULES.items():
        count = 0
        for name in names:
            gaps, pairs = wide_space(regions[name], wider_than, run_above, space, dbu)
            for gap in gaps.each():
                nearest = min((pair.distance() for pair in pairs.each() if gap.bbox().contains(pair.bbox().center())),
                              default=0)
                print(f"{figure}: {name} space {nearest * dbu:.3f} um below {space:g} um, {box_um(gap.bbox(), dbu)}",
                      file=report)
            count += gaps.count()
        figures[figure] = count
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m olegd.rules")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's)")
    parser.add_argument("--netlist", help="SPICE netlist whose subcircuit's ports the cell must label")
    options = parser.parse_args(argv[1:])
    try:
        figures = measure(options.gds, options.cell, options.layers, options.netlist)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
