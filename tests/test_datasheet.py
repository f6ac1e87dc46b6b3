import pytest

from lovat import datasheet


def test_printed_figures_are_read_and_other_lines_left(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("temperature_c = 27\nband_code = 13\nnot a figure\nf_b0_v0p3_ghz = 2.95757\nwords = many\n")
    assert datasheet.printed(path) == {"temperature_c": 27.0, "band_code": 13.0, "f_b0_v0p3_ghz": 2.95757}


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet.printed(tmp_path / "missing.log")
