import pathlib

import pytest

from vco import datasheet

CASES = pathlib.Path(__file__).parent / "cases"

CONFIG = """
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 2.375
temp = 85

[[spec]]
name = "swing"
figure = "tune.out_amp_v"
min = 0.4
unit = "V"
about = "Swing at the load"

[[spec]]
name = "edge"
figure = "tune.fosc_ghz"
max = 19.5
unit = "GHz"
about = "Band edge"

[[spec]]
name = "edge_stretch"
figure = "tune.fosc_ghz"
max = 19.0
unit = "GHz"
about = "Stretch band edge"
stretch = true

[[spec]]
name = "helper_margin"
figure = "bias_ac.pm_helper_deg"
min = 55
unit = "deg"
about = "Helper loop margin"

[[spec]]
name = "noise"
figure = "pnoise.pn_10mhz_dbc"
max = -106
unit = "dBc/Hz"
about = "Phase noise"
"""

TEMPLATE = """# Test block

<!-- generated: run -->

<!-- generated: electrical -->

<!-- generated: margins -->

Power is <!-- range: swing -->.

<!-- figure: tuning.png | Tuning curve -->

<!-- figure: startup.png | Start-up curve -->

<!-- generated: pending -->
"""


def values_in_order(tmp_path, order):
    """The band case with its figures in file order or reversed."""
    header, *lines = (CASES / "values_bands.csv").read_text().splitlines()
    path = tmp_path / f"values_{order}.csv"
    path.write_text("\n".join([header, *lines[::order]]) + "\n")
    return path


def rows_for(tmp_path, values, pending=()):
    config_path = tmp_path / "vco.toml"
    config_path.write_text(CONFIG)
    config = datasheet.read_config(config_path, tmp_path)
    return {entry["spec"]["name"]: entry
            for entry in datasheet.build_rows([("vco", config, datasheet.read_values(values))], list(pending))}


@pytest.mark.parametrize("order", [1, -1])
def test_min_row_picks_in_both_orders(tmp_path, order):
    print(f"datasheet: min row, unequal bands and corners, order {order}")
    swing = rows_for(tmp_path, values_in_order(tmp_path, order))["swing"]
    assert (swing["least"], swing["greatest"]) == (0.45, 0.71)
    assert swing["typical"]["where"] == "tt band=1 vtune=1.2"
    assert swing["worst"]["where"] == "ss_hot band=0 vtune=1.2"
    assert swing["margin"] == pytest.approx(0.05)
    assert swing["state"] == "met"


@pytest.mark.parametrize("order", [1, -1])
def test_max_row_picks_in_both_orders(tmp_path, order):
    print(f"datasheet: max row, unequal bands and corners, order {order}")
    edge = rows_for(tmp_path, values_in_order(tmp_path, order))["edge"]
    assert (edge["least"], edge["greatest"]) == (17.3, 19.1)
    assert edge["typical"]["value"] == 18.9
    assert edge["worst"]["where"] == "ff_cold band=0 vtune=0.2"
    assert edge["margin"] == pytest.approx(0.4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_band_in_both_orders(order):
    results = [{"band": 0, "amp_diff_v": 0.74, "fosc_ghz": 21.9},
               {"band": 1, "amp_diff_v": 0.63, "fosc_ghz": 17.2}][::order]
    assert datasheet.worst(results, "amp_diff_v", "min")["band"] == 1
    assert datasheet.worst(results, "fosc_ghz", "max")["band"] == 0


def test_worst_rejects_unknown_pick():
    with pytest.raises(ValueError):
        datasheet.worst([{"value": 1.0}], "value", "mean")


def test_two_sided_row_takes_the_nearer_bound():
    spec = {"name": "window", "min": 0.65, "max": 0.8}
    figures = [{"value": 0.7}, {"value": 0.79}, {"value": 0.68}]
    assert datasheet.worst_figure(spec, figures)["value"] == 0.79
    assert datasheet.margin(spec, 0.79) == pytest.approx(0.01)


def test_missed_stretch_row_is_marked_and_gates_nothing(tmp_path):
    print("datasheet: stretch row over its limit")
    stretch = rows_for(tmp_path, CASES / "values_bands.csv")["edge_stretch"]
    assert stretch["margin"] == pytest.approx(-0.1)
    assert stretch["state"] == "missed, stretch (gates nothing)"
    assert "edge_stretch (project row; stretch)" in datasheet.margin_table([stretch])


def test_row_with_no_figure_says_so(tmp_path):
    print("datasheet: rows with no figure")
    rows = rows_for(tmp_path, CASES / "values_bands.csv", [("vco:spec:noise", "model not built")])
    assert rows["helper_margin"]["state"] == datasheet.NOT_MEASURED
    assert rows["noise"]["state"] == "pending"
    table = datasheet.electrical_table([rows["helper_margin"]])
    assert "| helper_margin (project row) | not measured in this run |" in table


def test_netlist_follows_the_bench_not_the_values_file(tmp_path):
    rows = rows_for(tmp_path, CASES / "values_bands.csv")
    assert rows["swing"]["netlist"] == "extracted"
    assert rows["helper_margin"]["netlist"] == "schematic"
    assert rows["noise"]["netlist"] == "model"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_short_line.csv"])
def test_garbled_line_fails(name):
    print(f"datasheet: {name}")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / name)


