import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Canvas, Unit, nmos, pmos, row_width, snap  # noqa: E402

OUTPUT = "build/layout/kaylo_core.gds"

# DEVICE SIZES (cells/kaylo_ota.sp, kaylo_abl.sp, kaylo_buffer.sp)
PASS_W, PASS_L = 2.1, 0.4           # one unit of XMP, XMB and XM9B
PASS_ROWS = 20
PASS_SEGMENT = 25                   # fingers between two well taps
PAIR_W, PAIR_L = 4.0, 0.5           # finger of XM1A..XM2B
MIRROR_W, MIRROR_L = 4.0, 2.0       # finger of XM4A..XM6B, two to a unit
SINK_W, SINK_L = 6.0, 3.0           # finger of XM7A and XM7B
BIAS_W, BIAS_L = 4.0, 4.0           # finger of XMB (OTA) and XMT
ABL_W, ABL_L = 4.0, 1.0             # finger of XM8B, XM10S and XM10F
BIAS_FINGERS = {"T": 10, "B": 1}    # XMT and the OTA's XMB in each of two rows
ABL_FINGERS = {"M": 10, "S": 17, "F": 3}   # XM8B, XM10S, XM10F
TAP_SPAN = 16.0                     # um between substrate taps in the bias and ABL rows
RF = dict(w="0.5u", l="102.15u", b=19)
RG = dict(w="0.5u", l="61.2u", b=9)
RF_STRIPS, RG_STRIPS = 20, 10
CF_SIZE = 40.0

# NETS
# Metal3 spines from left to right. VG and SENSE come first because only they run out of the pass
# array, and GND and FILTER sit last so that CF can reach both.
SPINE_NETS = ["VG", "SENSE", "VIN", "INP", "INN", "OUT", "TAIL", "ADAPT", "IBIAS",
              "VA1", "VA2", "D4", "D5", "G7", "FILTER", "GND"]
SPINE_PITCH = 1.0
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
def pass_row(kind):
    edge = pdummy(PASS_W, PASS_L, 2)
    if kind == "dummy":
        segment = pdummy(PASS_W, PASS_L, PASS_SEGMENT)
    else:
        segment = pmos("VIN", "VOUT", "VG", PASS_W, PASS_L, PASS_SEGMENT)
    middle = [ntap(PASS_W)]
    if kind == "centre":
        # Mb and M9b sit in the middle of the array, in the same orientation as Mp.
        middle = [ntap(PASS_W), pdummy(PASS_W, PASS_L, 1),
                  pmos("VIN", "VG", "VG", PASS_W, PASS_L, 1), pdummy(PASS_W, PASS_L, 1),
                  pmos("VIN", "SENSE", "VG", PASS_W, PASS_L, 1), pdummy(PASS_W, PASS_L, 1), ntap(PASS_W)]
    return [ntap(PASS_W), edge, segment] + middle + [segment, edge, ntap(PASS_W)]


