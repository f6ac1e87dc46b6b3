import pytest

from lovat import datasheet


def test_printed_figures_are_read_and_other_lines_left(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("temperature_c = 27\nband_code = 13\nnot a figure\nf_b0_v0p3_ghz = 2.95757\nwords = many\n")
    assert datasheet.printed(path) == {"temperature_c": 27.0, "band_code": 13.0, "f_b0_v0p3_ghz": 2.95757}


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet.printed(tmp_path / "missing.log")


@pytest.mark.parametrize("group", [[0.9, 1.12, 1.0], [1.12, 0.9, 1.0]], ids=["rising", "falling"])
def test_the_worst_of_a_window_lies_furthest_from_its_middle(group):
    assert datasheet.worst_of("at least 0.85 and at most 1.15", group) == 1.12


@pytest.mark.parametrize("group", [[2.5, 2.1, 3.0], [3.0, 2.1, 2.5]], ids=["one", "other"])
def test_the_worst_against_one_bound(group):
    assert datasheet.worst_of("at least 2", group) == 2.1
    assert datasheet.worst_of("at most 7", group) == 3.0


def test_an_unread_limit_or_no_figure_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_of("between 1 and 2", [1.5])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_of("at most 7", [])
