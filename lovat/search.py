"""The tester's two searches: the band nearest the target frequency, and the AMP code that reads nearest the target.

Each takes evaluate(codes) -> {code: figure}, which may simulate several codes at once, and asks for as few codes
as it can. Both return what stepping through every code would return, as long as the figure is monotonic in the
code."""

import math


class SearchError(Exception):
    """The codes cannot reach the target."""


def nearest_band(evaluate, target, bands=32):
    """Band whose frequency lies nearest target; frequency falls as the band code rises.

    The bank adds capacitance in equal steps, so 1/f^2 is nearly linear in the code: bands 0 and bands - 1 give a
    guess, and the search walks from it until two adjacent bands bracket the target."""
    found = dict(evaluate([0, bands - 1]))
    if found[0] <= found[bands - 1]:
        raise SearchError(f"band 0 reads {found[0]:.4g} and band {bands - 1} {found[bands - 1]:.4g}: the frequency must fall")
    if found[0] < target:
        raise SearchError(f"no band reaches {target:.5g}: the highest-frequency band 0 reads {found[0]:.5g}")
    if found[bands - 1] > target:
        raise SearchError(f"no band reaches {target:.5g}: the lowest-frequency band {bands - 1} reads "
                          f"{found[bands - 1]:.5g}")
    for end in (0, bands - 1):
        if found[end] == target:
            return end
    if found[bands - 1] > 0:
        top, bottom = found[0] ** -2, found[bands - 1] ** -2
        guess = (target ** -2 - top) / (bottom - top) * (bands - 1)
    else:
        # the last band does not oscillate
        guess = (bands - 1) / 2
    low = min(max(int(guess), 0), bands - 2)
    for _ in range(bands):
        wanted = [band for band in (low, low + 1) if band not in found]
        if wanted:
            found.update(evaluate(wanted))
        if found[low] < target:
            low -= 1
        elif found[low + 1] >= target:
            low += 1
        else:
            return low if found[low] - target <= target - found[low + 1] else low + 1
    raise SearchError(f"no two adjacent bands bracket {target}: the frequencies do not fall with the band code")


def first_code_reaching(evaluate, target, codes=16):
    """Lowest code whose reading reaches target; the reading rises with the code.

    Two codes a quarter from each end give a straight-line guess, and the search walks from it until the code
    below reads under the target and the code itself reaches it."""
    probes = [codes // 4, 3 * codes // 4]
    found = dict(evaluate(probes))
    low, high = (found[code] for code in probes)
    if high > low:
        guess = probes[0] + (target - low) * (probes[1] - probes[0]) / (high - low)
    else:
        guess = codes - 1
    code = min(max(math.ceil(guess), 0), codes - 1)
    for _ in range(codes + 1):
        wanted = [c for c in (code - 1, code) if 0 <= c and c not in found]
        if wanted:
            found.update(evaluate(wanted))
        if found[code] < target:
            if code == codes - 1:
                raise SearchError(f"the top code {code} reads {found[code]:.4g}, short of the target {target:.4g}")
            code += 1
        elif code > 0 and found[code - 1] >= target:
            code -= 1
        else:
            return code
    raise SearchError("the reading does not rise with the code")


def nearer_code(evaluate, target, codes=16):
    """The tester's AMP rule: the first code that reaches target, or the one below where that reads nearer (a tie
    keeps the first). Code 0 reading above target is an error: the codes cannot come down to it."""
    found = {}

    def remember(wanted):
        missing = [code for code in wanted if code not in found]
        if missing:
            found.update(evaluate(missing))
        return {code: found[code] for code in wanted}
    code = first_code_reaching(remember, target, codes)
    if code == 0:
        if found[0] > target:
            raise SearchError(f"code 0 reads {found[0]:.4g}, above the target {target:.4g}")
        return 0
    remember([code - 1])
    return code - 1 if abs(found[code - 1] - target) < abs(found[code] - target) else code


def settle_band(band, trim_code, around, target, bands=32):
    """Band and code once the amplitude is trimmed: (band, code, {band: frequency} of it and its neighbours).

    trim_code(band) gives the band's trimmed code, around(band, code) the frequencies of the band and its
    neighbours at that code. The scan code swings the tank harder than the trimmed one, and frequency moves with
    amplitude, so a neighbour may lie nearer the target at the trimmed code; it takes over and the code is trimmed
    again, until the band is the nearest of the three. A band once left is not taken again: the target then lies
    between two bands that each find the other nearer at their own code, and the later band stands."""
    left = set()
    for _ in range(bands):
        code = trim_code(band)
        near = around(band, code)
        nearest = min(near, key=lambda b: abs(near[b] - target))
        if nearest == band or nearest in left:
            return band, code, near
        left.add(band)
        band = nearest
    raise SearchError("the band walk did not settle")
