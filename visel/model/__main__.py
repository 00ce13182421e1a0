"""Command bench of the model: block runs at the corner it is given, then the model's figures."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from .. import measure, raw
from . import blocks
from . import equations as eq
from .equations import ModelError

CMAIN = 2.5e-12                     # sensor bench model
CPAR = 0.83e-12
THD_LIMIT = 0.01
FIT_LEVEL_RMS = 0.5                 # the polynomial is fitted to the sweep's levels up to twice bench main's
TONE_HZ = 1e3
CX_HZ = 1e9                         # Cx is read from the OTA run here, above the fold pole
MAIN_LEVEL_RMS = 0.25               # output level of bench main's THD
DEAD_CHANNEL_DB = 6.0
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def frame_values():
    """Feedback capacitor geometry and input wire load, read from the channel's frame."""
    text = (blocks.ROOT / "spice" / "visel.spice").read_text()
    capacitor = re.search(r"^xcfp\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+W=(\S+)\s+L=(\S+)", text, re.M | re.I)
    wire = re.search(r"^cwireinp\s+inp\s+vss\s+(\S+)", text, re.M | re.I)
    if not capacitor or not wire:
        raise ModelError("spice/visel.spice has no xcfp MIM line or no cwireinp line")
    return number(capacitor.group(1)), number(capacitor.group(2)), number(wire.group(1))


def log(message):
    print(message, file=sys.stderr)


# BLOCK RUNS
def pseudores_run(values, folder):
    figures = blocks.run("pseudores.sp", values)
    fol, level, temp = blocks.need(figures, ["fol_v", "in_v", "temp_c"], "pseudores")
    admittance = blocks.plot(folder, "pseudores_ac.raw", "AC")
    frequency = blocks.vector(admittance, "frequency", "pseudores_ac.raw").real
    conductance = blocks.vector(admittance, "yre", "pseudores_ac.raw").real
    susceptance = blocks.vector(admittance, "yim", "pseudores_ac.raw").real
    if np.any(conductance <= 0):
        raise ModelError("the pseudo-resistor shows a conductance that is not positive")
    noise = blocks.plot(folder, "pseudores_noise.raw", "Noise")
    noise_frequency = blocks.vector(noise, "frequency", "pseudores_noise.raw").real
    current = blocks.vector(noise, "inoise_spectrum", "pseudores_noise.raw").real ** 2
    temperature = temp + 273.15
    resistance = eq.effective_resistance(frequency, conductance)
    at_1k = np.interp(3.0, np.log10(frequency), susceptance) / (2 * math.pi * 1e3)
    grid = eq.band_grid(200)
    ratio = np.mean(eq.log_interpolate(grid, noise_frequency, current)
                    / (4 * eq.BOLTZMANN * temperature * eq.log_interpolate(grid, frequency, conductance)))
    log(f"pseudores: in {level:.4f} V, follower {fol:.4f} V, R {resistance:.4g} ohm in band, "
        f"input capacitance {at_1k * 1e15:.1f} fF, .noise over 4kT Re(Y) {10 * math.log10(ratio):+.2f} dB")
    return {"level": level, "temperature": temperature, "resistance": resistance, "capacitance": at_1k,
            "noise_ratio_db": 10 * math.log10(ratio)}


def passives_run(values, level, cf_w, cf_l, strip_length):
    figures = blocks.run("passives.sp", values, {"vin_dc": level, "cf_w": cf_w, "cf_l": cf_l,
                                                 "sense_l": strip_length})
    cf, c0, strip = blocks.need(figures, ["cf_pf", "c0_pf", "strip_ohm"], "passives")
    if not (0.5 < cf < 10 and 0.5 < c0 < 10):
        raise ModelError(f"passives gave Cf {cf} pF and C0 {c0} pF, outside any sane range")
    log(f"passives: Cf {cf:.4f} pF, C0 {c0:.4f} pF at code 10000, sense strip {strip * 1e-3:.1f} kohm")
    return cf * 1e-12, c0 * 1e-12, strip


