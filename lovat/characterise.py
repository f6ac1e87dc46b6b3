"""Block simulations for the model at one corner, and the parameter file that the model reads.

The tank's blocks (tank_core, detector and buffer with the divider) are driven by a differential sine whose
amplitude steps up, and the first harmonic of their current gives C and G at each step. The detector alone gives
DET at each swing, the core at rest gives its tail current at every code, and the coil its L and R."""

import fcntl
import hashlib
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CACHE = ROOT / "build" / "model" / "cache"

F_REF = 2.5e9
F_LOW = 2.2e9
LEVELS = (0.1, 0.3, 0.5, 0.7, 0.9)
CONTROLS = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)
AMP_REF = 8
# the pair at its least and most tail current of group 0, beside AMP_REF
PAIR_RUNS = ((0, 0), (0, 15))
DET_LEVELS = (0.0, 0.3, 0.45, 0.6, 0.75, 0.9)
JOBS = 2

# a mismatch sample needs only the bank's bits and the varactor's ends and middle, at two swings
SAMPLE_LEVELS = (0.45, 0.75)
SAMPLE_CONTROLS = (0.3, 0.9, 1.5)

# drive timing in ns: the first level settles longer, since the floating nodes start from the operating point
FIRST_NS = 4.0
LEVEL_NS = 2.4
MEASURE_NS = 1.2
DET_FIRST_NS = 60.0
DET_LEVEL_NS = 70.0
DET_AVERAGE_NS = 8.0


class CharacteriseError(Exception):
    pass


CONTROLS_DECK = """\
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.2
Iref vdd ibias 20u
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtest test_en_src 0 {vdd}
Rtest test_en_src test_en 1k
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 1k
.param bit(code, k) = {floor(code / pwr(2, k)) - 2 * floor(code / pwr(2, k + 1))}
"""


def code_sources(band, amp):
    lines = []
    for name, code, count in (("b", band, 5), ("a", amp, 4)):
        for k in range(count):
            lines += [f"V{name}{k} {name}{k}_src 0 {{vdd * bit({code}, {k})}}", f"R{name}{k} {name}{k}_src {name}{k} 1k"]
    return lines


def blocks():
    return ["Xtank outp outn ibias nbias en vctrl b0 b1 b2 b3 b4 a0 a1 a2 a3 vdd 0 tank_core",
            "Xdet outp outn nbias test_en det vdd 0 detector",
            "Xbuf outp outn ck_out vdd 0 buffer",
            "Xdiv ck_out ck_div vdd 0 divider",
            "Cdet det 0 5p", "Cck ck_out 0 20f", "Cdiv ck_div 0 20f"]


def level_times(levels):
    """Start and end of each level's measuring window, in ns, and the end of the run."""
    windows, end = [], FIRST_NS
    for index, _ in enumerate(levels):
        if index:
            end += LEVEL_NS
        windows.append((end - MEASURE_NS, end))
    return windows, end


def drive_deck(sources, band, amp, vctrl, f_hz, levels):
    windows, stop = level_times(levels)
    points = [f"0 {levels[0]}"]
    for index, level in enumerate(levels[1:], 1):
        start = windows[index - 1][1]
        points += [f"{start:.3f}n {levels[index - 1]}", f"{start + 0.1:.3f}n {level}"]
    points.append(f"{stop:.3f}n {levels[-1]}")
    return "\n".join([
        f"* model block run: band {band}, AMP {amp}, VCTRL {vctrl}, drive {f_hz / 1e9:g} GHz",
        *(f'.include "{source}"' for source in sources),
        f".param vctrl={vctrl}",
        CONTROLS_DECK, *code_sources(band, amp), *blocks(),
        "* the drive: a differential sine on the supply, stepped in amplitude, through 1 ohm a side",
        f"Vs s 0 sin(0 1 {f_hz:g})",
        f"Vswing swing 0 pwl({' '.join(points)})",
        "Bp outp_s 0 V = {vdd} + 0.25 * v(swing) * v(s)",
        "Bn outn_s 0 V = {vdd} - 0.25 * v(swing) * v(s)",
        "Vip outp_s outp_m 0", "Vin outn_s outn_m 0",
        "Rp outp_m outp 1", "Rn outn_m outn 1",
        ".control", "set num_threads=1", "save outp outn vip#branch vin#branch",
        f"tran 2p {stop:.3f}n 0 2p", "linearize outp outn vip#branch vin#branch",
        "set wr_singlescale", "set wr_vecnames", "wrdata wave.txt outp outn vip#branch vin#branch",
        "rusage time", "quit", ".endc", ".end", ""])


