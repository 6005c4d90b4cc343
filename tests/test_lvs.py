import subprocess
import sys
from pathlib import Path

import pytest

from oltrig.lvs import LvsError, compare, without_capacitors

ROOT = Path(__file__).resolve().parents[1]
FINGER = "oltrig_stack_finger"
SCHEMATIC = ROOT / "schematic" / f"{FINGER}.spice"

# The finger's extraction as Magic writes it, with one parasitic capacitor.
LAYOUT = f"""* extracted
.subckt {FINGER} pad gate_top gate_bottom trig iovss
X0 iovss gate_bottom a_1# trig sg13_hv_nmos ad=8.16p pd=48.68u as=6p ps=24.5u w=24u l=0.6u
X1 a_1# gate_top pad trig sg13_hv_nmos ad=6p pd=24.5u as=45.12p ps=51.76u w=24u l=0.6u
X2 pad gate_top a_2# trig sg13_hv_nmos ad=45.12p pd=51.76u as=6p ps=24.5u w=24u l=0.6u
X3 a_2# gate_bottom iovss trig sg13_hv_nmos ad=6p pd=24.5u as=8.16p ps=48.68u w=24u l=0.6u
C0 pad trig 7.4f
.ends
"""


def write(folder, text, name="layout.spice"):
    path = folder / name
    path.write_text(text)
    return path


def test_extraction_matches(tmp_path):
    layout = write(tmp_path, LAYOUT)
    assert compare(layout, [SCHEMATIC], FINGER, tmp_path / "run") == "Final result: Circuits match uniquely."


def test_capacitors_left_out():
    assert "C0" not in without_capacitors(LAYOUT)
    assert "X3" in without_capacitors(LAYOUT)


# MISMATCHES

@pytest.mark.parametrize(
    "old, new, message",
    [
        ("X0 iovss gate_bottom a_1# trig", "X0 iovss gate_bottom a_1# untied", "do not match"),
        ("X1 a_1# gate_top pad", "X1 a_1# gate_bottom pad", "do not match"),
        ("l=0.6u\nX3", "l=0.5u\nX3", "sizes differ"),
        ("X0 iovss gate_bottom a_1# trig sg13_hv_nmos ad=8.16p pd=48.68u as=6p ps=24.5u w=24u",
         "X0 iovss gate_bottom a_1# trig sg13_hv_nmos ad=8.16p pd=48.68u as=6p ps=24.5u w=20u",
         "do not match|sizes differ"),
    ],
    ids=["body-untied", "gates-crossed", "short-channel", "narrow-channel"],
)
def test_mismatch_fails(tmp_path, old, new, message):
    assert old in LAYOUT
    layout = write(tmp_path, LAYOUT.replace(old, new, 1))
    with pytest.raises(LvsError, match=message):
        compare(layout, [SCHEMATIC], FINGER, tmp_path / "run")


# BAD INPUT

def test_missing_layout_fails(tmp_path):
    with pytest.raises(LvsError, match="does not exist"):
        compare(tmp_path / "absent.spice", [SCHEMATIC], FINGER, tmp_path / "run")


def test_missing_schematic_fails(tmp_path):
    layout = write(tmp_path, LAYOUT)
    with pytest.raises(LvsError, match="does not exist"):
        compare(layout, [tmp_path / "absent.spice"], FINGER, tmp_path / "run")


def test_layout_without_the_cell_fails(tmp_path):
    layout = write(tmp_path, LAYOUT.replace(f".subckt {FINGER}", ".subckt other"))
    with pytest.raises(LvsError, match=f"has no .subckt {FINGER}"):
        compare(layout, [SCHEMATIC], FINGER, tmp_path / "run")


def test_garbled_layout_fails(tmp_path):
    layout = tmp_path / "garbled.spice"
    layout.write_bytes(b"\xff\xfe\x00garbled")
    result = subprocess.run(
        [sys.executable, "-m", "oltrig.lvs", "--layout", str(layout), "--schematic", str(SCHEMATIC),
         "--cell", FINGER, "--folder", str(tmp_path / "run")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "cannot read netlist" in result.stderr
    assert "Traceback" not in result.stderr
