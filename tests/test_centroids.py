import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import centroids  # noqa: E402
from draw import Canvas, pmos  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "centroids_mirrors.sp"
GATES = ["A", "C"]
TRACKS = [(net, 0.36) for net in ("VIN", "A", "B", "C", "D")]
WIDTH = 2.1


def draw(tmp_path, fingers):
    """Single PMOS fingers (drain, gate, x, y), wired on spines to labelled ports."""
    canvas = Canvas("mirrors")
    canvas.spines = {net: -5.0 + index for index, (net, _) in enumerate(TRACKS)}
    for drain, gate, x, y in fingers:
        canvas.row(x, y, [pmos("VIN", drain, gate, WIDTH, 0.4)], GATES, TRACKS)
    canvas.draw_spines()
    for net, (low, high) in canvas.spine_reach.items():
        x = canvas.spines[net]
        canvas.label("metal3", net, x, (low + high) / 2, 0.2)
    path = tmp_path / "mirrors.gds"
    canvas.write(path)
    return path


def mirrors(shift_a, shift_c, rise=0.0):
    """Diode A at 0 and 20 um, its output at 5 and 15 um plus twice shift_a and rise um higher; C
    likewise 40 um further on."""
    fingers = []
    for diode, output, base, shift in (("A", "B", 0.0, shift_a), ("C", "D", 40.0, shift_c)):
        fingers += [(diode, diode, base, 0.0), (diode, diode, base + 20.0, 0.0),
                    (output, diode, base + 5.0, rise), (output, diode, base + 15.0 + 2 * shift, rise)]
    return fingers


def run(capsys, gds, schematic=SCHEMATIC, pairs=("da:oa", "dc:oc"), netlist=None):
    arguments = [str(gds), "--schematic", str(schematic)]
    if netlist:
        arguments += ["--netlist", str(netlist)]
    for pair in pairs:
        arguments += ["--mirror", pair]
    code = centroids.main(arguments)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, captured


# KNOWN ANSWERS
@pytest.mark.parametrize("shift, within", [(0.45, True), (0.55, False)])
def test_offset_at_each_side_of_the_bound(tmp_path, capsys, shift, within):
    code, figures, _ = run(capsys, draw(tmp_path, mirrors(shift, 0.0)))
    assert code == 0
    assert figures["offset_da_oa_um"] == pytest.approx(shift, abs=0.002)
    assert figures["offset_dc_oc_um"] == pytest.approx(0.0, abs=0.002)
    assert (figures["mirror_offset_um"] <= 0.5) == within


def test_offset_is_a_distance_in_both_axes(tmp_path, capsys):
    code, figures, _ = run(capsys, draw(tmp_path, mirrors(0.4, 0.0, rise=12.0)))
    assert code == 0
    assert figures["offset_da_oa_um"] == pytest.approx((0.4 ** 2 + 12.0 ** 2) ** 0.5, abs=0.002)
    assert figures["offset_dc_oc_um"] == pytest.approx(12.0, abs=0.002)


@pytest.mark.parametrize("shifts", [(0.2, 0.7), (0.7, 0.2)])
def test_worst_of_two_in_either_order(tmp_path, capsys, shifts):
    gds = draw(tmp_path, mirrors(*shifts))
    for pairs in (("da:oa", "dc:oc"), ("dc:oc", "da:oa")):
        code, figures, _ = run(capsys, gds, pairs=pairs)
        assert code == 0
        assert figures["mirror_offset_um"] == pytest.approx(0.7, abs=0.002)


def test_every_device_is_listed(tmp_path, capsys):
    code, _, captured = run(capsys, draw(tmp_path, mirrors(0.0, 0.0)), pairs=())
    assert code == 0
    listed = [line.split()[1].rstrip(":") for line in captured.out.splitlines() if line.startswith("device ")]
    assert listed == ["da", "dc", "oa", "oc"]
    assert "mirror_offset_um" not in captured.out


# INPUTS
def test_missing_layout_fails(tmp_path, capsys):
    code, figures, captured = run(capsys, tmp_path / "absent.gds")
    assert code == 1 and not figures
    assert "no such file" in captured.err


def test_garbled_layout_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a layout\n")
    code, figures, _ = run(capsys, gds)
    assert code == 1 and not figures


@pytest.mark.parametrize("name", ["absent.sp", "centroids_mirrors_garbled.sp", "centroids_mirrors_cut.sp",
                                  "centroids_mirrors_missing.sp"])
def test_bad_schematic_fails(tmp_path, capsys, name):
    code, figures, captured = run(capsys, draw(tmp_path, mirrors(0.0, 0.0)), CASES / name)
    assert code == 1 and not figures
    assert captured.err.startswith("centroids:")


def test_layout_without_a_device_fails(tmp_path, capsys):
    fingers = [finger for finger in mirrors(0.0, 0.0) if finger[0] != "D"]
    code, figures, _ = run(capsys, draw(tmp_path, fingers))
    assert code == 1 and not figures


def test_simulated_netlist_must_match_the_layout(tmp_path, capsys):
    gds = draw(tmp_path, mirrors(0.3, 0.0))
    code, figures, _ = run(capsys, gds, netlist=SCHEMATIC)
    assert code == 0
    assert figures["mirror_offset_um"] == pytest.approx(0.3, abs=0.002)
    code, figures, captured = run(capsys, gds, netlist=CASES / "centroids_mirrors_missing.sp")
    assert code == 1 and not figures
    assert "does not match the layout" in captured.err
    code, figures, _ = run(capsys, gds, netlist=tmp_path / "absent.spice")
    assert code == 1 and not figures


def test_unknown_mirror_fails(tmp_path, capsys):
    code, figures, captured = run(capsys, draw(tmp_path, mirrors(0.0, 0.0)), pairs=("da:oz",))
    assert code == 1 and not figures
    assert "oz" in captured.err


def test_mirror_argument_must_name_two_devices():
    with pytest.raises(SystemExit) as stop:
        centroids.main(["any.gds", "--schematic", str(SCHEMATIC), "--mirror", "da"])
    assert stop.value.code != 0
