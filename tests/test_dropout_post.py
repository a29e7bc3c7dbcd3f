import importlib.util
import pathlib

import numpy as np
import pytest

from kaylo import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("dropout_post", ROOT / "benches" / "dropout_post.py")
dropout_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dropout_post)

VIN = np.linspace(1.1, 1.5, 81)


def output(dropout):
    """An output that regulates at 1.2 V until VIN - 1.2 V falls below dropout, then follows VIN."""
    return np.minimum(1.2, VIN - dropout)


def test_dropout_known_answer():
    # The output leaves 1.2 V at VIN = 1.3 V and is 12 mV low at VIN = 1.288 V, so VIN - VOUT = 0.1 V.
    assert dropout_post.dropout_voltage(VIN, output(0.1)) == pytest.approx(0.1, abs=1e-9)
    assert dropout_post.dropout_voltage(VIN, output(0.2)) == pytest.approx(0.2, abs=1e-9)


def test_sweep_order_does_not_matter(tmp_path):
    table = tmp_path / "sweep.txt"
    rows = np.column_stack([VIN, output(0.1), -(VIN * 1e-6 + 1e-3), np.full(VIN.shape, 1e-3)])[::-1]
    header = " v-sweep v(vout) i(VSUP) @bload[i]\n"
    table.write_text(header + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    vin, vout, iq = dropout_post.read_sweep(table)
    assert np.all(np.diff(vin) > 0)
    assert dropout_post.dropout_voltage(vin, vout) == pytest.approx(0.1, abs=1e-9)
    assert dropout_post.quiescent_at(vin, iq, 1.3) == pytest.approx(1.3e-6, rel=1e-6)


def test_an_output_that_never_regulates_is_refused():
    with pytest.raises(measure.MeasureError):
        dropout_post.dropout_voltage(VIN, output(0.1) - 0.05)


def test_an_output_that_never_drops_is_refused():
    with pytest.raises(measure.MeasureError):
        dropout_post.dropout_voltage(VIN, np.full(VIN.shape, 1.2))


def test_a_supply_outside_the_sweep_is_refused():
    with pytest.raises(measure.MeasureError):
        dropout_post.quiescent_at(VIN, np.ones(VIN.shape), 1.6)


def test_a_missing_column_fails(tmp_path):
    table = tmp_path / "sweep.txt"
    table.write_text(" v-sweep v(vout)\n 1.1 1.0\n 1.5 1.2\n")
    with pytest.raises(KeyError):
        dropout_post.read_sweep(table)
