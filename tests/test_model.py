import math

import numpy as np
import pytest

from lovat import characterise, model


def test_first_harmonic_of_a_capacitor_and_a_resistor():
    # 1 pF in parallel with 1 kohm, driven by 0.3 V peak at 2.5 GHz, with a second harmonic on the current
    f = 2.5e9
    time = np.arange(0, 2e-9, 2e-12)
    voltage = 0.3 * np.sin(2 * np.pi * f * time)
    current = voltage / 1e3 + 1e-12 * 0.3 * 2 * np.pi * f * np.cos(2 * np.pi * f * time) + 1e-4 * np.sin(4 * np.pi * f * time)
    c_ff, g_ms, swing = characterise.first_harmonic(time, voltage, current, f)
    assert c_ff == pytest.approx(1000, rel=1e-6)
    assert g_ms == pytest.approx(1.0, rel=1e-6)
    assert swing == pytest.approx(0.6, rel=1e-9)


def test_first_harmonic_sign_of_a_negative_conductance():
    f = 2.5e9
    time = np.arange(0, 2e-9, 2e-12)
    voltage = 0.3 * np.sin(2 * np.pi * f * time)
    _, g_ms, _ = characterise.first_harmonic(time, voltage, -voltage / 500, f)
    assert g_ms == pytest.approx(-2.0, rel=1e-6)


def test_a_truncated_drive_run_fails(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.arange(0, 5e-9, 2e-12)
    rows = np.column_stack([time, 1.8 + 0.1 * np.sin(2 * np.pi * 2.5e9 * time), 1.8 - 0.1 * np.sin(2 * np.pi * 2.5e9 * time),
                            np.zeros_like(time), np.zeros_like(time)])
    np.savetxt(path, rows, header="time outp outn ip in", comments="")
    with pytest.raises(characterise.CharacteriseError):
        characterise.admittances(path, 2.5e9, characterise.LEVELS)


def test_couplings_recover_a_product_form():
    c = np.array([0.4, 1.4, 1.9, 2.6, 0.7])
    shares = c * (c.sum() - c)
    assert characterise.couplings(shares) == pytest.approx(c, rel=1e-6)


def test_a_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "bad.params"
    path.write_text("# test\nlevels 1 3\n0.1 0.3\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_params(path)
    path.write_text("levels 1 2\n0.1 x\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_params(path)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "good.params"
    characterise.write_params({"levels": [[0.1, 0.3]], "base_c": np.array([[1.0, 2.0], [3.0, 4.5]])}, path, "a test")
    assert characterise.read_params(path) == {"levels": [[0.1, 0.3]], "base_c": [[1.0, 2.0], [3.0, 4.5]]}


def rows(frequencies, controls=(0.3, 1.5)):
    return [{"band": 0, "vctrl": v, "f_ghz": f} for v, f in zip(controls, frequencies)]


def test_overlap_names_the_worst_pair_in_either_order():
    # bands 0 and 1 overlap by half of 0.2 GHz; bands 1 and 2 by a quarter
    table = {band: rows((2.9, 2.7)) for band in range(32)}
    table.update({0: rows((2.9, 2.7)), 1: rows((2.8, 2.6)), 2: rows((2.65, 2.45))})
    table.update({band: rows((2.65 - 0.02 * (band - 2), 2.45 - 0.02 * (band - 2))) for band in range(3, 32)})
    overlap, worst = model.overlap_min(table)
    assert (overlap, worst) == (pytest.approx(25.0), 1)
    table[1], table[2] = rows((2.8, 2.6))[::-1], rows((2.65, 2.45))[::-1]
    assert model.overlap_min(table) == (pytest.approx(25.0), 1)


def test_kvco_ratio_over_the_centred_bands():
    table = {0: rows((2.9, 2.8)), 1: rows((2.6, 2.4)), 2: rows((2.5, 2.4)), 3: rows((2.2, 2.1))}
    ratio, chosen = model.kvco_ratio(table)
    assert set(chosen) == {1, 2}
    assert ratio == pytest.approx(2.0)
    assert model.kvco_mhz_per_v(table[1]) == pytest.approx(-200 / 1.2)


def test_kvco_needs_two_centred_bands():
    with pytest.raises(model.ModelError):
        model.kvco_ratio({0: rows((2.9, 2.8)), 1: rows((2.5, 2.4))})


def test_sweep_lines_are_read_and_a_garbled_one_fails():
    found = model.parse_sweep("point 3 4 0.9000 2.500000e+09 0.600000 0.274000\nsweep done\n")
    assert found == [{"band": 3, "amp": 4, "vctrl": 0.9, "f_ghz": pytest.approx(2.5), "amp_vppd": 0.6, "det_v": 0.274}]
    with pytest.raises(model.ModelError):
        model.parse_sweep("point 3 4 0.9000 2.5e9\n")


def test_header_key_leaves_comments_and_a_nominal_seed_out():
    nominal = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n"
    assert characterise.header_key(nominal) == characterise.header_key(nominal.replace("seed=1", "seed=7").replace("* tt", "* x"))
    sample = nominal.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    assert characterise.mismatched(sample) and not characterise.mismatched(nominal)
    assert characterise.header_key(sample) != characterise.header_key(sample.replace("seed=1", "seed=2"))
    assert characterise.header_key(nominal) != characterise.header_key(nominal.replace(".temp 27", ".temp 85"))
