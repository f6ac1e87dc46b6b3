import numpy as np
import pytest

from lovat import chain_post
from lovat.measure import MeasureError

STEP = 5e-12


def table(freq, reading, toggles=(20e-9, 122.4e-9), stop=130e-9):
    time = np.arange(0, stop, STEP)
    valid = np.zeros_like(time)
    count = np.zeros_like(time)
    for number, at in enumerate(toggles):
        valid[time >= at] = (number + 1) % 2
    if len(toggles) > 1:
        count[time >= toggles[1]] = reading
    return {"time": time, "vd": 0.3 * np.sin(2 * np.pi * freq * time), "ck_div": time * 0, "valid": valid, "count": count,
            "det": time * 0 + 0.7, "supply": time * 0 + 3e-3}


def test_right_count_has_no_error():
    reading, expected, tank, window = chain_post.count_error(table(2.5e9, 16))
    assert reading == 16 and expected == pytest.approx(16.0, abs=0.01)
    assert tank == pytest.approx(2.5e9, rel=1e-4) and window == pytest.approx(102.4e-9, abs=2 * STEP)


def test_count_off_by_two_is_seen():
    reading, expected, _, _ = chain_post.count_error(table(2.5e9, 18))
    assert abs(reading - expected) == pytest.approx(2.0, abs=0.01)


def test_higher_tank_frequency_raises_expected_count():
    _, expected, _, _ = chain_post.count_error(table(2.7e9, 17))
    assert expected == pytest.approx(2.7e9 / 16 * 102.4e-9, rel=1e-4)


def test_one_window_is_not_enough():
    with pytest.raises(MeasureError):
        chain_post.count_error(table(2.5e9, 16, toggles=(20e-9,)))


def test_settled_figures():
    amplitude, det, supply = chain_post.settled(table(2.5e9, 16))
    assert amplitude == pytest.approx(0.6, rel=3e-3) and det == pytest.approx(0.7) and supply == pytest.approx(3e-3)
