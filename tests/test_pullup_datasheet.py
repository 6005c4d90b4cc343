import pytest

from study.pullup_datasheet import PULLUP_COLUMNS, RELEASE_COLUMNS, cells, plot, table
from study.trigger_datasheet import DatasheetError, figures

LOG = "stress_ratio = 1\nbackflow_na = 0.00338575\nwell_lag_v = 1.47718e-09\ngate_lag_v = 5.6e-10\nioh_ma = 4.90728\ncontention_ratio = 1.66667\n"


def make_run(spec, name, text=LOG):
    folder = spec / "pullup_dc" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return folder


def test_cells_are_scaled_and_formatted():
    values = {"stress_ratio": 1.0, "backflow_na": 0.00338575, "well_lag_v": 1.47718e-09, "gate_lag_v": 2.5e-6,
              "ioh_ma": 4.90728, "contention_ratio": 1.66667}
    assert cells(values, PULLUP_COLUMNS) == ["1.000", "0.00339", "0.00148", "2.50", "4.91", "1.667"]


def test_run_without_ion_is_taken(tmp_path):
    for corner in ("tt", "ss", "ff"):
        for temp in (-40, 27, 125):
            for vddio in (3.0, 3.3):
                make_run(tmp_path, f"{corner}_temp_{temp}_vddio_{vddio}")
    lines = table(tmp_path, "title", [("pullup_dc", False, PULLUP_COLUMNS)])
    assert len(lines) == 4 + 18
    assert lines[4] == "| tt | -40 | 3.0 | 1.000 | 0.00339 | 0.00148 | 0.000560 | 4.91 | 1.667 |"


def test_missing_run_fails(tmp_path):
    make_run(tmp_path, "tt_temp_-40_vddio_3.3")
    with pytest.raises(DatasheetError, match="holds 0 runs"):
        table(tmp_path, "title", [("pullup_dc", False, PULLUP_COLUMNS)])


def test_missing_figure_fails(tmp_path):
    make_run(tmp_path, "tt_temp_-40_vddio_3.0", LOG.replace("ioh_ma = 4.90728\n", ""))
    with pytest.raises(DatasheetError, match="lacks ioh_ma"):
        table(tmp_path, "title", [("pullup_dc", False, PULLUP_COLUMNS)])


def test_plot_without_sweep_fails(tmp_path):
    (make_run(tmp_path, "tt_temp_27_vddio_3.3") / "pullup_dc").mkdir()
    with pytest.raises(DatasheetError, match="no ngspice result"):
        plot(tmp_path, tmp_path / "plot.png")


RELEASE_LOG = (
    "stress_ratio = 0.909091\nrelease_low_na = 0.00126\nrelease_near_na = 1.07\nstep_low_na = 0.078\n"
    "step_near_na = 164\nrelease_na = 1.07\nbackflow_na = 164\ngate_lag_v = 8.1e-05\n"
    "edge_stress_ratio = 1.0094\nwell_above_v = 1.026\nwell_forward_v = 0.471\n"
)


def test_release_cells_are_scaled_and_formatted(tmp_path):
    folder = tmp_path / "pullup_release" / "ss_temp_125_vddio_3.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(RELEASE_LOG)
    values = figures(folder, [name for name, _, _, _ in RELEASE_COLUMNS])
    assert cells(values, RELEASE_COLUMNS) == ["0.00126", "1.07", "0.0780", "164", "0.0810", "0.909", "1.009", "1.03", "0.47"]
