import os
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

KIT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
for folder in (KIT_PYTHON, KIT_PYTHON / "pycell4klayout-api/source/python"):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))

# KIT PCELL LIBRARY
# Its import writes preprocessed modules into the temp folder under fixed names and deletes them,
# so two builds at once remove each other's files. The import gets a temp folder of its own.
_shared_temp = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="kaylo-pcells-")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = _shared_temp

# LAYERS (the kit's layer map)
LAYER = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "tgo": (44, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]

# cut name, size, space, enclosure below, enclosure above
CUTS = [
    ("via1", 0.19, 0.29, 0.05, 0.05),
    ("via2", 0.19, 0.29, 0.05, 0.05),
    ("via3", 0.19, 0.29, 0.05, 0.05),
    ("via4", 0.19, 0.29, 0.05, 0.05),
    ("topvia1", 0.42, 0.42, 0.10, 0.42),
    ("topvia2", 0.90, 1.06, 0.50, 0.50),
]

# MOS GEOMETRY OF THE KIT'S PCELLS
CONTACT_ROW = 0.38          # contact 0.16 plus 0.11 to the gate on each side
STRIPE_OFFSET = 0.15        # centre of the first source stripe from the active edge
POLY_OFFSET = 0.34
TAP_WIDTH = 1.0             # ntap1 narrower than 1 um fails NBL.a

TRACK = 0.36                # signal track on Metal2, kept under the 0.39 um wide-line limit
TRACK_SPACE = 0.44
PAD = 0.29                  # via plus 0.05 on every side


def snap(value):
    return round(value * 1000) / 1000


@dataclass
class Unit:
    kind: str               # nmos, pmos, ptap, ntap
    s: str = ""
    d: str = ""
    g: str = ""
    w: float = 0.0          # finger width
    l: float = 0.0
    ng: int = 1
    fingers: tuple = ()     # gate and right-hand net of each finger of a strip, s on the left

    def stripe_nets(self):
        if self.fingers:
            return [self.s] + [net for _, net in self.fingers]
        return [self.s if k % 2 == 0 else self.d for k in range(self.ng + 1)]

    def gate_nets(self):
        if self.fingers:
            return [gate for gate, _ in self.fingers]
        return [self.g] * self.ng

    @property
    def dummy(self):
        return self.kind in ("nmos", "pmos") and len(set(self.stripe_nets() + self.gate_nets())) == 1

    @property
    def tap(self):
        return self.kind in ("ptap", "ntap")

    def width(self):
        if self.tap:
            return TAP_WIDTH
        return self.ng * (CONTACT_ROW + self.l) + 0.3

    def stripes(self):
        """Net and x offset of every source or drain stripe."""
        if self.tap:
            return [(self.s, TAP_WIDTH / 2)]
        pitch = CONTACT_ROW + self.l
        return [(net, STRIPE_OFFSET + k * pitch) for k, net in enumerate(self.stripe_nets())]

    def gate_centres(self):
        pitch = CONTACT_ROW + self.l
        return [POLY_OFFSET + k * pitch + self.l / 2 for k in range(self.ng)]


def nmos(s, d, g, w, l, ng=1):
    return Unit("nmos", s, d, g, w, l, ng)


def pmos(s, d, g, w, l, ng=1):
    return Unit("pmos", s, d, g, w, l, ng)


def strip(kind, first, fingers, w, l):
    """One diffusion whose fingers each have their own gate, first being the leftmost stripe."""
    fingers = tuple(fingers)
    return Unit(kind, s=first, w=w, l=l, ng=len(fingers), fingers=fingers)


def unit_positions(units, gap=0.3, tap_gap=0.8):
    """Left edge of every unit in a row from 0, and the row's width."""
    positions = []
    x = 0.0
    for index, unit in enumerate(units):
        if index:
            x += tap_gap if (unit.tap or units[index - 1].tap) else gap
        positions.append(x)
        x += unit.width()
    return positions, x


def row_width(units, gap=0.3, tap_gap=0.8):
    return unit_positions(units, gap, tap_gap)[1]


