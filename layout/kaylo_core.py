import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import PAD, Canvas, Unit, nmos, pmos, row_heights, row_width, snap, strip  # noqa: E402

OUTPUT = "build/layout/kaylo_core.gds"

# DEVICE SIZES (cells/kaylo_ota.sp, kaylo_abl.sp, kaylo_ilim.sp, kaylo_buffer.sp)
PASS_W, PASS_L = 2.1, 0.4           # one unit of XMP, and every finger of the centre strip
PASS_UNITS = 1000                   # XMP
PASS_ROWS = 18                      # of 54 units, and the centre row holds the other 28
PASS_SEGMENTS = 3
PASS_SEGMENT = 18                   # fingers between two well taps
PAIR_W, PAIR_L = 4.0, 0.5           # finger of XM1A..XM2B
MIRROR_W, MIRROR_L = 4.0, 2.0       # finger of XM4A..XM6B, two to a unit of the schematic
SINK_W, SINK_L = 6.0, 3.0           # finger of XM7A and XM7B
BIAS_W, BIAS_L = 4.0, 4.0           # finger of XMB (OTA), XMT, XMN and the limit's XMR
ABL_W, ABL_L = 4.0, 1.0             # finger of XM8B, XM10S and XM10F
BIAS_FINGERS = {"T": 9, "B": 1, "N": 1}    # XMT, the OTA's XMB and XMN in the first bias row
ABL_FINGERS = {"M": 10, "S": 17, "F": 3}   # XM8B, XM10S, XM10F
LIMIT_W, LIMIT_L = 4.0, 1.0         # finger of XMD and XMK in kaylo_ilim
XMR_UNITS = 155                     # XMR in units of XMB (two 4u/4u fingers each)
XMR_BIAS_ROW = 16                   # XMR fingers in each of the two bias rows, around XMT, XMB and XMN
XMR_ROW = 28                        # XMR fingers in each of the block's other rows
BLOCK_TAP_SPAN = 32.0               # um between substrate taps in the bias block's rows
XNB_W, XNB_L = 4.0, 20.0
XPB_W = XPA_LIMIT_W = 1.0           # XPB and the limit's XPA
XPA_W = 2.0                         # XPA of kaylo_abl
BIASP_L = 8.0
TAP_SPAN = 16.0                     # um between substrate taps in the ABL row
RF = dict(w="0.5u", l="102.15u", b=19)
RG = dict(w="0.5u", l="61.2u", b=9)
RF_STRIPS, RG_STRIPS = 20, 10
CF_SIZE = 40.0

# NETS
# Metal3 spines from left to right. The nets that run out of the pass array come first, and GND
# and FILTER sit last so that CF can reach both. ABL_DRAIN and LIMIT_DRAIN are the DRAIN nets of
# kaylo_abl and kaylo_ilim, LIM is the limit's threshold node.
SPINE_NETS = ["VG", "SENSE", "ABL_DRAIN", "LIMIT_DRAIN", "LIM", "CASC", "VIN", "INP", "INN", "OUT",
              "TAIL", "ADAPT", "IBIAS", "BIASP", "VA1", "VA2", "D4", "D5", "G7", "FILTER", "GND"]
CENTRE_TRACKS = SPINE_NETS[:6]      # signal tracks of the centre row of the pass array
SPINE_PITCH = 0.8
POWER = 1.2                         # VIN and VOUT tracks of the pass rows
RING = 1.0
ROW_GAP = 0.3


