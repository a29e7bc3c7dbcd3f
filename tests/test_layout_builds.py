import hashlib
import subprocess
import sys
from pathlib import Path

DRAW_CORE = Path(__file__).resolve().parents[1] / "layout" / "kaylo_core.py"


# BUILDS SIDE BY SIDE
# signoff builds planted faults at once, and the kit's PCell library once shared fixed temp names.
def test_three_core_builds_at_once_give_one_gds(tmp_path):
    folders = [tmp_path / f"build{index}" for index in range(3)]
    builds = []
    for folder in folders:
        folder.mkdir()
        builds.append(subprocess.Popen([sys.executable, str(DRAW_CORE), "-o", "kaylo_core.gds"], cwd=folder,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True))
    logs = [build.communicate(timeout=300)[0] for build in builds]
    for build, log in zip(builds, logs):
        assert build.returncode == 0, log
    digests = {hashlib.sha256((folder / "kaylo_core.gds").read_bytes()).hexdigest() for folder in folders}
    assert len(digests) == 1
