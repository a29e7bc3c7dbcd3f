import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import kaylo_core as core  # noqa: E402
from draw import Canvas, Unit, nmos, pmos, row_width, strip  # noqa: E402


def shapes(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*layer)
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((box.left * layout.dbu, box.right * layout.dbu) for box in (p.bbox() for p in region.each()))


# THE KIT'S PCELL GEOMETRY
@pytest.mark.parametrize("unit", [
    nmos("S", "D", "G", 4.0, 0.5, 12),
    nmos("S", "D", "G", 6.0, 3.0, 2),
    nmos("S", "D", "G", 4.0, 1.0, 1),
    pmos("S", "D", "G", 2.1, 0.4, 25),
    pmos("S", "D", "G", 4.0, 2.0, 2),
    nmos("S", "D", "G", 4.0, 1.0, 15),
    nmos("S", "D", "G", 4.0, 20.0, 1),
    pmos("S", "D", "G", 1.0, 8.0, 1),
    pmos("S", "D", "G", 2.0, 8.0, 1),
], ids=lambda unit: f"{unit.kind}-{unit.w}-{unit.l}-{unit.ng}")
def test_unit_matches_pcell(unit):
    canvas = Canvas("case")
    cell = canvas.pcell(unit.kind + "HV", 0, 0, w=f"{round(unit.w * unit.ng, 3)}u", l=f"{unit.l}u", ng=unit.ng)
    (left, right), = shapes(cell, (1, 0))
    assert right - left == pytest.approx(unit.width(), abs=1e-3)
    stripes = [(low + high) / 2 for low, high in shapes(cell, (8, 0))]
    assert stripes == pytest.approx([offset for _, offset in unit.stripes()], abs=1e-3)
    gates = [(low + high) / 2 for low, high in shapes(cell, (5, 0))]
    assert gates == pytest.approx(unit.gate_centres(), abs=1e-3)


def test_stripes_alternate_source_and_drain():
    assert [net for net, _ in pmos("S", "D", "G", 4.0, 2.0, 2).stripes()] == ["S", "D", "S"]
    assert Unit("ntap", "VIN", w=4.0).stripes() == [("VIN", 0.5)]


# TRACK SPACING
def test_crowded_tracks_are_refused():
    canvas = Canvas("case")
    canvas.track("A", 0.0, 0.0, 5.0)
    canvas.track("B", 0.5, 1.0, 4.0)
    with pytest.raises(ValueError, match="too close"):
        canvas.check_tracks()


def test_merged_tracks_of_one_net_pass():
    canvas = Canvas("case")
    canvas.track("A", 0.0, 0.0, 5.0)
    canvas.track("A", 0.2, 1.0, 4.0)
    canvas.track("B", 1.0, 0.0, 5.0)
    canvas.check_tracks()


# MATCHING
def placed(rows):
    """Centre of every placed unit, by drain and gate, from rows drawn one above the other."""
    canvas = Canvas("case")
    found = []
    y = 0.0
    for units, gate_nets, sd_nets in rows:
        _, active, top, units_at = canvas.row(0.0, y, units, gate_nets, [(net, 0.36) for net in sd_nets])
        for unit, x in units_at:
            if unit.tap or unit.dummy:
                continue
            found.append(((unit.d, unit.g), x + unit.width() / 2, active, unit.ng * unit.w))
        y = top + 1.0
    return found


def centroid(found, devices):
    weight = sum(area for key, _, _, area in found if key in devices)
    x = sum(x * area for key, x, _, area in found if key in devices) / weight
    y = sum(y * area for key, _, y, area in found if key in devices) / weight
    return x, y


def test_input_pair_shares_one_centroid():
    tracks = ["GND", "TAIL", "VA1", "VA2", "D4", "D5"]
    found = placed([(units, ["INP", "INN"], tracks) for units in core.pair_rows()])
    devices = [("VA1", "INP"), ("D5", "INP"), ("VA2", "INN"), ("D4", "INN")]
    centre = centroid(found, devices)
    for device in devices:
        assert centroid(found, [device]) == pytest.approx(centre, abs=0.01)


def test_each_mirror_shares_one_centroid():
    tracks = ["VIN", "D4", "D5", "VA1", "VA2", "G7", "OUT"]
    found = placed([(units, ["D4", "D5", "VA1", "VA2"], tracks) for units in core.mirror_rows()])
    names = core.MIRROR_NETS
    centre = centroid(found, list(names.values()))
    for nets in names.values():
        assert centroid(found, [nets]) == pytest.approx(centre, abs=0.001)
    counts = {name: sum(key == nets for key, _, _, _ in found) for name, nets in names.items()}
    assert counts == {"4a": 2, "4b": 6, "5a": 2, "5b": 6, "4c": 2, "5c": 2, "6a": 16, "6b": 16}


