import math
from pathlib import Path

import numpy as np
import pytest

from lovat import characterise

F = 2.5e9


def test_first_harmonic_of_a_capacitor_and_a_resistor():
    # 1 pF in parallel with 1 kohm, driven by 0.3 V peak at 2.5 GHz, with a second harmonic on the current
    time = np.arange(0, 2e-9, 2e-12)
    voltage = 0.3 * np.sin(2 * np.pi * F * time)
    current = voltage / 1e3 + 1e-12 * 0.3 * 2 * np.pi * F * np.cos(2 * np.pi * F * time) + 1e-4 * np.sin(4 * np.pi * F * time)
    c_ff, g_ms, swing = characterise.first_harmonic(time, voltage, current, F)
    assert c_ff == pytest.approx(1000, rel=1e-6)
    assert g_ms == pytest.approx(1.0, rel=1e-6)
    assert swing == pytest.approx(0.6, rel=1e-9)


def test_first_harmonic_sign_of_a_negative_conductance():
    time = np.arange(0, 2e-9, 2e-12)
    voltage = 0.3 * np.sin(2 * np.pi * F * time)
    _, g_ms, _ = characterise.first_harmonic(time, voltage, -voltage / 500, F)
    assert g_ms == pytest.approx(-2.0, rel=1e-6)


def trapezoidal_capacitor(capacitance, step, cycles=4):
    """A capacitor's current as the trapezoidal rule gives it at a fixed step: i_n = 2C/h (v_n - v_n-1) - i_n-1,
    started on its own steady state."""
    w = 2 * np.pi * F
    time = np.arange(0, cycles / F, step)
    voltage = 0.3 * np.sin(w * time)
    warped = 2 / step * math.tan(w * step / 2)
    current = np.empty_like(time)
    current[0] = capacitance * warped * 0.3
    for n in range(1, time.size):
        current[n] = 2 * capacitance / step * (voltage[n] - voltage[n - 1]) - current[n - 1]
    return time, voltage, current


def test_the_trapezoidal_rule_reads_c_high_and_the_fit_takes_it_back():
    step = 10e-12
    time, voltage, current = trapezoidal_capacitor(1e-12, step)
    raw, _, _ = characterise.first_harmonic(time, voltage, current, F)
    x = 2 * np.pi * F * step / 2
    assert raw == pytest.approx(1000 * math.tan(x) / x, rel=1e-6)
    assert raw > 1001.5          # 0.2% high at 10 ps
    corrected, g_ms, _ = characterise.first_harmonic(time, voltage, current, F, step)
    assert corrected == pytest.approx(1000, rel=1e-6)
    assert g_ms == pytest.approx(0, abs=1e-9)


def write_wave(path, time, outp, outn, ip, iq):
    np.savetxt(path, np.column_stack([time, outp, outn, ip, iq]), header="time outp outn ip in", comments="")


def test_a_drive_run_gives_c_and_g_at_each_level(tmp_path):
    # 1 pF and 2 mS across the tank, at every level of the schedule, simulated at a 1 ps step (no warp)
    levels = (0.1, 0.5)
    windows, stop = characterise.level_times(levels)
    time = np.arange(0, stop * 1e-9 + 1e-12, 1e-12)
    w = 2 * np.pi * F
    level = np.where(time <= windows[0][1] * 1e-9, levels[0], levels[1])
    v = level / 2 * np.sin(w * time)
    i = 2e-3 * v + 1e-12 * w * level / 2 * np.cos(w * time)
    write_wave(tmp_path / "wave.txt", time, 1.8 + v / 2, 1.8 - v / 2, i, -i)
    result = characterise.admittances(tmp_path / "wave.txt", F, levels, step_s=0)
    assert result == [(pytest.approx(1000, rel=1e-4), pytest.approx(2.0, rel=1e-4))] * 2
    # a drive that does not reach its level fails
    write_wave(tmp_path / "low.txt", time, 1.8 + v / 4, 1.8 - v / 4, i, -i)
    with pytest.raises(characterise.CharacteriseError):
        characterise.admittances(tmp_path / "low.txt", F, levels, step_s=0)


