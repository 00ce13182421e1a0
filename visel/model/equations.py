"""Equations of the channel model: transfer, OTA gain and poles, noise, distortion, PSRR, dynamic range."""

import math

import numpy as np

from .. import measure

BOLTZMANN = 1.380649e-23
BAND = (20.0, 20e3)                 # audio band of the noise and dynamic range figures, Hz
HARMONICS = 9


class ModelError(ValueError):
    pass


# TRANSFER
def feedback_factor(s, resistance, cf, c0, cx):
    """beta(s) of one side: Cf against the input node's capacitance, with the pseudo-resistor across Cf."""
    return (1 + s * resistance * cf) / (1 + s * resistance * (cf + c0 + cx))


def differential_feedback(s, resistance, cf, input_p, input_n):
    """The cross-coupled halves see different input capacitances, so the differential loop takes the mean."""
    return 0.5 * (feedback_factor(s, resistance, cf, input_p, 0.0) + feedback_factor(s, resistance, cf, input_n, 0.0))


def ota_gain(s, a0, poles_hz):
    gain = np.full(np.shape(s), a0, dtype=complex)
    for pole in poles_hz:
        gain = gain / (1 + s / (2 * math.pi * pole))
    return gain


def closed_loop(gain, beta):
    return gain / (1 + beta * gain)


def ota_poles(frequency, gain):
    """DC gain, dominant pole and second pole of a measured A(f).

    The second pole is taken from the phase left at the unity-gain frequency once the dominant pole's share is
    removed.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the OTA gain needs at least ten points at rising frequencies")
    magnitude = np.abs(gain)
    a0 = magnitude[0]
    if abs(magnitude[1] / a0 - 1) > 0.01:
        raise ModelError(f"the OTA gain is not flat at {frequency[0]:.3g} Hz, so its DC value is unknown")
    if gain[0].real <= 0:
        raise ModelError("the OTA gain is not positive at low frequency: the inputs are swapped")
    dominant = _crossing(frequency, magnitude, a0 / math.sqrt(2))
    unity = _crossing(frequency, magnitude, 1.0)
    phase = np.unwrap(np.angle(gain))
    phase_unity = np.interp(math.log(unity), np.log(frequency), phase)
    excess = -phase_unity - math.atan(unity / dominant)
    if not 0 < excess < math.pi / 2:
        raise ModelError(f"the OTA's phase at {unity:.3g} Hz leaves no second pole to fit")
    return a0, dominant, unity / math.tan(excess), unity


def _crossing(frequency, magnitude, level):
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"the OTA gain never falls through {level:.4g}")
    index = below[0]
    position = np.interp(math.log(level), np.log(magnitude[[index, index - 1]]),
                         np.log(frequency[[index, index - 1]]))
    return math.exp(position)


# NOISE
def band_grid(points=2000, band=BAND):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def integrate(frequency, density):
    """Integral of a power density over its frequency grid (trapezoid)."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ModelError("a noise density needs a grid of at least two frequencies of its own length")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise grid does not rise strictly")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("a noise density is negative or not finite")
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))


def log_interpolate(frequency, grid, values):
    """Log-log interpolation of a positive density onto a new grid inside its own range."""
    grid, values = np.asarray(grid, float), np.asarray(values, float)
    if frequency[0] < grid[0] * 0.999 or frequency[-1] > grid[-1] * 1.001:
        raise ModelError(f"the density covers {grid[0]:.3g} Hz to {grid[-1]:.3g} Hz, not the band asked for")
    if np.any(values <= 0):
        raise ModelError("a density to interpolate is not positive")
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(values)))


def pseudores_corner(resistance, cf):
    return 1 / (2 * math.pi * resistance * cf)


def pseudores_density(frequency, temperature, resistance, cf):
    """4kTR of one pseudo-resistor at the output, rolled off above 1/(2 pi R Cf)."""
    corner = pseudores_corner(resistance, cf)
    return 4 * BOLTZMANN * temperature * resistance / (1 + (np.asarray(frequency) / corner) ** 2)


