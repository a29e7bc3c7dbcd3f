import importlib.util
import pathlib

import pytest

from kaylo import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("op_bench", ROOT / "benches" / "op_bench.py")
op_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(op_bench)

HEADER = """* tt
.lib /kit/cornerMOShv.lib mos_tt
.option seed=1 method=gear reltol=1e-4 rshunt=1e15
.temp 27
.param vdd=1.8
"""


# HEADER
def test_project_options_are_taken_out():
    plain = op_bench.plain_header(HEADER)
    assert ".option seed=1\n" in plain
    assert "rshunt" not in plain and "gear" not in plain and "reltol" not in plain
    assert ".param vdd=1.8" in plain and ".lib /kit/cornerMOShv.lib mos_tt" in plain


def test_an_option_line_of_project_options_alone_goes():
    plain = op_bench.plain_header(".options rshunt=1e15 RELTOL=1e-4\n.temp 27\n")
    assert plain == ".temp 27\n"


def test_rshunt_outside_an_option_line_is_refused():
    with pytest.raises(measure.MeasureError):
        op_bench.plain_header(HEADER + ".param rshunt_value=1e15\n")


# DECK
DECK = """KAYLO title
.include cells/kaylo_divider.sp
.include cells/kaylo_core.sp
.include cells/kaylo.sp
VIN vin 0 {vdd}
"""


def test_cells_of_the_netlist_are_dropped_and_the_rest_point_into_the_project():
    body = op_bench.deck_body(DECK, ".subckt kaylo_core a b\n.ends\n.SUBCKT kaylo_inv a b\n.ends\n")
    lines = body.splitlines()
    assert "KAYLO title" not in lines
    assert f".include {ROOT / 'cells/kaylo_divider.sp'}" in lines
    assert f".include {ROOT / 'cells/kaylo.sp'}" in lines
    assert not any("kaylo_core" in line for line in lines)
    assert "VIN vin 0 {vdd}" in lines


def test_leaf_cells_alone_keep_every_include():
    body = op_bench.deck_body(DECK, ".subckt kaylo_ota a b\n.ends\n")
    assert f".include {ROOT / 'cells/kaylo_core.sp'}" in body.splitlines()


def test_a_netlist_without_cells_is_refused():
    with pytest.raises(measure.MeasureError):
        op_bench.deck_body(DECK, "* no cells here\nR1 a b 1k\n")


def test_the_deck_in_the_project_names_the_core():
    body = op_bench.deck_body(op_bench.DECK.read_text(), ".subckt kaylo_core a b\n.ends\n")
    assert "alterparam rload = 120" in body
