"""Block simulations for the model at one corner, and the parameter file that the model reads.

Every run is made by the calling bench in its own folder; nothing is kept between benches or runs. The tank's
blocks are driven by a differential sine whose amplitude steps up, and the first harmonic of their current gives C
and G at each step. One run has every block on the tank (tank_core, detector, buffer with the divider); the others
have tank_core alone, and the loads come in as that run less tank_core alone at the same codes, since the drive
holds the tank's nodes whatever hangs on them. The detector alone gives DET at each swing, operating points of
tank_core give its tail current, and an AC run gives the coil's L and R."""

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BIAS = ROOT / "benches" / "bias.cir"

F_REF = 2.5e9
F_LOW = 2.2e9
# swing levels in Vppd: from 0.1 up past the 1.0 that bands at the trimmed code reach over the control range
LEVELS = (0.1, 0.3, 0.5, 0.7, 0.9, 1.1)
CONTROLS = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)
AMP_REF = 8
BAND_TOP = 31
# the pair's runs beside AMP_REF: the least and the largest code on band 0 (tail group 0) and band 31 (group 7)
PAIR_AMPS = (0, 15)
DET_LEVELS = (0.0, 0.3, 0.45, 0.6, 0.75, 0.9, 1.1)
JOBS = 2
CORE_DECKS = 2

# drive timing in ns: the first level settles longer, since the floating nodes start from the operating point
FIRST_NS = 4.0
LEVEL_NS = 1.6
MEASURE_NS = 0.8
# largest time step in ps; the trapezoidal rule reads C high by (w h)^2 / 12, which first_harmonic takes out
STEP_PS = 10.0
DET_FIRST_NS = 10.0
DET_LEVEL_NS = 70.0
DET_AVERAGE_NS = 8.0
DET_STEP_PS = 20.0

# the tail's operating points: every group BAND[4:2] and AMP code
TAIL_CODES = tuple((group, amp) for group in range(8) for amp in range(16))


class CharacteriseError(Exception):
    pass


def bit(code, index):
    return (code >> index) & 1


def deck_head(title, header, temp):
    """The first lines of every block deck: the corner's header, then the test temperature when one is given."""
    lines = [f"* model block run: {title}", f'.include "{header}"']
    if temp is not None:
        lines.append(f".temp {float(temp):g}")
    return lines


def controls_deck(vctrl, band, amp):
    """Supply, IBIAS from the project's bias source, enables, control voltage and codes, each through 1k."""
    lines = ["Vdd vdd_src 0 {vdd}", "Rdd vdd_src vdd 0.2",
             f'.include "{BIAS}"', "Xbias vdd ibias bias_source",
             "Ven en_src 0 {vdd}", "Ren en_src en 1k",
             "Vtest test_en_src 0 {vdd}", "Rtest test_en_src test_en 1k",
             f"Vctrl vctrl_src 0 {vctrl:g}", "Rctrl vctrl_src vctrl 1k"]
    for name, code, count in (("b", band, 5), ("a", amp, 4)):
        for k in range(count):
            lines += [f"V{name}{k} {name}{k}_src 0 {{vdd * {bit(code, k)}}}", f"R{name}{k} {name}{k}_src {name}{k} 1k"]
    return lines


def blocks(loads):
    """tank_core, and with loads the detector, the buffer and the divider with their pins' loads. tank_core comes
    first: a mismatch sample draws its devices in netlist order, so its tank_core draws alike in every deck."""
    lines = ["Xtank outp outn ibias nbias en vctrl b0 b1 b2 b3 b4 a0 a1 a2 a3 vdd 0 tank_core"]
    if loads:
        lines += ["Xdet outp outn nbias test_en det vdd 0 detector",
                  "Xbuf outp outn ck_out vdd 0 buffer",
                  "Xdiv ck_out ck_div vdd 0 divider",
                  "Cdet det 0 5p", "Cck ck_out 0 20f", "Cdiv ck_div 0 20f"]
    return lines


