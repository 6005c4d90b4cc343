import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

KIT = "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MOS_LIBRARIES = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"))
TRIGGER_LIBRARIES = MOS_LIBRARIES + (("cornerRES.lib", "res_typ"), ("cornerHBT.lib", "hbt_typ"))
DIODE_LIBRARY = (("cornerDIO.lib", "dio_tt"),)
PULLUP_LIBRARIES = MOS_LIBRARIES + DIODE_LIBRARY
WELLFED_LIBRARIES = TRIGGER_LIBRARIES + DIODE_LIBRARY


# KIT MODELS FOR NGSPICE
# signoff gives its benches a model header and a .spiceinit that loads the
# kit's OSDI models. Tests that run ngspice outside signoff write their own.

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    if not folder.is_dir():
        pytest.fail(f"kit ngspice folder not found: {folder}")
    return folder


@pytest.fixture
def spice_models(tmp_path, monkeypatch):
    def write(temp=27, libraries=MOS_LIBRARIES):
        kit = kit_folder()
        folder = tmp_path / f"models_{temp}_{len(libraries)}"
        folder.mkdir(parents=True, exist_ok=True)
        init = ["set num_threads=1", "set ng_nomodcheck"]
        init += [f"osdi {kit / 'osdi' / name}" for name in OSDI]
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        header = folder / "header.spice"
        lines = [f".lib {kit / 'models' / library} {section}" for library, section in libraries]
        header.write_text("\n".join(lines + [f".temp {temp}"]) + "\n")
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
        return header

    return write


@pytest.fixture
def header(spice_models):
    return spice_models()


# FAKE NGSPICE RESULTS
# A stand-in for run_deck that writes the given raw text beside the deck, or
# nothing, so a reader meets a garbled or a missing result.

def writes_result(text):
    def run(deck, point, run="the run"):
        if text is not None:
            Path(deck).with_suffix(".raw").write_text(text)
    return run


# PLAIN DECKS
# A second simulation for the figures of our own code: a short deck that
# prints one expression, read without the code under test.

@pytest.fixture
def plain_ngspice(tmp_path):
    def run(header, netlist, circuit, expression):
        deck = tmp_path / "plain.sp"
        deck.write_text(
            "plain deck\n"
            f".include {header}\n.include {netlist}\n{circuit}\n"
            f".control\nop\nprint {expression}\n.endc\n.end\n"
        )
        output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
        assert output.returncode == 0, output.stdout + output.stderr
        printed = [line for line in output.stdout.splitlines() if line.strip().startswith(expression)]
        assert len(printed) == 1, output.stdout
        return float(printed[0].split("=")[1])

    return run


# PAD CAPACITANCE FROM CHARGE
# A second simulation of the AC capacitance: the node is stepped by a few mV
# and the current integrated over a window far shorter than any subthreshold
# settling, as for the 1 MHz AC run, so both see the same junctions.

@pytest.fixture
def charged_capacitance(tmp_path):
    def run(header, netlist, circuit, source, low, high):
        deck = tmp_path / "charge.sp"
        deck.write_text(
            "node charge over a small step\n"
            f".include {header}\n.include {netlist}\n{circuit}\n"
            f"v{source} {source} 0 pwl(0 {low} 2n {low} 3n {high})\n"
            f".control\ntran 10p 20n\nmeas tran charge integ i(v{source}) from=0 to=20n\n.endc\n.end\n"
        )
        output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
        assert output.returncode == 0, output.stdout + output.stderr
        found = re.findall(r"^charge\s*=\s*(\S+)", output.stdout, re.MULTILINE)
        assert len(found) == 1, output.stdout
        return -float(found[0]) / (high - low)

    return run


# BENCH COMMANDS
# A bench run as signoff runs it, with the environment changed as asked
# (None removes a variable).

@pytest.fixture
def run_bench(tmp_path):
    def run(module, netlist, arguments=(), **changes):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update({
            "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_VDDIO": "3.3",
            "SIGNOFF_VTOL": "5.5",
            "SIGNOFF_ION": "1e-06",
        })
        for key, value in changes.items():
            if value is None:
                environment.pop(key)
            else:
                environment[key] = value
        root = Path(__file__).resolve().parents[1]
        return subprocess.run(
            [sys.executable, "-m", module, *arguments], cwd=root, env=environment, capture_output=True, text=True
        )

    return run


# MAGIC BUILDS
# pytest runs before `make views`, so tests draw cells with the Makefile's
# Magic command, BUILD pointing to their own folder.

ROOT = Path(__file__).resolve().parents[1]


def magic_command(script):
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic not found on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    magicrc = Path(root) / KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not magicrc.is_file():
        pytest.fail(f"Magic startup file not found: {magicrc}")
    return [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)]


def build_cell(layout, cell, build):
    result = subprocess.run(
        magic_command(Path(layout) / f"{cell}.tcl"),
        cwd=Path(build).parent,
        env=dict(os.environ, BUILD=str(build)),
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        timeout=300,
    )
    gds = Path(build) / "gds" / f"{cell}.gds"
    if result.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
        pytest.fail(f"Magic wrote no {gds.name}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return gds


@pytest.fixture(scope="session")
def built_gds(tmp_path_factory):
    build = tmp_path_factory.mktemp("views") / "build"
    return {cell: build_cell(ROOT / "layout", cell, build) for cell in ("oltrig_stack_finger", "oltrig_stack_array")}


# EXTRACTED NETLISTS
# The benches and the Eq. (1) study run on the netlists that `signoff
# extract` writes. Tests make them with the Makefile's rules and fail when
# they cannot be made.

def make_file(target):
    made = subprocess.run(["make", target], cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0:
        pytest.fail(f"make {target} failed:\n{made.stdout}{made.stderr}")
    path = ROOT / target
    if not path.is_file():
        pytest.fail(f"make {target} left no {path.name}")
    return path


@pytest.fixture(scope="session")
def signoff_netlist():
    return lambda cell: make_file(f"build/extracted/{cell}.spice")


# The pull-up's benches size its well junction from the GDS that make builds.
@pytest.fixture(scope="session")
def pullup_gds():
    return make_file("build/gds/oltrig_pullup.gds")