ABL_TRACKS = ["GND", "SENSE", "ADAPT", "CASC"]


def test_abl_centroids_together():
    found = placed([(core.abl_row(), ["SENSE", "FILTER"], ABL_TRACKS)])
    centre = centroid(found, [("SENSE", "SENSE")])
    pitch = core.ABL_L + 0.38 + 0.3 + 0.3
    for device in [("ADAPT", "FILTER"), ("ADAPT", "SENSE")]:
        assert abs(centroid(found, [device])[0] - centre[0]) < 0.1 * pitch


def test_abl_row_holds_xm8r_as_one_eighth_finger():
    found = placed([(core.abl_row(), ["SENSE", "FILTER"], ABL_TRACKS)])
    counts = {key: sum(k == key for k, _, _, _ in found) for key in {k for k, _, _, _ in found}}
    assert counts == {("SENSE", "SENSE"): 10, ("ADAPT", "FILTER"): 17, ("ADAPT", "SENSE"): 3, ("CASC", "SENSE"): 1}
    xm8r = [area for key, _, _, area in found if key == ("CASC", "SENSE")]
    assert xm8r == [pytest.approx(core.ABL_W / 8)]


@pytest.mark.parametrize("counts", [
    {"M": 10, "S": 17, "F": 3}, {"T": 10, "B": 1}, {"A": 4, "B": 3, "C": 1}, {"A": 6, "B": 2},
], ids=str)
def test_symmetric_order(counts):
    order = core.symmetric_order(counts, 4)
    taps = [index for index, name in enumerate(order) if name == " "]
    assert taps == [len(order) - 1 - index for index in reversed(taps)]
    fingers = order.replace(" ", "")
    middle = (len(fingers) - 1) / 2
    for name, count in counts.items():
        positions = [index for index, letter in enumerate(fingers) if letter == name]
        assert len(positions) == count
        assert abs(sum(positions) / count - middle) <= 1 / count + 1e-9


def fingers(unit):
    """Gate and the nets left and right of it, for every finger of a MOS unit."""
    nets = unit.stripe_nets()
    return [(gate, nets[k], nets[k + 1]) for k, gate in enumerate(unit.gate_nets())]


def test_pass_array_holds_1000_units():
    units = [unit for kind in core.PASS_KINDS for unit in core.pass_row(kind) if not unit.tap]
    mp = [finger for unit in units for finger in fingers(unit)
          if finger[0] == "VG" and {finger[1], finger[2]} == {"VIN", "VOUT"}]
    assert len(mp) == 1000


def test_pass_rows_are_one_width():
    widths = {kind: row_width(core.pass_row(kind)) for kind in set(core.PASS_KINDS)}
    assert max(widths.values()) - min(widths.values()) < 2 * (core.PASS_L + 0.38)