def level_times(levels):
    """Start and end of each level's measuring window, in ns, and the end of the run."""
    windows, end = [], FIRST_NS
    for index, _ in enumerate(levels):
        if index:
            end += LEVEL_NS
        windows.append((end - MEASURE_NS, end))
    return windows, end


def drive_deck(head, sources, cases, vdd, levels, loads):
    """One ngspice run of several drive cases, each (name, band, AMP, VCTRL, drive frequency): its codes, control
    and frequency set by alter, then a transient from its own operating point, written to NAME.txt."""
    windows, stop = level_times(levels)
    points = [f"0 {levels[0]}"]
    for index, level in enumerate(levels[1:], 1):
        start = windows[index - 1][1]
        points += [f"{start:.3f}n {levels[index - 1]}", f"{start + 0.1:.3f}n {level}"]
    points.append(f"{stop:.3f}n {levels[-1]}")
    _, band, amp, vctrl, f_hz = cases[0]
    lines = [*head, *(f'.include "{source}"' for source in sources),
             "* " + ("every block on the tank" if loads else "tank_core alone") + ", driven at each case below",
             *controls_deck(vctrl, band, amp), *blocks(loads),
             "* the drive: a differential sine on the supply, stepped in amplitude, through 1 ohm a side",
             f"Vs s 0 sin(0 1 {f_hz:g})",
             f"Vswing swing 0 pwl({' '.join(points)})",
             "Bp outp_s 0 V = {vdd} + 0.25 * v(swing) * v(s)",
             "Bn outn_s 0 V = {vdd} - 0.25 * v(swing) * v(s)",
             "Vip outp_s outp_m 0", "Vin outn_s outn_m 0",
             "Rp outp_m outp 1", "Rn outn_m outn 1",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save outp outn vip#branch vin#branch"]
    for name, band, amp, vctrl, f_hz in cases:
        lines += [f"* {name}: band {band}, AMP {amp}, VCTRL {vctrl:g} V, drive {f_hz / 1e9:g} GHz"]
        lines += [f"alter vb{k} dc = {vdd * bit(band, k):g}" for k in range(5)]
        lines += [f"alter va{k} dc = {vdd * bit(amp, k):g}" for k in range(4)]
        lines += [f"alter vctrl dc = {vctrl:g}", f"alter @vs[sin] = [ 0 1 {f_hz:g} ]",
                  f"tran {STEP_PS:g}p {stop:.3f}n 0 {STEP_PS:g}p",
                  f"wrdata {name}.txt outp outn vip#branch vin#branch", "destroy all"]
    return "\n".join(lines + ["rusage time", "quit", ".endc", ".end", ""])


def first_harmonic(time, voltage, current, f_hz, step_s=0.0):
    """C in fF and G in mS of the first harmonic, by a least-squares fit of DC and three harmonics, and the
    drive's swing in Vppd. The trapezoidal rule at a step h answers at w' = (2 / h) tan(w h / 2), so the C that
    it gives is taken back by w / w'."""
    w = 2 * np.pi * f_hz
    columns = [np.ones_like(time)]
    for harmonic in (1, 2, 3):
        columns += [np.cos(harmonic * w * time), np.sin(harmonic * w * time)]
    basis = np.column_stack(columns)
    v = np.linalg.lstsq(basis, voltage, rcond=None)[0]
    i = np.linalg.lstsq(basis, current, rcond=None)[0]
    phasor_v = v[1] - 1j * v[2]
    phasor_i = i[1] - 1j * i[2]
    if abs(phasor_v) == 0:
        raise CharacteriseError("the drive has no first harmonic")
    admittance = phasor_i / phasor_v
    warp = 1.0 if step_s <= 0 else (w * step_s / 2) / math.tan(w * step_s / 2)
    return admittance.imag / w * 1e15 * warp, admittance.real * 1e3, 2 * abs(phasor_v)


def waveform(path, columns, what, expected):
    """A wrdata table of at least 100 rows and the given number of columns; anything else is an error."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as problem:
        raise CharacteriseError(f"{path}: unreadable {what} ({problem})") from None
    if table.ndim != 2 or table.shape[1] != columns or table.shape[0] < 100:
        raise CharacteriseError(f"{path}: expected {expected}")
    return table


def admittances(path, f_hz, levels, step_s=STEP_PS * 1e-12):
    """(C fF, G mS) at each level from a drive run's waveform: differential voltage against half the difference
    of the two currents that the drive delivers."""
    table = waveform(path, 5, "waveform", "time and four columns")
    time = table[:, 0]
    voltage = table[:, 1] - table[:, 2]
    # the sources' branch currents flow from the drive into the tank
    current = (table[:, 3] - table[:, 4]) / 2
    windows, stop = level_times(levels)
    if time[-1] < stop * 1e-9 * 0.999:
        raise CharacteriseError(f"{path}: the run stops at {time[-1] * 1e9:.2f} ns, before {stop:.2f} ns")
    result = []
    for (start, end), level in zip(windows, levels):
        inside = (time >= start * 1e-9) & (time <= end * 1e-9)
        if inside.sum() < 20:
            raise CharacteriseError(f"{path}: too few points in the {level} Vppd window")
        c, g, swing = first_harmonic(time[inside], voltage[inside], current[inside], f_hz, step_s)
        if abs(swing - level) > 0.05 * level + 0.01:
            raise CharacteriseError(f"{path}: the drive reads {swing:.4f} Vppd at the {level} Vppd level")
        result.append((c, g))
    return result


def detector_deck(head, sources, levels):
    points, time = [f"0 {levels[0]}"], DET_FIRST_NS
    for level in levels[1:]:
        points += [f"{time:.1f}n {points[-1].split()[1]}", f"{time + 0.2:.1f}n {level}"]
        time += DET_LEVEL_NS
    points.append(f"{time:.1f}n {levels[-1]}")
    return "\n".join([
        *head, *(f'.include "{source}"' for source in sources),
        "* the detector alone, stepped swing; its bias as in the detector's bench: IBIAS into a W=4 L=1 diode",
        "Vdd vdd 0 {vdd}", "Vref vref 0 {vdd}",
        f'.include "{BIAS}"', "Xbias vref nbias bias_source",
        "Xref nbias nbias 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' "
        "ps='2*(W+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1",
        "Ven en 0 {vdd}", "Ren en test_en 1k",
        # the tank's 2f common-mode ripple as in the detector's own bench, 9.5 mV peak per Vppd
        f"Vswing swing 0 pwl({' '.join(points)})",
        "Vs s 0 sin(0 1 2.5g)", "Vs2 s2 0 sin(0 1 5g 0 0 -24)",
        "Bp splus 0 V = {vdd} - 0.01 + 0.0095 * v(swing) * v(s2) + 0.25 * v(swing) * v(s)",
        "Bn sminus 0 V = {vdd} - 0.01 + 0.0095 * v(swing) * v(s2) - 0.25 * v(swing) * v(s)",
        "Rplus splus outp 140", "Rminus sminus outn 140",
        "Xdut outp outn nbias test_en det vdd 0 detector", "Cpin det 0 5p",
        ".control", "set num_threads=1", "save det",
        f"tran {DET_STEP_PS:g}p {time:.1f}n 0 {DET_STEP_PS:g}p",
        "set wr_singlescale", "set wr_vecnames", "wrdata det.txt det",
        "rusage time", "quit", ".endc", ".end", ""])


def detector_levels(path, levels):
    """DET at the end of each level, and the time constant of the first step (to 63% of its move)."""
    table = waveform(path, 2, "DET waveform", "time and DET")
    time, det = table[:, 0] * 1e9, table[:, 1]
    ends = [DET_FIRST_NS + DET_LEVEL_NS * index for index in range(len(levels))]
    if time[-1] < ends[-1] * 0.999:
        raise CharacteriseError(f"{path}: the run stops at {time[-1]:.1f} ns, before {ends[-1]:.1f} ns")
    values = [float(np.mean(det[(time >= end - DET_AVERAGE_NS) & (time <= end)])) for end in ends]
    if any(np.diff(values) <= 0):
        raise CharacteriseError(f"{path}: DET must rise with the swing, reads {values}")
    first = (time >= ends[0]) & (time <= ends[1])
    target = values[0] + 0.632 * (values[1] - values[0])
    moved = np.nonzero((det[first] - target) * np.sign(values[1] - values[0]) >= 0)[0]
    if not moved.size:
        raise CharacteriseError(f"{path}: DET never moves to 63% of its first step")
    return values, float(time[first][moved[0]] - ends[0])


def tail_deck(head, sources, vdd, points):
    """Operating points of tank_core alone, drains held at the supply, at each (group, AMP) point."""
    lines = [*head, *(f'.include "{source}"' for source in sources),
             "* tail current of tank_core alone at each code below, drains held at the supply",
             *controls_deck(0.9, 0, 0), *blocks(False),
             "Vdrive drive 0 {vdd}", "Vip drive outp 0", "Vin drive outn 0",
             ".control", "set num_threads=1", "echo group amp tail_ua > tail.txt"]
    for group, amp in points:
        lines += [f"alter vb{k} dc = {vdd * bit(group, k - 2):g}" for k in (2, 3, 4)]
        lines += [f"alter va{k} dc = {vdd * bit(amp, k):g}" for k in range(4)]
        lines += ["op", "let tail_ua = 1e6 * (vip#branch + vin#branch)", f"echo {group} {amp} $&tail_ua >> tail.txt"]
    return "\n".join(lines + ["rusage time", "quit", ".endc", ".end", ""])


def tail_points(path, points):
    """{(group, amp): current in uA} from the operating-point run, each point present once and positive."""
    try:
        rows = [line.split() for line in Path(path).read_text().split("\n")[1:] if line.strip()]
        found = {(int(row[0]), int(row[1])): float(row[2]) for row in rows if len(row) == 3}
    except (OSError, ValueError, IndexError) as problem:
        raise CharacteriseError(f"{path}: unreadable tail currents ({problem})") from None
    if len(rows) != len(points) or set(found) != set(points):
        raise CharacteriseError(f"{path}: expected {len(points)} rows of group, AMP and current")
    if any(not value > 0 for value in found.values()):
        raise CharacteriseError(f"{path}: every tail current must be positive")
    return found


def tail_table(found):
    """The tail current at every group and AMP code, from the operating points of all of them. It is near the
    product of a group weight and an AMP weight, but 0.4% off that at the top code at 27 C and 0.7% at 85 C,
    where the DAC loses headroom, so every code is simulated (about a second of tank_core alone)."""
    missing = [code for code in TAIL_CODES if code not in found]
    if missing:
        raise CharacteriseError(f"no tail current at group {missing[0][0]}, AMP {missing[0][1]}")
    table = np.array([[found[(group, amp)] for amp in range(16)] for group in range(8)])
    if np.any(table <= 0) or np.any(np.diff(table, axis=1) <= 0):
        raise CharacteriseError("the tail current must be positive and rise with the AMP code")
    return table


def coil_deck(head, coil, f_hz):
    return "\n".join([
        *head, f'.include "{coil}"', "* the coil's differential impedance",
        "Xcoil plus minus tap coil", "Vtap tap 0 0",
        "Itest minus plus dc 0 ac 1",
        ".control", "set num_threads=1", f"ac lin 1 {f_hz:g} {f_hz:g}",
        "let z = v(plus) - v(minus)", "let r = real(z)", "let x = imag(z)",
        "echo \"$&r $&x\" > coil.txt", "rusage time", "quit", ".endc", ".end", ""])


def coil_values(path, f_hz):
    try:
        resistance, reactance = (float(value) for value in Path(path).read_text().split())
    except (OSError, ValueError) as problem:
        raise CharacteriseError(f"{path}: unreadable coil impedance ({problem})") from None
    if not (resistance > 0 and reactance > 0):
        raise CharacteriseError(f"{path}: the coil must show positive R and X, reads {resistance} and {reactance}")
    return resistance, reactance / (2 * np.pi * f_hz)


def run(folder, name, text, wants):
    """One ngspice run in folder/name, which must write wants: a file's name (its path is returned) or a list."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    one = isinstance(wants, str)
    wants = [wants] if one else list(wants)
    for want in wants:
        (folder / want).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.split("\n") if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line]
    missing = [want for want in wants if not (folder / want).is_file()]
    if done.returncode != 0 or bad or missing:
        problem = (bad or ([f"no {missing[0]}"] if missing else []) or ["exit code " + str(done.returncode)])[0]
        raise CharacteriseError(f"block run {name} failed: {problem[:160]}; see {folder}/run.log")
    paths = [folder / want for want in wants]
    return paths[0] if one else paths


