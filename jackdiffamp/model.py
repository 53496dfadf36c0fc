import math
import os
import sys

import numpy as np

from jackdiffamp import blocks

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0  # in series with each pin, noiseless, as in the noise bench
BAND = (1e3, 1e6)  # integrated noise

# Devices whose mismatch reaches the input, by their side-A instances in jda_fc. The
# cascodes and the output stage are left out, because their mismatch reaches the input
# divided by a stage's gain, and so is the tail, which is common to both sides.
OFFSET_GROUPS = [
    ("pair", "pair", "xpa", "pmos"),
    ("fold", "folding sources", "xfa", "nmos"),
    ("trim", "CM trim", "xsa", "nmos"),
    ("control", "CM control", "xca", "nmos"),
    ("load", "PMOS loads", "xla", "pmos"),
]


# FEEDBACK NETWORK

def branch_resistance(string, ron):
    """A branch's string with its switch in series. The switch is in triode with almost no Vds,
    where its channel noise is the thermal noise of a resistor of Ron."""
    return string + ron


def network_resistances(network):
    """Rin and Rf of one gain setting, each with its switch."""
    return (branch_resistance(network.rin, network.ron_in),
            branch_resistance(network.rf, network.ron_f))


# GAIN

def closed_loop_gain(rin, rf, a0):
    ideal = rf / rin
    return ideal / (1 + (1 + ideal) / a0)


# NOISE AT THE PINS

def noise_parts(en_ota, rin, rf, temp_c, rs=SOURCE_OHM):
    """Each source's noise density at the pins: the OTA's, both input resistors' and both
    feedback resistors', and the factor that takes the OTA's own density to the pins."""
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    noise_gain = 1 + rf / (rin + rs)
    rin_gain = rf / (rin + rs)
    pin_gain = rf / rin

    return {"ota": en_ota * noise_gain / pin_gain,
            "input": np.sqrt(2 * four_kt * rin) * rin_gain / pin_gain,
            "feedback": np.sqrt(2 * four_kt * rf) / pin_gain,
            "factor": noise_gain / pin_gain}


def input_noise(en_ota, rin, rf, temp_c, rs=SOURCE_OHM):
    """Noise density at the pins from the OTA's own input density and the resistors."""
    parts = noise_parts(en_ota, rin, rf, temp_c, rs)
    return np.sqrt(parts["ota"] ** 2 + parts["input"] ** 2 + parts["feedback"] ** 2)


def integrated(frequency, density, band=BAND):
    """RMS of a density over the band, by the trapezoidal rule on the sweep's own points."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    low, high = band
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    if not inside.any() or not (np.isclose(frequency[inside][0], low, rtol=1e-6) and np.isclose(frequency[inside][-1], high, rtol=1e-6)):
        raise ValueError(f"the sweep has no points at {low:g} Hz and {high:g} Hz")
    f, p = frequency[inside], power[inside]
    return math.sqrt(float(np.sum((p[1:] + p[:-1]) / 2 * np.diff(f))))


def density_at(frequency, density, target):
    return float(density[blocks.sweep_index(frequency, target)])


# OFFSET

def group_offset(avt, abeta, unit_area, units, gm_ratio, id_over_gm1):
    """Input-referred sigma of one group's side-to-side difference, in volts.

    avt in V m and abeta as a fraction times m, for one device of area unit_area (m^2);
    each side is units such devices in parallel.
    """
    spread = math.sqrt(2 / units) / math.sqrt(unit_area)
    sigma_vt = avt * spread
    sigma_beta = abeta * spread
    return math.hypot(gm_ratio * sigma_vt, id_over_gm1 * sigma_beta)


def offset_sigma(group_sigmas, rin, rf):
    """Offset sigma at the pins from the OTA's group terms."""
    ota = math.sqrt(sum(sigma ** 2 for sigma in group_sigmas))
    return ota * (rin + rf) / rf


# BENCH

def main():
    try:
        env = blocks.signoff_env()
        corner = blocks.run_corner(env, OFFSET_GROUPS)
        figures = model_figures(env, corner)
    except (blocks.BlockError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def model_figures(env, corner):
    p = corner.parameters
    frequency = corner.frequency

    # each gain setting
    settings = {}
    for setting, network in corner.networks.items():
        rin, rf = network_resistances(network)
        gain = closed_loop_gain(rin, rf, p["a0"])
        density = input_noise(corner.en_ota, rin, rf, env.temp_c)
        settings[setting] = {
            "gain": gain,
            "gain_err_pct": 100 * (gain / setting - 1),
            "vn_10k_nv": 1e9 * density_at(frequency, density, 1e4),
            "vn_100k_nv": 1e9 * density_at(frequency, density, 1e5),
            "vn_1k_1m_uv": integrated(frequency, density) * 1e6,
            "density": density,
        }

    # offset at gain 4
    sigmas = []
    for key, _, _, kind in OFFSET_GROUPS:
        group = corner.groups[key]
        mismatch = corner.mismatch[kind]
        sigmas.append(group_offset(mismatch["avt"], mismatch["abeta"], group["unit_area"], group["units"],
                                   group["gm"] / corner.groups["pair"]["gm"], group["id"] / p["gm1"]))
    vos = offset_sigma(sigmas, *network_resistances(corner.networks[blocks.MAIN_GAIN]))

    main = settings[blocks.MAIN_GAIN]
    transistor_uv = integrated(frequency, corner.transistor_density) * 1e6
    blocks.print_table(env, corner, OFFSET_GROUPS, sigmas)
    blocks.write_density(os.path.join(env.folder, "model_density.dat"), frequency, main["density"],
                         corner.transistor_density)

    figures = {name: main[name] for name in ("gain", "gain_err_pct", "vn_10k_nv", "vn_100k_nv", "vn_1k_1m_uv")}
    figures.update({
        "vos_mv": 1e3 * vos,
        "ref_vn_10k_nv": corner.transistor["vn_10k_nv"],
        "ref_vn_100k_nv": corner.transistor["vn_100k_nv"],
        "ref_vn_1k_1m_uv": transistor_uv,
        "noise_err_db": 20 * math.log10(main["vn_1k_1m_uv"] / transistor_uv),
    })
    for setting, found in settings.items():
        if setting != blocks.MAIN_GAIN:
            figures[f"gain{setting}"] = found["gain"]
            figures[f"gain{setting}_err_pct"] = found["gain_err_pct"]
            for name in ("vn_10k_nv", "vn_100k_nv", "vn_1k_1m_uv"):
                figures[f"{name}_gain{setting}"] = found[name]
    return figures


if __name__ == "__main__":
    sys.exit(main())