def ota_run(values, folder, devices, level, load):
    (Path(folder) / "ota_devices.spice").write_text(blocks.device_lines(devices))
    (Path(folder) / "ota_plain.spice").write_text(blocks.plain_lines(devices))
    figures = blocks.run("ota.sp", values, {"vin_dc": level, "cload": load})
    names = ["out_cm", "out_dm", "i_pair", "i_fold", "i_bleed", "i_steer", "k", "r_out", "cm_supply",
             "tie_current", "out_cm0", "out_dm0", "pair0", "fold0", "bleed0", "steer0", "tie_current0", "a_dm0",
             "r_out0", "cxcm_p_pf", "cxcm_n_pf", "fold_m"]
    result = dict(zip(names, blocks.need(figures, names, "ota")))
    for suffix in ("", "0"):
        if abs(result[f"out_dm{suffix}"]) > 0.02:
            raise ModelError(f"the OTA run's outputs sit {result[f'out_dm{suffix}']:.3g} V apart, so its operating "
                             "point is not the working one")
    for suffix, current in (("", result["i_fold"]), ("0", result["fold0"])):
        if result[f"tie_current{suffix}"] > 0.1 * current:
            raise ModelError(f"the OTA run's output ties carry {result[f'tie_current{suffix}'] * 1e6:.3g} uA, so its "
                             "outputs do not balance by themselves")
    if not 0.6 < result["k"] < 0.95:
        raise ModelError(f"the OTA run gives k = {result['k']:.3f}, so the bleed is not working")
    if abs(result["fold_m"] * (1 - result["k"]) - 1) > 0.01:
        raise ModelError(f"the plain run's fold devices carry a multiplier of {result['fold_m']:.3g}, not 1/(1-k)")
    if result["bleed0"] + result["steer0"] > 0.02 * result["pair0"]:
        raise ModelError("the plain folded cascode run still bleeds current")
    if abs(result["fold0"] / result["pair0"] - 1) > 0.1:
        raise ModelError(f"the plain run's fold carries {result['fold0'] / result['pair0']:.2f} of the pair current")
    gain = blocks.plot(folder, "ota_gain.raw", "AC")
    result["frequency"] = blocks.vector(gain, "frequency", "ota_gain.raw").real
    result["a_dm"] = blocks.vector(gain, "a_dm", "ota_gain.raw")
    if result["frequency"][-1] < CX_HZ:
        raise ModelError(f"the OTA gain run stops under {CX_HZ:.3g} Hz, where Cx is read")
    for side in ("p", "n"):
        capacitance = blocks.vector(gain, f"cin_{side}", "ota_gain.raw").real
        result[f"cx_{side}"] = float(np.interp(math.log(CX_HZ), np.log(result["frequency"]), capacitance))
        if not 0 < result[f"cx_{side}"] < 10e-12:
            raise ModelError(f"the OTA run gives input {side} a capacitance of {result[f'cx_{side}']:.3g} F")
    result["noise"] = raw.read(Path(folder) / "ota_noise.raw")
    common = blocks.plot(folder, "ota_cm_noise.raw", "Noise")
    result["cm_frequency"] = blocks.vector(common, "frequency", "ota_cm_noise.raw").real
    result["cm_density"] = blocks.vector(common, "onoise_spectrum", "ota_cm_noise.raw").real ** 2
    log(f"ota: k {result['k']:.3f} (pair {result['i_pair'] * 1e6:.2f} uA, fold {result['i_fold'] * 1e6:.2f} uA, "
        f"bleed {result['i_bleed'] * 1e6:.2f} uA, steer {result['i_steer'] * 1e6:.2f} uA), plain fold "
        f"{result['fold0'] * 1e6:.2f} uA, output common mode {result['out_cm']:.4f} V")
    return result


