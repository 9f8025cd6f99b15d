import pathlib

import pytest

from vco import crossings, merge_fingers

CASES = pathlib.Path(__file__).parent / "cases"


def test_merge_keeps_wiring_and_puts_back_schematic_devices():
    print("merge: three fingers and a switch replaced by three schematic devices")
    text, dropped, devices = merge_fingers.merge((CASES / "merge_magic.spice").read_text(),
                                                   (CASES / "merge_schematic.sp").read_text(), "tune_net")
    assert (dropped, devices) == (3, 3)
    assert "Cw0 TP VSS 4.1e-14" in text and "Cw1 bankn bankp 2.7e-14" in text
    assert "X1 TP bankp cap_cmim" in text
    assert "pre_layout=0" not in text
    assert text.count("m=14") == 2


def test_merge_fails_on_a_net_the_extraction_lacks():
    schematic = (CASES / "merge_schematic.sp").read_text().replace("XSW BANKP BAND BANKN", "XSW BANKP BAND BANKQ")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge((CASES / "merge_magic.spice").read_text(), schematic, "tune_net")


def test_merge_fails_without_the_subcircuit():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("* nothing\n", (CASES / "merge_schematic.sp").read_text(), "tune_net")


@pytest.mark.parametrize("order", [1, -1])
def test_crossings_table_takes_the_worst_point(tmp_path, order):
    print(f"crossings: unequal points at one corner, order {order}")
    config = {"corner": [{"name": "hot", "process": "ss", "vdd": 2.375, "temp": 85}],
              "spec": [{"name": "gain", "min": 10.0}, {"name": "leak", "max": 3.0}]}
    values = [("gain", "hot", 12.0, "dB", "schematic"), ("gain", "hot", 8.0, "dB", "schematic"),
              ("leak", "hot", 2.0, "mS", "schematic"), ("leak", "hot", 3.5, "mS", "schematic")][::order]
    table = crossings.render("x.toml", config, values, "signoff sim x.toml")
    assert "| gain | at least 10.0 dB | 8 dB (missed) |" in table
    assert "| leak | at most 3.0 mS | 3.5 mS (missed) |" in table


def test_crossings_table_marks_corners_a_row_leaves_out():
    print("crossings: a row set at one of two corners")
    config = {"corner": [{"name": "hot", "process": "ss", "vdd": 2.375, "temp": 85},
                         {"name": "cold", "process": "ff", "vdd": 2.625, "temp": -20}],
              "spec": [{"name": "edge", "figure": "tune.fosc_ghz", "max": 17.7, "corners": ["cold"]}]}
    table = crossings.render("x.toml", config, [("edge", "cold", 17.8, "GHz", "schematic")], "signoff sim x.toml")
    assert "| edge | at most 17.7 GHz | not run | 17.8 GHz (missed) | extracted |" in table


def test_crossings_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        crossings.read_values(tmp_path / "values.csv")


def test_merge_puts_back_the_core_npn_switches():
    print("merge: two npn without sw_nqs replaced by the schematic's two")
    text, dropped, devices = merge_fingers.merge((CASES / "merge_core_magic.spice").read_text(),
                                                   (CASES / "merge_core_schematic.sp").read_text(), "core", "npn")
    assert (dropped, devices) == (2, 2)
    assert text.count("sw_nqs=1") == 2
    assert "npn13g2 nx=2" not in text
    assert "Cw0 TANKP VSS 3.4e-14" in text and "X0 TAIL VSS cap_cmim" in text
