import csv
import os
import pathlib
import stat

import numpy as np
import pytest

from kaylo import divider, trim

CASES = pathlib.Path(__file__).parent / "cases"
LSB_V = divider.LSB_FRACTION * divider.VOUT_NOMINAL_V


def run_trim(name, tmp_path):
    output = tmp_path / "codes.csv"
    status = trim.main([str(CASES / name), "-o", str(output)])
    return status, output


def read_codes(path):
    with open(path, newline="") as handle:
        return {row["die"]: row for row in csv.DictReader(handle)}


# KNOWN OFFSETS
@pytest.mark.parametrize("lsbs", [3, -3, 7, -11])
def test_offset_of_either_sign_is_removed(lsbs):
    reading = 1.2 / (1 - divider.LSB_FRACTION * lsbs)
    code, predicted, reason = trim.choose_code(reading, divider.CODE_NOMINAL, target_v=1.2)
    assert code == divider.CODE_NOMINAL - lsbs
    assert abs(predicted - 1.2) < 1e-9
    assert reason == ""


def test_reading_at_another_code_is_scaled_by_the_table():
    reading = 1.2 * (1 + divider.LSB_FRACTION * (10 - 16))
    code, _, _ = trim.choose_code(reading, 10, target_v=1.2)
    assert code == 16


def test_target_moves_the_code():
    code_low, _, _ = trim.choose_code(1.2, 16, target_v=1.2 - 2 * LSB_V)
    code_high, _, _ = trim.choose_code(1.2, 16, target_v=1.2 + 2 * LSB_V)
    assert (code_low, code_high) == (14, 18)


# SPAN
def test_both_ends_of_the_span_are_reached():
    high_reading = 1.2 / (1 + divider.LSB_FRACTION * (0 - 16))
    low_reading = 1.2 / (1 + divider.LSB_FRACTION * (31 - 16))
    assert trim.choose_code(high_reading, 16, target_v=1.2)[0] == 0
    assert trim.choose_code(low_reading, 16, target_v=1.2)[0] == 31


@pytest.mark.parametrize("reading", [1.150, 1.250, 1.80, 0.05])
def test_reading_outside_the_span_is_rejected(reading):
    code, _, reason = trim.choose_code(reading, 16, target_v=1.2)
    assert code is None
    assert "outside the trim span" in reason


def test_just_outside_the_span_is_rejected_not_clamped():
    reading = 1.2 / (1 + divider.LSB_FRACTION * (31 - 16)) - 1.5 * LSB_V
    code, predicted, _ = trim.choose_code(reading, 16, target_v=1.2)
    assert code is None
    assert predicted < 1.2 - 0.5 * LSB_V


# TESTER FILES
def test_good_file(tmp_path):
    status, output = run_trim("trim_good.csv", tmp_path)
    assert status == 0
    codes = read_codes(output)
    assert codes["w01_d001"]["code"] == "13"
    assert codes["w01_d002"]["code"] == "19"
    assert codes["w01_d003"]["code"] == "0"
    assert codes["w01_d004"]["code"] == "31"
    assert codes["w01_d008"]["code"] == "16"
    for die in ("w01_d005", "w01_d006", "w01_d007"):
        assert codes[die]["status"] == "rejected"
        assert codes[die]["code"] == ""
    assert "outside the trim span" in codes["w01_d005"]["reason"]
    assert "pass device shorted" in codes["w01_d006"]["reason"]
    assert "outside the trim span" in codes["w01_d007"]["reason"]
    assert codes["w01_d001"]["status"] == "trimmed"


@pytest.mark.parametrize(
    "name, message",
    [
        ("trim_missing_column.csv", "header"),
        ("trim_not_numeric.csv", "not a number"),
        ("trim_nan.csv", "not finite"),
        ("trim_wrong_load.csv", "load"),
        ("trim_wrong_temp.csv", "temperature"),
        ("trim_wrong_vin.csv", "VIN"),
        ("trim_duplicate_die.csv", "twice"),
        ("trim_bad_code.csv", "code"),
        ("trim_extra_field.csv", "fields"),
        ("trim_header_only.csv", "no die"),
        ("trim_empty.csv", "empty"),
        ("trim_vin_high.csv", "VIN"),
        ("trim_vin_low.csv", "VIN"),
        ("trim_temp_high.csv", "temperature"),
        ("trim_temp_low.csv", "temperature"),
        ("trim_load_high.csv", "load"),
        ("trim_load_low.csv", "load"),
        ("trim_code_fraction_low.csv", "code"),
        ("trim_code_fraction_high.csv", "code"),
        ("trim_negative.csv", "negative"),
        ("trim_negative_edge.csv", "negative"),
        ("trim_millivolts.csv", "above VIN"),
        ("trim_above_vin.csv", "above VIN"),
        ("trim_cut_short.csv", "newline"),
        ("trim_latin1.csv", "not UTF-8"),
        ("trim_utf16.csv", "not UTF-8"),
        ("trim_utf16le.csv", "not UTF-8"),
        ("trim_hidden_header.csv", "'\\u200bdie'"),
    ],
)
def test_garbled_file_is_refused(name, message, tmp_path, capsys):
    status, output = run_trim(name, tmp_path)
    assert status != 0
    assert not output.exists()
    assert message in capsys.readouterr().err


def test_missing_file_is_refused(tmp_path, capsys):
    status, output = run_trim("no_such_file.csv", tmp_path)
    assert status != 0
    assert not output.exists()


# CENTRING TARGET
TYPICAL_WINDOW_V = {"10u": 1.19842, "1m": 1.19631, "10m": 1.19437}  # reg bench, tt, code 16, schematic