def input_densities(ota, roles):
    """Each source group's input-referred density: its output density over |A|^2 of the same run."""
    spectra = [plot for name, plot in ota["noise"].items() if name.lower().startswith("noise spectral")]
    if not spectra:
        raise ModelError("ota_noise.raw holds no noise spectrum")
    spectrum = spectra[0]
    frequency = blocks.vector(spectrum, "frequency", "ota_noise.raw").real
    gain = eq.log_interpolate(frequency, ota["frequency"], np.abs(ota["a_dm"]))
    groups = {}
    for name, values in spectrum.items():
        path, part = blocks.noise_source(name)
        if part is None:
            continue
        group = blocks.noise_group(path, roles)
        density = values.real ** 2
        if group == "pair":
            if part == "flicker":
                groups["pair_flicker"] = groups.get("pair_flicker", 0) + density
                groups["pair_thermal"] = groups.get("pair_thermal", 0) - density
            else:
                groups["pair_thermal"] = groups.get("pair_thermal", 0) + density
        elif part == "total":
            groups[group] = groups.get(group, 0) + density
    whole = blocks.vector(spectrum, "onoise_spectrum", "ota_noise.raw").real ** 2
    if np.max(np.abs(sum(groups.values()) / whole - 1)) > 0.02:
        raise ModelError("the OTA run's device densities do not add up to its output spectrum")
    for group, density in groups.items():
        if np.any(density <= 0):
            raise ModelError(f"the OTA run gives group {group} a density that is not positive")
    return frequency, {group: density / gain ** 2 for group, density in groups.items()}


def sweep_run(values, folder, cf_w, cf_l, wire, scale, level):
    figures = blocks.run("loop.sp", values, {"stim_scale": scale, "cf_w": cf_w, "cf_l": cf_l, "cwire_in": wire,
                                             "vin_dc": level})
    (gain_db,) = blocks.need(figures, ["loop_gain_db"], "loop")
    data = blocks.plot(folder, "loop.raw", "Transient")
    time = blocks.vector(data, "time", "loop.raw").real
    stimulus = blocks.vector(data, "v(stim)", "loop.raw").real
    output = (blocks.vector(data, "v(outp)", "loop.raw") - blocks.vector(data, "v(outn)", "loop.raw")).real
    return {"time": time, "stimulus": stimulus, "output": output, "gain_db": gain_db}


def channel_run(values, folder):
    figures = blocks.run("channel_noise.sp", values)
    (reported,) = blocks.need(figures, ["channel_uv"], "channel_noise")
    data = blocks.plot(folder, "channel_noise.raw", "Noise")
    frequency = blocks.vector(data, "frequency", "channel_noise.raw").real
    output = blocks.vector(data, "onoise_spectrum", "channel_noise.raw").real
    signal = blocks.vector(data, "inoise_spectrum", "channel_noise.raw").real
    # A channel in its second stable state passes almost nothing, while a trim or corner miss moves the gain by
    # a few dB at most, and that the model must be judged on rather than refused.
    band_gain_db = float(np.mean(20 * np.log10(output / signal)))
    if abs(band_gain_db) > DEAD_CHANNEL_DB:
        raise ModelError(f"the channel's noise run has an in-band transfer of {band_gain_db:.2f} dB, so its "
                         "operating point is not the working one")
    total = math.sqrt(eq.integrate(frequency, output ** 2))
    if abs(total * 1e6 / reported - 1) > 0.01:
        raise ModelError(f"the channel spectrum integrates to {total * 1e6:.3f} uV against ngspice's {reported:.3f} uV")
    return total


