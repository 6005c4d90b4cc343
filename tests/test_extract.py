import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from oltrig.extract import ExtractError, extract, order_ports
from oltrig.layers import kit_layers

ROOT = Path(__file__).resolve().parents[1]
CELL = "oltrig_stack_finger"
SCHEMATIC = ROOT / "schematic" / f"{CELL}.spice"
PORTS = ["pad", "gate_top", "gate_bottom", "trig", "iovss"]


@pytest.fixture
def finger_gds(built_gds):
    return built_gds[CELL]


def environment(**changes):
    return dict(os.environ, **changes)


def run_cli(*arguments, **changes):
    return subprocess.run(
        [sys.executable, "-m", "oltrig.extract", *arguments],
        cwd=ROOT, env=environment(**changes), capture_output=True, text=True,
    )


# BUILT FINGER

def test_finger_extracts_in_schematic_order(tmp_path, finger_gds):
    out = tmp_path / "finger.spice"
    extract(finger_gds, CELL, SCHEMATIC, out)
    text = out.read_text()
    assert f".subckt {CELL} {' '.join(PORTS)}" in text
    devices = [line for line in text.splitlines() if line.startswith("X") and "sg13_hv_nmos" in line]
    assert len(devices) == 4
    assert all(" w=24u l=0.6u" in line for line in devices)


def test_copy_for_magic_has_no_salblock(tmp_path, finger_gds):
    extract(finger_gds, CELL, SCHEMATIC, tmp_path / "finger.spice")
    source = kdb.Layout()
    source.read(str(finger_gds))
    assert source.find_layer(*kit_layers().number("SalBlock")) is not None
    copy = kdb.Layout()
    copy.read(str(tmp_path / f"{CELL}.run" / f"{CELL}.gds"))
    index = copy.find_layer(*kit_layers().number("SalBlock"))
    assert index is None or kdb.Region(copy.top_cell().begin_shapes_rec(index)).is_empty()


# PORT ORDER

def test_ports_reordered():
    text = f"* x\n.subckt {CELL} iovss pad trig gate_bottom gate_top\nX0 a b c d e\n.ends\n"
    assert f".subckt {CELL} {' '.join(PORTS)}\n" in order_ports(text, CELL, PORTS)


@pytest.mark.parametrize(
    "subcircuits, message",
    [
        ([f".subckt {CELL} pad gate_top gate_bottom trig"], "differ from the schematic"),
        ([f".subckt {CELL} pad gate_top gate_bottom trig iovss extra"], "differ from the schematic"),
        ([], "0 .subckt lines"),
        ([f".subckt {CELL} pad gate_top gate_bottom trig iovss"] * 2, "2 .subckt lines"),
    ],
    ids=["port-missing", "port-extra", "no-subcircuit", "two-subcircuits"],
)
def test_bad_port_lists_fail(subcircuits, message):
    text = "".join(f"{line}\n.ends\n" for line in subcircuits)
    with pytest.raises(ExtractError, match=message):
        order_ports(text, CELL, PORTS)


# BAD INPUT

def test_missing_gds_fails(tmp_path):
    result = run_cli("--gds", str(tmp_path / "absent.gds"), "--cell", CELL, "--schematic", str(SCHEMATIC),
                     "--out", str(tmp_path / "out.spice"))
    assert result.returncode == 1
    assert "does not exist" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    result = run_cli("--gds", str(garbled), "--cell", CELL, "--schematic", str(SCHEMATIC),
                     "--out", str(tmp_path / "out.spice"))
    assert result.returncode == 1
    assert "does not start with a HEADER record" in result.stderr
    assert "Traceback" not in result.stderr


def test_wrong_cell_fails(tmp_path, finger_gds):
    schematic = tmp_path / "nocell.spice"
    schematic.write_text(".subckt nocell a b\n.ends\n")
    result = run_cli("--gds", str(finger_gds), "--cell", "nocell", "--schematic", str(schematic),
                     "--out", str(tmp_path / "out.spice"))
    assert result.returncode == 1
    assert "has no cell nocell" in result.stderr


def test_schematic_with_other_ports_fails(tmp_path, finger_gds):
    schematic = tmp_path / "other.spice"
    schematic.write_text(f".subckt {CELL} pad gate_top gate_bottom trig vss\n.ends\n")
    with pytest.raises(ExtractError, match="differ from the schematic"):
        extract(finger_gds, CELL, schematic, tmp_path / "out.spice")


def test_missing_magic_fails(tmp_path, finger_gds):
    result = run_cli("--gds", str(finger_gds), "--cell", CELL, "--schematic", str(SCHEMATIC),
                     "--out", str(tmp_path / "out.spice"), PATH=str(Path(sys.executable).parent))
    assert result.returncode == 1
    assert "magic is not on PATH" in result.stderr
