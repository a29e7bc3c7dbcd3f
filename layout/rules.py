import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS (the kit's layer map, drawing purpose)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}
TOPMETAL1 = (126, 0)        # labels only, no wide rule of its own here

LATCHUP_REACH = 20.0        # LU.b


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width: float            # a line wider than this
    run: float              # over a parallel run longer than this
    space: float            # needs at least this space


WIDE_RULES = [WideRule("M1.e", "metal1", 0.3, 1.0, 0.22), WideRule("M1.f", "metal1", 10.0, 10.0, 0.6)]
for level in range(2, 6):
    WIDE_RULES += [
        WideRule(f"M{level}.e", f"metal{level}", 0.39, 1.0, 0.24),
        WideRule(f"M{level}.f", f"metal{level}", 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(WideRule("TM2.bR", "topmetal2", 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius, dbu, sides=256):
    """A polygon drawn around the disc of this radius, which reaches at most 0.01 % beyond it."""
    reach = radius / math.cos(math.pi / sides) / dbu
    points = [db.Point(round(reach * math.cos(2 * math.pi * k / sides)), round(reach * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


# LU.b
def nplus_and_ties(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    return nplus, ties


def beyond(nplus, ties, reach, dbu):
    """Parts of nplus farther than reach from every tie."""
    if ties.is_empty():
        return nplus.dup()
    covered = db.Region()
    for polygon in ties.each():
        covered.insert(polygon.minkowski_sum(disc(reach, dbu), False))
    return nplus - covered.merged()


def worst_distance(nplus, ties, dbu, resolution=0.01):
    """Largest distance from a part of nplus to its nearest tie, to within resolution."""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    box = nplus.bbox() + ties.bbox()
    high = math.hypot(box.width(), box.height()) * dbu
    low = 0.0
    while high - low > resolution:
        middle = (low + high) / 2
        if beyond(nplus, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, top, reach=LATCHUP_REACH):
    nplus, ties = nplus_and_ties(layout, top)
    far = beyond(nplus, ties, reach, layout.dbu)
    violations = nplus.interacting(far).count()
    return violations, worst_distance(nplus, ties, layout.dbu), nplus.count(), ties.count()


# WIDE-METAL SPACING
def wide_part(metal, width, dbu):
    """Parts of metal wider than width: a line exactly at the width closes up to nothing."""
    half = round(width / 2 / dbu)
    return metal.sized(-half).sized(half) & metal


def wide_space(layout, top, rule):
    metal = region(layout, top, METAL[rule.layer])
    if metal.is_empty():
        return 0, 0
    dbu = layout.dbu
    wide = wide_part(metal, rule.width, dbu)
    if wide.is_empty():
        return 0, 0
    pairs = metal.space_check(round(rule.space / dbu), False, db.Metrics.Projection, None,
                              round(rule.run / dbu) + 1, None)
    border = wide.edges()
    violations = 0
    for pair in pairs.each():
        sides = db.Edges([pair.first, pair.second])
        if not (sides & border).is_empty():
            violations += 1
    return violations, wide.count()


# PORT LABELS
def netlist_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such netlist")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise LayoutError(f"{path}: no .subckt {cell}")


def labelled_nets(layout, top):
    """Names of the text labels that sit on metal of their own layer."""
    names = set()
    for number, _ in list(METAL.values()) + [TOPMETAL1]:
        metal = region(layout, top, (number, 0))
        for purpose in (25, 2):
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if not shape.is_text():
                    continue
                at = shape.text.trans.disp
                if not (metal & db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))).is_empty():
                    names.add(shape.text.string)
    return names


def measure(path, netlist=None):
    layout, top = load(path)
    lub, worst, nplus, ties = latchup(layout, top)
    figures = {
        "lub_violations": lub,
        "lub_worst_um": worst,
        "lub_nplus_areas": nplus,
        "lub_ties": ties,
    }
    total = 0
    lines = 0
    for rule in WIDE_RULES:
        count, wide = wide_space(layout, top, rule)
        total += count
        lines += wide
        if count:
            figures[f"wide_space_{rule.name.replace('.', '_').lower()}"] = count
    figures["wide_space_violations"] = total
    figures["wide_lines"] = lines
    if netlist is not None:
        ports = netlist_ports(netlist, top.name)
        figures["port_labels_missing"] = len(set(ports) - labelled_nets(layout, top))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="netlist whose .subckt of the top cell gives the ports to find labelled")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds, args.netlist)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