def drives():
    """{name: (band, AMP, VCTRL, drive frequency)} of the drive runs of tank_core alone."""
    runs = {"core_ref": (0, AMP_REF, 0.9, F_REF)}
    runs.update({f"core_v{vctrl:g}": (0, AMP_REF, vctrl, F_REF) for vctrl in CONTROLS if vctrl != 0.9})
    runs.update({f"bit{index}": (1 << index, AMP_REF, 0.9, F_REF) for index in range(5)})
    runs["core_b31"] = (BAND_TOP, AMP_REF, 0.9, F_REF)
    runs.update({f"off{index}": (BAND_TOP - (1 << index), AMP_REF, 0.9, F_REF) for index in range(5)})
    runs.update({f"pair_b{band}_a{amp}": (band, amp, 0.9, F_REF) for band in (0, BAND_TOP) for amp in PAIR_AMPS})
    runs.update({"low_b0": (0, AMP_REF, 0.9, F_LOW), "low_b31": (BAND_TOP, AMP_REF, 0.9, F_LOW)})
    return runs


def characterise(header, netlist, vdd, folder, temp=None):
    """Every block run of one corner, and the model's tables from them."""
    folder = Path(folder)
    sources = [netlist]
    if ".subckt tank_core " not in Path(netlist).read_text().lower():
        sources.append(ROOT / "spice" / "tank_core.spice")
    levels = LEVELS
    cases = [(name, *values) for name, values in drives().items()]
    # tank_core alone in CORE_DECKS runs of several cases each, which saves each case loading the netlist
    groups = {f"core_{index}": cases[index::CORE_DECKS] for index in range(CORE_DECKS)}
    groups["full_ref"] = [("full_ref", 0, AMP_REF, 0.9, F_REF)]

    def job(name):
        head = deck_head(name, header, temp)
        if name in groups:
            text = drive_deck(head, sources, groups[name], vdd, levels, name == "full_ref")
            paths = run(folder, name, text, [f"{case[0]}.txt" for case in groups[name]])
            return [(case[0], np.array(admittances(path, case[4], levels))) for case, path in zip(groups[name], paths)]
        if name == "tail":
            path = run(folder, name, tail_deck(head, sources, vdd, TAIL_CODES), "tail.txt")
            return [(name, tail_table(tail_points(path, TAIL_CODES)))]
        if name == "coil":
            path = run(folder, name, coil_deck(head, ROOT / "build" / "tank" / "coil.spice", F_REF), "coil.txt")
            return [(name, coil_values(path, F_REF))]
        path = run(folder, name, detector_deck(head, sources, DET_LEVELS), "det.txt")
        return [(name, detector_levels(path, DET_LEVELS))]

    found = {}
    with ThreadPoolExecutor(JOBS) as pool:
        # the longest runs first, so that the two jobs end near together
        for results in pool.map(job, [*(f"core_{index}" for index in range(CORE_DECKS)), "detector", "full_ref",
                                      "tail", "coil"]):
            found.update(results)
    return tables_from(found, levels)