def pseudores_noise(temperature, resistance, cf, band=BAND):
    """Closed form of one side's output noise power: (kT/Cf)(2/pi)[atan(f2/f_low) - atan(f1/f_low)]."""
    corner = pseudores_corner(resistance, cf)
    return (BOLTZMANN * temperature / cf * 2 / math.pi
            * (math.atan(band[1] / corner) - math.atan(band[0] / corner)))


def effective_resistance(frequency, conductance, band=BAND):
    """The resistance whose 4kT/R, shaped by 1/f^2 as it is in band, gives the same noise as Re(Y(f))."""
    grid = band_grid(400, band)
    conductance = log_interpolate(grid, frequency, conductance)
    return integrate(grid, grid ** -2.0) / integrate(grid, conductance * grid ** -2.0)


def output_noise(frequency, closed_gain, input_densities, pseudores_side_density):
    """Output power density of every source: the OTA's input-referred densities through H, the two
    pseudo-resistors as they are."""
    shaped = {name: np.abs(closed_gain) ** 2 * density for name, density in input_densities.items()}
    shaped["pseudores"] = 2 * np.asarray(pseudores_side_density)
    return shaped


# DISTORTION
def harmonics(transfer, amplitude, count=HARMONICS, points=1024):
    """Amplitudes of harmonics 1 to count of transfer(amplitude sin(theta))."""
    theta = 2 * math.pi * np.arange(points) / points
    spectrum = np.fft.rfft(transfer(amplitude * np.sin(theta))) * 2 / points
    return np.abs(spectrum[1:count + 1])


def thd(transfer, amplitude):
    levels = harmonics(transfer, amplitude)
    if levels[0] <= 0:
        raise ModelError(f"the transfer gives no fundamental at {amplitude:.4g} V")
    return float(math.sqrt(np.sum(levels[1:] ** 2)) / levels[0])


def output_rms(transfer, amplitude):
    return float(harmonics(transfer, amplitude)[0] / math.sqrt(2))


def amplitude_for_output(transfer, rms, high):
    """Stimulus peak that gives a fundamental of rms at the output."""
    if output_rms(transfer, high) < rms:
        raise ModelError(f"the transfer never reaches {rms:.4g} V rms")
    low = 0.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if output_rms(transfer, middle) < rms else (low, middle)
    return 0.5 * (low + high)


def amplitude_at_thd(transfer, target, high, steps=400):
    """Lowest stimulus peak, up to high, at which the THD rises through target."""
    levels = np.linspace(high / steps, high, steps)
    values = np.array([thd(transfer, level) for level in levels])
    above = np.nonzero(values >= target)[0]
    if above.size == 0:
        raise ModelError(f"the THD stays under {100 * target:.3g}% up to {high:.4g} V of stimulus, "
                         "so the sweep did not reach clipping")
    if above[0] == 0:
        raise ModelError(f"the THD is already over {100 * target:.3g}% at the smallest stimulus")
    low, high = levels[above[0] - 1], levels[above[0]]
    for _ in range(50):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if thd(transfer, middle) < target else (low, middle)
    return 0.5 * (low + high)


LEVELS_RMS = (0.25, 0.4, 0.45, 0.5, 0.525, 0.55, 0.575, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.1,
              1.2)             # output levels of benches/model/loop.sp, V rms


def sweep_levels(time, stimulus, output, frequency, periods, points=512):
    """Output rms of the fundamental and THD of each period of a stepped sweep, each from one least-squares
    fit of the period resampled onto a uniform grid."""
    time, stimulus, output = (np.asarray(values, float) for values in (time, stimulus, output))
    period = 1 / frequency
    if time.size < 2 or time[-1] < periods * period * (1 - 1e-6):
        raise ModelError(f"the sweep holds {time[-1] if time.size else 0:.4g} s, not {periods} periods")
    levels, distortion = [], []
    for index in range(periods):
        grid = index * period + period * np.arange(points) / points
        gain, ratio, _ = measure.tone(np.interp(grid, time, output), np.interp(grid, time, stimulus),
                                      points / period, frequency)
        fundamental = abs(gain) * np.max(np.abs(np.interp(grid, time, stimulus)))
        levels.append(fundamental / math.sqrt(2))
        distortion.append(ratio)
    return np.array(levels), np.array(distortion)


