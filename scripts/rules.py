# ---------------------------------------------------------------------------
# rules.py  latch-up and wide-metal spacing checks on a flat layout
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# ------------------------------------------------------------ rule values
# LU.b, Mn.e, Mn.f and TM2.bR of the SG13G2 layout rules, Rev. 0.4

TIE_REACH = 20.0
DISC_POINTS = 64

# rule, layers, line wider than, run longer than, minimum space (um)
SPACING_RULES = [
    ("M1.e",   ("Metal1",),                              0.30,  1.0, 0.22),
    ("M1.f",   ("Metal1",),                             10.00, 10.0, 0.60),
    ("Mn.e",   ("Metal2", "Metal3", "Metal4", "Metal5"),  0.39,  1.0, 0.24),
    ("Mn.f",   ("Metal2", "Metal3", "Metal4", "Metal5"), 10.00, 10.0, 0.60),
    ("TM2.bR", ("TopMetal2",),                           5.00, 50.0, 5.00),
]

# TM2.bR is not checked inside inductors (note 1 of the TopMetal2 table)
EXCLUDED_BY = {"TM2.bR": "IND.drawing"}

DEFAULT_LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

FRONT_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"]
METAL_LAYERS = [f"{name}.drawing" for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")]
NEEDED_LAYERS = FRONT_LAYERS + METAL_LAYERS + ["IND.drawing"]


class RuleError(Exception):
    pass


# ------------------------------------------------------------ inputs
def read_layer_map(path):
    # The stream map sg13g2.map has no front-end layers, so the names and
    # numbers come from the layer properties file of the same kit.
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read layer map {path}: {error}")

    layers = {}
    for node in tree.iter("properties"):
        name = (node.findtext("name") or "").strip()
        number, _, datatype = (node.findtext("source") or "").split("@")[0].strip().partition("/")
        if name and number.isdigit() and datatype.isdigit():
            layers[name] = (int(number), int(datatype))

    missing = [name for name in NEEDED_LAYERS if name not in layers]
    if missing:
        raise RuleError(f"layer map {path} lacks {', '.join(missing)}")
    return layers


def read_top_cell(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no layout file {path}")
    if os.path.getsize(path) == 0:
        raise RuleError(f"layout file {path} is empty")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read layout {path}: {error}")

    cell = layout.cell(top_name)
    if cell is None:
        raise RuleError(f"no cell {top_name} in {path}")
    return layout, cell


class FlatLayout:
    def __init__(self, layout, cell, layer_map):
        self.layout = layout
        self.cell = cell
        self.layer_map = layer_map
        self.dbu = layout.dbu

    def region(self, name):
        # drawing purposes only; filler and pin datatypes have rules of their own
        index = self.layout.find_layer(*self.layer_map[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))


# ------------------------------------------------------------ LU.b
def tie_disc(radius):
    # The disc is inscribed, with its corners truncated towards the centre,
    # so the reach is exact along the axes and diagonals and at most 0.12 %
    # short elsewhere. A rounding error can then only add a violation.
    points = []
    for step in range(DISC_POINTS):
        angle = 2 * math.pi * step / DISC_POINTS
        points.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def check_latchup(flat):
    active = flat.region("Activ.drawing")
    psd = flat.region("pSD.drawing")

    # PWell is drawn nowhere, it is NOT (NWell OR PWell:block) per the layer table
    not_pwell = flat.region("NWell.drawing") | flat.region("PWell.block")

    # N+ implant is NOT (pSD OR nSD:block), section nSD:block of the rules
    nplus = (active - psd - flat.region("nSD.block")) - not_pwell

    # a substrate tie is any P+ active in PWell, contacted or not
    ties = (active & psd) - not_pwell

    reach = ties.minkowski_sum(tie_disc(flat.to_dbu(TIE_REACH))).merged()
    far = nplus - reach
    return [("N+ Activ", polygon.bbox(), f"farther than {TIE_REACH:g} um from a substrate tie")
            for polygon in far.each()]


# ------------------------------------------------------------ wide-line spacing
def canonical(edge):
    if (edge.p1.x, edge.p1.y) > (edge.p2.x, edge.p2.y):
        return edge.swapped_points()
    return edge


def longest_run(pairs):
    # Facing edges are merged per side, so a run that steps in distance still
    # counts over its whole length. Directions are unified first because
    # merging cancels opposite edges.
    edges = db.Edges()
    for pair in pairs:
        edges.insert(canonical(pair.first))
        edges.insert(canonical(pair.second))
    return max(edge.length() for edge in edges.merged().each())


def check_spacing(flat, layer, wider, run, space, excluded):
    metal = flat.region(f"{layer}.drawing")
    half = flat.to_dbu(wider / 2)
    wide = metal.sized(-half).sized(half)

    # Shielding is off because every wide edge lies on its own copy in the
    # metal layer, which would shield it. Without it a space can be measured
    # across a narrow line, which errs on the side of a violation.
    pairs = wide.separation_check(metal, flat.to_dbu(space), metrics=db.Metrics.Projection, shielded=False)

    kept = []
    for pair in pairs.each():
        gap = pair.polygon(0)
        if excluded is not None and db.Region(gap).not_inside(excluded).is_empty():
            continue
        kept.append((pair, gap))

    # the gap shapes of one violation touch, and a pair is found from both sides
    found = []
    for area in db.Region([gap for _, gap in kept]).merged().each():
        group = [pair for pair, gap in kept if not db.Region(gap).interacting(db.Region(area)).is_empty()]
        if longest_run(group) * flat.dbu > run:
            worst = min(pair.distance() for pair in group) * flat.dbu
            found.append((layer, area.bbox(), f"space {worst:.3f} um"))
    return found


def check_spacing_rules(flat):
    results = {}
    for rule, layers, wider, run, space in SPACING_RULES:
        excluded = flat.region(EXCLUDED_BY[rule]) if rule in EXCLUDED_BY else None
        results[rule] = [violation for layer in layers
                         for violation in check_spacing(flat, layer, wider, run, space, excluded)]
    return results


# ------------------------------------------------------------ report
def location(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f})")


def check_layout(gds, top_name, layer_map_path):
    layer_map = read_layer_map(layer_map_path)
    layout, cell = read_top_cell(gds, top_name)
    flat = FlatLayout(layout, cell, layer_map)

    if all(flat.region(name).is_empty() for name in FRONT_LAYERS + METAL_LAYERS):
        raise RuleError(f"cell {top_name} in {gds} has no shapes on the checked layers")

    results = {"LU.b": check_latchup(flat)}
    results.update(check_spacing_rules(flat))

    for rule, violations in results.items():
        print(f"rule {rule}: {len(violations)} violations")
        for what, box, detail in violations:
            print(f"  {what} {location(box, flat.dbu)} {detail}")

    failed = any(results.values())
    print(f"rules: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of an SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--layers", help="KLayout layer properties file of the PDK")
    args = parser.parse_args()

    layer_map_path = args.layers
    if layer_map_path is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            print("rules: error: PDK_ROOT is not set and no --layers file was given", file=sys.stderr)
            return 2
        layer_map_path = os.path.join(pdk_root, DEFAULT_LAYER_MAP)

    try:
        return check_layout(args.gds, args.top, layer_map_path)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