def tables_from(found, levels):
    """The parameter tables from the runs' admittances ({name: array of (C, G) per level}), the tail table, the
    coil and the detector."""
    tail = found["tail"]
    loads = found["full_ref"] - found["core_ref"]
    base = np.array([found["full_ref"] if vctrl == 0.9 else found[f"core_v{vctrl:g}"] + loads for vctrl in CONTROLS])
    ref = found["core_ref"]
    top = found["core_b31"]
    tables = {"f_ref_hz": [[F_REF]], "amp_ref": [[AMP_REF]], "levels": [list(levels)], "controls": [list(CONTROLS)],
              "base_c": base[:, :, 0], "base_g": base[:, :, 1], "tail_ua": tail,
              "coil_l_h": [[found["coil"][1]]], "coil_r_ohm": [[found["coil"][0]]]}

    # The pair against tail current. Band 0 gives it at group 0's codes against AMP_REF; band 31 gives group 7's
    # codes against each other, and group 7 at AMP 0 draws a current inside group 0's range, which ties the two.
    # The model takes each figure as the pair's at AMP_REF on band 0 plus its change, as here.
    at_ref = base[CONTROLS.index(0.9)]
    low = [(tail[0, amp], at_ref + found[f"pair_b0_a{amp}"] - ref) for amp in PAIR_AMPS]
    group0 = sorted(low + [(tail[0, AMP_REF], at_ref)], key=lambda point: point[0])
    currents0 = np.array([point[0] for point in group0])
    top_group = BAND_TOP >> 2
    tie = tail[top_group, PAIR_AMPS[0]]
    if not currents0[0] <= tie <= currents0[-1]:
        raise CharacteriseError(f"group {top_group} at AMP {PAIR_AMPS[0]} draws {tie:.1f} uA, outside group 0's "
                                f"{currents0[0]:.1f} to {currents0[-1]:.1f} uA, so the pair's two groups cannot be tied")
    at_tie = pair_curve(currents0, np.array([point[1] for point in group0]))(tie)
    at_top_ref = at_tie - (found[f"pair_b{BAND_TOP}_a{PAIR_AMPS[0]}"] - top)
    high = [(tail[top_group, AMP_REF], at_top_ref),
            (tail[top_group, PAIR_AMPS[1]], at_top_ref + found[f"pair_b{BAND_TOP}_a{PAIR_AMPS[1]}"] - top)]
    points = sorted(group0 + high, key=lambda point: point[0])
    currents = np.array([point[0] for point in points])
    if np.any(np.diff(currents) <= 0):
        raise CharacteriseError(f"the pair's currents must rise: {currents}")
    values = np.array([point[1] for point in points])
    pair_at = pair_curve(currents, values)
    tables.update({"pair_ua": [currents], "pair_c": values[:, :, 0], "pair_g": values[:, :, 1]})
    step_ghz = (F_REF - F_LOW) / 1e9
    tables["slope_c0"] = [(ref[:, 0] - found["low_b0"][:, 0]) / step_ghz]
    tables["slope_c31"] = [(top[:, 0] - found["low_b31"][:, 0]) / step_ghz]
    det_values, det_tau = found["detector"]
    tables.update({"det_tau_ns": [[det_tau]], "det_vppd": [list(DET_LEVELS)], "det_v": [det_values]})

    def shift(band, other):
        """The pair's change between the tail groups of two bands, at AMP_REF."""
        return pair_at(tail[band >> 2, AMP_REF]) - pair_at(tail[other >> 2, AMP_REF])

    # each bit alone on band 0, its tail group's change of the pair taken out
    bank = np.array([found[f"bit{index}"] - ref - shift(1 << index, 0) for index in range(5)])
    tables.update({"bit_c": bank[:, :, 0], "bit_g": bank[:, :, 1]})
    # The bits give less together than alone, by a few fF a pair. Each bit taken off band 31 measures the sum
    # of its couplings, and a product form c_i c_j shares that sum out among the pairs.
    marginal = np.array([top - found[f"off{index}"] - shift(BAND_TOP, BAND_TOP - (1 << index)) for index in range(5)])
    tables["couple_c"] = np.array([couplings(bank[:, level, 0] - marginal[:, level, 0])
                                   for level in range(len(levels))]).T
    return tables


