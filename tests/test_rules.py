import math

import klayout.db as db
import pytest

from layout import rules

STEP = 0.01


def write(tmp_path, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return path


def tie(x, y, size=1.0):
    box = (x, y, x + size, y + size)
    middle_x, middle_y = x + size / 2, y + size / 2
    return [
        (rules.ACTIV, box),
        (rules.PSD, (x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1)),
        (rules.CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)),
    ]


def nplus(x1, y1, x2, y2):
    return [(rules.ACTIV, (x1, y1, x2, y2))]


# LU.b
@pytest.mark.parametrize("gap, violations", [(20.0 - STEP, 0), (20.0, 0), (20.0 + STEP, 1)])
def test_latchup_reach_along_an_axis(tmp_path, gap, violations):
    path = write(tmp_path, tie(0, 0) + nplus(gap, 0, 1.0 + gap, 1.0))
    assert rules.measure(path)["lub_violations"] == violations


@pytest.mark.parametrize("offset, violations", [(14.1, 0), (14.2, 1)])
def test_latchup_reach_is_a_distance_not_a_square(tmp_path, offset, violations):
    # far corner to the tie's corner: 14.1 * sqrt(2) = 19.94 um and 14.2 * sqrt(2) = 20.08 um
    path = write(tmp_path, tie(0, 0) + nplus(offset, offset, 1.0 + offset, 1.0 + offset))
    assert rules.measure(path)["lub_violations"] == violations


def test_latchup_every_part_of_an_area_counts(tmp_path):
    path = write(tmp_path, tie(0, 0) + nplus(6.0, 0, 26.0, 1.0))
    figures = rules.measure(path)
    assert figures["lub_violations"] == 1
    assert figures["lub_worst_um"] == pytest.approx(25.0, abs=0.02)


def test_latchup_worst_distance(tmp_path):
    path = write(tmp_path, tie(0, 0) + nplus(12.0, 0, 13.0, 1.0))
    assert rules.measure(path)["lub_worst_um"] == pytest.approx(12.0, abs=0.02)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_latchup_worst_of_two_in_either_order(tmp_path, order):
    near = nplus(5.0, 0, 6.0, 1.0)        # far edge 5 um from the tie
    far = nplus(-15.0, 0, -14.0, 1.0)     # far edge 15 um from the tie
    shapes = tie(0, 0) + (near + far if order == "near first" else far + near)
    figures = rules.measure(write(tmp_path, shapes))
    assert figures["lub_worst_um"] == pytest.approx(15.0, abs=0.02)
    assert figures["lub_violations"] == 0


def test_latchup_tie_needs_a_contact(tmp_path):
    shapes = [shape for shape in tie(0, 0) if shape[0] != rules.CONT] + nplus(6.0, 0, 7.0, 1.0)
    figures = rules.measure(write(tmp_path, shapes))
    assert figures["lub_ties"] == 0
    assert figures["lub_violations"] == 1
    assert math.isinf(figures["lub_worst_um"])


def test_latchup_ignores_nplus_in_a_well(tmp_path):
    shapes = tie(0, 0) + nplus(40.0, 0, 41.0, 1.0) + [(rules.NWELL, (39.0, -1.0, 42.0, 2.0))]
    figures = rules.measure(write(tmp_path, shapes))
    assert figures["lub_nplus_areas"] == 0
    assert figures["lub_violations"] == 0


def test_latchup_pplus_is_not_counted_as_nplus(tmp_path):
    shapes = tie(0, 0) + [(rules.ACTIV, (40.0, 0, 41.0, 1.0)), (rules.PSD, (39.9, -0.1, 41.1, 1.1))]
    assert rules.measure(write(tmp_path, shapes))["lub_violations"] == 0


# WIDE-METAL SPACING
def pair(rule, width, space, run):
    """A wide line and a thin neighbour above it whose parallel run is run."""
    layer = rules.METAL[rule.layer]
    thin = 2.0 if rule.layer.startswith("top") else 0.2
    length = run + 4.0
    return [
        (layer, (0, 0, length, width)),
        (layer, (2.0, width + space, 2.0 + run, width + space + thin)),
    ]


def rule_id(rule):
    return rule.name