def first_harmonic(time, voltage, current, f_hz):
    """C in fF and G in mS of the first harmonic, by a least-squares fit of DC and three harmonics."""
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
    return admittance.imag / w * 1e15, admittance.real * 1e3, 2 * abs(phasor_v)


def admittances(path, f_hz, levels):
    """(C fF, G mS) at each level from a drive run's waveform: differential voltage against half the difference
    of the two currents that the drive delivers."""
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != 5 or table.shape[0] < 100:
        raise CharacteriseError(f"{path}: expected time and four columns")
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
        c, g, swing = first_harmonic(time[inside], voltage[inside], current[inside], f_hz)
        if abs(swing - level) > 0.05 * level + 0.01:
            raise CharacteriseError(f"{path}: the drive reads {swing:.4f} Vppd at the {level} Vppd level")
        result.append((c, g))
    return result


def detector_deck(sources, levels):
    points, time = [f"0 {levels[0]}"], DET_FIRST_NS
    for level in levels[1:]:
        points += [f"{time:.1f}n {points[-1].split()[1]}", f"{time + 0.2:.1f}n {level}"]
        time += DET_LEVEL_NS
    points.append(f"{time:.1f}n {levels[-1]}")
    return "\n".join([
        "* model block run: the detector alone, stepped swing",
        *(f'.include "{source}"' for source in sources),
        "Vdd vdd 0 {vdd}", "Vref vref 0 {vdd}", "Iref vref nbias 20u",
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
        f"tran 10p {time:.1f}n 0 10p", "linearize det",
        "set wr_singlescale", "set wr_vecnames", "wrdata det.txt det",
        "rusage time", "quit", ".endc", ".end", ""])


def detector_levels(path, levels):
    """DET at the end of each level, and the time constant of the first step (to 63% of its move)."""
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    time, det = table[:, 0] * 1e9, table[:, 1]
    ends = [DET_FIRST_NS + DET_LEVEL_NS * index for index in range(len(levels))]
    if time[-1] < ends[-1] * 0.999:
        raise CharacteriseError(f"{path}: the run stops at {time[-1]:.1f} ns, before {ends[-1]:.1f} ns")
    values = [float(np.mean(det[(time >= end - DET_AVERAGE_NS) & (time <= end)])) for end in ends]
    first = (time >= ends[0]) & (time <= ends[1])
    target = values[0] + 0.632 * (values[1] - values[0])
    moved = np.nonzero((det[first] - target) * np.sign(values[1] - values[0]) >= 0)[0]
    if not moved.size:
        raise CharacteriseError(f"{path}: DET never moves to 63% of its first step")
    return values, float(time[first][moved[0]] - ends[0])


def tail_deck(sources, vdd):
    lines = ["* model block run: tail current at every group and AMP code, drains held at the supply",
             *(f'.include "{source}"' for source in sources), ".param vctrl=0.9",
             CONTROLS_DECK, *code_sources(0, 0), *blocks(),
             "Vdrive drive 0 {vdd}", "Vip drive outp 0", "Vin drive outn 0",
             ".control", "set num_threads=1", "echo group amp tail_ua > tail.txt"]
    for group in range(8):
        for amp in range(16):
            lines += [f"alter vb{k} dc = {vdd * (group >> (k - 2) & 1):g}" for k in (2, 3, 4)]
            lines += [f"alter va{k} dc = {vdd * (amp >> k & 1):g}" for k in range(4)]
            lines += ["op", "let tail_ua = 1e6 * (vip#branch + vin#branch)", f"echo {group} {amp} $&tail_ua >> tail.txt"]
    return "\n".join(lines + ["rusage time", "quit", ".endc", ".end", ""])


def tail_table(path):
    rows = [line.split() for line in Path(path).read_text().split("\n")[1:] if line.strip()]
    if len(rows) != 128 or any(len(row) != 3 for row in rows):
        raise CharacteriseError(f"{path}: expected 128 rows of group, AMP and current")
    table = np.zeros((8, 16))
    for group, amp, current in rows:
        table[int(group), int(amp)] = float(current)
    if np.any(table <= 0) or np.any(np.diff(table, axis=1) <= 0):
        raise CharacteriseError(f"{path}: the tail current must be positive and rise with the AMP code")
    return table


