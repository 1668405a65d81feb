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
    "gain_6db_wide": {"name": "gain_6db_wide", "min": 5, "max": 7},
    "gain_0db_narrow": {"name": "gain_0db_narrow", "min": -1, "max": 1},
    "hd3_6db": {"name": "hd3_6db", "max": -50},
    "gain_edge_narrow": {"name": "gain_edge_narrow", "max": 3},
    "startup_steps_wide": {"name": "startup_steps_wide", "max": 10},
}
NOISE_STEPS = {"noise.wide_6db_nv": 15.6538, "noise.narrow_6db_nv": 20.8171,
               "noise.wide_0db_nv": 24.6752, "noise.narrow_0db_nv": 30.888}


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


def test_model_table_reads_every_corner(tmp_path):
    for corner, gain in zip(datasheet.CORNERS, (12.0, 12.25, 11.7)):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        folder.joinpath("command.log").write_text("".join(
            f"{name.format(mode=mode)} = {gain if 'gain' in name else 1.5}\n"
            for _, name, _ in datasheet.MODEL_FIGURES for mode in ("wide", "narrow")))
    table = datasheet.model_table(tmp_path)
    assert "| Gain at 20 kHz (dB) | 12.00 | 12.25 | 11.70 | 12.00 | 12.25 | 11.70 |" in table
    (tmp_path / "spec" / "model" / "tt" / "command.log").write_text("gain_wide_db = 12\n")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.model_table(tmp_path)
    (tmp_path / "spec" / "model" / "tt" / "command.log").write_text("gain_wide_db = twelve\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.model_table(tmp_path)


def test_results_pick_the_least_margin(values):
    table = datasheet.results(values, LIMITS)
    assert "| gain_wide | at least 11, at most 13 | 11.7 | dB | ff_1p32V_85C | 11.7 to 12.25 | met |" in table
    assert "| pm_wide | at least 55 | 54 | deg | ss_1p08V_m40C | 54 to 69.5 | missed |" in table
    assert "| noise_wide_stretch | at most 12 | 12.8 | nV/rtHz | ff_1p32V_85C | 11.7 to 12.8 | missed (stretch) |" in table
    assert "| offset_sigma | at most 2 | 0.84 | mV | tt, sigma of 30 samples | 0.84 | met (stretch) |" in table


def test_results_pick_the_worst_in_either_order(tmp_path):
    for order in ([12.9, 11.2], [11.2, 12.9]):
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n" + "".join(
            f"gain_wide,{corner},{value},dB,schematic\n" for corner, value in zip(["tt", "ff_1p32V_85C"], order)))
        assert "| gain_wide | at least 11, at most 13 | 12.9 | dB |" in datasheet.results(datasheet.read_values(path), LIMITS)


# GAIN STEPS

def noise_run(folder, text=None):
    log = folder / "spec" / "noise" / "tt" / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text((CASES / "datasheet_noise.log").read_text() if text is None else text)
    return folder


def test_printed_noise_of_the_lower_steps(tmp_path):
    assert datasheet.printed_names() == ["noise.wide_6db_nv", "noise.narrow_6db_nv",
                                         "noise.wide_0db_nv", "noise.narrow_0db_nv"]
    assert datasheet.read_printed(noise_run(tmp_path), datasheet.printed_names()) == NOISE_STEPS


