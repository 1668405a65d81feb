import importlib.util

import pytest

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

LIMITS = {
    "gain_wide": {"name": "gain_wide", "min": 11, "max": 13},
    "gain_wide_mismatch": {"name": "gain_wide_mismatch", "min": 11, "max": 13},
    "offset_sigma": {"name": "offset_sigma", "max": 2, "stretch": True},
    "noise_wide_stretch": {"name": "noise_wide_stretch", "max": 12, "stretch": True},
    "startup_wide_ss_1p32V": {"name": "startup_wide_ss_1p32V", "max": 10},
    "pm_wide": {"name": "pm_wide", "min": 55},
}


@pytest.fixture
def values():
    return datasheet.read_values(CASES / "datasheet_values.csv")


def test_spread_over_corners(values):
    assert datasheet.spread(values, "gain_wide") == (11.7, 12.0, 12.25, "dB")


def test_spread_of_a_statistic(values):
    assert datasheet.spread(values, "offset_sigma") == (None, 0.84, None, "mV")


def test_spread_of_a_missing_row(values):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spread(values, "corner_wide")


def test_unmet_lists_binding_and_stretch_rows(values):
    reasons = {"startup_wide_ss_1p32V": "missed: slow devices at high supply", "pm_wide": "low"}
    table = datasheet.unmet(values, LIMITS, reasons)
    lines = table.splitlines()[2:]
    assert [line.split(" | ")[0].lstrip("| ") for line in lines] == [
        "noise_wide_stretch", "startup_wide_ss_1p32V", "pm_wide"]
    assert "| pm_wide | 54 deg | at least 55 | ss_1p08V_m40C | binding | low |" in table
    assert "| noise_wide_stretch | 12.8 nV/rtHz | at most 12 | ff_1p32V_85C | stretch |" in table


def test_unmet_picks_the_worst_miss_in_either_order(tmp_path):
    for order in ([13.5, 14.0], [14.0, 13.5]):
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n" + "".join(
            f"gain_wide,{corner},{value},dB,schematic\n" for corner, value in zip(["tt", "ff_1p32V_85C"], order)))
        table = datasheet.unmet(datasheet.read_values(path), LIMITS, {"gain_wide": "high"})
        assert "| gain_wide | 14 dB |" in table


def test_a_binding_miss_must_be_pending(values):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.unmet(values, LIMITS, {"startup_wide_ss_1p32V": "missed"})


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain_wide,tt,twelve,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)
    path.write_text("name,value\ngain_wide,12\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "absent.csv")


def test_section_markers():
    begin, end = datasheet.BEGIN.format(name="unmet"), datasheet.END.format(name="unmet")
    document = f"# Title\n{begin}\nold\n{end}\ntail\n"
    assert datasheet.replace_section(document, "unmet", "new") == f"# Title\n{begin}\nnew\n{end}\ntail\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_section("# Title\n", "unmet", "new")