def level_at_thd(levels, distortion, target):
    """Output level at which the THD first rises through target, interpolated in log THD between the two
    levels that bracket it. Where the loop collapses between them (the output falls), the last level under
    the target is taken."""
    levels, distortion = np.asarray(levels, float), np.asarray(distortion, float)
    if levels.size < 2 or levels.shape != distortion.shape:
        raise ModelError("the sweep needs at least two levels, with a THD for each")
    above = np.nonzero(distortion >= target)[0]
    if above.size == 0:
        raise ModelError(f"the THD stays under {100 * target:.3g}% up to {levels[-1]:.3g} V rms, so the sweep "
                         "did not reach clipping")
    index = above[0]
    if index == 0:
        raise ModelError(f"the THD is already {100 * distortion[0]:.3g}% at the lowest level of the sweep")
    if np.any(np.diff(levels[:index]) <= 0):
        raise ModelError("the sweep's output levels do not rise up to the level that passes the THD target")
    if levels[index] <= levels[index - 1]:
        return float(levels[index - 1])
    low, high = math.log(distortion[index - 1]), math.log(distortion[index])
    share = (math.log(target) - low) / (high - low)
    return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))


def polynomial_transfer(stimulus, output, order=5):
    """Least-squares polynomial of the static transfer, output against stimulus."""
    stimulus, output = np.asarray(stimulus, float), np.asarray(output, float)
    if stimulus.size < 4 * (order + 1) or stimulus.shape != output.shape:
        raise ModelError(f"too few points to fit a polynomial of order {order}")
    return np.polynomial.Polynomial.fit(stimulus, output, order)


# PSRR FROM MISMATCH
def cm_to_dm(cf_p, cf_n, input_p, input_n):
    """Differential output per volt of output common mode, from unequal feedback halves.

    outp returns to inn through cf_p, outn to inp through cf_n; input_p and input_n are each input node's
    capacitance to ground (the sensor and Cp on inp, C0 on inn, both with Cx).
    """
    share_n = cf_p / (cf_p + input_n)
    share_p = cf_n / (cf_n + input_p)
    return 2 * (share_p - share_n) / (share_p + share_n)


def psrr_db(signal_gain, cm_supply_gain, conversions):
    """Signal gain over the supply's differential gain: the common mode's supply gain times the sum of the
    conversion magnitudes, each mismatch taken at its worst sign."""
    differential = cm_supply_gain * sum(abs(value) for value in conversions)
    if differential <= 0:
        raise ModelError("no mismatch and no common-mode supply gain give no PSRR figure")
    return 20 * math.log10(signal_gain / differential)


# DYNAMIC RANGE
def dynamic_range_db(output_1pct_rms, noise_rms):
    if output_1pct_rms <= 0 or noise_rms <= 0:
        raise ModelError("dynamic range needs a positive output and a positive noise")
    return 20 * math.log10(output_1pct_rms / noise_rms)


# CURRENT REDUCTION
def intrinsic_gain(gain, output_resistance, sense_resistance):
    """Gain with the cmfb's sense resistors taken off the outputs: gm times the OTA's own output resistance."""
    own = 1 / (1 / output_resistance - 1 / sense_resistance)
    if own <= 0:
        raise ModelError("the sense resistors carry more than the whole output conductance")
    return gain / output_resistance * own


def signal_gain(cmain, cf, input_p, input_n):
    """Midband differential gain from the stimulus; input_p holds the sensor's Cp and Cx but not Cmain."""
    return 2 * cmain / (cf * (1 + (cf + cmain + input_p) / (cf + input_n)))
