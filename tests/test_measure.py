import numpy as np
import pytest

from lovat import measure
from lovat.measure import MeasureError

STEP = 2e-12


def sine(freq, vppd, stop=40e-9, phase=0.3, start=0.0):
    time = np.arange(start, stop, STEP)
    return time, 0.5 * vppd * np.sin(2 * np.pi * freq * time + phase)


def test_frequency_of_known_sine():
    time, value = sine(2.5e9, 0.6)
    assert measure.frequency(time, value, settle_from=5e-9) == pytest.approx(2.5e9, rel=1e-4)


def test_frequency_not_halved_or_doubled():
    time, value = sine(1.25e9, 0.6)
    assert measure.frequency(time, value) == pytest.approx(1.25e9, rel=1e-4)


def test_two_tones_three_per_mille_apart_are_told_apart():
    low = measure.frequency(*sine(2.5e9, 0.6))
    high = measure.frequency(*sine(2.5e9 * 1.003, 0.6))
    assert high / low - 1 == pytest.approx(0.003, abs=2e-4)


def test_amplitude_of_known_sine_is_peak_to_peak():
    time, value = sine(2.5e9, 0.6)
    assert measure.amplitude(time, value, settle_from=5e-9) == pytest.approx(0.6, rel=2e-3)


def test_amplitude_sign_does_not_matter():
    time, value = sine(2.5e9, 0.6)
    assert measure.amplitude(time, -value) == pytest.approx(0.6, rel=2e-3)


def test_rising_crossings_are_rising_edges():
    time, value = sine(1e9, 1.0, stop=5e-9, phase=0.0)
    crossings = measure.rising_crossings(time, value)
    assert crossings[0] == pytest.approx(1e-9, abs=1e-13)
    crossings = measure.rising_crossings(time, -value)
    assert crossings[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_startup_time_of_known_envelope():
    time = np.arange(0, 80e-9, STEP)
    enable, tau = 10e-9, 5e-9
    envelope = np.where(time > enable, 1 - np.exp(-(time - enable) / tau), 0.0)
    value = 0.3 * envelope * np.sin(2 * np.pi * 2.5e9 * time)
    # 90% of the final amplitude is reached at tau * ln 10 after enable
    assert measure.startup_time(time, value, enable, 0.6) == pytest.approx(tau * np.log(10), abs=0.5e-9)


def test_band_range_takes_least_and_greatest_not_ends():
    assert measure.band_range([2.50e9, 2.52e9, 2.46e9]) == (2.46e9, 2.52e9)


def test_overlap_same_in_both_orders():
    lower, upper = [2.40e9, 2.50e9], [2.47e9, 2.56e9]
    assert measure.overlap_pct(lower, upper) == pytest.approx(30.0)
    assert measure.overlap_pct(upper, lower) == pytest.approx(30.0)
    assert measure.overlap_pct(upper[::-1], lower[::-1]) == pytest.approx(30.0)


def test_overlap_of_separate_bands_is_zero():
    assert measure.overlap_pct([2.40e9, 2.45e9], [2.50e9, 2.55e9]) == 0.0


@pytest.mark.parametrize("order", [(0.52, 0.61, 0.70), (0.70, 0.61, 0.52), (0.61, 0.70, 0.52)])
def test_least_and_greatest_of_three_amplitudes(order):
    amplitudes = [measure.amplitude(*sine(2.5e9, vppd)) for vppd in order]
    low, high = measure.extremes(amplitudes)
    assert low == pytest.approx(0.52, rel=3e-3) and high == pytest.approx(0.70, rel=3e-3)


def test_stress_is_largest_across_any_two_terminals():
    time = np.linspace(0, 1e-9, 101)
    drain = 1.8 + 0.2 * np.sin(2 * np.pi * 2.5e9 * time)
    gate = 1.8 - 0.2 * np.sin(2 * np.pi * 2.5e9 * time)
    zero = np.zeros_like(time)
    both = {"pair_a": [drain, gate, zero, zero], "switch": [zero + 0.5, zero]}
    assert measure.stress(both) == pytest.approx(2.0, abs=1e-3)
    assert measure.stress(dict(reversed(list(both.items())))) == pytest.approx(2.0, abs=1e-3)


def test_truncated_waveform_fails():
    time, value = sine(2.5e9, 0.6, stop=2e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, cycles_needed=8)
    with pytest.raises(MeasureError):
        measure.amplitude(time, value, cycles_needed=8)


def test_no_oscillation_fails():
    time = np.arange(0, 40e-9, STEP)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.zeros_like(time))


def write_table(path, time, columns, names):
    lines = [" ".join(["time", *names])] + [" ".join(f"{x:.12e}" for x in row) for row in np.column_stack([time, *columns])]
    path.write_text("\n".join(lines) + "\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "none.txt", ["vd"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time vd\n0.0 0.1\n1e-12 oops\n2e-12 0.3\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ["vd"])


def test_cut_file_fails(tmp_path):
    path = tmp_path / "cut.txt"
    path.write_text("time a b\n0.0 0.1 0.2\n1e-12 0.1 0.2\n2e-12 0.1\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ["a", "b"])


def test_wrong_columns_fail(tmp_path):
    time, value = sine(2.5e9, 0.6, stop=4e-9)
    path = tmp_path / "wave.txt"
    write_table(path, time, [value, -value], ["n", "p"])
    with pytest.raises(MeasureError):
        measure.read_table(path, ["p", "n"])


def test_read_table_round_trip(tmp_path):
    time, value = sine(2.5e9, 0.6, stop=4e-9)
    path = tmp_path / "wave.txt"
    write_table(path, time, [value, -value], ["p", "n"])
    columns = measure.read_table(path, ["p", "n"])
    assert np.allclose(columns["n"], -value) and np.allclose(columns["time"], time)


def test_repeated_printed_time_keeps_the_last_row(tmp_path):
    path = tmp_path / "cut_step.txt"
    path.write_text("time vd\n0.0 0.1\n1e-12 0.2\n1e-12 0.25\n1e-12 0.3\n2e-12 0.4\n")
    columns = measure.read_table(path, ["vd"])
    assert list(columns["time"]) == [0.0, 1e-12, 2e-12] and list(columns["vd"]) == [0.1, 0.3, 0.4]


def test_falling_time_fails(tmp_path):
    path = tmp_path / "falling.txt"
    path.write_text("time vd\n0.0 0.1\n2e-12 0.2\n1e-12 0.3\n3e-12 0.4\n")
    with pytest.raises(MeasureError, match="does not rise"):
        measure.read_table(path, ["vd"])
