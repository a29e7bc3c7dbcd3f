import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import kaylo_core as core  # noqa: E402
from draw import Canvas, Unit, nmos, pmos, strip  # noqa: E402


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
], ids=lambda unit: f"{unit.kind}-{unit.l}-{unit.ng}")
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


def test_abl_centroids_together():
    found = placed([(core.abl_row(), ["SENSE", "FILTER"], ["GND", "SENSE", "ADAPT"])])
    centre = centroid(found, [("SENSE", "SENSE")])
    pitch = core.ABL_L + 0.38 + 0.3 + 0.3
    for device in [("ADAPT", "FILTER"), ("ADAPT", "SENSE")]:
        assert abs(centroid(found, [device])[0] - centre[0]) < 0.1 * pitch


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
    rows = ["pass"] * (core.PASS_ROWS - 1) + ["centre"]
    units = [unit for kind in rows for unit in core.pass_row(kind) if not unit.tap]
    mp = [finger for unit in units for finger in fingers(unit)
          if finger[0] == "VG" and {finger[1], finger[2]} == {"VIN", "VOUT"}]
    assert len(mp) == 1000


def test_mb_and_m9b_sit_inside_a_strip_of_the_array_centre():
    row = core.pass_row("centre")
    strips = [index for index, unit in enumerate(row) if unit.fingers]
    assert strips == [(len(row) - 2) // 2]
    strip = fingers(row[strips[0]])
    # each has its source on the left and an Mp finger or an off unit (gate at VIN) on either side
    for drain in ("VG", "SENSE"):
        index = strip.index(("VG", "VIN", drain))
        assert core.CENTRE_NEIGHBOURS <= index < len(strip) - core.CENTRE_NEIGHBOURS
        assert strip[index + 1] == ("VIN", drain, "VIN")
    assert strip[:core.CENTRE_NEIGHBOURS] == [("VG", "VIN", "VOUT"), ("VG", "VOUT", "VIN")] * (core.CENTRE_NEIGHBOURS // 2)
    assert len([finger for finger in strip if finger[0] == "VIN"]) == 2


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
    _, (width, height) = core.build()
    assert width <= 200.0 and height <= 200.0