def test_target_centres_the_typical_load_window():
    window = TYPICAL_WINDOW_V
    offset = window["1m"] - 0.5 * (window["10u"] + window["10m"])
    assert trim.LOAD_WINDOW_OFFSET_V == pytest.approx(offset, abs=0.05e-3)
    assert trim.TARGET_V == pytest.approx(divider.VOUT_NOMINAL_V + offset, abs=0.05e-3)


def test_trimmed_window_straddles_nominal():
    window = TYPICAL_WINDOW_V
    code, predicted, _ = trim.choose_code(window["1m"], divider.CODE_NOMINAL)
    scale = predicted / window["1m"]
    light, full = window["10u"] * scale, window["10m"] * scale
    assert full < divider.VOUT_NOMINAL_V < light
    assert abs(0.5 * (light + full) - divider.VOUT_NOMINAL_V) <= 0.5 * LSB_V


# BOUNDS
def test_die_step_follows_the_reading():
    assert trim.die_step(1.25, 16) == pytest.approx(2.5e-3)
    assert trim.die_step(1.2 * (1 - 6 * divider.LSB_FRACTION), 10) == pytest.approx(2.4e-3)


def test_half_step_on_both_sides(tmp_path):
    status, output = run_trim("trim_half_step.csv", tmp_path)
    assert status == 0
    codes = {die: row["code"] for die, row in read_codes(output).items()}
    assert codes == {
        "w02_d001": "12",  # 0.45 of a step above code 12
        "w02_d002": "13",  # 0.55
        "w02_d003": "12",  # 0.499, more than half the nominal LSB on this die
        "w02_d004": "16",
        "w02_d005": "0",  # 0.45 of a step beyond code 0
        "w02_d006": "",  # 0.55
        "w02_d007": "31",
        "w02_d008": "",
        "w02_d009": "20",
    }


def test_every_reading_inside_the_span_is_trimmed():
    low = trim.TARGET_V / (1 + divider.LSB_FRACTION * (divider.CODES - 1 - divider.CODE_NOMINAL))
    high = trim.TARGET_V / (1 - divider.LSB_FRACTION * divider.CODE_NOMINAL)
    rejected = [
        reading for reading in np.linspace(low, high, 76801)
        if trim.choose_code(reading, divider.CODE_NOMINAL)[0] is None
    ]
    assert rejected == []


def test_reading_exactly_between_two_codes_is_trimmed():
    for code_measured in range(divider.CODES):
        for position in np.arange(-0.5, divider.CODES - 1):
            reading = trim.TARGET_V / (1 + divider.LSB_FRACTION * (position - divider.CODE_NOMINAL))
            reading *= 1 + divider.LSB_FRACTION * (code_measured - divider.CODE_NOMINAL)
            code, _, _ = trim.choose_code(reading, code_measured)
            assert code is not None


def test_edges_of_the_trim_point_are_accepted(tmp_path):
    status, output = run_trim("trim_point_edges.csv", tmp_path)
    assert status == 0
    assert {row["code"] for row in read_codes(output).values()} == {"15"}


# SHORTED DIES
def test_shorted_dies_are_rejected_alone(tmp_path):
    status, output = run_trim("trim_shorted.csv", tmp_path)
    assert status == 0
    codes = read_codes(output)
    reasons = {die: row["reason"].split(":")[0] for die, row in codes.items() if row["status"] == "rejected"}
    assert reasons == {
        "w04_d001": "output shorted",
        "w04_d002": "output shorted",
        "w04_d003": "output shorted",
        "w04_d004": "output shorted",
        "w04_d005": "output shorted",
        "w04_d006": "outside the trim span",
        "w04_d007": "pass device shorted",
        "w04_d008": "pass device shorted",
        "w04_d009": "outside the trim span",
    }
    assert codes["w04_d010"]["code"] == "15"


def test_reading_that_cannot_be_scaled_is_an_error():
    with pytest.raises(ValueError):
        trim.choose_code(0.0, 16)
    with pytest.raises(ValueError):
        trim.choose_code(-1.2, 16)


# FILE HANDLING
def test_byte_order_mark_is_read(tmp_path):
    status, output = run_trim("trim_bom.csv", tmp_path)
    assert status == 0
    assert read_codes(output)["w05_d001"]["code"] == "15"


def test_refusal_removes_an_old_table(tmp_path):
    output = tmp_path / "codes.csv"
    output.write_text("die,code\nold,3\n")
    assert trim.main([str(CASES / "trim_cut_short.csv"), "-o", str(output)]) != 0
    assert not output.exists()


@pytest.mark.parametrize("spelling", ["same", "dotted", "link"])
def test_table_over_the_tester_file_is_refused(spelling, tmp_path):
    tester = tmp_path / "lot.csv"
    tester.write_bytes((CASES / "trim_good.csv").read_bytes())
    output = {
        "same": tester,
        "dotted": pathlib.Path(f"{tmp_path}/../{tmp_path.name}/./lot.csv"),
        "link": tmp_path / "codes.csv",
    }[spelling]
    if spelling == "link":
        output.symlink_to(tester)
    assert trim.main([str(tester), "-o", str(output)]) != 0
    assert tester.read_bytes() == (CASES / "trim_good.csv").read_bytes()


def test_failed_replace_leaves_no_temporary_file(tmp_path, monkeypatch):
    def refuse(source, destination):
        raise PermissionError("replace refused")

    monkeypatch.setattr(trim.os, "replace", refuse)
    status, output = run_trim("trim_good.csv", tmp_path)
    assert status != 0
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o027, 0o640), (0o002, 0o664)])
def test_table_follows_the_umask(mask, mode, tmp_path):
    previous = os.umask(mask)
    try:
        status, output = run_trim("trim_good.csv", tmp_path)
    finally:
        os.umask(previous)
    assert status == 0
    assert stat.S_IMODE(output.stat().st_mode) == mode
