import dataclasses

import pytest

from benches.trigger import DESIGNS
from oltrig.turnon import Size, read_design
from study.series_device import VARIANTS, variant_netlist
from study.unit_size import design_file


def test_wider_unit_design_reads_back(tmp_path):
    stated = read_design(DESIGNS, "oltrig_trigger_d6")
    wider = dataclasses.replace(stated, unit=Size(4.0, 0.7))
    assert read_design(design_file(tmp_path, wider), "oltrig_trigger_d6") == wider


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_variant_changes_only_the_series_device(variant):
    design = read_design(DESIGNS, "oltrig_trigger_d4")
    built = variant_netlist(design, "cell", None).splitlines()
    changed = variant_netlist(design, "cell", VARIANTS[variant]).splitlines()
    differing = [(old, new) for old, new in zip(built, changed) if old != new]
    assert len(built) == len(changed)
    if VARIANTS[variant] is None:
        assert differing == []
    else:
        assert len(differing) == 1
        assert differing[0][0].startswith("xseries ") and differing[0][1].startswith("xseries ")
        assert "w=10u" in differing[0][1]