def row_heights(y0, units, gate_nets, sd_tracks):
    """Gate track heights, foot of the active, source-drain track heights and widths, and top of
    a row drawn from y0."""
    w = max(unit.w for unit in units if not unit.tap)
    gate_y = {}
    y = y0 + 0.3
    for net in gate_nets:
        gate_y[net] = y + TRACK / 2
        y += TRACK + TRACK_SPACE
    active = y + 0.5
    sd_y = {}
    widths = {}
    y = active + w + 0.5
    for net, width in sd_tracks:
        sd_y[net] = y + width / 2
        widths[sd_y[net]] = width
        y += width + max(TRACK_SPACE, 0.6 if width > 0.39 else 0)
    top = y - TRACK_SPACE + 0.3
    return gate_y, active, sd_y, widths, top


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.spines = {}        # net: x of its Metal3 spine
        self.spine_reach = {}   # net: [y low, y high] that its spine must cover
        self.tracks = []        # net and box of every Metal2 track
        self.spine_cuts = {}    # net: heights of its Via2 cuts
        self.gate_y = {}        # net: height of its gate track in the last row drawn
        self.sd_y = {}          # net: height of its source-drain track in the last row drawn

    # PRIMITIVES
    def layer(self, name):
        return self.layout.layer(*LAYER[name])

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layer(name)).insert(db.DBox(x1, y1, x2, y2))

    def pcell(self, name, x, y, rotation=0, **params):
        """Place a kit PCell turned by rotation quarter turns anticlockwise about its origin."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.variants[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))
        return cell

    def label(self, metal, net, x, y, half=0.5):
        number, _ = LAYER[metal]
        text = self.layout.layer(number, 25)
        pin = self.layout.layer(number, 2)
        self.top.shapes(text).insert(db.DText(net, db.DTrans(snap(x), snap(y))))
        self.top.shapes(pin).insert(db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))

    def cuts(self, index, x1, y1, x2, y2):
        """Fill a box with the cuts between metal index and index + 1."""
        name, size, space, below, above = CUTS[index]
        self.array(name, size, space, max(below, above), x1, y1, x2, y2)

    def array(self, name, size, space, margin, x1, y1, x2, y2):
        """As many square cuts as fit in a box with a margin, centred in it."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        count_x = max(1, int((x2 - x1 - 2 * margin + space) // (size + space) + 1e-9))
        count_y = max(1, int((y2 - y1 - 2 * margin + space) // (size + space) + 1e-9))
        span_x = count_x * size + (count_x - 1) * space
        span_y = count_y * size + (count_y - 1) * space
        left = (x1 + x2 - span_x) / 2
        bottom = (y1 + y2 - span_y) / 2
        for i in range(count_x):
            for j in range(count_y):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(name, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal on every level from low to high over a box, with cuts between."""
        for index in range(low, high + 1):
            self.box(METALS[index], x1, y1, x2, y2)
        for index in range(low, high):
            self.cuts(index, x1, y1, x2, y2)

    def via(self, x, y, low, high, size=PAD):
        self.stack(x - size / 2, y - size / 2, x + size / 2, y + size / 2, low, high)

    # SPINES
    def reach(self, net, y):
        low, high = self.spine_reach.get(net, (y, y))
        self.spine_reach[net] = (min(low, y), max(high, y))

    def draw_spines(self, width=0.5):
        for net, x in self.spines.items():
            if net not in self.spine_reach:
                continue
            low, high = self.spine_reach[net]
            self.box("metal3", x - width / 2, low - 0.4, x + width / 2, high + 0.4)

    def track(self, net, y, x1, x2, width=TRACK, spine=True):
        """A Metal2 track, run on to its net's spine where there is one."""
        if spine and net in self.spines:
            spine = self.spines[net]
            x1, x2 = min(x1, spine - 0.25), max(x2, spine + 0.25)
            # A track that merges with one already on this spine shares its cut.
            cuts = self.spine_cuts.setdefault(net, [])
            if all(abs(y - other) > 0.5 for other in cuts):
                self.cuts(1, spine - 0.25, y - width / 2, spine + 0.25, y + width / 2)
                cuts.append(y)
            self.reach(net, y)
        self.box("metal2", x1, y - width / 2, x2, y + width / 2)
        self.tracks.append((net, x1, y - width / 2, x2, y + width / 2))

    def check_tracks(self, space=0.3):
        """Refuse two Metal2 tracks that would touch or crowd each other."""
        tracks = sorted(self.tracks, key=lambda track: track[2])
        for index, (net, x1, y1, x2, y2) in enumerate(tracks):
            for other, u1, v1, u2, v2 in tracks[index + 1:]:
                if v1 >= y2 + space:
                    break
                if u1 >= x2 + space or x1 >= u2 + space:
                    continue
                touching = v1 <= y2 and u1 <= x2 and x1 <= u2
                if other != net or not touching:
                    raise ValueError(f"Metal2 tracks {net} at y {y1:.2f} and {other} at y {v1:.2f} are too close")

    # ROWS
    def row(self, x0, y0, units, gate_nets, sd_tracks, gap=0.3, tap_gap=0.8, local=()):
        """Place units left to right with a gate channel below and a source-drain channel above.

        sd_tracks lists (net, width) from the active upward, and nets in local keep to their own
        tracks. Returns the right edge, the foot of the active, the top and the placed units.
        """
        gate_y, active, sd_y, widths, top = row_heights(y0, units, gate_nets, sd_tracks)

        spans = {}

        def touch(net, y_track, x):
            low, high = spans.get((net, y_track), (x, x))
            spans[(net, y_track)] = (min(low, x), max(high, x))

        positions, length = unit_positions(units, gap, tap_gap)
        placed = [(unit, x0 + x) for unit, x in zip(units, positions)]
        right = x0 + length

        for unit, x in placed:
            if unit.tap:
                self.pcell(unit.kind + "1", x, active, w=f"{TAP_WIDTH}u", l=f"{unit.w}u")
                if unit.kind == "ntap":
                    self.box("nwell", x - 0.5, active - 0.5, x + TAP_WIDTH + 0.5, active + unit.w + 0.5)
            else:
                self.pcell(unit.kind + "HV", x, active, w=f"{snap(unit.w * unit.ng)}u", l=f"{unit.l}u", ng=unit.ng)
                self.gate(unit, x, active, gate_y, touch)
            for net, offset in unit.stripes():
                xc = x + offset
                yt = sd_y[net]
                half = 0.2 if unit.tap else 0.08
                self.box("metal1", xc - half, active + unit.w - 0.3, xc + half, yt + PAD / 2)
                self.via(xc, yt, 0, 1)
                touch(net, yt, xc)

        for (net, yt), (low, high) in spans.items():
            self.track(net, yt, low - PAD / 2, high + PAD / 2, widths.get(yt, TRACK), spine=net not in local)

        self.gate_y, self.sd_y = gate_y, sd_y
        return right, active, top, placed

    def gate(self, unit, x, active, gate_y, touch):
        centres = [x + c for c in unit.gate_centres()]

        # dummy gate, source and drain tied under the row
        if unit.dummy:
            self.box("poly", centres[0] - unit.l / 2, active - 0.58, centres[-1] + unit.l / 2, active - 0.18)
            for xc in centres:
                self.box("cont", xc - 0.08, active - 0.46, xc + 0.08, active - 0.30)
            self.box("metal1", x + 0.07, active - 0.51, x + unit.width() - 0.07, active - 0.25)
            for _, offset in unit.stripes():
                self.box("metal1", x + offset - 0.08, active - 0.51, x + offset + 0.08, active + 0.3)
            return

        # fingers that share a gate net share a poly bar and one stub down to its track
        groups = []
        for xc, net in zip(centres, unit.gate_nets()):
            if groups and groups[-1][0] == net:
                groups[-1][1].append(xc)
            else:
                groups.append((net, [xc]))
        for net, group in groups:
            self.box("poly", group[0] - unit.l / 2, active - 0.58, group[-1] + unit.l / 2, active - 0.18)
            for xc in group:
                self.box("cont", xc - 0.08, active - 0.46, xc + 0.08, active - 0.30)
            self.box("metal1", group[0] - 0.13, active - 0.51, group[-1] + 0.13, active - 0.25)
            xc = group[len(group) // 2]
            yt = gate_y[net]
            self.box("metal1", xc - 0.13, yt - PAD / 2, xc + 0.13, active - 0.4)
            self.via(xc, yt, 0, 1)
            touch(net, yt, xc)

    # TIES
    def tie(self, kind, x1, y1, x2, y2):
        """A substrate (p) or well (n) tie drawn from layers, contacted along its length.

        A well tie gets its own n-well, 0.62 um around it (NW.e1).
        """
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.box("activ", x1, y1, x2, y2)
        if kind == "ptap":
            self.box("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        else:
            self.box("nwell", x1 - 0.62, y1 - 0.62, x2 + 0.62, y2 + 0.62)
        self.array("cont", 0.16, 0.2, 0.1, x1, y1, x2, y2)
        self.box("metal1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)

    def ring(self, kind, x1, y1, x2, y2, width):
        """Four ties whose outer edges are the box given."""
        self.tie(kind, x1, y1, x2, y1 + width)
        self.tie(kind, x1, y2 - width, x2, y2)
        self.tie(kind, x1, y1 + width, x1 + width, y2 - width)
        self.tie(kind, x2 - width, y1 + width, x2, y2 - width)
        for x in (x1, x2 - width):
            self.box("metal1", x + 0.05, y1 + 0.05, x + width - 0.05, y2 - 0.05)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
