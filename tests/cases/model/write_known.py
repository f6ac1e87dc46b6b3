"""Types out known.params, the model's known-answer parameter file, from the closed forms in its header.

Run from this folder: python3 write_known.py"""

LEVELS = (0.1, 0.4, 0.7, 1.0)


def row(value):
    return " ".join(f"{value:g}" for _ in LEVELS)


def table(key, rows):
    return [f"{key} {len(rows)} {len(rows[0].split())}", *rows]


lines = [
    "# temperature 27 C, written by write_known.py from these closed forms, no block runs",
    "# C = 1200 - 50 (VCTRL - 0.9) + 10 BAND + 0.01 (I - 1800) fF, I = 1000 + 100 AMP + 50 BAND[4:2] uA",
    "# G = -6 + 5 A - 0.004 (I - 1800) mS at swing A Vppd; coil 3 nH, 9 ohm; DET = 0.1 + 0.5 A V",
    *table("f_ref_hz", ["2.5e9"]),
    *table("amp_ref", ["8"]),
    *table("levels", [" ".join(f"{level:g}" for level in LEVELS)]),
    *table("controls", ["0.3 1.5"]),
    # base: band 0 at AMP 8 (1800 uA), C falling 50 fF/V with the control, G straight in the swing
    *table("base_c", [row(1230), row(1170)]),
    *table("base_g", [" ".join(f"{-6 + 5 * level:g}" for level in LEVELS)] * 2),
    *table("tail_ua", [" ".join(f"{1000 + 100 * amp + 50 * group:g}" for amp in range(16)) for group in range(8)]),
    *table("coil_l_h", ["3e-9"]),
    *table("coil_r_ohm", ["9"]),
    # the pair: +0.01 fF and -0.004 mS per uA of tail current
    *table("pair_ua", ["1000 2500"]),
    *table("pair_c", [row(0), row(15)]),
    *table("pair_g", [row(3.2), row(-2.8)]),
    *table("slope_c0", [row(0)]),
    *table("slope_c31", [row(0)]),
    *table("det_tau_ns", ["2"]),
    *table("det_vppd", ["0 1.2"]),
    *table("det_v", ["0.1 0.7"]),
    # bit k adds 10 * 2^k fF, so BAND adds 10 BAND fF
    *table("bit_c", [row(10 << k) for k in range(5)]),
    *table("bit_g", [row(0)] * 5),
    *table("couple_c", [row(0)] * 5),
]
with open("known.params", "w") as out:
    out.write("\n".join(lines) + "\n")
