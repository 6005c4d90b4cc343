import pytest

from oltrig.spice import SpiceError
from oltrig.stress import FLOATING
from oltrig.sweep import SWEEP_STEPS, read_sweep, write_sweep_deck

PORTS = ("pad", "well", "iovdd")


def test_floating_port_has_no_source(tmp_path):
    deck = tmp_path / "sweep.sp"
    write_sweep_deck(deck, tmp_path / "h.spice", tmp_path / "n.spice", "cell", PORTS,
                     {"pad": 0.0, "well": FLOATING, "iovdd": 3.3}, "pad", ("v(pad)", "i(vpad)"), ("option vntol=1e-9",))
    lines = deck.read_text().splitlines()
    assert "vpad pad 0 dc 0.0" in lines and "viovdd iovdd 0 dc 3.3" in lines
    assert not any(line.startswith("vwell") for line in lines)
    assert lines.index("option vntol=1e-9") < lines.index("dc vpad 0 12.0 0.01")


@pytest.mark.parametrize(
    "voltages, swept, message",
    [
        ({"pad": 0.0, "iovdd": 3.3}, "pad", r"no voltage to \['well'\]"),
        ({"pad": 0.0, "well": FLOATING, "iovdd": 3.3, "trig": 0.0}, "pad", r"drives \['trig'\]"),
        ({"pad": 0.0, "well": FLOATING, "iovdd": 3.3}, "well", "cannot sweep well"),
        ({"pad": 0.0, "well": FLOATING, "iovdd": 3.3}, "anode", "cannot sweep anode"),
    ],
    ids=["missing-port", "unknown-port", "floating-swept", "swept-not-a-port"],
)
def test_bad_sweep_fails(tmp_path, voltages, swept, message):
    with pytest.raises(SpiceError, match=message):
        write_sweep_deck(tmp_path / "sweep.sp", "h", "n", "cell", PORTS, voltages, swept, ("v(pad)",))


def raw_text(points, names=("v(pad)", "i(vpad)")):
    lines = ["Title: sweep", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index in range(points):
        lines.append(f" {index}\t" + "\t".join(str(0.01 * index) for _ in names))
    return "\n".join(lines) + "\n"


def test_full_sweep_is_read(tmp_path):
    raw = tmp_path / "sweep.raw"
    raw.write_text(raw_text(SWEEP_STEPS + 1))
    assert len(read_sweep(raw, ("v(pad)", "i(vpad)"))["i(vpad)"]) == SWEEP_STEPS + 1


@pytest.mark.parametrize(
    "text, message",
    [
        (raw_text(SWEEP_STEPS), f"holds {SWEEP_STEPS} points, not {SWEEP_STEPS + 1}"),
        (raw_text(SWEEP_STEPS + 1, ("v(pad)",)), r"lacks i\(vpad\)"),
        (raw_text(SWEEP_STEPS + 1).replace("No. Points", "Points"), "does not say how many points"),
    ],
    ids=["short", "missing-column", "garbled"],
)
def test_bad_sweep_result_fails(tmp_path, text, message):
    raw = tmp_path / "sweep.raw"
    raw.write_text(text)
    with pytest.raises(SpiceError, match=message):
        read_sweep(raw, ("v(pad)", "i(vpad)"))


def test_missing_sweep_result_fails(tmp_path):
    with pytest.raises(SpiceError, match="no ngspice result"):
        read_sweep(tmp_path / "absent.raw", ("v(pad)",))


def test_starting_guess_only_on_floating_ports(tmp_path):
    deck = tmp_path / "sweep.sp"
    voltages = {"pad": 0.0, "well": FLOATING, "iovdd": 3.3}
    write_sweep_deck(deck, "h", "n", "cell", PORTS, voltages, "pad", ("v(pad)",), nodesets={"well": 3.3})
    assert ".nodeset v(well)=3.3" in deck.read_text().splitlines()
    for port in ("iovdd", "trig"):
        with pytest.raises(SpiceError, match="not floating ports"):
            write_sweep_deck(deck, "h", "n", "cell", PORTS, voltages, "pad", ("v(pad)",), nodesets={port: 3.3})