# MODEL
def figures():
    values = blocks.settings()
    folder = Path(values["SIGNOFF_DIR"])
    netlist = Path(values["SIGNOFF_NETLIST"]).read_text()
    devices = blocks.core_devices(netlist)
    roles = {}
    for path, cell, nodes, _ in devices:
        name, _ = blocks.role(cell, nodes)
        roles[path] = {"steer": "bleed", "ncas": "cascode", "pcas": "cascode", "sense": "cmfb",
                       "detector": "other", "dummy": "other", "overflow": "pair"}.get(name, name)
    cf_w, cf_l, wire = frame_values()

    pseudores = pseudores_run(values, folder)
    strip_length, strips = blocks.sense_strips(devices)
    cf, c0, strip = passives_run(values, pseudores["level"], cf_w, cf_l, strip_length)
    side_p = CPAR + wire + pseudores["capacitance"]
    side_n = c0 + wire + pseudores["capacitance"]
    load = 2e-12 + cf * (side_n + 2e-12) / (cf + side_n + 2e-12)
    ota = ota_run(values, folder, devices, pseudores["level"], load)

    # closed loop at the nominal gain
    nominal = eq.signal_gain(CMAIN, cf, side_p, side_n)
    sweep = sweep_run(values, folder, cf_w, cf_l, wire, math.sqrt(2) / nominal, pseudores["level"])

    # feedback factor with the pair's input capacitance
    cx_p, cx_n = ota["cx_p"], ota["cx_n"]
    input_p = CMAIN + side_p + cx_p
    input_n = side_n + cx_n
    common_p = side_p + 1e-12 * ota["cxcm_p_pf"]
    common_n = side_n + 1e-12 * ota["cxcm_n_pf"]
    grid = eq.band_grid()
    s = 2j * math.pi * grid
    beta = eq.differential_feedback(s, pseudores["resistance"], cf, input_p, input_n)
    a0, dominant, second, unity = eq.ota_poles(ota["frequency"], ota["a_dm"])
    closed = eq.closed_loop(eq.ota_gain(s, a0, [dominant, second]), beta)

    # noise
    noise_frequency, densities = input_densities(ota, roles)
    referred = {name: eq.log_interpolate(grid, noise_frequency, density) for name, density in densities.items()}
    side = eq.pseudores_density(grid, pseudores["temperature"], pseudores["resistance"], cf)
    conversion = eq.cm_to_dm(cf, cf, CMAIN + common_p, common_n)
    shaped = eq.output_noise(grid, closed, referred, side)
    shaped["common_mode"] = conversion ** 2 * eq.log_interpolate(grid, ota["cm_frequency"], ota["cm_density"])
    powers = {name: eq.integrate(grid, density) for name, density in shaped.items()}
    closed_form = 2 * eq.pseudores_noise(pseudores["temperature"], pseudores["resistance"], cf)
    if abs(powers["pseudores"] / closed_form - 1) > 0.01:
        raise ModelError("the pseudo-resistor density does not integrate to its closed form")
    model_noise = math.sqrt(sum(powers.values()))
    transistor_noise = channel_run(values, folder)
    noise_error = abs(20 * math.log10(model_noise / transistor_noise))

    gain_mid = eq.signal_gain(CMAIN, cf, common_p, common_n)
    if abs(20 * math.log10(gain_mid) - sweep["gain_db"]) > 0.1:
        raise ModelError(f"the model's midband gain is {20 * math.log10(gain_mid):.3f} dB against "
                         f"{sweep['gain_db']:.3f} dB of the loop run")

    # distortion
    time, stimulus, output = sweep["time"], sweep["stimulus"], sweep["output"]
    levels, distortion = eq.sweep_levels(time, stimulus, output, TONE_HZ, len(eq.LEVELS_RMS))
    out_1pct = eq.level_at_thd(levels, distortion, THD_LIMIT)
    fitted = np.nonzero(np.asarray(eq.LEVELS_RMS) <= FIT_LEVEL_RMS)[0]
    if fitted.size < 2 or np.any(distortion[fitted] >= THD_LIMIT):
        raise ModelError(f"the sweep has no two levels up to {FIT_LEVEL_RMS} V rms under 1% THD to fit a polynomial")
    last = fitted[-1]
    chosen = time < (last + 1) / TONE_HZ
    polynomial = eq.polynomial_transfer(stimulus[chosen], output[chosen])
    peak = float(np.max(np.abs(stimulus[chosen])))
    amplitude_main = eq.amplitude_for_output(polynomial, MAIN_LEVEL_RMS, peak)
    thd_main = eq.thd(polynomial, amplitude_main)
    try:
        poly_1pct = eq.output_rms(polynomial, eq.amplitude_at_thd(polynomial, THD_LIMIT, 2 * peak))
    except ModelError as error:
        poly_1pct = None
        log(f"distortion: the fifth-order fit does not reach 1% within twice its range ({error})")
    log("distortion: " + ", ".join(f"{level:.3f} V {100 * ratio:.3g}%" for level, ratio in zip(levels, distortion)))
    log(f"distortion: the sweep reaches 1% THD at {out_1pct:.4f} V rms; the fifth order fitted up to "
        f"{levels[last]:.3f} V rms gives {100 * thd_main:.4g}% at 250 mV rms")

    # current reduction
    sense = strips * strip
    gain_k = abs(ota["a_dm"][0])
    intrinsic_k = eq.intrinsic_gain(gain_k, ota["r_out"], sense)
    intrinsic_plain = eq.intrinsic_gain(ota["a_dm0"], ota["r_out0"], sense)

    # psrr of the nominal mismatch
    psrr = eq.psrr_db(gain_mid, ota["cm_supply"], [conversion])

    result = {
        "dr_db": eq.dynamic_range_db(out_1pct, model_noise),
        "noise_error_db": noise_error,
        "out_1pct_vrms": out_1pct,
        "k_gain_db": 20 * math.log10(gain_k / ota["a_dm0"]),
        "noise_model_uv": model_noise * 1e6,
        "noise_transistor_uv": transistor_noise * 1e6,
    }
    result.update({f"noise_{name}_uv": math.sqrt(power) * 1e6
                   for name, power in sorted(powers.items(), key=lambda item: -item[1])})
    result.update({
        "thd_250mv_pct": 100 * thd_main,
        "thd_250mv_sweep_pct": 100 * distortion[0],
        "k": ota["k"],
        "ota_gain_db": 20 * math.log10(gain_k),
        "ota_gain_plain_db": 20 * math.log10(ota["a_dm0"]),
        "r_out_mohm": ota["r_out"] * 1e-6,
        "r_out_plain_mohm": ota["r_out0"] * 1e-6,
        "ota_gain_intrinsic_db": 20 * math.log10(intrinsic_k),
        "ota_gain_plain_intrinsic_db": 20 * math.log10(intrinsic_plain),
        "k_gain_intrinsic_db": 20 * math.log10(intrinsic_k / intrinsic_plain),
        "f_dominant_hz": dominant,
        "f_second_hz": second,
        "f_unity_hz": unity,
        "beta": float(np.real(beta[-1])),
        "cf_pf": cf * 1e12,
        "c0_pf": c0 * 1e12,
        "cx_pf": 0.5 * (cx_p + cx_n) * 1e12,
        "cx_cm_pf": 0.5 * (ota["cxcm_p_pf"] + ota["cxcm_n_pf"]),
        "r_pseudo_gohm": pseudores["resistance"] * 1e-9,
        "r_sense_mohm": sense * 1e-6,
        "gain_db": 20 * math.log10(gain_mid),
        "gain_loop_db": sweep["gain_db"],
        "noise_gain": float(np.interp(3.0, np.log10(grid), np.abs(closed))),
        "psrr_c0_db": psrr,
        "cm_to_dm": conversion,
    })
    if poly_1pct is not None:
        result["out_1pct_poly_vrms"] = poly_1pct
    return result


def main():
    try:
        values = figures()
    except (ModelError, measure.MeasureError, raw.RawError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"error: figure {name} is not a number", file=sys.stderr)
            sys.exit(1)
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