def centre_fingers():
    row = core.pass_row("centre")
    strips = [index for index, unit in enumerate(row) if unit.fingers]
    assert strips == [(len(row) - 2) // 2]
    return fingers(row[strips[0]])


def test_copies_of_mp_sit_together_in_the_middle_of_the_centre_strip():
    strip = centre_fingers()
    middle = (len(strip) - 1) / 2
    copies = {"XMB": ("VIN", "VG"), "XM9B": ("VIN", "ABL_DRAIN"), "XMS": ("VIN", "LIMIT_DRAIN")}
    for name, nets in copies.items():
        found = [index for index, (gate, left, right) in enumerate(strip) if gate == "VG" and {left, right} == set(nets)]
        assert len(found) == 1, name
        assert abs(found[0] - middle) <= 3, name
    # the strip ends in Mp fingers on both sides
    for finger in strip[:6] + strip[-6:]:
        assert finger[0] == "VG" and {finger[1], finger[2]} == {"VIN", "VOUT"}


def test_cascodes_and_replica_are_fingers_of_the_centre_strip():
    strip = centre_fingers()
    cascode = [finger for finger in strip if finger[0] == "CASC"]
    assert sum({left, right} == {"ABL_DRAIN", "SENSE"} for _, left, right in cascode) == 10
    assert sum({left, right} == {"LIMIT_DRAIN", "LIM"} for _, left, right in cascode) == 10
    replica = [index for index, finger in enumerate(strip) if finger[0] == "CASC" and "VOUT" in finger[1:]]
    assert len(replica) == 1 and "CASC" in strip[replica[0]][1:]
    # XMD's source stripe is shared with an Mp finger
    assert strip[replica[0] + 1][0] == "VG"


def test_off_units_take_every_other_net_back_to_vin():
    strip = centre_fingers()
    off = sorted(tuple(sorted(finger[1:])) for finger in strip if finger[0] == "VIN")
    assert off == [("ABL_DRAIN", "VIN"), ("CASC", "VIN"), ("LIMIT_DRAIN", "VIN"), ("VG", "VIN")]
    for gate, left, right in strip:
        if gate == "VG" and "VIN" not in (left, right):
            raise AssertionError(f"a VG finger between {left} and {right}")


def test_bias_rows_hold_xmt_xmb_and_xmn_with_xmt_and_xmb_on_one_centroid():
    rows = core.bias_rows()
    tracks = ["GND", "TAIL", "IBIAS", "CASC", "LIM"]
    found = placed([(units, ["IBIAS"], tracks) for units in rows])
    counts = {key: sum(k == key for k, _, _, _ in found) for key in {k for k, _, _, _ in found}}
    assert counts == {("TAIL", "IBIAS"): 18, ("IBIAS", "IBIAS"): 2, ("CASC", "IBIAS"): 1,
                      ("LIM", "IBIAS"): 2 * core.XMR_BIAS_ROW}
    xmt = centroid(found, [("TAIL", "IBIAS")])
    xmb = centroid(found, [("IBIAS", "IBIAS")])
    xmr = centroid(found, [("LIM", "IBIAS")])
    assert xmt[0] == pytest.approx(xmb[0], abs=0.01)
    assert xmr[0] == pytest.approx(xmb[0], abs=0.01)


def block_fingers():
    """Every finger of the bias block by drain and gate, with its row."""
    found = []
    for index, (units, _) in enumerate(core.bias_block_rows()):
        found += [((unit.d, unit.g), index) for unit in units if not unit.tap and not unit.dummy]
    return found


@pytest.mark.parametrize("units", [155, 16, 17])
def test_bias_block_holds_every_xmr_finger_at_xmbs_size(monkeypatch, units):
    monkeypatch.setattr(core, "XMR_UNITS", units)
    rows = core.bias_block_rows()
    fingers_drawn = [unit for row, _ in rows for unit in row if not unit.tap and not unit.dummy]
    assert all((unit.w, unit.l, unit.ng) == (core.BIAS_W, core.BIAS_L, 1) for unit in fingers_drawn)
    xmr = [unit for unit in fingers_drawn if (unit.d, unit.g, unit.s) == ("LIM", "IBIAS", "GND")]
    assert len(xmr) == 2 * units


def test_xmb_sits_in_the_middle_rows_of_the_block():
    found = block_fingers()
    rows = len(core.bias_block_rows())
    xmb_rows = {row for key, row in found if key == ("IBIAS", "IBIAS")}
    xmr_rows = {row for key, row in found if key == ("LIM", "IBIAS")}
    assert xmb_rows == {rows // 2 - 1, rows // 2} or xmb_rows == {(rows - 1) // 2, (rows + 1) // 2}
    assert xmr_rows == set(range(rows))


def test_a_block_too_small_for_the_bias_rows_is_refused(monkeypatch):
    monkeypatch.setattr(core, "XMR_UNITS", core.XMR_BIAS_ROW - 1)
    with pytest.raises(ValueError):
        core.xmr_rows()


def test_limit_mirror_shares_one_centroid():
    row = core.limit_mirror_row()
    strips = [unit for unit in row if unit.fingers]
    canvas = Canvas("case")
    _, _, _, units_at = canvas.row(0.0, 0.0, row, ["LIM", "IBIAS"],
                                   [(net, 0.36) for net in ["GND", "LIM", "SENSE", "BIASP"]])
    places = {"SENSE": [], "LIM": []}
    for unit, x in units_at:
        if unit not in strips:
            continue
        pitch = 0.38 + unit.l
        for k, (_, left, right) in enumerate(fingers(unit)):
            for drain in places:
                if drain in (left, right):
                    places[drain].append(x + 0.34 + k * pitch + unit.l / 2)
    assert len(places["SENSE"]) == 9 and len(places["LIM"]) == 4
    assert sum(places["SENSE"]) / 9 == pytest.approx(sum(places["LIM"]) / 4, abs=0.001)


def test_strip_draws_each_gate_apart():
    canvas = Canvas("case")
    unit = strip("pmos", "VIN", [("VG", "VOUT"), ("VG", "VIN"), ("VG", "X"), ("VIN", "VIN")], 2.1, 0.4)
    canvas.row(0.0, 0.0, [unit], ["VG", "VIN"], [("VIN", 0.36), ("VOUT", 0.36), ("X", 0.36)])
    bars = shapes(canvas.top, (5, 0))
    # one poly bar under the three VG fingers and one under the last, apart from it
    assert [round(right - left, 3) for left, right in bars] == [round(2 * 0.78 + unit.l, 3), unit.l]
    assert [net for net, _ in unit.stripes()] == ["VIN", "VOUT", "VIN", "X", "VIN"]
    assert not unit.dummy


# THE CORE
def test_core_fits_its_floorplan():
    # 200 um wide; the height holds the bias block of XMR at XMB's size above the pass array.
    _, (width, height) = core.build()
    assert width <= 200.0 and height <= 300.0
