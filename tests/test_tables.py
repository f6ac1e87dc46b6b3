from pathlib import Path

import pytest

from lovat import bands, crossings

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("value, low, high, expected", [
    (0.455, 0.48, None, "missed"), (0.5, 0.48, None, "met"), (0.73, None, 0.72, "missed"),
    (0.7, None, 0.72, "met"), (None, 0.48, None, "not measured"), (0.3, 0.48, 0.72, "missed"), (0.8, 0.48, 0.72, "missed")])
def test_verdict(value, low, high, expected):
    assert crossings.verdict(value, low, high) == expected


def test_crossings_rows_and_figures(tmp_path):
    out = tmp_path / "crossings.rst"
    crossings.write(CASES / "crossings_run", out)
    text = out.read_text()
    assert "   * - amplitude_low\n     - ss_hot\n     - 0.455 Vppd\n     - at least 0.48\n     - missed" in text
    assert "   * - amplitude_high\n     - ss_hot\n     - 0.61 Vppd\n     - at most 0.72\n     - met" in text
    assert "   * - stress\n     - ff_cold\n     - none\n     - at most 2.1\n     - not measured" in text
    assert "det_v 0.2345, error_pct 3.1" in text
    assert "amp_code 12, control_share_of_step 1.71" in text and "f_b3" not in text


def test_crossings_without_values_fails(tmp_path):
    with pytest.raises(ValueError, match="values.csv is missing"):
        crossings.write(tmp_path, tmp_path / "out.rst")


def bands_log(amp=5, scan=10):
    lines = ["temperature_c = 85", "band_code = 6", f"amp_code = {amp}", f"scan_amp_code = {scan}"]
    for a in (scan, amp):
        for band in range(32):
            for v in ("0p3", "0p9", "1p5"):
                lines += [f"f_a{a}_b{band}_v{v}_ghz = {2.9 - 0.025 * band:.4f}", f"amp_a{a}_b{band}_v{v}_vppd = {0.5 + 0.01 * a:.4f}",
                          f"drain_a{a}_b{band}_v{v}_v = 2.0"]
    lines += ["scan_oscillating_bands = 32", "scan_amp_min_vppd = 0.6", "trimmed_amp_min_vppd = 0.55",
              "trimmed_amp_max_vppd = 0.55", "trimmed_amp_ratio = 1.0", "drain_peak_v = 2.0"]
    return "\n".join(lines) + "\n"


def test_bands_table(tmp_path):
    log = tmp_path / "spec" / "bands" / "ss_hot" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(bands_log())
    out = tmp_path / "bands.rst"
    bands.write_table(tmp_path, out, "a test")
    text = out.read_text()
    assert "Run: a test." in text and "1.000 at 0.9 V" in text
    assert text.count("   * - 10\n") == 32 and text.count("   * - 5\n") == 32
    assert "   * - 5\n     - 31\n     - 2.1250\n     - 2.1250\n     - 2.1250\n     - 0.550\n     - 0.550" in text


@pytest.mark.parametrize("low, high", [(3, 28), (28, 3)])
def test_band_spread_names_the_bands(tmp_path, low, high):
    log = tmp_path / "command.log"
    log.write_text(bands_log())
    figures = bands.read_figures(log)
    figures[f"amp_a5_b{low}_v0p9_vppd"] = 0.5
    figures[f"amp_a5_b{high}_v0p9_vppd"] = 0.65
    figures["amp_a5_b7_v1p5_vppd"] = 1.1
    spread = bands.band_spread(figures, 5)
    assert spread[0.9] == (pytest.approx(1.3), low, high)
    assert spread[1.5][0] == pytest.approx(2.0) and spread[1.5][2] == 7
    assert spread[0.3][0] == pytest.approx(1.0)


def test_bands_log_garbled_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(bands_log().replace("amp_code = 5", "amp_code = five"))
    with pytest.raises(ValueError, match="not a 'name = number' line"):
        bands.read_figures(log)


def test_bands_log_truncated_fails(tmp_path):
    log = tmp_path / "spec" / "bands" / "ss_hot" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(bands_log()[: len(bands_log()) // 2].rsplit("\n", 1)[0] + "\n")
    with pytest.raises(KeyError):
        bands.write_table(tmp_path, tmp_path / "bands.rst")


def test_crossings_figures_join_a_runs_logs(tmp_path):
    run = tmp_path / "spec" / "chain" / "ff_cold"
    run.mkdir(parents=True)
    (run / "run.log").write_text("Total analysis time (seconds) = 65.6\n")
    (run / "post.log").write_text("count = 16\ncount_error = 0.349\n")
    quiet = tmp_path / "spec" / "chain" / "ss_hot"
    quiet.mkdir()
    (quiet / "run.log").write_text("ngspice stopped\n")
    lines = crossings.figures_table(tmp_path)
    assert "     - count 16, count_error 0.349" in lines
    assert lines[-3:] == ["   * - chain", "     - ss_hot", "     - no figure printed"]