def symmetric_order(counts, tap_span):
    """A row of fingers mirrored about its middle, as a string of device letters.

    The odd device with the fewest fingers takes the middle. Any other odd device puts its last
    finger beside the middle, facing a dummy (D), which moves its centroid by a fraction of a
    pitch. A space marks a substrate tap: the first sits tap_span / 2 fingers from the middle on
    each side, the others tap_span fingers apart.
    """
    odd = sorted((count, name) for name, count in counts.items() if count % 2)
    halves = {name: count // 2 for name, count in counts.items()}
    length = sum(halves.values())
    half = []
    for step in range(length):
        # the device furthest behind its even share goes next
        name = max(halves, key=lambda key: (halves[key] * (step + 1) / length - half.count(key), halves[key]))
        half.append(name)
    for start in range(len(half) - max(1, tap_span // 2), 0, -tap_span):
        half.insert(start, " ")
    middle = [name for _, name in odd[1:]] + [odd[0][1]] if odd else []
    middle += ["D"] * (len(odd) - 1)
    return "".join(half) + "".join(middle) + "".join(reversed(half))


def ntap(w):
    return Unit("ntap", "VIN", w=w)


def ptap(w):
    return Unit("ptap", "GND", w=w)


def pdummy(w, l, ng):
    return pmos("VIN", "VIN", "VIN", w, l, ng)


def ndummy(w, l, ng):
    return nmos("GND", "GND", "GND", w, l, ng)


# PASS DEVICE ARRAY
def alternate(gate, first, second, count):
    """count fingers on one gate whose stripes alternate, the first finger starting on first."""
    return [(gate, second if k % 2 == 0 else first) for k in range(count)]


# The centre strip holds every unit copy of Mp in one diffusion with Mp's own fingers, each finger
# given as its gate and the stripe on its right, from a VIN stripe at the left end. Mb sits in the
# middle between XMS and XM9B. XMS has its source on the right, the mirror image of XM9B, so that
# each copy shares its drain with its own cascode. An off unit (gate at VIN) takes a stripe of
# another net back to VIN. LVS sees the off units, so they are devices of their cells too.
CENTRE_STRIP = (
    alternate("VG", "VIN", "VOUT", 6)                                        # XMP
    + [("VIN", "CASC"), ("CASC", "VOUT")]                                    # XMDOFF, XMD
    + alternate("VG", "VOUT", "VIN", 1)
    + [("VIN", "LIMIT_DRAIN")]                                               # XMSOFF
    + alternate("CASC", "LIMIT_DRAIN", "LIM", 10)                            # limit's XMC
    + [("VG", "VIN")]                                                        # XMS
    + [("VG", "VG"), ("VIN", "VIN")]                                         # XMB, XMBOFF
    + [("VG", "ABL_DRAIN")]                                                  # XM9B
    + alternate("CASC", "ABL_DRAIN", "SENSE", 10) + [("VIN", "VIN")]         # XMC, XM9OFF
    + alternate("VG", "VIN", "VOUT", 7)
)
TIE_WIDTH = 0.6                     # rings and tap strips
WELL_SPACE = 0.62                   # NW.e1 and NW.f1


def centre_strip():
    return strip("pmos", "VIN", CENTRE_STRIP, PASS_W, PASS_L)


def centre_mp():
    """Mp fingers of the centre strip: gate on VG between a VIN and a VOUT stripe."""
    nets = centre_strip().stripe_nets()
    return sum(1 for k, (gate, _) in enumerate(CENTRE_STRIP) if gate == "VG" and {nets[k], nets[k + 1]} == {"VIN", "VOUT"})


def pass_row(kind):
    edge = pdummy(PASS_W, PASS_L, 2)
    if kind == "centre":
        # The centre row's other Mp fingers flank the strip.
        sides = PASS_UNITS - PASS_ROWS * PASS_SEGMENTS * PASS_SEGMENT - centre_mp()
        return [edge, pmos("VIN", "VOUT", "VG", PASS_W, PASS_L, sides // 2), ntap(PASS_W), centre_strip(),
                ntap(PASS_W), pmos("VIN", "VOUT", "VG", PASS_W, PASS_L, sides - sides // 2), edge, ntap(PASS_W)]
    if kind == "dummy":
        segment = pdummy(PASS_W, PASS_L, PASS_SEGMENT)
    else:
        segment = pmos("VIN", "VOUT", "VG", PASS_W, PASS_L, PASS_SEGMENT)
    units = [edge]
    for index in range(PASS_SEGMENTS):
        units += [segment, ntap(PASS_W)] if index < PASS_SEGMENTS - 1 else [segment]
    return units + [edge, ntap(PASS_W)]


PASS_KINDS = ["dummy"] + ["pass"] * (PASS_ROWS // 2) + ["centre"] + ["pass"] * (PASS_ROWS - PASS_ROWS // 2) + ["dummy"]


def pass_rows_width():
    return max(row_width(pass_row(kind)) for kind in set(PASS_KINDS))


def draw_pass_array(canvas, x0, y0):
    """Rows from (x0, y0) inside a VIN well ring and a GND ring.

    Returns the GND ring's outer box, the rows' right end and top, the heights of each row's VIN
    and VOUT tracks, and the foot and top of the centre row.
    """
    width = pass_rows_width()
    right = x0 + width
    well_left = x0 - 0.8 - TIE_WIDTH
    well_right = right + 0.8 + TIE_WIDTH
    ground_left = well_left - 2 * WELL_SPACE - TIE_WIDTH
    ground_right = well_right + 2 * WELL_SPACE + TIE_WIDTH
    ground_bottom = y0 - 0.8 - TIE_WIDTH - 2 * WELL_SPACE - TIE_WIDTH

    y = y0
    power_tracks = []
    gaps = []
    rows_right = x0
    for index, kind in enumerate(PASS_KINDS):
        if index == len(PASS_KINDS) - 1:
            y += 0.8                # keeps the top row's well clear of the last tap strip
        gate = {"dummy": [], "pass": ["VG"], "centre": ["VG", "VIN", "CASC"]}[kind]
        tracks = [("VIN", POWER), ("VOUT", POWER)]
        if kind == "centre":
            tracks += [(net, 0.36) for net in CENTRE_TRACKS]
        row_right, active, top, _ = canvas.row(x0, y, pass_row(kind), gate, tracks, local=("VIN", "VOUT"))
        if kind == "centre":
            band = (y, top)
        rows_right = max(rows_right, row_right)
        power_tracks.append((canvas.sd_y["VIN"], canvas.sd_y["VOUT"]))

        # The row's VIN track runs out to the well ring on both sides, and so does a VIN gate track.
        yt = canvas.sd_y["VIN"]
        canvas.track("VIN", yt, well_left, well_right, POWER, spine=False)
        for x in (well_left, well_right - TIE_WIDTH):
            canvas.stack(x + 0.05, yt - 0.5, x + TIE_WIDTH - 0.05, yt + 0.5, 0, 1)
        if "VIN" in canvas.gate_y:
            yt = canvas.gate_y["VIN"]
            canvas.track("VIN", yt, well_left + TIE_WIDTH / 2, well_right - TIE_WIDTH / 2, spine=False)
            canvas.via(well_left + TIE_WIDTH / 2, yt, 0, 1)
            canvas.via(well_right - TIE_WIDTH / 2, yt, 0, 1)

        # n-well from ring to ring, up to the ring over the top row and down to the one below the first
        low = active - 0.8 if index else y0 - 0.8
        high = active + PASS_W + 0.8 if index < len(PASS_KINDS) - 1 else top + WELL_SPACE
        canvas.box("nwell", well_left, low, well_right, high)
        if index < len(PASS_KINDS) - 1:
            gaps.append(top + ROW_GAP / 2)
        y = top + ROW_GAP
    top = y - ROW_GAP

    # RINGS
    canvas.ring("ntap", well_left, y0 - 0.8 - TIE_WIDTH, well_right, top + TIE_WIDTH, TIE_WIDTH)
    ground_top = top + TIE_WIDTH + 2 * WELL_SPACE + TIE_WIDTH
    canvas.ring("ptap", ground_left, ground_bottom, ground_right, ground_top, TIE_WIDTH)

    # TAP STRIPS IN THE WELL GAPS
    # Metal2 jumpers take each strip over the well ring to the GND ring on both sides.
    strip_left = well_left + TIE_WIDTH + 2 * WELL_SPACE
    strip_right = well_right - TIE_WIDTH - 2 * WELL_SPACE
    for yc in gaps:
        canvas.tie("ptap", strip_left, yc - 0.18, strip_right, yc + 0.18)
        for inner, outer in ((strip_left + 0.25, ground_left + TIE_WIDTH / 2),
                             (strip_right - 0.25, ground_right - TIE_WIDTH / 2)):
            canvas.track("GND", yc, inner, outer, PAD, spine=False)
            canvas.via(inner, yc, 0, 1)
            canvas.via(outer, yc, 0, 1)
    return (ground_left, ground_bottom, ground_right, ground_top), rows_right, top, power_tracks, band


# OTA
def pair_rows():
    parts = {
        "1a": nmos("TAIL", "VA1", "INP", PAIR_W, PAIR_L, 12),
        "2a": nmos("TAIL", "VA2", "INN", PAIR_W, PAIR_L, 12),
        "1b": nmos("TAIL", "D5", "INP", PAIR_W, PAIR_L, 6),
        "2b": nmos("TAIL", "D4", "INN", PAIR_W, PAIR_L, 6),
    }
    # Each row holds half of every device, the other row mirrors it, so all four share a centroid.
    orders = [["1a", "2a", "1b", None, "2b", "2a", "1a"], ["2a", "1a", "2b", None, "1b", "1a", "2a"]]
    rows = []
    for order in orders:
        units = [ptap(PAIR_W), ndummy(PAIR_W, PAIR_L, 1)]
        units += [parts[name] if name else ptap(PAIR_W) for name in order]
        units += [ndummy(PAIR_W, PAIR_L, 1), ptap(PAIR_W)]
        rows.append(units)
    return rows


MIRROR_NETS = {  # drain, gate
    "4a": ("D4", "D4"), "4b": ("VA1", "D4"), "5a": ("D5", "D5"), "5b": ("VA2", "D5"),
    "4c": ("VA1", "VA1"), "5c": ("VA2", "VA2"), "6a": ("G7", "VA1"), "6b": ("OUT", "VA2"),
}
# Upper row of single fingers. Its right half is the left half turned about the middle with the 4
# and 5 sides exchanged, and the lower row is the upper one reversed, so each device has one finger
# in each row at mirrored places and every diode shares its centroid with its outputs.
MIRROR_LEFT = ["6a", "6b", "4b", "6a", "6b", "5b", "6a", "6b", "4b", "6a", "6b", "4c", "4a"]
MIRROR_TAPS = (9, 17)               # well taps before these fingers


def mirror_top():
    swap = {"4": "5", "5": "4", "6": "6"}
    return MIRROR_LEFT + [swap[name[0]] + name[1] for name in reversed(MIRROR_LEFT)]


def mirror_rows():
    rows = []
    for order in (list(reversed(mirror_top())), mirror_top()):
        units = [ntap(MIRROR_W), pdummy(MIRROR_W, MIRROR_L, 1)]
        for index, name in enumerate(order):
            if index in MIRROR_TAPS:
                units.append(ntap(MIRROR_W))
            drain, gate = MIRROR_NETS[name]
            units.append(pmos("VIN", drain, gate, MIRROR_W, MIRROR_L, 1))
        units += [pdummy(MIRROR_W, MIRROR_L, 1), ntap(MIRROR_W)]
        rows.append(units)
    return rows


def sink_row():
    a = nmos("GND", "G7", "G7", SINK_W, SINK_L, 2)
    b = nmos("GND", "OUT", "G7", SINK_W, SINK_L, 2)
    return [ptap(SINK_W), ndummy(SINK_W, SINK_L, 1), a, b, ptap(SINK_W), b, a,
            ndummy(SINK_W, SINK_L, 1), ptap(SINK_W)]


def bias_finger(kind):
    return {
        "T": nmos("GND", "TAIL", "IBIAS", BIAS_W, BIAS_L, 1),
        "B": nmos("GND", "IBIAS", "IBIAS", BIAS_W, BIAS_L, 1),
        "N": nmos("GND", "CASC", "IBIAS", BIAS_W, BIAS_L, 1),
        "R": nmos("GND", "LIM", "IBIAS", BIAS_W, BIAS_L, 1),
        "D": ndummy(BIAS_W, BIAS_L, 1),
    }[kind]


def block_row(letters):
    """A row of the bias block: 4u/4u fingers by letter, a space for a substrate tap."""
    units = [ptap(BIAS_W), ndummy(BIAS_W, BIAS_L, 1)]
    units += [bias_finger(c) if c != " " else ptap(BIAS_W) for c in letters]
    return units + [ndummy(BIAS_W, BIAS_L, 1), ptap(BIAS_W)]


def block_span():
    return int(BLOCK_TAP_SPAN // (bias_finger("T").width() + 0.3))


def bias_rows():
    """Two rows of 4u/4u fingers, the second the first reversed with XMN's place left to a dummy,
    so XMT and the OTA's XMB share a centroid over both. XMR_BIAS_ROW fingers of the limit's XMR
    flank them in each row."""
    counts = dict(BIAS_FINGERS, R=XMR_BIAS_ROW)
    order = symmetric_order(counts, block_span())
    return [block_row(order), block_row("".join(reversed(order)).replace("N", "D"))]


def xmr_rows():
    """The rest of XMR, XMR_ROW fingers a row, as rows below and above the bias rows: the block's
    rows below them first, then those above."""
    rest = 2 * XMR_UNITS - 2 * XMR_BIAS_ROW
    if rest < 0:
        raise ValueError(f"XMR has {2 * XMR_UNITS} fingers, fewer than the bias rows hold")
    counts = [min(XMR_ROW, rest - start) for start in range(0, rest, XMR_ROW)]
    rows = [block_row(symmetric_order({"R": count}, block_span())) for count in counts]
    below = len(rows) // 2
    return rows[:below], rows[below:]


def abl_row():
    kinds = {
        "S": nmos("GND", "ADAPT", "FILTER", ABL_W, ABL_L, 1),
        "F": nmos("GND", "ADAPT", "SENSE", ABL_W, ABL_L, 1),
        "M": nmos("GND", "SENSE", "SENSE", ABL_W, ABL_L, 1),
        "R": nmos("GND", "CASC", "SENSE", ABL_W / 8, ABL_L, 1),     # XM8R
        "D": ndummy(ABL_W, ABL_L, 1),
    }
    units = [ptap(ABL_W), ndummy(ABL_W, ABL_L, 1)]
    span = int(TAP_SPAN // (kinds["S"].width() + 0.3))

    # XM8R takes the dummy beside the middle, so the row keeps its width and every other finger its place
    order = symmetric_order(ABL_FINGERS, span).replace("D", "R", 1)
    units += [kinds[c] if c != " " else ptap(ABL_W) for c in order]
    return units + [ndummy(ABL_W, ABL_L, 1), ptap(ABL_W)]


# CURRENT LIMIT AND ALWAYS-ON BIAS
# XMK's nine fingers and XMD's four, mirrored about the middle so that K = 2.25 holds on one
# centroid. A shared drain stripe takes two fingers of one device, so each group of letters is a
# diffusion of its own.
LIMIT_MIRROR = "KK D KK D K D KK D KK"


def limit_mirror_row():
    drains = {"K": "SENSE", "D": "LIM"}
    groups = []
    for group in LIMIT_MIRROR.split():
        fingers = [("LIM", drains[group[0]]), ("LIM", "GND")][:len(group)]
        groups.append(strip("nmos", "GND", fingers, LIMIT_W, LIMIT_L))
    xnb = nmos("GND", "BIASP", "IBIAS", XNB_W, XNB_L, 1)
    return ([ptap(LIMIT_W), ndummy(LIMIT_W, LIMIT_L, 1)] + groups
            + [ndummy(LIMIT_W, LIMIT_L, 1), ptap(LIMIT_W), xnb, ptap(LIMIT_W)])


def bias_pmos_row():
    # XPB between the two XPA, which it mirrors
    return [ntap(XPA_W),
            pmos("VIN", "ABL_DRAIN", "BIASP", XPA_W, BIASP_L, 1),
            pmos("VIN", "BIASP", "BIASP", XPB_W, BIASP_L, 1),
            pmos("VIN", "LIMIT_DRAIN", "BIASP", XPA_LIMIT_W, BIASP_L, 1),
            ntap(XPA_W)]


def draw_analog(canvas, x0, y0, band):
    """Rows from (x0, y0) upward. Returns the right edge, the top of the OTA rows and the top.

    The centre row of the pass array runs tracks over to the first spines between the heights in
    band, so a row with a track of those nets is moved up above it.
    """
    stack = [
        (abl_row(), ["SENSE", "FILTER"], ["GND", "SENSE", "ADAPT", "CASC"], ""),
        (sink_row(), ["G7"], ["GND", "G7", "OUT"], ""),
    ]
    for units in pair_rows():
        stack.append((units, ["INP", "INN"], ["GND", "TAIL", "VA1", "VA2", "D4", "D5"], "ring"))
    for units in mirror_rows():
        stack.append((units, ["D4", "D5", "VA1", "VA2"], ["VIN", "D4", "D5", "VA1", "VA2", "G7", "OUT"], "well"))
    ota_rows = len(stack)
    stack.append((bias_pmos_row(), ["BIASP"], ["VIN", "BIASP", "ABL_DRAIN", "LIMIT_DRAIN"], "well"))
    stack.append((limit_mirror_row(), ["LIM", "IBIAS"], ["GND", "LIM", "SENSE", "BIASP"], ""))

    y = y0
    right = x0
    ring_bottom = ring_right = None
    grounds = []
    for index, (units, gate, tracks, kind) in enumerate(stack):
        if index == ota_rows:
            ota_top = y
        if set(gate + tracks) & set(CENTRE_TRACKS):
            top = row_heights(y, units, gate, [(net, 0.36) for net in tracks])[-1]
            if y < band[1] + 0.5 and top > band[0] - 0.5:
                y = band[1] + 0.5
        if kind == "ring" and ring_bottom is None:
            ring_bottom = y - ROW_GAP + 0.1
            y = ring_bottom + TIE_WIDTH + 0.1
        row_right, active, top, _ = canvas.row(x0, y, units, gate, [(net, 0.36) for net in tracks])
        right = max(right, row_right)
        w = max(unit.w for unit in units)
        if kind == "well":
            canvas.box("nwell", x0 - 0.8, active - 0.8, row_right + 0.8, active + w + 0.8)
        y = top + (2.0 if kind == "well" else ROW_GAP)
        if kind != "ring":
            continue

        # GND RING AROUND THE INPUT PAIR
        # Each pair row's GND track crosses the ring's left side and ties it to the spine.
        ring_right = max(ring_right or row_right, row_right)
        grounds.append(canvas.sd_y["GND"])
        if index + 1 == len(stack) or stack[index + 1][3] != "ring":
            ring_top = top + 0.1 + TIE_WIDTH
            left = x0 - 0.8 - TIE_WIDTH
            canvas.ring("ptap", left, ring_bottom, ring_right + 0.8 + TIE_WIDTH, ring_top, TIE_WIDTH)
            for yt in grounds:
                canvas.via(left + TIE_WIDTH / 2, yt, 0, 1)
            y = ring_top + 0.1
    return right, ota_top, y


# BIAS BLOCK
# XMR copies XMB at its own length and finger, so their ratio holds whatever the threshold of a
# 4 um device does at a corner. Its 310 fingers and the OTA's bias rows are one block of 4u/4u
# fingers across the whole core, above the pass array and the resistors, so XMB sits amid copies
# drawn alike: the two bias rows in the middle, XMR's other rows below and above them.
def bias_block_rows():
    below, above = xmr_rows()
    first, second = bias_rows()
    rows = [(units, ["GND", "LIM"]) for units in below]
    rows += [(first, ["GND", "TAIL", "IBIAS", "CASC", "LIM"]), (second, ["GND", "TAIL", "IBIAS", "LIM"])]
    rows += [(units, ["GND", "LIM"]) for units in above]
    return rows


def draw_bias_block(canvas, x0, y0):
    """Rows of the bias block from (x0, y0) upward. Returns the right edge and the top."""
    y = y0
    right = x0
    for units, tracks in bias_block_rows():
        row_right, _, top, _ = canvas.row(x0, y, units, ["IBIAS"], [(net, 0.36) for net in tracks])
        right = max(right, row_right)
        y = top + ROW_GAP
    return right, y - ROW_GAP


# RESISTORS
def draw_resistor(canvas, x, y, params, strips, top_net, bottom_net):
    """A serpentine turned to run along x with a grounded dummy strip above and below it.

    Every terminal faces the spines on the left. Returns the top of the block.
    """
    width = strips * 0.5 + (strips - 1) * 0.18
    length = float(params["l"].rstrip("u"))
    bottom = y + 2.3
    canvas.pcell("rhigh", x, bottom + width, rotation=3, **params)
    terminals = [(top_net, bottom + width - 0.25), (bottom_net, bottom + 0.25)]

    # Dummies one micron off, each tied at both ends by a bar on its outer side
    upper, lower = bottom + width + 1.5, bottom - 1.0
    for edge, bar in ((upper, upper + 0.65), (lower, lower - 1.15)):
        canvas.pcell("rhigh", x, edge, rotation=3, w="0.5u", l=params["l"], b=0)
        canvas.box("metal1", x - 1.6, bar - 0.15, x + length + 0.41, bar + 0.15)
        for end in (x - 0.41, x + length + 0.15):
            canvas.box("metal1", end, edge - 0.48, end + 0.26, bar)
        terminals.append(("GND", bar))

    for net, yt in terminals:
        canvas.box("metal1", x - 1.6, yt - 0.145, x - 0.2, yt + 0.145)
        canvas.via(x - 1.45, yt, 0, 1)
        canvas.track(net, yt, x - 1.6, x - 1.3)
    return upper + 0.8


# TOP
def build():
    canvas = Canvas("kaylo_core")

    # The array's GND ring abuts the core's tie ring on the left and at the bottom.
    rings = 0.8 + 2 * TIE_WIDTH + 2 * WELL_SPACE
    pass_x = floor = RING + rings
    spine_width = len(SPINE_NETS) * SPINE_PITCH

    spine_x0 = pass_x + pass_rows_width() + rings + 1.0
    canvas.spines = {net: spine_x0 + (index + 0.5) * SPINE_PITCH for index, net in enumerate(SPINE_NETS)}
    analog_x = spine_x0 + spine_width + 1.5

    array, pass_right, pass_top, power_tracks, band = draw_pass_array(canvas, pass_x, floor)
    canvas.box("metal1", 0.1, 0.1, RING + TIE_WIDTH - 0.05, array[3] - 0.05)
    canvas.box("metal1", 0.1, 0.1, array[2] - 0.05, RING + TIE_WIDTH - 0.05)
    # The stack's foot also sets the resistors' height. With its foot 0.8 um higher, RG's VG
    # terminal track came 0.13 um from the last pass row's VG gate track at the VG spine.
    analog_right, ota_top, analog_top = draw_analog(canvas, analog_x, RING + 2.2, band)

    # RF is longer than the room right of the spines, so both resistors start over the spines,
    # above every row. Their terminal tracks start right of the VG spine, which every pass row's
    # gate track reaches.
    res_x = canvas.spines["VG"] + 2.2
    rg_top = draw_resistor(canvas, res_x, analog_top + 1.0, RG, RG_STRIPS, "VIN", "VG")
    rf_top = draw_resistor(canvas, res_x, rg_top + 1.0, RF, RF_STRIPS, "SENSE", "FILTER")
    res_right = res_x + float(RF["l"].rstrip("u")) + 0.41

    # The bias block spans the core above the pass array's ring and the resistors.
    block_x = RING + 1.0
    block_right, block_top = draw_bias_block(canvas, block_x, max(array[3], rf_top) + 1.0)

    width = max(res_right, analog_right, block_right) + 2.0 + RING
    height = block_top + 1.0 + RING

    # POWER STRAPS
    # Two VOUT and two VIN straps on TopMetal1 take each row's tracks up to a VIN bar at the foot
    # of the array and a VOUT bar at its head, both on TopMetal2, so no strap carries more than
    # half of the 15 mA. The bars stay under 30 um, beyond which TopMetal2 needs slits.
    strap = 8.0
    column = pass_right - pass_x
    straps = [("VOUT" if k % 2 == 0 else "VIN", round(pass_x + column * (2 * k + 1) / 8 - strap / 2, 2))
              for k in range(4)]
    for vin_y, vout_y in power_tracks:
        for net, x in straps:
            y = vin_y if net == "VIN" else vout_y
            canvas.stack(x, y - POWER / 2, x + strap, y + POWER / 2, 1, 3)
            canvas.box("metal5", x, y - 1.0, x + strap, y + 1.0)
            canvas.cuts(3, x, y - POWER / 2, x + strap, y + POWER / 2)
            canvas.cuts(4, x, y - 1.0, x + strap, y + 1.0)
    bar = 25.0
    plates = {"VIN": (floor, floor + bar), "VOUT": (pass_top - bar, pass_top)}
    for net, (low, high) in plates.items():
        canvas.box("topmetal2", pass_x, low, pass_right, high)
        canvas.label("topmetal2", net, pass_x + column / 2, (low + high) / 2, 2.0)
    for net, x in straps:
        low = floor if net == "VIN" else floor + 5.0
        canvas.box("topmetal1", x, low, x + strap, pass_top)
        canvas.cuts(5, x, plates[net][0], x + strap, plates[net][1])

    # VIN from the last strap over to its spine
    vin_spine = canvas.spines["VIN"]
    last = straps[-1][1]
    canvas.box("topmetal1", last, floor, vin_spine + 1.0, floor + 4.0)
    column_y = (floor + 0.5, floor + 3.5)
    canvas.box("metal3", vin_spine - 0.25, column_y[0], vin_spine + 0.25, column_y[1])
    canvas.box("metal4", vin_spine - 0.6, column_y[0], vin_spine + 0.6, column_y[1])
    canvas.box("metal5", vin_spine - 0.6, column_y[0], vin_spine + 0.6, column_y[1])
    canvas.cuts(2, vin_spine - 0.25, column_y[0], vin_spine + 0.25, column_y[1])
    canvas.cuts(3, vin_spine - 0.25, column_y[0], vin_spine + 0.25, column_y[1])
    canvas.cuts(4, vin_spine - 0.6, column_y[0], vin_spine + 0.6, column_y[1])
    canvas.reach("VIN", column_y[0])

    # FILTER CAPACITOR
    # The MIM lies above Metal5, so it is placed over the OTA rows. The bottom plate is GND.
    gnd = canvas.spines["GND"]
    filter_x = canvas.spines["FILTER"]
    cf_x = filter_x - 2.0
    cf_y = ota_top - CF_SIZE - 4.0
    canvas.pcell("cmim", cf_x, cf_y, w=f"{CF_SIZE}u", l=f"{CF_SIZE}u")
    low = cf_y + 2.0
    canvas.box("metal4", gnd - 0.6, low, gnd + 0.6, low + 4.0)
    canvas.cuts(2, gnd - 0.25, low, gnd + 0.25, low + 4.0)
    canvas.cuts(3, gnd - 0.6, low, gnd + 0.6, low + 4.0)
    canvas.reach("GND", low + 2.0)
    tab = (cf_y - 4.0, cf_y + 1.5)
    canvas.box("topmetal1", filter_x - 1.0, tab[0], filter_x + 1.0, tab[1])
    canvas.box("metal5", filter_x - 0.6, tab[0], filter_x + 0.6, tab[0] + 2.0)
    canvas.box("metal4", filter_x - 0.6, tab[0], filter_x + 0.6, tab[0] + 2.0)
    canvas.box("metal3", filter_x - 0.25, tab[0], filter_x + 0.25, tab[0] + 2.0)
    canvas.cuts(4, filter_x - 0.6, tab[0], filter_x + 0.6, tab[0] + 2.0)
    canvas.cuts(3, filter_x - 0.25, tab[0], filter_x + 0.25, tab[0] + 2.0)
    canvas.cuts(2, filter_x - 0.25, tab[0], filter_x + 0.25, tab[0] + 2.0)
    canvas.reach("FILTER", tab[0] + 1.0)

    # SUBSTRATE TIE RING
    canvas.pcell("ptap1", 0, 0, w=f"{snap(width)}u", l=f"{RING}u")
    canvas.pcell("ptap1", 0, height - RING, w=f"{snap(width)}u", l=f"{RING}u")
    side = snap(height - 2 * RING - 1.2)
    canvas.pcell("ptap1", 0, RING + 0.6, w=f"{RING}u", l=f"{side}u")
    canvas.pcell("ptap1", width - RING, RING + 0.6, w=f"{RING}u", l=f"{side}u")
    for x in (0, width - RING):
        canvas.box("metal1", x + 0.1, 0.5, x + RING - 0.1, height - 0.5)
    canvas.via(gnd, RING / 2, 0, 2, size=0.45)
    canvas.reach("GND", RING / 2)

    # SPINES AND PORTS
    canvas.check_tracks()
    canvas.draw_spines()
    for net in ["INP", "INN", "OUT", "VG", "TAIL", "ADAPT", "IBIAS", "GND"]:
        low, high = canvas.spine_reach[net]
        canvas.label("metal3", net, canvas.spines[net], (low + high) / 2, 0.2)

    canvas.box("tgo", -0.5, -0.5, width + 0.5, height + 0.5)
    return canvas, (width, height)


def main():
    parser = argparse.ArgumentParser(description="Draw the KAYLO core")
    parser.add_argument("-o", "--output", default=OUTPUT)
    args = parser.parse_args()
    canvas, (width, height) = build()
    canvas.write(args.output)
    print(f"{args.output}: {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    main()
