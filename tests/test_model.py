import math
from pathlib import Path

import pytest

from lovat import characterise, model

KNOWN = Path(__file__).parent / "cases" / "model" / "known.params"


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


# The known-answer file (tests/cases/model/known.params): constant coil, C straight in the control, the codes
# and the tail current, and G straight in the swing, so that frequency, swing and DET have a closed form.
L_H = 3e-9
R_OHM = 9.0


def known(band, amp, vctrl, r_ohm=R_OHM):
    """f in GHz, swing in Vppd and DET in V of the known-answer file; swing 0 where the tank does not start."""
    current = 1000 + 100 * amp + 50 * (band >> 2)
    c = (1200 - 50 * (vctrl - 0.9) + 10 * band + 0.01 * (current - 1800)) * 1e-15
    # Im(Y) = 0 on the series coil, and there the coil's Re(Y) is R C / L
    f = math.sqrt(1 / (L_H * c) - (r_ohm / L_H) ** 2) / (2 * math.pi)
    swing = (6 + 0.004 * (current - 1800) - 1e3 * r_ohm * c / L_H) / 5
    if swing < 0.1:
        return 0.0, 0.0, 0.1
    return f / 1e9, swing, 0.1 + 0.5 * swing


POINTS = [(0, 8, 0.9), (13, 4, 1.5), (5, 6, 1.2), (27, 5, 0.9), (9, 9, 0.3), (20, 10, 0.6), (0, 13, 0.3),
          (0, 0, 0.3), (31, 0, 1.5)]


def known_misses(params, folder):
    """The points where the model misses the closed form: frequency by 1e-5 of itself, swing and DET by 1e-4."""
    misses = []
    for point, row in zip(POINTS, model.Model(params, folder).sweep(POINTS)):
        f, swing, det = known(*point)
        if (abs(row["f_ghz"] - f) > 1e-5 * max(f, 1) or abs(row["amp_vppd"] - swing) > 1e-4
                or abs(row["det_v"] - det) > 1e-4):
            misses.append((point, row, (f, swing, det)))
    return misses


def test_model_meets_the_known_answer(tmp_path):
    assert [known(*point)[1] > 0 for point in POINTS] == [True] * 7 + [False] * 2
    assert known_misses(KNOWN, tmp_path) == []


def test_known_answer_catches_a_halved_coil_loss(tmp_path):
    halved = tmp_path / "halved.params"
    halved.write_text(KNOWN.read_text().replace("coil_r_ohm 1 1\n9\n", "coil_r_ohm 1 1\n4.5\n"))
    assert halved.read_text() != KNOWN.read_text()
    try:
        misses = known_misses(halved, tmp_path / "model")
    except model.ModelError:
        misses = ["stopped"]
    assert misses


def test_known_answer_catches_a_doubled_swing(tmp_path, monkeypatch):
    source = model.SOURCES[0].read_text()
    doubled = source.replace("AMP_VPPD = (low + high) / 2;", "AMP_VPPD = low + high;")
    assert doubled != source
    (tmp_path / "lovat_vco.sv").write_text(doubled)
    monkeypatch.setattr(model, "SOURCES", [tmp_path / "lovat_vco.sv", model.SOURCES[1]])
    assert len(known_misses(KNOWN, tmp_path / "model")) == 7


def test_model_stops_above_its_top_level_and_outside_its_currents_and_controls(tmp_path):
    vco = model.Model(KNOWN, tmp_path)
    # band 0, AMP 15: 2500 uA, the top of the pair's currents, swings 1.036 Vppd above the top level of 1.0
    with pytest.raises(model.ModelError, match=r"band 0, AMP 15, VCTRL 0\.900 V: the swing lies above the top level, 1\.000"):
        vco.at(0, 15, 0.9)
    # band 31, AMP 15: 2850 uA
    with pytest.raises(model.ModelError, match=r"band 31, AMP 15, VCTRL 0\.900 V: tail current 2850\.0 uA outside"):
        vco.at(31, 15, 0.9)
    with pytest.raises(model.ModelError, match=r"VCTRL 1\.600 V outside"):
        vco.at(0, 8, 1.6)


@pytest.mark.parametrize("change", [
    ("pair_ua 1 2\n1000 2500\n", ""),                                    # a table missing
    ("levels 1 4\n0.1 0.4 0.7 1\n", "levels 1 4\n0.1 0.7 0.4 1\n"),      # levels out of order
    ("coil_l_h 1 1\n", "coil_h 1 1\n"),                                  # an unknown key
    ("det_v 1 2\n0.1 0.7\n", "det_v 1 2\n0.1\n"),                        # cut short
])
def test_a_garbled_parameter_file_stops_the_model(tmp_path, change):
    text = KNOWN.read_text()
    assert change[0] in text
    bad = tmp_path / "bad.params"
    bad.write_text(text.replace(change[0], change[1]))
    with pytest.raises(model.ModelError, match="lovat_vco"):
        model.Model(bad, tmp_path / "model").at(0, 8, 0.9)


def test_a_missing_parameter_file_stops_the_model(tmp_path):
    with pytest.raises(model.ModelError, match="cannot open"):
        model.Model(tmp_path / "missing.params", tmp_path / "model").at(0, 8, 0.9)


def test_corner_params_makes_its_own_runs_in_a_folder_per_temperature(tmp_path, monkeypatch):
    calls = []

    def params(header, netlist, vdd, about, folder, temp=None):
        calls.append((Path(folder), temp, about))
        return Path(folder) / "model.params"

    monkeypatch.setattr(characterise, "params", params)
    monkeypatch.setattr(model, "_FOLDERS", {})
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    env = {"dir": str(tmp_path), "header": "h", "netlist": "n", "corner": "tt", "vdd": "1.8", "temp": "27"}
    model.corner_params(env)
    model.corner_params(env, temp=85)
    assert [call[:2] for call in calls] == [(tmp_path / "blocks", None), (tmp_path / "blocks_85C", 85)]
    assert calls[0][2] == "tt, 1.8 V, 27 C" and calls[1][2] == "tt, 1.8 V, 85 C"
    # one folder, two temperatures: refused
    with pytest.raises(model.ModelError):
        model.corner_params(env, temp=0, folder=tmp_path / "blocks")
