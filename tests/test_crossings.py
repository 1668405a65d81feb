import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "crossings"))
import crossings  # noqa: E402


# FIGURES

def test_figures_from_a_log():
    text = "Circuit: x\npm_wide_deg = 59.9146\n  gain_db = -1.5e+01\nnote = text\nNo. of Data Rows : 1\n"
    assert crossings.parse_figures(text) == {"pm_wide_deg": 59.9146, "gain_db": -15.0}


def test_later_figure_of_the_same_name_wins():
    assert crossings.parse_figures("a_mv = 1\na_mv = 3\n") == {"a_mv": 3.0}


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_figure_that_is_not_finite_fails(value):
    with pytest.raises(crossings.RunError):
        crossings.parse_figures(f"vos_mv = {value}\n")


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        crossings.parse_figures("vos_mv = 1.2.3\n")


# ROWS

def test_rows_from_a_listing():
    rows = crossings.parse_rows((CASES / "crossing_listing.txt").read_text())
    assert rows == {
        "pm_wide": ("met", "59.9146"),
        "noise_wide_stretch": ("missed", "12.8118"),
        "corner_wide": ("missed", "3.21"),
    }


def test_row_line_not_understood_fails():
    with pytest.raises(crossings.RunError):
        crossings.parse_rows("row pm_wide passed somehow\n")


# DOCUMENT SECTIONS

def test_section_replaced_in_place(tmp_path):
    document = tmp_path / "crossings.md"
    document.write_text("# Title\n\n## Crossings\n\nold\n\n## Mismatch\n\nkept\n")
    text = crossings.replace_section(document, "## Crossings", "## Crossings\n\nnew\n")
    assert text == "# Title\n\n## Crossings\n\nnew\n\n## Mismatch\n\nkept\n"


def test_last_section_replaced(tmp_path):
    document = tmp_path / "crossings.md"
    document.write_text("# Title\n\n## Crossings\n\nkept\n\n## Mismatch\n\nold\n")
    text = crossings.replace_section(document, "## Mismatch", "## Mismatch\n\nnew\n")
    assert text == "# Title\n\n## Crossings\n\nkept\n\n## Mismatch\n\nnew\n"


def test_missing_section_appended(tmp_path):
    document = tmp_path / "crossings.md"
    document.write_text("# Title\n\n## Crossings\n\nkept\n")
    text = crossings.replace_section(document, "## Mismatch", "## Mismatch\n\nnew\n")
    assert text == "# Title\n\n## Crossings\n\nkept\n\n## Mismatch\n\nnew\n"


# CONFIGURATIONS

def test_included_files_come_first():
    files = [path.relative_to(ROOT).as_posix() for path in crossings.config_files(crossings.CONFIG)]
    assert files == ["signoff/autumn_wren.limits.toml", "signoff/autumn_wren.toml", "crossings/crossings.toml"]


def test_channel_configuration_reads_its_own_rows():
    files = [path.relative_to(ROOT).as_posix() for path in crossings.config_files(crossings.CHANNEL_CONFIG)]
    assert files == ["signoff/aw_channel.toml", "crossings/channel.toml"]
    assert "function_tt" not in crossings.row_settings(crossings.CHANNEL_CONFIG)


def test_missing_configuration_fails():
    with pytest.raises(FileNotFoundError):
        crossings.config_files("crossings/nokit.toml")
