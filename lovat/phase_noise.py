"""Phase noise at 1 MHz, an estimate: the tank's noise current density from .noise at the trimmed operating point,
and the coil's Q (the tank's main loss), the tank's capacitance and the amplitude from the model. ngspice has no periodic noise analysis, so the noise
of the switching pair is taken at its DC operating point, not averaged over a cycle."""

import math
import sys
from pathlib import Path

from lovat import characterise, measure, model, search, trimmed

OFFSET_HZ = 1e6


def tank_impedance(f_hz, q, capacitance, offset_hz):
    """|Z| of a parallel tank at an offset from resonance: Rp f0 / (2 Q offset), with Rp = Q / (w0 C)."""
    if min(f_hz, q, capacitance, offset_hz) <= 0:
        raise ValueError("frequency, Q, capacitance and offset must be positive")
    parallel = q / (2 * math.pi * f_hz * capacitance)
    return parallel * f_hz / (2 * q * offset_hz)


def pn_dbc(density_a2_hz, f_hz, q, capacitance, amplitude_vppd, offset_hz=OFFSET_HZ):
    """L(offset) in dBc/Hz: half the noise voltage density that the tank makes of the current density, in phase,
    over half the carrier's power, which is S_i |Z|^2 / A_peak^2 (Leeson's form without flicker noise)."""
    if density_a2_hz <= 0 or amplitude_vppd <= 0:
        raise ValueError("the noise density and the amplitude must be positive")
    peak = amplitude_vppd / 2
    return 10 * math.log10(density_a2_hz * tank_impedance(f_hz, q, capacitance, offset_hz) ** 2 / peak ** 2)


def main():
    try:
        env = model.environment()
        params = model.corner_params(env)
        trim = model.tester_trim(params, Path(env["dir"]) / "tester", float(env["temp"]))
        band, amp = trim["band_code"], trim["amp_code"]
        point = model.Model(params, Path(env["dir"]) / "model").at(band, amp, trimmed.TRIM_CONTROL)
        tables = characterise.read_params(params)
        inductance, resistance = tables["coil_l_h"][0][0], tables["coil_r_ohm"][0][0]
        w = 2 * math.pi * point["f_ghz"] * 1e9
        # the model's resonance: w^2 = 1 / (L C) - (R / L)^2
        capacitance = 1 / (inductance * (w ** 2 + (resistance / inductance) ** 2))
        q = w * inductance / resistance
        density = trimmed.Bench(env).size_noise(band, amp)
        print(f"band_code = {band}")
        print(f"amp_code = {amp}")
        print(f"noise_density_pa = {density * 1e12:.4f}")
        print(f"model_f_ghz = {point['f_ghz']:.5f}")
        print(f"model_amp_vppd = {point['amp_vppd']:.4f}")
        print(f"tank_c_pf = {capacitance * 1e12:.4f}")
        print(f"coil_q = {q:.3f}")
        print(f"pn_1mhz_dbc = {pn_dbc(density ** 2, point['f_ghz'] * 1e9, q, capacitance, point['amp_vppd']):.2f}")
    except (trimmed.BenchError, model.ModelError, characterise.CharacteriseError, search.SearchError,
            measure.MeasureError, ValueError, KeyError) as problem:
        print(f"phase noise estimate failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