def coil_deck(coil, f_hz):
    return "\n".join([
        "* model block run: the coil's differential impedance",
        f'.include "{coil}"',
        "Xcoil plus minus tap coil", "Vtap tap 0 0",
        "Itest minus plus dc 0 ac 1",
        ".control", "set num_threads=1", f"ac lin 1 {f_hz:g} {f_hz:g}",
        "let z = v(plus) - v(minus)", "let r = real(z)", "let x = imag(z)",
        "echo \"$&r $&x\" > coil.txt", "rusage time", "quit", ".endc", ".end", ""])


def run(folder, name, text, wants):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / wants).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.split("\n") if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line]
    if done.returncode != 0 or bad or not (folder / wants).is_file():
        raise CharacteriseError(f"block run {name} failed: {(bad or ['exit code ' + str(done.returncode)])[0][:160]}; "
                                f"see {folder}/run.log")
    return folder / wants


def bit_band(index):
    return 1 << index


def characterise(header, netlist, vdd, folder, sample=False, nominal=None):
    """Every block run of one corner, and the model's tables from them."""
    folder = Path(folder)
    sources = [header, netlist]
    if ".subckt tank_core " not in Path(netlist).read_text().lower():
        sources.append(ROOT / "spice" / "tank_core.spice")
    levels = SAMPLE_LEVELS if sample else LEVELS
    controls = SAMPLE_CONTROLS if sample else CONTROLS

    drives = {f"base_v{vctrl:g}": (0, AMP_REF, vctrl, F_REF) for vctrl in controls}
    drives.update({f"bit{index}": (bit_band(index), AMP_REF, 0.9, F_REF) for index in range(5)})
    if not sample:
        drives.update({f"off{index}": (31 - bit_band(index), AMP_REF, 0.9, F_REF) for index in range(5)})
        drives.update({f"pair_b{band}_a{amp}": (band, amp, 0.9, F_REF) for band, amp in PAIR_RUNS})
        drives.update({"low_b0": (0, AMP_REF, 0.9, F_LOW), "low_b31": (31, AMP_REF, 0.9, F_LOW),
                       "ref_b31": (31, AMP_REF, 0.9, F_REF)})

    def drive(name):
        band, amp, vctrl, f_hz = drives[name]
        path = run(folder, name, drive_deck(sources, band, amp, vctrl, f_hz, levels), "wave.txt")
        return name, np.array(admittances(path, f_hz, levels))

    def others(name):
        if name == "tail":
            return name, tail_table(run(folder, name, tail_deck(sources, vdd), "tail.txt"))
        if name == "coil":
            path = run(folder, name, coil_deck_with(header, F_REF), "coil.txt")
            resistance, reactance = (float(value) for value in path.read_text().split())
            return name, (resistance, reactance / (2 * np.pi * F_REF))
        path = run(folder, name, detector_deck(sources, DET_LEVELS), "det.txt")
        return name, detector_levels(path, DET_LEVELS)

    jobs = [] if sample else ["tail", "coil", "detector"]
    with ThreadPoolExecutor(JOBS) as pool:
        found = dict(pool.map(drive, list(drives)))
        found.update(pool.map(others, jobs))

    tail = np.array(nominal["tail_ua"]) if sample else found["tail"]
    base = np.array([found[f"base_v{vctrl:g}"] for vctrl in controls])       # control, level, (C, G)
    at_09 = base[list(controls).index(0.9)]
    tables = {"f_ref_hz": [[F_REF]], "amp_ref": [[AMP_REF]], "levels": [list(levels)], "controls": [list(controls)],
              "base_c": base[:, :, 0], "base_g": base[:, :, 1], "tail_ua": tail}
    if not sample:
        tables.update({"coil_l_h": [[found["coil"][1]]], "coil_r_ohm": [[found["coil"][0]]]})

    if sample:
        # the pair, the bits' coupling, the coil, the detector and the tail come from the nominal run of the corner
        for key in ("coil_l_h", "coil_r_ohm", "pair_ua", "det_tau_ns", "det_vppd", "det_v"):
            tables[key] = nominal[key]
        for key in ("pair_c", "pair_g", "slope_c0", "slope_c31", "couple_c"):
            tables[key] = [np.interp(levels, nominal["levels"][0], row) for row in nominal[key]]
        pair_at = pair_curve(nominal["pair_ua"][0], np.stack([tables["pair_c"], tables["pair_g"]], axis=-1))
    else:
        # the pair's C and G against tail current, from band 0 at three codes
        points = sorted([(tail[0, AMP_REF], at_09)] + [(tail[0, amp], found[f"pair_b{band}_a{amp}"])
                                                       for band, amp in PAIR_RUNS])
        currents = np.array([point[0] for point in points])
        values = np.array([point[1] for point in points])
        pair_at = pair_curve(currents, values)
        tables.update({"pair_ua": [currents], "pair_c": values[:, :, 0], "pair_g": values[:, :, 1]})
        step_ghz = (F_REF - F_LOW) / 1e9
        tables["slope_c0"] = [(at_09[:, 0] - found["low_b0"][:, 0]) / step_ghz]
        tables["slope_c31"] = [(found["ref_b31"][:, 0] - found["low_b31"][:, 0]) / step_ghz]
        det_values, det_tau = found["detector"]
        tables.update({"det_tau_ns": [[det_tau]], "det_vppd": [list(DET_LEVELS)], "det_v": [det_values]})

    def shift(band, other):
        """The pair's change between the tail groups of two bands, at AMP_REF."""
        return pair_at(tail[band >> 2, AMP_REF]) - pair_at(tail[other >> 2, AMP_REF])

    # each bit alone on band 0, its tail group's change of the pair taken out
    bank = np.array([found[f"bit{index}"] - at_09 - shift(bit_band(index), 0) for index in range(5)])
    tables.update({"bit_c": bank[:, :, 0], "bit_g": bank[:, :, 1]})
    if not sample:
        # The bits give less together than alone, by a few fF a pair. Each bit taken off band 31 measures the sum
        # of its couplings, and a product form c_i c_j shares that sum out among the pairs.
        marginal = np.array([found["ref_b31"] - found[f"off{index}"] - shift(31, 31 - bit_band(index))
                             for index in range(5)])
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