def test_a_truncated_garbled_or_missing_drive_run_fails(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.arange(0, 5e-9, 2e-12)
    write_wave(path, time, 1.8 + 0.1 * np.sin(2 * np.pi * F * time), 1.8 - 0.1 * np.sin(2 * np.pi * F * time),
               np.zeros_like(time), np.zeros_like(time))
    with pytest.raises(characterise.CharacteriseError):
        characterise.admittances(path, F, characterise.LEVELS)
    path.write_text("time outp outn ip in\n0 1.8 1.8 x 0\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.admittances(path, F, characterise.LEVELS)
    with pytest.raises(characterise.CharacteriseError):
        characterise.admittances(tmp_path / "missing.txt", F, characterise.LEVELS)


def test_couplings_recover_a_product_form():
    c = np.array([0.4, 1.4, 1.9, 2.6, 0.7])
    shares = c * (c.sum() - c)
    assert characterise.couplings(shares) == pytest.approx(c, rel=1e-6)


# the tail current at every code

def product_tail(group, amp):
    return 500 * (1 + 0.14 * group) * (1 + 0.125 * amp)


def test_tail_table_holds_every_code():
    found = {code: product_tail(*code) + 0.1 * code[0] * code[1] for code in characterise.TAIL_CODES}
    table = characterise.tail_table(found)
    assert table.shape == (8, 16)
    assert table[7, 15] == found[(7, 15)] and table[3, 9] == found[(3, 9)] and table[0, 0] == found[(0, 0)]


def test_a_tail_table_short_of_a_code_or_falling_with_amp_fails():
    found = {code: product_tail(*code) for code in characterise.TAIL_CODES}
    short = dict(found)
    del short[(5, 6)]
    with pytest.raises(characterise.CharacteriseError, match="group 5, AMP 6"):
        characterise.tail_table(short)
    found[(2, 9)] = found[(2, 8)] - 1
    with pytest.raises(characterise.CharacteriseError):
        characterise.tail_table(found)


def test_tail_points_garbled_or_short_fail(tmp_path):
    codes = ((0, 0), (0, 1))
    path = tmp_path / "tail.txt"
    path.write_text("group amp tail_ua\n0 0 500\n0 1 562.5\n")
    assert characterise.tail_points(path, codes) == {(0, 0): 500.0, (0, 1): 562.5}
    for text in ("group amp tail_ua\n0 0 500\n", "group amp tail_ua\n0 0 500\n0 1 x\n",
                 "group amp tail_ua\n0 0 500\n0 1 -3\n", "group amp tail_ua\n0 0 500\n0 2 600\n"):
        path.write_text(text)
        with pytest.raises(characterise.CharacteriseError):
            characterise.tail_points(path, codes)
    with pytest.raises(characterise.CharacteriseError):
        characterise.tail_points(tmp_path / "missing.txt", codes)


# the detector alone: DET at the end of each level and its time constant

def detector_wave(path, levels, values, tau_ns):
    ends = [characterise.DET_FIRST_NS + characterise.DET_LEVEL_NS * index for index in range(len(levels))]
    time = np.arange(0, ends[-1] + 0.01, 0.02)
    det = np.full_like(time, values[0])
    for index in range(1, len(levels)):
        after = time > ends[index - 1]
        det[after] = values[index] + (values[index - 1] - values[index]) * np.exp(-(time[after] - ends[index - 1]) / tau_ns)
    np.savetxt(path, np.column_stack([time * 1e-9, det]), header="time det", comments="")


def test_detector_levels_and_time_constant(tmp_path):
    levels = (0.0, 0.3, 0.6)
    values = [0.15, 0.22, 0.35]
    detector_wave(tmp_path / "det.txt", levels, values, 5.0)
    found, tau = characterise.detector_levels(tmp_path / "det.txt", levels)
    assert found == pytest.approx(values, abs=1e-4)
    assert tau == pytest.approx(5.0, abs=0.05)


def test_detector_run_garbled_truncated_or_falling_fails(tmp_path):
    levels = (0.0, 0.3, 0.6)
    detector_wave(tmp_path / "falling.txt", levels, [0.15, 0.22, 0.20], 5.0)
    with pytest.raises(characterise.CharacteriseError):
        characterise.detector_levels(tmp_path / "falling.txt", levels)
    detector_wave(tmp_path / "short.txt", levels[:2], [0.15, 0.22], 5.0)
    with pytest.raises(characterise.CharacteriseError):
        characterise.detector_levels(tmp_path / "short.txt", levels)
    (tmp_path / "garbled.txt").write_text("time det\n0 0.1\n1e-9 nothing\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.detector_levels(tmp_path / "garbled.txt", levels)


def test_coil_values(tmp_path):
    path = tmp_path / "coil.txt"
    path.write_text(f"5.9 {2 * np.pi * F * 3e-9!r}\n")
    assert characterise.coil_values(path, F) == (5.9, pytest.approx(3e-9, rel=1e-12))
    for text in ("5.9\n", "-1 47\n", "a b\n"):
        path.write_text(text)
        with pytest.raises(characterise.CharacteriseError):
            characterise.coil_values(path, F)


# the tables from the runs, on a synthetic tank whose pair is straight in the tail current

LEVELS = (0.1, 0.5, 0.9)
BITS = np.array([10.0, 20.0, 40.0, 80.0, 160.0])
BIT_G = np.array([0.01, 0.02, 0.03, 0.04, 0.05])
COUPLE = np.array([0.5, 1.0, 1.5, 2.0, 2.5])
LOADS = (18.0, 0.07)
SLOPES = (10.0, 20.0)


def tail_of(band, amp):
    return product_tail(band >> 2, amp)


def tank(band, amp, vctrl, f_hz, loads=False):
    """(C, G) at each level of the synthetic tank."""
    rows = []
    for level in LEVELS:
        on = [k for k in range(5) if band >> k & 1]
        c = 1000 - 20 * vctrl + 5 * level + BITS[on].sum() + 0.01 * tail_of(band, amp)
        c -= sum(COUPLE[i] * COUPLE[j] for i in on for j in on if i < j)
        c += (SLOPES[0] + (SLOPES[1] - SLOPES[0]) * band / 31) * (f_hz - F) / 1e9
        g = 1.0 + level + BIT_G[on].sum() - 0.002 * tail_of(band, amp)
        rows.append((c + (LOADS[0] if loads else 0), g + (LOADS[1] if loads else 0)))
    return np.array(rows)


def synthetic_runs():
    found = {name: tank(band, amp, vctrl, f_hz) for name, (band, amp, vctrl, f_hz) in characterise.drives().items()}
    found["full_ref"] = tank(0, characterise.AMP_REF, 0.9, F, loads=True)
    found["tail"] = np.array([[product_tail(g, a) for a in range(16)] for g in range(8)])
    found["coil"] = (5.9, 3e-9)
    found["detector"] = ([0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5], 20.0)
    return found


def test_tables_from_the_runs_give_the_synthetic_tank_back():
    tables = characterise.tables_from(synthetic_runs(), LEVELS)
    amp_ref = characterise.AMP_REF
    for row, vctrl in enumerate(characterise.CONTROLS):
        assert tables["base_c"][row] == pytest.approx(tank(0, amp_ref, vctrl, F, loads=True)[:, 0], abs=1e-9)
        assert tables["base_g"][row] == pytest.approx(tank(0, amp_ref, vctrl, F, loads=True)[:, 1], abs=1e-9)
    assert tables["bit_c"] == pytest.approx(np.repeat(BITS[:, None], 3, axis=1), abs=1e-9)
    assert tables["bit_g"] == pytest.approx(np.repeat(BIT_G[:, None], 3, axis=1), abs=1e-9)
    assert tables["couple_c"] == pytest.approx(np.repeat(COUPLE[:, None], 3, axis=1), rel=1e-5)
    assert tables["slope_c0"][0] == pytest.approx([SLOPES[0]] * 3, abs=1e-9)
    assert tables["slope_c31"][0] == pytest.approx([SLOPES[1]] * 3, abs=1e-9)
    # the pair from the least (group 0, AMP 0) to the largest (group 7, AMP 15) current, each point's change from
    # the reference that of the synthetic pair
    currents = tables["pair_ua"][0]
    expected = sorted([product_tail(0, 0), product_tail(0, amp_ref), product_tail(0, 15), product_tail(7, amp_ref),
                       product_tail(7, 15)])
    assert currents == pytest.approx(expected, rel=1e-12)
    reference = list(currents).index(pytest.approx(product_tail(0, amp_ref)))
    for index, current in enumerate(currents):
        change_c = tables["pair_c"][index] - tables["pair_c"][reference]
        change_g = tables["pair_g"][index] - tables["pair_g"][reference]
        assert change_c == pytest.approx([0.01 * (current - product_tail(0, amp_ref))] * 3, abs=1e-9)
        assert change_g == pytest.approx([-0.002 * (current - product_tail(0, amp_ref))] * 3, abs=1e-9)


def test_a_top_group_that_cannot_be_tied_to_group_0_fails():
    found = synthetic_runs()
    # group 7 at AMP 0 above group 0 at AMP 15
    found["tail"][7] *= 3
    with pytest.raises(characterise.CharacteriseError, match="cannot be tied"):
        characterise.tables_from(found, LEVELS)


# decks

def test_every_deck_takes_the_test_temperature_right_after_the_header_and_ibias_from_the_bias_source():
    head = characterise.deck_head("x", "h.spice", 85)
    assert head[1:] == ['.include "h.spice"', ".temp 85"]
    assert characterise.deck_head("x", "h.spice", None)[1:] == ['.include "h.spice"']
    decks = {
        "drive": characterise.drive_deck(head, ["cells.spice"], [("a", 3, 4, 0.9, F), ("b", 31, 8, 1.5, 2.2e9)],
                                         1.8, LEVELS, True),
        "tail": characterise.tail_deck(head, ["cells.spice"], 1.8, ((0, 0), (7, 15))),
        "detector": characterise.detector_deck(head, ["cells.spice"], (0.0, 0.3)),
        "coil": characterise.coil_deck(head, "coil.spice", F),
    }
    for name, text in decks.items():
        lines = text.split("\n")
        assert lines[1:3] == ['.include "h.spice"', ".temp 85"], name
        assert "Iref" not in text, name
        if name != "coil":
            assert f'.include "{characterise.BIAS}"' in lines, name
            assert any(line.startswith("Xbias ") and line.endswith(" bias_source") for line in lines), name
    assert "Xbias vdd ibias bias_source" in decks["drive"] and "Xbias vdd ibias bias_source" in decks["tail"]
    # the detector's own bias leg, as in its bench
    assert "Xbias vref nbias bias_source" in decks["detector"]


def test_tank_core_draws_first_and_each_case_sets_its_codes():
    text = characterise.drive_deck(["* x", '.include "h.spice"'], ["cells.spice"],
                                   [("a", 3, 4, 0.9, F), ("b", 31, 8, 1.5, 2.2e9)], 1.8, LEVELS, True)
    instances = [line.split()[0] for line in text.split("\n") if line[:1] in ("X", "x", "M", "m") and not line.startswith("Xbias")]
    assert instances[0] == "Xtank"
    case_b = text[text.index("* b:"):]
    assert "alter vb0 dc = 1.8" in case_b and "alter vb4 dc = 1.8" in case_b and "alter va3 dc = 1.8" in case_b
    assert "alter va0 dc = 0" in case_b and "alter vctrl dc = 1.5" in case_b and "[ 0 1 2.2e+09 ]" in case_b
    assert "wrdata b.txt" in case_b


# parameter files

def test_a_garbled_empty_or_missing_parameter_file_fails(tmp_path):
    path = tmp_path / "bad.params"
    for text in ("# test\nlevels 1 3\n0.1 0.3\n", "levels 1 2\n0.1 x\n", "# only a comment\n"):
        path.write_text(text)
        with pytest.raises(characterise.CharacteriseError):
            characterise.read_params(path)
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_params(tmp_path / "missing.params")


def test_parameter_file_round_trip_names_its_temperature_first(tmp_path):
    path = tmp_path / "good.params"
    tables = {"levels": [[0.1, 0.3]], "base_c": np.array([[1.0, 2.0], [3.0, 4.5]])}
    characterise.write_params(tables, path, "a test", (85, 27.0))
    assert path.read_text().split("\n")[0] == "# temperature 85 C, set by .temp after the header (the header's is 27 C)"
    assert characterise.params_temperature(path) == 85
    assert characterise.read_params(path) == {"levels": [[0.1, 0.3]], "base_c": [[1.0, 2.0], [3.0, 4.5]]}
    characterise.write_params(tables, path, "a test", (None, 0.0))
    assert path.read_text().split("\n")[0] == "# temperature 0 C, the header's own"
    assert characterise.params_temperature(path) == 0
    path.write_text("# lovat-tank\nlevels 1 1\n0.1\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.params_temperature(path)


def test_header_temperature_and_mismatch():
    header = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
    assert characterise.header_temperature(header) == 27
    assert characterise.header_temperature(header + ".temp -40\n") == -40
    with pytest.raises(characterise.CharacteriseError):
        characterise.header_temperature("* tt\n.param vdd=1.8\n")
    assert not characterise.mismatched(header)
    assert characterise.mismatched(header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))


def test_params_writes_only_inside_its_folder_and_names_the_temperature(tmp_path, monkeypatch):
    calls = []

    def fake(header, netlist, vdd, folder, temp=None):
        calls.append((Path(folder), temp))
        return characterise.tables_from(synthetic_runs(), LEVELS)

    monkeypatch.setattr(characterise, "characterise", fake)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=1\n.option seed=4\n.temp 27\n")
    before = set(tmp_path.rglob("*"))
    path = characterise.params(header, tmp_path / "cells.spice", "1.8", "tt", tmp_path / "bench" / "blocks", temp=85)
    assert path == tmp_path / "bench" / "blocks" / "model.params"
    assert calls == [(tmp_path / "bench" / "blocks" / "runs", 85)]
    assert {p for p in set(tmp_path.rglob("*")) - before if not p.is_relative_to(tmp_path / "bench")} == set()
    lines = path.read_text().split("\n")
    assert lines[0].startswith("# temperature 85 C") and "mismatch sample" in lines[1]
    assert characterise.read_params(path)["pair_ua"][0][0] == pytest.approx(product_tail(0, 0))
    # a header without a temperature cannot say which temperature its file holds
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.params(header, tmp_path / "cells.spice", "1.8", "tt", tmp_path / "other")