@pytest.mark.parametrize("rule", rules.WIDE_RULES, ids=rule_id)
def test_wide_space_caught_just_inside(tmp_path, rule):
    shapes = pair(rule, rule.width + STEP, rule.space - STEP, rule.run + STEP)
    assert rules.measure(write(tmp_path, shapes))["wide_space_violations"] == 1


@pytest.mark.parametrize("rule", rules.WIDE_RULES, ids=rule_id)
def test_wide_space_met_at_the_space(tmp_path, rule):
    shapes = pair(rule, rule.width + STEP, rule.space, rule.run + STEP)
    assert rules.measure(write(tmp_path, shapes))["wide_space_violations"] == 0


@pytest.mark.parametrize("rule", rules.WIDE_RULES, ids=rule_id)
def test_wide_space_not_wide_at_the_width(tmp_path, rule):
    shapes = pair(rule, rule.width, rule.space - STEP, rule.run + STEP)
    assert rules.measure(write(tmp_path, shapes))["wide_space_violations"] == 0


@pytest.mark.parametrize("rule", rules.WIDE_RULES, ids=rule_id)
def test_wide_space_short_run(tmp_path, rule):
    shapes = pair(rule, rule.width + STEP, rule.space - STEP, rule.run)
    assert rules.measure(write(tmp_path, shapes))["wide_space_violations"] == 0


def test_wide_space_each_layer_apart(tmp_path):
    # a Metal2 neighbour does not count against a wide Metal1 line
    shapes = [(rules.METAL["metal1"], (0, 0, 5.0, 0.5)), (rules.METAL["metal2"], (1.0, 0.6, 4.0, 0.8))]
    assert rules.measure(write(tmp_path, shapes))["wide_space_violations"] == 0


def test_wide_space_counts_both_sides(tmp_path):
    layer = rules.METAL["metal3"]
    shapes = [(layer, (0, 0, 5.0, 0.5)), (layer, (1.0, 0.7, 4.0, 0.9)), (layer, (1.0, -0.4, 4.0, -0.2))]
    figures = rules.measure(write(tmp_path, shapes))
    assert figures["wide_space_violations"] == 2
    assert figures["wide_space_m3_e"] == 2


# INPUTS
def test_missing_layout_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_layout_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    assert rules.main([str(path)]) == 1
    assert "not a readable layout" in capsys.readouterr().err


def test_cut_layout_fails(tmp_path, capsys):
    whole = write(tmp_path, tie(0, 0) + nplus(5.0, 0, 6.0, 1.0), "whole.gds")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    assert rules.main([str(cut)]) == 1
    assert "rules:" in capsys.readouterr().err


def test_prints_name_equals_value(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + nplus(30.0, 0, 31.0, 1.0))
    assert rules.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert figures["lub_violations"] == "1"
    assert figures["wide_space_violations"] == "0"


# PORT LABELS
def labelled(tmp_path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    top.shapes(layout.layer(30, 0)).insert(db.DBox(0, 0, 1.0, 1.0))
    for name, x in labels:
        top.shapes(layout.layer(30, 25)).insert(db.DText(name, db.DTrans(x, 0.5)))
    path = tmp_path / "labels.gds"
    layout.write(str(path))
    return path


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_port_labels_found_on_metal(tmp_path):
    gds = labelled(tmp_path, [("A", 0.2), ("B", 0.8)])
    spice = netlist(tmp_path, "* x\n.subckt other C\n.ends\n.subckt case A B\n.ends case\n")
    assert rules.measure(gds, spice)["port_labels_missing"] == 0


def test_port_label_off_metal_is_missing(tmp_path):
    gds = labelled(tmp_path, [("A", 0.2), ("B", 3.0)])
    spice = netlist(tmp_path, ".subckt case A B\n.ends case\n")
    assert rules.measure(gds, spice)["port_labels_missing"] == 1


def test_netlist_without_the_top_cell_fails(tmp_path, capsys):
    gds = labelled(tmp_path, [("A", 0.2)])
    spice = netlist(tmp_path, ".subckt other A\n.ends other\n")
    assert rules.main([str(gds), "--netlist", str(spice)]) == 1
    assert "no .subckt case" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path):
    gds = labelled(tmp_path, [("A", 0.2)])
    assert rules.main([str(gds), "--netlist", str(tmp_path / "absent.spice")]) == 1
