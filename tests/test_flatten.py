from pathlib import Path

import pytest

from conftest import TRIGGER_LIBRARIES
from oltrig.flatten import FlattenError, flatten
from oltrig.netlist import read_subcircuit

CASES = Path(__file__).resolve().parent / "cases" / "flatten"
CELLS = CASES / "cells.spice"
TOP = CASES / "top.spice"


def lines_of(tmp_path, paths, cell):
    path = tmp_path / "flat.spice"
    path.write_text(flatten(paths, cell))
    subcircuit = read_subcircuit(path, "top")
    return subcircuit.ports, [" ".join(statement.tokens) for statement in subcircuit.statements]


# FLATTENING

def test_nested_instances_take_their_path(tmp_path):
    ports, lines = lines_of(tmp_path, [CELLS, TOP], "top")
    assert ports == ("p", "q")
    assert lines == [
        "xouter.xfirst.xn p q xouter.xfirst.mid 0 sg13_hv_nmos w=1u l=0.6u ng=1",
        "cxouter.xfirst.mid xouter.xfirst.mid 0 1f",
        "xouter.xsecond.xn q side xouter.xsecond.mid 0 sg13_hv_nmos w=1u l=0.6u ng=1",
        "cxouter.xsecond.mid xouter.xsecond.mid 0 1f",
        "rxouter.link p gnd 1k",
        "xtap side 0 ptap1",
    ]


def test_order_of_files_does_not_matter(tmp_path):
    assert lines_of(tmp_path, [CELLS, TOP], "top") == lines_of(tmp_path, [TOP, CELLS], "top")


def test_names_are_matched_in_any_case(tmp_path):
    assert lines_of(tmp_path, [CELLS, TOP], "TOP")[1] == lines_of(tmp_path, [CELLS, TOP], "top")[1]


def test_flat_cell_simulates_as_the_hierarchy(tmp_path, spice_models, plain_ngspice):
    header = spice_models(libraries=TRIGGER_LIBRARIES)
    flat = tmp_path / "flat_top.spice"
    flat.write_text(flatten([CELLS, TOP], "top").replace(".subckt top", ".subckt flat_top"))
    hierarchy = tmp_path / "hierarchy.spice"
    hierarchy.write_text(CELLS.read_text() + TOP.read_text())
    sources = "vp p 0 2\nvq q 0 1\n"
    circuit = f".include {flat}\nxflat p q flat_top\nxtree p2 q2 top\nvp2 p2 0 2\nvq2 q2 0 1\n" + sources
    flat_value = plain_ngspice(header, hierarchy, circuit, "v(xflat.xouter.xfirst.mid)")
    tree_value = plain_ngspice(header, hierarchy, circuit, "v(xtree.xouter.xfirst.mid)")
    assert flat_value == pytest.approx(tree_value, abs=1e-9)
    assert 0.1 < flat_value < 1.9


# BAD INPUT

@pytest.mark.parametrize(
    "paths, cell, message",
    [
        ([CASES / "twin.spice"], "twin", "also defined"),
        ([CASES / "loop.spice"], "first", "instances itself"),
        ([CASES / "wrong.spice"], "short_instance", "gives 1 nodes to leaf, which has 2 ports"),
        ([CASES / "wrong.spice"], "parameters", "passes parameters to leaf"),
        ([CASES / "wrong.spice"], "source", "cannot flatten Vbias"),
        ([CASES / "wrong.spice"], "behavioural", "cannot flatten Bbias"),
        ([CASES / "open.spice"], "open", "has no .ends"),
        ([CASES / "absent.spice"], "top", "does not exist"),
        ([CELLS], "missing", "no .subckt missing"),
    ],
    ids=["case-twin", "loop", "port-count", "parameters", "source", "behavioural", "no-ends", "missing-file", "missing-cell"],
)
def test_bad_input_fails(paths, cell, message):
    with pytest.raises(FlattenError, match=message):
        flatten(paths, cell)
