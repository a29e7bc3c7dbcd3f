import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("extracted", ROOT / "layout" / "extracted.py")
extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extracted)


def reduced_devices(text):
    _, _, fingers, others = extracted.read_subckt(text)
    return extracted.merge_fingers(fingers), others


def find(devices, drain, gate):
    matches = [device for device in devices if device["d"] == drain and device["g"] == gate]
    assert len(matches) == 1
    return matches[0]


# MERGING

def test_parallel_fingers_become_one_device():
    devices, others = reduced_devices((CASES / "extracted_fingers.spice").read_text())
    assert len(devices) == 4
    pair = find(devices, "D1", "G")
    assert pair["s"] == "S"
    assert pair["fingers"] == 4
    assert extracted.spice_value(pair["params"]["w"]) == pytest.approx(8.4e-6)
    assert pair["params"]["ng"] == "4"
    assert pair["params"]["l"] == "1u"


def test_junction_areas_follow_the_net_not_the_letter():
    devices, _ = reduced_devices((CASES / "extracted_fingers.spice").read_text())
    pair = find(devices, "D1", "G")
    assert extracted.spice_value(pair["params"]["ad"]) == pytest.approx(1.6e-12)
    assert extracted.spice_value(pair["params"]["as"]) == pytest.approx(2.2e-12)
    assert extracted.spice_value(pair["params"]["pd"]) == pytest.approx(10.0e-6)
    assert extracted.spice_value(pair["params"]["ps"]) == pytest.approx(14.8e-6)


def test_other_nets_or_lengths_stay_apart():
    devices, _ = reduced_devices((CASES / "extracted_fingers.spice").read_text())
    single = find(devices, "D2", "G")
    assert single["fingers"] == 1
    diodes = [device for device in devices if device["model"] == "sg13_hv_pmos"]
    lengths = sorted(device["params"]["l"] for device in diodes)
    assert lengths == ["0.4u", "2u"]
    short = [device for device in diodes if device["params"]["l"] == "0.4u"][0]
    assert extracted.spice_value(short["params"]["w"]) == pytest.approx(4.2e-6)


def test_capacitors_and_resistors_pass_through():
    text = (CASES / "extracted_fingers.spice").read_text()
    reduced, fingers, devices = extracted.reduce_netlist(text)
    assert (fingers, devices) == (8, 4)
    for line in ("C0 B D1 3.3e-16", "Cw1 B G 1.86f", "Cw2 D2 G 4e-16", "X8 D1 VIN XBUF_RG_END VIN rhigh w=0.5u l=10u"):
        assert line in reduced.splitlines()
    assert reduced.splitlines()[2] == ".subckt pair D1 D2 G S B VIN"
    assert reduced.splitlines()[-1] == ".ends pair"


# HINTS

def write_core(folder):
    (folder / "core.sp").write_text(".subckt core A B VIN GND\nXOTA A B VIN GND ota\n.ends core\n")
    (folder / "ota.sp").write_text(
        ".subckt ota INP OUT VIN GND\n.nodeset v(G7)=0.57 v(OUT)=0.4\n.ends ota\n")


def test_hints_are_restated_on_extracted_names(tmp_path):
    write_core(tmp_path)
    hints = extracted.schematic_hints(tmp_path / "core.sp", tmp_path)
    assert hints == [("XOTA_G7", "0.57"), ("B", "0.4")]
    text = ".subckt core A B VIN GND\nX0 B xota_g7 GND GND sg13_hv_nmos w=1u l=1u\n.ends core\n"
    reduced, _, _ = extracted.reduce_netlist(text, hints)
    assert ".nodeset v(xota_g7)=0.57" in reduced
    assert ".nodeset v(B)=0.4" in reduced


def test_hint_on_a_missing_net_fails(tmp_path):
    write_core(tmp_path)
    hints = extracted.schematic_hints(tmp_path / "core.sp", tmp_path)
    text = ".subckt core A B VIN GND\nX0 B A GND GND sg13_hv_nmos w=1u l=1u\n.ends core\n"
    with pytest.raises(extracted.NetlistError, match="XOTA_G7"):
        extracted.reduce_netlist(text, hints)


# GARBLED INPUT

@pytest.mark.parametrize("text", [
    "",
    "X0 D G S B sg13_hv_nmos w=1u l=1u\n",
    ".subckt c D G S B\nX0 D G S B sg13_hv_nmos w=1u l=1u\n",
    ".subckt c D G S B\nX0 D G S B sg13_hv_nmos w=1u\n.ends c\n",
    ".subckt c D G S B\nX0 D G S B sg13_hv_nmos w=1x l=1u\n.ends c\n",
    ".subckt c D G S B\nX0 D G S sg13_hv_nmos w=1u l=1u\n.ends c\n",
    ".subckt c D G S B\nX0 D G S B sg13_hv_nmos w=1u l=1u junk\n.ends c\n",
    ".subckt c D G S B\nC0 D G\n.ends c\n",
    ".subckt c D G S B\nL0 D G 1n\n.ends c\n",
    ".subckt c D G S B\n.ends c\n",
    ".subckt c D G S B\nX0 D G S B sg13_hv_nmos w=1u l=1u\n.ends c\n.subckt d A\n.ends d\n",
])
def test_garbled_netlist_is_refused(text):
    with pytest.raises(extracted.NetlistError):
        extracted.reduce_netlist(text)


def test_command_fails_and_leaves_no_output(tmp_path):
    output = tmp_path / "out.spice"
    output.write_text("stale\n")
    garbled = tmp_path / "raw.spice"
    garbled.write_text(".subckt c D\nX0 D D D D sg13_hv_nmos l=1u\n.ends c\n")
    assert extracted.main([str(garbled), "-o", str(output)]) == 1
    assert not output.exists()
    assert extracted.main([str(tmp_path / "missing.spice"), "-o", str(output)]) == 1


def test_command_writes_the_reduced_netlist(tmp_path):
    output = tmp_path / "out.spice"
    assert extracted.main([str(CASES / "extracted_fingers.spice"), "-o", str(output)]) == 0
    assert output.read_text().count("sg13_hv_") == 4
