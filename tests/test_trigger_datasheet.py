import pytest

from study.trigger_datasheet import BEGIN, END, DatasheetError, figures, replace_block, run_folder, significant

LOG = "\n".join([
    "XP1 (sg13_hv_pmos, L 0.5 um) VGS 3.3000 V of 3.3 V, ratio 1.0000, at pad_low",
    "von_v = 6.63552", "leak_na = 0.517966", "isub_na = 0.505823",
    "vesd_v = 3.37005", "iesd_ma = 0.448802", "stress_ratio = 1",
]) + "\n"


def make_run(spec, name, text=LOG):
    folder = spec / "trigger_d4" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return folder


def test_run_of_the_row_ion_is_taken(tmp_path):
    cold = make_run(tmp_path, "tt_ion_1e-06_temp_27_vddio_3.3")
    make_run(tmp_path, "tt_temp_27_vddio_3.3")
    hot = make_run(tmp_path, "tt_ion_1e-05_temp_125_vddio_3.3")
    make_run(tmp_path, "tt_ion_1e-06_temp_125_vddio_3.3")
    assert run_folder(tmp_path, "trigger_d4", "tt", 27, 3.3) == cold
    assert run_folder(tmp_path, "trigger_d4", "tt", 125, 3.3) == hot


def test_missing_run_fails(tmp_path):
    make_run(tmp_path, "tt_ion_1e-06_temp_27_vddio_3.0")
    with pytest.raises(DatasheetError, match="holds 0 runs"):
        run_folder(tmp_path, "trigger_d4", "tt", 27, 3.3)


def test_figures_are_read(tmp_path):
    values = figures(make_run(tmp_path, "run"))
    assert values["von_v"] == 6.63552
    assert values["stress_ratio"] == 1.0


def test_log_without_a_figure_fails(tmp_path):
    folder = make_run(tmp_path, "run", LOG.replace("vesd_v = 3.37005\n", "vesd_v = 3.37 V\n"))
    with pytest.raises(DatasheetError, match="lacks vesd_v"):
        figures(folder)


def test_block_needs_both_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"text\n{BEGIN}\nold\n")
    with pytest.raises(DatasheetError, match="must hold one"):
        replace_block(document, f"{BEGIN}\nnew\n{END}")
    document.write_text(f"head\n{BEGIN}\nold\n{END}\ntail\n")
    replace_block(document, f"{BEGIN}\nnew\n{END}")
    assert document.read_text() == f"head\n{BEGIN}\nnew\n{END}\ntail\n"


@pytest.mark.parametrize("value, text", [(2777.4, "2777"), (3.0, "3.00"), (0.104, "0.104"), (0.0, "0")])
def test_three_significant_places(value, text):
    assert significant(value) == text