def test_unknown_row_and_unit_mismatch_fail(tmp_path):
    stray = tmp_path / "stray.csv"
    stray.write_text("row,where,value,unit,netlist\nstray,tt,1.0,V,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        rows_for(tmp_path, stray)
    wrong_unit = tmp_path / "unit.csv"
    wrong_unit.write_text("row,where,value,unit,netlist\nswing,tt,640,mV,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        rows_for(tmp_path, wrong_unit)


def test_pending_key_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("vco:spec:noise   model not built\ndatasheet\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pending(pending)


def test_where_words():
    assert datasheet.where_text("tt band=1 vtune=0.2 sample 2") == "tt, low band, VTUNE 0.2 V, sample 2"
    assert datasheet.where_text("ss_cold band=0 hold=1 vtune=2.2") == "ss_cold, high band, TAIL held, VTUNE 2.2 V"


def write_project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "vco.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "pending").write_text("vco:spec:noise   the model is not built\n")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "template.md").write_text(TEMPLATE)
    (tmp_path / "doc" / "tuning.png").write_bytes(b"\x89PNG")
    (tmp_path / "README.md").write_text("# Block\n\n<!-- results begin -->\nstale table\n<!-- results end -->\n\nEnd.\n")


def arguments(tmp_path, values):
    return ["--values", f"vco={values}", "--run", "test run of commit 0000000",
            "--pending", str(tmp_path / "signoff" / "pending"), "--configs", str(tmp_path / "signoff"),
            "--template", str(tmp_path / "doc" / "template.md"), "--out", str(tmp_path / "doc" / "datasheet.md"),
            "--readme", str(tmp_path / "README.md")]


def test_datasheet_and_readme_are_written(tmp_path):
    print("datasheet: whole command on the band case")
    write_project(tmp_path)
    assert datasheet.main(arguments(tmp_path, CASES / "values_bands.csv")) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert text.startswith("# Test block\n\nGenerated by `python3 -m vco.datasheet --values")
    assert "comes from the test run of commit 0000000" in text
    assert "Power is 0.45 to 0.71 V (extracted)." in text
    assert "![Tuning curve](tuning.png)" in text
    assert "*Start-up curve (startup.png): not yet generated.*" in text
    assert "| vco:spec:noise | the model is not built |" in text
    readme = (tmp_path / "README.md").read_text()
    assert "stale table" not in readme and readme.endswith("<!-- results end -->\n\nEnd.\n")
    assert "| swing (project row) | at least 0.4 V | 0.45 V at ss_hot, high band, VTUNE 1.2 V | extracted | met |" in readme


def test_command_fails_on_a_missing_values_file(tmp_path):
    write_project(tmp_path)
    assert datasheet.main(arguments(tmp_path, tmp_path / "absent.csv")) == 1
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_command_fails_without_readme_markers(tmp_path):
    write_project(tmp_path)
    (tmp_path / "README.md").write_text("# Block\n\nno markers\n")
    assert datasheet.main(arguments(tmp_path, CASES / "values_bands.csv")) == 1


def test_template_without_its_markers_fails(tmp_path):
    write_project(tmp_path)
    (tmp_path / "doc" / "template.md").write_text("# Test block\n\n<!-- generated: electrical -->\n")
    assert datasheet.main(arguments(tmp_path, CASES / "values_bands.csv")) == 1
