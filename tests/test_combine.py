from pathlib import Path

import pytest

from oltrig.combine import CombineError, Part, join
from oltrig.netlist import read_subcircuit

CASES = Path(__file__).resolve().parent / "cases" / "combine"
FIRST = Part(str(CASES / "first.spice"), "first", "one", {"a": "x", "b": "y"})
SECOND = Part(str(CASES / "second.spice"), "second", "two", {"c": "x", "d": "z"})


def joined(tmp_path, parts, ports=("x", "y", "z")):
    path = tmp_path / "joined.spice"
    path.write_text(join(parts, "joined", ports))
    return read_subcircuit(path, "joined")


# JOINING

def test_parts_are_joined_with_their_inner_nets_apart(tmp_path):
    cell = joined(tmp_path, [FIRST, SECOND])
    lines = [" ".join(statement.tokens) for statement in cell.statements]
    assert cell.ports == ("x", "y", "z")
    assert lines == [
        "Xone_1 x one_inner y y sg13_hv_nmos w=1u l=0.6u ng=1",
        "Cone_1 one_inner 0 1f",
        "Xtwo_1 x z two_inner z sg13_hv_pmos w=1u l=0.5u ng=1",
        "Rtwo_1 two_inner gnd 1k",
    ]


def test_order_of_parts_changes_only_the_order_of_lines(tmp_path):
    forward = joined(tmp_path, [FIRST, SECOND]).statements
    backward = joined(tmp_path, [SECOND, FIRST]).statements
    assert sorted(statement.tokens for statement in forward) == sorted(statement.tokens for statement in backward)


# BAD PARTS

@pytest.mark.parametrize(
    "parts, ports, message",
    [
        ([Part(FIRST.netlist, "first", "one", {"a": "x"}), SECOND], ("x", "y", "z"), r"ports \['b'\] are not connected"),
        ([Part(FIRST.netlist, "first", "one", {"a": "x", "b": "y", "e": "z"}), SECOND], ("x", "y", "z"), r"\['e'\] are not its ports"),
        ([Part(FIRST.netlist, "first", "one", {"a": "x", "b": "w"}), SECOND], ("x", "y", "z"), "connects to w, not ports"),
        ([FIRST, Part(SECOND.netlist, "second", "one", SECOND.connections)], ("x", "y", "z"), "repeat a prefix"),
        ([FIRST, SECOND], ("x", "y", "z", "spare"), "no part connects to port spare"),
        ([FIRST, SECOND], ("x", "y", "y", "z"), "repeats a port"),
        ([FIRST, Part(str(CASES / "element.spice"), "element", "two", {"a": "x", "b": "z"})], ("x", "y", "z"), "cannot place M1"),
        ([FIRST, Part(str(CASES / "clash.spice"), "clash", "two", {"a": "x", "b": "z"})], ("x", "y", "z", "two_side"), "would become port two_side"),
        ([FIRST, Part(str(CASES / "absent.spice"), "second", "two", {"c": "x", "d": "z"})], ("x", "y", "z"), "does not exist"),
        ([FIRST, Part(SECOND.netlist, "third", "two", {"c": "x", "d": "z"})], ("x", "y", "z"), "has no .subckt third"),
    ],
    ids=[
        "unconnected-port", "unknown-port", "stray-net", "repeated-prefix", "idle-port", "repeated-port",
        "other-element", "inner-net-clash", "missing-netlist", "missing-cell",
    ],
)
def test_bad_parts_fail(parts, ports, message):
    with pytest.raises(CombineError, match=message):
        join(parts, "joined", ports)


def test_garbled_part_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt first a b\nX1 a b sg13_hv_nmos w=1u l 0.6u\n.ends\n")
    with pytest.raises(CombineError, match="after the parameters"):
        join([Part(str(garbled), "first", "one", {"a": "x", "b": "y"}), SECOND], "joined", ("x", "y", "z"))
