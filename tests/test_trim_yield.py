import csv
import math
import pathlib

import pytest

from kaylo import divider, model, trim, trim_yield

CASES = pathlib.Path(__file__).parent / "cases"
GAIN_AT_CODE_16 = 1.0 / divider.ratio(divider.CODE_NOMINAL)


def normal_cdf(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def accepted_readings():
    """Readings at code 16 that the trim can bring within half of the die's own step of its target."""
    highest = divider.vout(divider.CODES - 1) / divider.VOUT_NOMINAL_V
    lowest = divider.vout(0) / divider.VOUT_NOMINAL_V
    half = divider.LSB_FRACTION / 2
    return trim.TARGET_V / (highest + half), trim.TARGET_V / (lowest - half)


# NO SPREAD
# The line term alone sets the error after trim: 0.3 V below the trim point, it is -0.4 L at code 16.
@pytest.mark.parametrize("line, inside", [(0.0125, True), (-0.0125, True), (0.03, False), (-0.03, False)])
def test_systematic_error_gives_all_or_nothing(make_blocks, tmp_path, line, inside):
    result = trim_yield.run(make_blocks(line_v_per_v=line), tmp_path, dies=50)
    assert result.yield_pct == (100.0 if inside else 0.0)
    assert result.passed == (50 if inside else 0)
    assert result.rejected == 0
    assert result.dies == 50
    assert result.worst_error_v == pytest.approx(-0.4 * line, abs=2e-5)
    assert result.worst_where[0] == 1.5


# SPREAD WITH A KNOWN SHARE
def test_offset_spread_rejects_its_tails(make_blocks, tmp_path):
    sigma = 0.020
    low, high = accepted_readings()
    to_shift = 1.0 / GAIN_AT_CODE_16
    expected = normal_cdf((high - 1.2) * to_shift / sigma) - normal_cdf((low - 1.2) * to_shift / sigma)
    assert 0.8 < expected < 0.9

    result = trim_yield.run(make_blocks(vos_sigma_v=sigma), tmp_path, dies=3000)
    assert result.yield_pct == pytest.approx(100 * expected, abs=2.5)
    assert result.passed + result.rejected == result.dies
    assert abs(result.worst_error_v) < 0.5 * divider.LSB_FRACTION * 1.25 + 0.1e-3


def test_ratio_spread_rejects_its_tails(make_blocks, tmp_path):
    sigma = 0.02
    low, high = accepted_readings()
    expected = normal_cdf((1.2 / low - 1) / sigma) - normal_cdf((1.2 / high - 1) / sigma)
    assert 0.85 < expected < 0.93

    result = trim_yield.run(make_blocks(ratio_sigma=sigma), tmp_path, dies=3000)
    assert result.yield_pct == pytest.approx(100 * expected, abs=2.5)
    assert result.passed + result.rejected == result.dies


def test_trim_residual_sets_the_share_near_the_edge(make_blocks, tmp_path):
    # 9.4 mV low at 1.5 V before trim, and the target is 0.1 mV below 1.200 V, so a die fails when
    # the trim leaves it more than 0.5 mV low. The residual spreads evenly over one step (2.4 mV)
    # around the target, so 0.7 mV of it fails.
    blocks = make_blocks(line_v_per_v=0.0094 / 0.4, vos_sigma_v=0.005)
    result = trim_yield.run(blocks, tmp_path, dies=3000)
    assert result.rejected == 0
    assert result.yield_pct == pytest.approx(100 * (1 - 0.7 / 2.4), abs=4)
    assert -0.0109 < result.worst_error_v < -0.0100


# SEEDS
def test_same_seed_repeats_exactly(make_blocks, tmp_path):
    blocks = make_blocks(line_v_per_v=0.02, vos_sigma_v=0.005, ratio_sigma=0.002)
    first = trim_yield.run(blocks, tmp_path / "first", dies=300, seed=7)
    second = trim_yield.run(blocks, tmp_path / "second", dies=300, seed=7)
    assert first == second
    for name in (trim_yield.TESTER_FILE, trim_yield.CODE_TABLE, trim_yield.DIE_TABLE):
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes()


def test_another_seed_differs(make_blocks, tmp_path):
    blocks = make_blocks(line_v_per_v=0.02, vos_sigma_v=0.005, ratio_sigma=0.002)
    first = trim_yield.run(blocks, tmp_path / "first", dies=300, seed=1)
    second = trim_yield.run(blocks, tmp_path / "second", dies=300, seed=2)
    assert first.worst_error_v != second.worst_error_v
    assert (tmp_path / "first" / trim_yield.TESTER_FILE).read_bytes() != (tmp_path / "second" / trim_yield.TESTER_FILE).read_bytes()


# WORST DIE
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_die_is_the_largest_error(make_blocks, tmp_path, sign, order):
    # Readings 0.9 mV and 0.6 mV of opposite sign from 1.200 V stay at code 16, so each keeps its own.
    lot = [
        trim_yield.Die("large", sign * 0.9e-3 / GAIN_AT_CODE_16, 1.0),
        trim_yield.Die("small", -sign * 0.6e-3 / GAIN_AT_CODE_16, 1.0),
    ][::order]
    result = trim_yield.evaluate(make_blocks(), lot, tmp_path)
    assert result.worst_die == "large"
    assert result.worst_error_v == pytest.approx(sign * 0.9e-3, abs=2e-5)
    assert result.yield_pct == 100.0


@pytest.mark.parametrize("judged", [
    [("a", 3e-3, None), ("b", -5e-3, None)],
    [("b", -5e-3, None), ("a", 3e-3, None)],
    [("a", -3e-3, None), ("b", 5e-3, None)],
    [("b", 5e-3, None), ("a", -3e-3, None)],
])
def test_worst_of_takes_the_largest_magnitude(judged):
    assert trim_yield.worst_of(judged)[0] == "b"


# REJECTED DIES
def test_rejected_die_counts_as_a_fail(make_blocks, tmp_path):
    lot = [trim_yield.Die("good", 0.0, 1.0), trim_yield.Die("far", 0.060, 1.0), trim_yield.Die("near", 0.3e-3, 1.0)]
    result = trim_yield.evaluate(make_blocks(), lot, tmp_path)
    assert (result.passed, result.rejected, result.dies) == (2, 1, 3)
    assert result.yield_pct == pytest.approx(200 / 3)
    assert result.worst_die == "near"
    with open(tmp_path / trim_yield.DIE_TABLE, newline="") as handle:
        status = {row["die"]: row["status"] for row in csv.DictReader(handle)}
    assert status == {"good": "pass", "far": "rejected", "near": "pass"}


def test_every_die_rejected_gives_zero(make_blocks, tmp_path):
    result = trim_yield.evaluate(make_blocks(), [trim_yield.Die("far", 0.060, 1.0)], tmp_path)
    assert (result.yield_pct, result.passed, result.rejected) == (0.0, 0, 1)
    assert result.worst_where is None
    assert "rejected" in trim_yield.describe(result)[1]


# TESTER FILE
def test_tester_file_holds_the_trim_point(make_blocks, tmp_path):
    trim_yield.run(make_blocks(vos_sigma_v=0.002), tmp_path, dies=120)
    with open(tmp_path / trim_yield.TESTER_FILE, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 120
    assert len({row["die"] for row in rows}) == 120
    for row in rows:
        assert float(row["vin_v"]) == trim.TRIM_VIN_V
        assert float(row["temp_c"]) == trim.TRIM_TEMP_C
        assert float(row["load_a"]) == trim.TRIM_LOAD_A
        assert int(row["code"]) == divider.CODE_NOMINAL
    assert trim.read_tester_file(tmp_path / trim_yield.TESTER_FILE)


@pytest.mark.parametrize("dies", [0, -5, 2.5])
def test_empty_lot_is_refused(make_blocks, tmp_path, dies):
    with pytest.raises(trim_yield.YieldError):
        trim_yield.run(make_blocks(), tmp_path, dies=dies)


def test_refused_tester_file_fails(make_blocks, tmp_path):
    # An output above VIN is no reading at all, so the trim refuses the lot and the yield must not stand.
    lot = [trim_yield.Die("good", 0.0, 1.0), trim_yield.Die("open", 0.0, 0.5)]
    with pytest.raises(trim_yield.YieldError, match="refused"):
        trim_yield.evaluate(make_blocks(), lot, tmp_path)


# COMMAND LINE
# The model's reader is replaced where the file must be good, so that these tests do not depend on
# the layout of the file; the bad files fail in any reader of JSON.
def test_command_prints_the_yield(make_blocks, tmp_path, capsys, monkeypatch):
    blocks = make_blocks(line_v_per_v=0.0125, vos_sigma_v=0.002)
    monkeypatch.setattr(model, "read_blocks", lambda path: blocks)
    status = trim_yield.main(["model_blocks.json", "--dies", "100", "--seed", "3", "--out", str(tmp_path / "lot")])
    out = capsys.readouterr().out
    assert status == 0
    assert "yield_pct = 100" in out
    assert "worst die die" in out
    assert (tmp_path / "lot" / trim_yield.DIE_TABLE).exists()


def test_refused_lot_fails_the_command(make_blocks, tmp_path, capsys, monkeypatch):
    # Every die reads 2.0 V at 1.8 V, above its supply.
    blocks = make_blocks(vos_v=0.6)
    monkeypatch.setattr(model, "read_blocks", lambda path: blocks)
    assert trim_yield.main(["model_blocks.json", "--dies", "100", "--out", str(tmp_path / "lot")]) != 0
    assert "refused" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "not json\n", "[]\n", "{}\n", '{"corner": "tt"}\n'])
def test_garbled_blocks_file_fails(tmp_path, capsys, text):
    blocks = tmp_path / "model_blocks.json"
    blocks.write_text(text)
    status = trim_yield.main([str(blocks), "--dies", "10", "--out", str(tmp_path / "lot")])
    assert status != 0
    assert "trim_yield:" in capsys.readouterr().err
    assert not (tmp_path / "lot" / trim_yield.DIE_TABLE).exists()


@pytest.mark.parametrize("path", [CASES / "model_blocks_cut.json", CASES / "absent.json"])
def test_missing_or_cut_blocks_file_fails(tmp_path, capsys, path):
    status = trim_yield.main([str(path), "--out", str(tmp_path / "lot")])
    assert status != 0
    assert "trim_yield:" in capsys.readouterr().err


def test_worst_of_keeps_the_first_on_a_tie():
    assert trim_yield.worst_of([("a", 3e-3, None), ("b", -3e-3, None)])[0] == "a"
