import os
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


def test_missing_gds_fails_plainly(tmp_path):
    result = run("--gds", str(tmp_path / "missing.gds"), "--out", str(tmp_path / "finger.png"))
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert "missing.gds" in result.stderr
    assert not (tmp_path / "finger.png").exists()


def test_picture_has_the_asked_width(built_gds, tmp_path):
    out = tmp_path / "picture" / "finger.png"
    result = run("--gds", str(built_gds[CELL]), "--out", str(out), "--width", "400")
    assert result.returncode == 0, result.stderr
    image = matplotlib.image.imread(out)
    height, width = image.shape[:2]
    assert width == 400
    assert height > width
    assert (image[..., :3] < 0.9).any(), "the picture holds only background"