def coil_deck_with(header, f_hz):
    text = coil_deck(ROOT / "build" / "tank" / "coil.spice", f_hz)
    first, rest = text.split("\n", 1)
    return f'{first}\n.include "{header}"\n{rest}'


def write_params(tables, path, about):
    lines = [f"# lovat-tank model parameters: written by lovat/characterise.py from the block runs of {about}"]
    for key, value in tables.items():
        array = np.atleast_2d(np.array(value, dtype=float))
        lines.append(f"{key} {array.shape[0]} {array.shape[1]}")
        lines += [" ".join(f"{number:.9g}" for number in row) for row in array]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The tables of a parameter file, each as a list of rows."""
    words = [line.split() for line in Path(path).read_text().split("\n") if line.strip() and not line.startswith("#")]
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
    return tables


def mismatched(header_text):
    return any(line.replace(" ", "").lower() == ".parammc_mm_switch=1" for line in header_text.split("\n"))


def header_key(header_text):
    """The lines of a header that set the simulation: no comments, and no seed unless mismatch is on."""
    lines = [line.strip() for line in header_text.split("\n") if line.strip() and not line.startswith("*")]
    if not mismatched(header_text):
        lines = [line for line in lines if not line.lower().startswith(".option seed")]
    return "\n".join(lines)


def params(header, netlist, vdd, about, folder=None):
    """The parameter file for one corner, simulated once for each header, netlist and coil, then kept in build/.

    A header with mismatch on gives a sample's file: its own bank and varactor, the rest from the nominal run of
    the same corner, which is made first (or found) from the header with mismatch off."""
    vdd = float(vdd)
    header_text = Path(header).read_text()
    sample = mismatched(header_text)
    nominal = None
    if sample:
        nominal_header = Path(folder or Path(header).parent) / "nominal_header.spice"
        nominal_header.write_text(header_text.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
        nominal = read_params(params(nominal_header, netlist, vdd, about.replace("sample", "nominal of sample")))
    digest = hashlib.sha256()
    digest.update(header_key(header_text).encode())
    # signoff names the bench in the netlist's first comment, so comments stay out of the key
    digest.update("\n".join(line for line in Path(netlist).read_text().split("\n") if not line.startswith("*")).encode())
    for part in (ROOT / "build" / "tank" / "coil.spice", Path(__file__)):
        digest.update(Path(part).read_bytes())
    digest.update(f"{vdd}".encode())
    folder = CACHE / digest.hexdigest()[:20]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "model.params"
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not path.is_file():
            tables = characterise(header, netlist, vdd, folder / "runs", sample, nominal)
            write_params(tables, folder / "model.params.part", about)
            os.replace(folder / "model.params.part", path)
    return path