PASS_KINDS = ["dummy"] + ["pass"] * (PASS_ROWS // 2) + ["centre"] + ["pass"] * (PASS_ROWS // 2 - 1) + ["dummy"]


def draw_pass_array(canvas, x0, y0):
    y = y0
    power_tracks = []
    right = x0
    for kind in PASS_KINDS:
        gate = [] if kind == "dummy" else ["VG"]
        tracks = [("VIN", POWER), ("VOUT", POWER)]
        if kind == "centre":
            tracks += [("VG", 0.36), ("SENSE", 0.36)]
        row_right, active, top, _ = canvas.row(x0, y, pass_row(kind), gate, tracks, local=("VIN", "VOUT"))
        right = max(right, row_right)
        first = active + PASS_W + 0.5
        power_tracks.append((first + POWER / 2, first + POWER + 0.6 + POWER / 2))
        canvas.box("nwell", x0 - 0.8, active - 0.8, row_right + 0.8, active + PASS_W + 0.8)
        y = top + ROW_GAP
    return right, y, power_tracks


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
MIRROR_TOP = ["6a", "6b", "4b", "6a", "6b", "4a", "4c", "5b", "6b", "6a", "4b", "6b", "6a"]


def mirror_rows():
    # The lower row is the upper one turned about the array's centre with the 4 and 5 sides
    # exchanged, so each crossed pair and M6a against M6b share a centroid.
    swap = {"4": "5", "5": "4", "6": "6"}
    bottom = [swap[name[0]] + name[1] for name in reversed(MIRROR_TOP)]
    rows = []
    for order in (bottom, MIRROR_TOP):
        units = [ntap(MIRROR_W), pdummy(MIRROR_W, MIRROR_L, 1)]
        for index, name in enumerate(order):
            if index in (4, 9):
                units.append(ntap(MIRROR_W))
            drain, gate = MIRROR_NETS[name]
            units.append(pmos("VIN", drain, gate, MIRROR_W, MIRROR_L, 2))
        units += [pdummy(MIRROR_W, MIRROR_L, 1), ntap(MIRROR_W)]
        rows.append(units)
    return rows


def sink_row():
    a = nmos("GND", "G7", "G7", SINK_W, SINK_L, 2)
    b = nmos("GND", "OUT", "G7", SINK_W, SINK_L, 2)
    return [ptap(SINK_W), ndummy(SINK_W, SINK_L, 1), a, b, ptap(SINK_W), b, a,
            ndummy(SINK_W, SINK_L, 1), ptap(SINK_W)]


def bias_row():
    kinds = {
        "T": nmos("GND", "TAIL", "IBIAS", BIAS_W, BIAS_L, 1),
        "B": nmos("GND", "IBIAS", "IBIAS", BIAS_W, BIAS_L, 1),
    }
    units = [ptap(BIAS_W), ndummy(BIAS_W, BIAS_L, 1)]
    span = int(TAP_SPAN // (kinds["T"].width() + 0.3))
    units += [kinds[c] if c != " " else ptap(BIAS_W) for c in symmetric_order(BIAS_FINGERS, span)]
    return units + [ndummy(BIAS_W, BIAS_L, 1), ptap(BIAS_W)]


def abl_row():
    kinds = {
        "S": nmos("GND", "ADAPT", "FILTER", ABL_W, ABL_L, 1),
        "F": nmos("GND", "ADAPT", "SENSE", ABL_W, ABL_L, 1),
        "M": nmos("GND", "SENSE", "SENSE", ABL_W, ABL_L, 1),
        "D": ndummy(ABL_W, ABL_L, 1),
    }
    units = [ptap(ABL_W), ndummy(ABL_W, ABL_L, 1)]
    span = int(TAP_SPAN // (kinds["S"].width() + 0.3))
    units += [kinds[c] if c != " " else ptap(ABL_W) for c in symmetric_order(ABL_FINGERS, span)]
    return units + [ndummy(ABL_W, ABL_L, 1), ptap(ABL_W)]


def draw_analog(canvas, x0, y0):
    stack = [
        (abl_row(), ["SENSE", "FILTER"], ["GND", "SENSE", "ADAPT"], False),
        (bias_row(), ["IBIAS"], ["GND", "TAIL", "IBIAS"], False),
        (bias_row(), ["IBIAS"], ["GND", "TAIL", "IBIAS"], False),
        (sink_row(), ["G7"], ["GND", "G7", "OUT"], False),
    ]
    for units in pair_rows():
        stack.append((units, ["INP", "INN"], ["GND", "TAIL", "VA1", "VA2", "D4", "D5"], False))
    for units in mirror_rows():
        stack.append((units, ["D4", "D5", "VA1", "VA2"], ["VIN", "D4", "D5", "VA1", "VA2", "G7", "OUT"], True))

    y = y0
    right = x0
    for units, gate, tracks, well in stack:
        row_right, active, top, _ = canvas.row(x0, y, units, gate, [(net, 0.36) for net in tracks])
        right = max(right, row_right)
        w = max(unit.w for unit in units)
        if well:
            canvas.box("nwell", x0 - 0.8, active - 0.8, row_right + 0.8, active + w + 0.8)
        y = top + (2.0 if well else ROW_GAP)
    return right, y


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

    pass_x = RING + 2.0
    floor = RING + 3.0
    spine_width = len(SPINE_NETS) * SPINE_PITCH

    spine_x0 = pass_x + max(row_width(pass_row(kind)) for kind in PASS_KINDS) + 2.0
    canvas.spines = {net: spine_x0 + (index + 0.5) * SPINE_PITCH for index, net in enumerate(SPINE_NETS)}
    analog_x = spine_x0 + spine_width + 2.0

    pass_right, pass_top, power_tracks = draw_pass_array(canvas, pass_x, floor)
    analog_right, analog_top = draw_analog(canvas, analog_x, floor)
    res_x = analog_x + 2.0
    rg_top = draw_resistor(canvas, res_x, analog_top + 1.0, RG, RG_STRIPS, "VIN", "VG")
    rf_top = draw_resistor(canvas, res_x, rg_top + 1.0, RF, RF_STRIPS, "SENSE", "FILTER")
    res_right = res_x + float(RF["l"].rstrip("u")) + 0.41

    width = max(res_right, analog_right) + 2.0 + RING
    height = max(pass_top, rf_top) + 1.0 + RING

    # POWER STRAPS
    # Two VOUT and two VIN straps on TopMetal1 take each row's tracks up to a VIN bar at the foot
    # of the array and a VOUT bar at its head, both on TopMetal2, so no strap carries more than
    # half of the 15 mA. The bars stay under 30 um, beyond which TopMetal2 needs slits.
    strap = 8.0
    column = pass_right - pass_x
    straps = [("VOUT" if k % 2 == 0 else "VIN", pass_x + column * (2 * k + 1) / 8 - strap / 2) for k in range(4)]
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
    cf_y = analog_top - CF_SIZE - 4.0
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
