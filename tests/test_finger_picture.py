import os
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib.image
import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = "oltrig_stack_finger"


def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "study.finger_picture", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )


# FINGER GDS
# pytest runs before the views are built in `make test`, so the finger is
# drawn here by its own Magic script into the test's folder.

@pytest.fixture
def finger_gds(tmp_path):
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic not found on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    magicrc = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    build = tmp_path / "build"
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(ROOT / "layout" / f"{CELL}.tcl")]
    output = subprocess.run(
        command, cwd=ROOT, env=dict(os.environ, BUILD=str(build)),
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120,
    )
    gds = build / "gds" / f"{CELL}.gds"
    assert gds.is_file(), output.stdout[-2000:] + output.stderr[-2000:]
    return gds


def test_missing_gds_fails_plainly(tmp_path):
    result = run("--gds", str(tmp_path / "missing.gds"), "--out", str(tmp_path / "finger.png"))
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert "missing.gds" in result.stderr
    assert not (tmp_path / "finger.png").exists()


def test_picture_has_the_asked_width(finger_gds, tmp_path):
    out = tmp_path / "picture" / "finger.png"
    result = run("--gds", str(finger_gds), "--out", str(out), "--width", "400")
    assert result.returncode == 0, result.stderr
    image = matplotlib.image.imread(out)
    height, width = image.shape[:2]
    assert width == 400
    assert height > width
    assert (image[..., :3] < 0.9).any(), "the picture holds only background"
