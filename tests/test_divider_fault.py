import pathlib
import shutil
import subprocess
import sys

import pytest

from kaylo import divider, gen_divider, trim_yield

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "divider_taps_reversed.patch"

# A DIE NEAR THE TT REGULATOR
# 3.7 mV low at 1 mA and code 16 before trim, with an input offset sigma of 1.36 mV.
UNTRIMMED_ERROR_V = -3.7e-3
VOS_SIGMA_V = 1.36e-3


def generated_netlist(folder):
    output = folder / "kaylo_divider.sp"
    subprocess.run(
        [sys.executable, "-m", "kaylo.gen_divider", "--output", str(output)],
        cwd=folder, check=True, capture_output=True,
    )
    return output.read_text()


def copy_of_kaylo(folder):
    shutil.copytree(ROOT / "kaylo", folder / "kaylo", ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def patched_netlist(folder):
    copy_of_kaylo(folder)
    subprocess.run(["git", "apply", str(PATCH)], cwd=folder, check=True, capture_output=True)
    return generated_netlist(folder)


def netlist_ratios(text):
    """Tap ratio V(FB) / V(VOUT) of every code, from the drawn string and the tree's conducting path."""
    height = {"GND": 0.0}
    gates = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[-1].startswith("l=") and fields[4] == "rhigh":
            length = float(fields[-1][2:-1]) * 1e-6
            height[fields[1]] = height[fields[2]] + gen_divider.rhigh_resistance(length, gen_divider.STRING_WIDTH_M)
        if fields and fields[-1] == "kaylo_tgate":
            gates.setdefault(fields[2], []).append((fields[1], fields[3], fields[4]))

    ratios = []
    for code in range(divider.CODES):
        high = {f"TRIMT{bit}" if code >> bit & 1 else f"TRIMB{bit}" for bit in range(gen_divider.LEVELS)}
        node = "FB"
        for _ in range(gen_divider.LEVELS):
            (node,) = [source for source, on, off in gates[node] if on in high and off not in high]
        ratios.append(height[node] / height["VOUT"])
    return ratios


def tt_like(make_blocks, ratios):
    return make_blocks(
        vos_v=UNTRIMMED_ERROR_V * divider.ratio(divider.CODE_NOMINAL), vos_sigma_v=VOS_SIGMA_V, ratios=ratios,
    )


def test_clean_divider_follows_the_table(tmp_path):
    ratios = netlist_ratios(generated_netlist(copy_of_kaylo(tmp_path)))
    assert ratios == pytest.approx(divider.tap_ratios(), rel=5e-6)


def test_patch_reverses_the_taps(tmp_path):
    ratios = netlist_ratios(patched_netlist(tmp_path))
    assert ratios == pytest.approx(divider.tap_ratios()[::-1], rel=5e-6)
    outputs = [divider.VREF_V / ratio for ratio in ratios]
    assert all(higher < lower for lower, higher in zip(outputs, outputs[1:]))


def test_reversed_taps_ruin_the_yield(make_blocks, tmp_path):
    clean = trim_yield.run(tt_like(make_blocks, divider.tap_ratios()), tmp_path / "clean", dies=1000)
    assert clean.yield_pct == 100.0

    reversed_ratios = netlist_ratios(patched_netlist(tmp_path))
    faulty = trim_yield.run(tt_like(make_blocks, reversed_ratios), tmp_path / "faulty", dies=1000)
    assert faulty.yield_pct < 50.0
    assert faulty.worst_error_v < -0.010
