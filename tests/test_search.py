import pytest

from lovat.search import SearchError, first_code_reaching, nearer_code, nearest_band, settle_band

LSB_FF = 28.0


def band_table(c_fixed_ff=1000.0, lsb_ff=LSB_FF, bend=0.0):
    """Frequencies in GHz of a 3 nH tank over 32 bands; bend adds a quadratic error to the linear bank."""
    l_nh = 3.0
    table = {}
    for band in range(32):
        c = (c_fixed_ff + lsb_ff * band + bend * band * band) * 1e-15
        table[band] = 1 / (2 * 3.141592653589793 * (l_nh * 1e-9 * c) ** 0.5) / 1e9
    return table


def counting(table):
    asked = []

    def evaluate(codes):
        asked.extend(codes)
        return {code: table[code] for code in codes}
    return evaluate, asked


def test_nearest_band_matches_a_full_scan():
    table = band_table()
    for target in (2.2, 2.35, 2.5, 2.65, 2.8):
        evaluate, asked = counting(table)
        expected = min(table, key=lambda band: abs(table[band] - target))
        assert nearest_band(evaluate, target) == expected
        assert len(set(asked)) <= 6


@pytest.mark.parametrize("order", ["near_below", "near_above"])
def test_nearest_band_takes_the_nearer_of_two_unequal_neighbours(order):
    # 2.5 GHz lies 8 MHz from one band and 15 MHz from the next, in both orders
    table = {band: 2.9 - 0.02 * band for band in range(32)}
    table[17] = 2.5 + (0.008 if order == "near_below" else 0.015)
    table[18] = 2.5 - (0.015 if order == "near_below" else 0.008)
    evaluate, _ = counting(table)
    assert nearest_band(evaluate, 2.5) == (17 if order == "near_below" else 18)


def test_nearest_band_walks_past_a_poor_guess():
    table = band_table(bend=1.5)
    evaluate, _ = counting(table)
    expected = min(table, key=lambda band: abs(table[band] - 2.5))
    assert nearest_band(evaluate, 2.5) == expected


def test_nearest_band_beyond_the_ends_fails():
    # the target above band 0 or below band 31: no band reaches it
    table = band_table()
    with pytest.raises(SearchError, match=r"no band reaches 5: the highest-frequency band 0 reads 2\.9058"):
        nearest_band(counting(table)[0], 5.0)
    with pytest.raises(SearchError, match=r"no band reaches 1: the lowest-frequency band 31 reads 2\.126"):
        nearest_band(counting(table)[0], 1.0)


def test_nearest_band_at_the_ends():
    table = band_table()
    assert nearest_band(counting(table)[0], table[0]) == 0
    assert nearest_band(counting(table)[0], table[31]) == 31
    assert nearest_band(counting(table)[0], table[31] + 0.001) == 31


def test_nearest_band_with_the_last_band_dead():
    # band 31 does not oscillate and reads 0
    table = band_table()
    table[31] = 0.0
    evaluate, _ = counting(table)
    expected = min(range(31), key=lambda band: abs(table[band] - 2.5))
    assert nearest_band(evaluate, 2.5) == expected


def test_nearest_band_refuses_a_rising_table():
    table = {band: 2.0 + 0.02 * band for band in range(32)}
    with pytest.raises(SearchError):
        nearest_band(counting(table)[0], 2.3)


def readings(first=0.3, step=0.03):
    return {code: first + step * code for code in range(16)}


@pytest.mark.parametrize("target, expected", [(0.6, 10), (0.3, 0), (0.61, 11), (0.75, 15)])
def test_first_code_reaching(target, expected):
    evaluate, asked = counting(readings())
    assert first_code_reaching(evaluate, target) == expected
    assert len(set(asked)) <= 5


def test_first_code_reaching_below_zero_code():
    evaluate, _ = counting(readings(first=0.7))
    assert first_code_reaching(evaluate, 0.6) == 0


def test_first_code_reaching_with_a_dead_start():
    # the lowest codes do not oscillate and read the detector's floor
    table = {code: (0.05 if code < 6 else 0.3 + 0.05 * (code - 6)) for code in range(16)}
    evaluate, _ = counting(table)
    assert first_code_reaching(evaluate, 0.6) == 12


def test_first_code_reaching_never_reaching_fails():
    with pytest.raises(SearchError, match="short of the target"):
        first_code_reaching(counting(readings())[0], 0.9)


# the tester's AMP rule: the first code reaching, or the one below where that reads nearer

def straddle(below, reaching, code=9):
    """Readings with below at code - 1 and reaching at code, 0.05 a code beyond."""
    return {c: (below - 0.05 * (code - 1 - c) if c < code else reaching + 0.05 * (c - code)) for c in range(16)}


@pytest.mark.parametrize("below, reaching, expected", [(0.57, 0.61, 9), (0.59, 0.63, 8), (0.58, 0.62, 9)],
                         ids=["reaching_nearer", "below_nearer", "tie_keeps_reaching"])
def test_nearer_code(below, reaching, expected):
    evaluate, asked = counting(straddle(below, reaching))
    assert nearer_code(evaluate, 0.6) == expected
    assert len(asked) == len(set(asked)) <= 6


def test_nearer_code_at_0():
    assert nearer_code(counting(readings(first=0.6))[0], 0.6) == 0


def test_nearer_code_0_above_the_target_fails():
    with pytest.raises(SearchError, match=r"code 0 reads 0\.65, above the target 0\.6"):
        nearer_code(counting(readings(first=0.65))[0], 0.6)


def test_nearer_code_never_reaching_fails():
    with pytest.raises(SearchError, match="short of the target"):
        nearer_code(counting(readings())[0], 0.9)


def walk(shift_per_code, start, target=2.5):
    """A band table whose frequency moves with the AMP code; the trimmed code of band b is b % 4."""
    def frequency(band, code):
        return 2.9 - 0.02 * band + shift_per_code * code

    visited = []

    def trim_code(band):
        visited.append(band)
        return band % 4

    def around(band, code):
        return {b: frequency(b, code) for b in (band - 1, band, band + 1) if 0 <= b < 32}
    return settle_band(start, trim_code, around, target), visited


@pytest.mark.parametrize("start", [17, 23])
def test_settle_band_walks_to_the_nearest_band_at_the_trimmed_code(start):
    # no code shift: 2.5 GHz is band 20 exactly, from below and from above
    (band, code, near), visited = walk(0.0, start)
    assert band == 20 and code == 0 and near[20] == pytest.approx(2.5)
    assert visited[0] == start and visited[-1] == 20


def test_settle_band_keeps_a_band_that_is_nearest():
    (band, _, near), visited = walk(0.0, 20)
    assert band == 20 and visited == [20] and set(near) == {19, 20, 21}


def test_settle_band_stops_where_two_bands_point_at_each_other():
    # band 20 trims to code 0 and sees 21 nearer; band 21 trims to code 1, which moves every band down 15 MHz,
    # and sees 20 nearer; the walk stops on 21
    (band, code, near), visited = walk(-0.015, 20, target=2.485)
    assert near[20] == pytest.approx(2.485)
    assert visited == [20, 21] and (band, code) == (21, 1)


def test_settle_band_at_the_end_of_the_range():
    (band, _, near), _ = walk(0.0, 29, target=2.0)
    assert band == 31 and set(near) == {30, 31}