def test_printed_noise_missing(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_printed(tmp_path, datasheet.printed_names())
    text = (CASES / "datasheet_noise.log").read_text().replace("narrow_0db_nv = 30.888\n", "")
    with pytest.raises(datasheet.DatasheetError, match="narrow_0db_nv missing"):
        datasheet.read_printed(noise_run(tmp_path, text), datasheet.printed_names())


@pytest.mark.parametrize("line, message", [("narrow_0db_nv = 3o.888", "not a number"),
                                           ("narrow_0db_nv = nan", "not finite"),
                                           ("narrow_0db_nv 30.888", "narrow_0db_nv missing")])
def test_printed_noise_garbled(tmp_path, line, message):
    text = (CASES / "datasheet_noise.log").read_text().replace("narrow_0db_nv = 30.888", line)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_printed(noise_run(tmp_path, text), datasheet.printed_names())


def test_characteristics_of_the_lower_steps(values, monkeypatch):
    entries = []
    for parameter, conditions, pairs, source in datasheet.CHARACTERISTICS:
        kept = [pair for pair in pairs if "." in pair[1] or pair[1] in values]
        if kept:
            entries.append((parameter, conditions, kept, source))
    shown = {row for _, _, pairs, _ in entries for _, row, *_ in pairs}
    assert {"gain_6db_wide", "gain_0db_narrow", "hd3_6db", "gain_edge_narrow", "startup_steps_wide"} <= shown
    monkeypatch.setattr(datasheet, "CHARACTERISTICS", entries)
    table = datasheet.characteristics(values, LIMITS, NOISE_STEPS)
    assert ("| Gain, 6 dB step | wide | gain code 01, from the Thevenin source, 20 kHz | 5.74 | 6.02 | 6.27 | "
            "at least 5, at most 7 | dB | transistors, extracted core |") in table
    assert "| Gain, 0 dB step | narrow | gain code 10, from the Thevenin source, 20 kHz | -0.28 | 0.01 | 0.25 |" in table
    assert "| HD3, 6 dB step | wide | gain code 01, 1 MHz, 0.6 Vppd output | -84.6 | -83.9 | -82.7 | at most -50 | dBc |" in table
    assert "| narrow | worst of the six changes, DM to 1% and CM to 10 mV, held DC input | 1.42 | 1.42 | 1.81 |" in table
    assert "| Output CM error, other gain codes | wide | worst of codes 01, 10 and 11, " in table
    assert ("| Input-referred noise, 0 dB step | narrow | 200 kHz, gain code 10, source resistor excluded, tt only, "
            "not held by a row |  | 30.89 |  | none | nV/rtHz | transistors, extracted core |") in table
    with pytest.raises(datasheet.DatasheetError, match="noise.wide_6db_nv"):
        datasheet.characteristics(values, LIMITS, {})


# CHANNEL

CHANNEL_LIMITS = {
    "ch_gain_wide": {"name": "ch_gain_wide", "min": 11, "max": 13, "about": "Gain at 20 kHz, wide mode"},
    "ch_pm_narrow": {"name": "ch_pm_narrow", "min": 55, "about": "Loop margin, worst of both cores, narrow mode"},
    "ch_idd_wide": {"name": "ch_idd_wide", "max": 4.6, "about": "Supply current, wide mode"},
}


@pytest.fixture
def channel_values():
    return datasheet.read_values(CASES / "datasheet_channel_values.csv")


def test_channel_rows_follow_the_configuration(channel_values):
    lines = datasheet.channel_characteristics(channel_values, CHANNEL_LIMITS).splitlines()[2:]
    assert lines == [
        "| ch_gain_wide | Gain at 20 kHz, wide mode | 11.6 | 11.95 | 12.2 | at least 11, at most 13 | dB |",
        "| ch_pm_narrow | Loop margin, worst of both cores, narrow mode | 54 | 61 | 64.5 | at least 55 | deg |",
        "| ch_idd_wide | Supply current, wide mode |  | 4.4 |  | at most 4.6 | mA |",
    ]


def test_channel_row_without_a_value_fails(channel_values):
    limits = dict(CHANNEL_LIMITS, ch_noise_wide={"name": "ch_noise_wide", "max": 16})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.channel_characteristics(channel_values, limits)


def test_channel_miss_needs_its_pending_row(channel_values):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.unmet(channel_values, CHANNEL_LIMITS, {})
    table = datasheet.unmet(channel_values, CHANNEL_LIMITS, {"ch_pm_narrow": "second core at ff"})
    assert "| ch_pm_narrow | 54 deg | at least 55 | ff_1p32V_85C | binding | second core at ff |" in table