def pair_curve(currents, values):
    """The pair's (C, G) at any tail current, at each level: straight between the runs and on past either end."""
    currents = np.asarray(currents, dtype=float)
    values = np.asarray(values, dtype=float)
    levels = range(values.shape[1])

    def at(current):
        return np.array([[np.interp(current, currents, values[:, level, part]) if currents[0] <= current <= currents[-1]
                          else extrapolate(current, currents, values[:, level, part])
                          for part in (0, 1)] for level in levels])
    return at


def couplings(shares):
    """c_i with c_i * (sum of c - c_i) = shares_i: the product form of the bits' pairwise coupling."""
    shares = np.clip(np.asarray(shares, dtype=float), 0, None)
    total = np.sqrt(2 * shares.sum()) + 1e-12
    for _ in range(500):
        roots = (total - np.sqrt(np.clip(total ** 2 - 4 * shares, 0, None))) / 2
        total = 0.5 * total + 0.5 * max(roots.sum(), 1e-12)
    return roots


def extrapolate(x, xs, ys):
    if x < xs[0]:
        return ys[0] + (ys[1] - ys[0]) * (x - xs[0]) / (xs[1] - xs[0])
    return ys[-1] + (ys[-1] - ys[-2]) * (x - xs[-1]) / (xs[-1] - xs[-2])


