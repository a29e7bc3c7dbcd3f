import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("startup_post", ROOT / "benches" / "startup_post.py")
startup_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(startup_post)


def test_peak_input_current(tmp_path):
    # The source reports current into its positive node, so the draw is the most negative value.
    shutil.copy(CASES / "startup_light_current.txt", tmp_path / "startup_light.txt")
    assert startup_post.peak_input_current(tmp_path, "light") == pytest.approx(55e-3, rel=1e-9)


def test_a_missing_supply_current_fails(tmp_path):
    shutil.copy(CASES / "startup_light_no_current.txt", tmp_path / "startup_light.txt")
    with pytest.raises(KeyError):
        startup_post.peak_input_current(tmp_path, "light")