def header_temperature(header_text):
    """The temperature that a header's last .temp line sets, in C."""
    found = re.findall(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)\s*$", header_text)
    if not found:
        raise CharacteriseError("the header sets no temperature (.temp)")
    return float(found[-1])


def temperature_line(temp, header_temp):
    if temp is None:
        return f"# temperature {header_temp:g} C, the header's own"
    return f"# temperature {float(temp):g} C, set by .temp after the header (the header's is {header_temp:g} C)"


def write_params(tables, path, about, temperature):
    """The tables as text, first the temperature line from temperature = (test temperature or None, header's)."""
    lines = [temperature_line(*temperature),
             f"# lovat-tank model parameters: written by lovat/characterise.py from the block runs of {about}"]
    for key, value in tables.items():
        array = np.atleast_2d(np.array(value, dtype=float))
        lines.append(f"{key} {array.shape[0]} {array.shape[1]}")
        lines += [" ".join(f"{number:.9g}" for number in row) for row in array]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The tables of a parameter file, each as a list of rows."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise CharacteriseError(f"cannot read the parameter file {path}: {problem}") from None
    words = [line.split() for line in text.split("\n") if line.strip() and not line.startswith("#")]
    tables, index = {}, 0
    while index < len(words):
        try:
            key, rows, columns = words[index][0], int(words[index][1]), int(words[index][2])
            tables[key] = [[float(value) for value in words[index + 1 + row]] for row in range(rows)]
        except (IndexError, ValueError):
            raise CharacteriseError(f"{path}: a table is cut short or garbled near line {index + 2}") from None
        if any(len(row) != columns for row in tables[key]):
            raise CharacteriseError(f"{path}: {key} must have {columns} columns")
        index += 1 + rows
    if not tables:
        raise CharacteriseError(f"{path} holds no table")
    return tables


def params_temperature(path):
    """The temperature in C that a parameter file's first line names."""
    first = Path(path).read_text().split("\n", 1)[0]
    found = re.match(r"^# temperature ([-+0-9.eE]+) C", first)
    if not found:
        raise CharacteriseError(f"{path}: the first line names no temperature")
    return float(found.group(1))


def mismatched(header_text):
    return any(line.replace(" ", "").lower() == ".parammc_mm_switch=1" for line in header_text.split("\n"))


def params(header, netlist, vdd, about, folder, temp=None):
    """Every block run of one corner inside folder, and the path of the parameter file written there.

    With temp, every block deck sets .temp right after including the header; otherwise the header's own
    temperature stands. A header with mismatch on (a sample) gets all of its runs with mismatch on."""
    header_text = Path(header).read_text()
    header_temp = header_temperature(header_text)
    if mismatched(header_text) and "sample" not in about:
        about += ", mismatch sample"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "model.params"
    path.unlink(missing_ok=True)
    tables = characterise(header, netlist, float(vdd), folder / "runs", temp)
    write_params(tables, folder / "model.params.part", about, (temp, header_temp))
    (folder / "model.params.part").replace(path)
    return path
