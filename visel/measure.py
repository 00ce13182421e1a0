"""Figures of the channel from simulated waveforms: SAR samples, tone gain and THD, settling, noise groups."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


COMMON_MODE = 0.5           # nominal output common mode, as a share of vdd


# SAR SAMPLES
def falling_edges(time, clock, threshold):
    """Times at which the clock crosses the threshold going down, by linear interpolation."""
    time, clock = np.asarray(time, float), np.asarray(clock, float)
    if time.shape != clock.shape or time.size < 2:
        raise MeasureError("clock and time differ in length or hold under two points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise strictly")
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clock[index] - threshold) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, wave, threshold):
    """Times at which the waveform crosses the threshold going up, by linear interpolation."""
    return falling_edges(time, -np.asarray(wave, float), -threshold)


def count_restarts(time, settle, supply, after=0.0):
    """Restarts of the start-up sequence after `after`, counted as rises of the settle line through half the
    supply. The settle line holds the fast-settle switches closed for about 20 us on each restart, a level and not
    a pulse, so a coarse time step still sees it."""
    settle = np.asarray(settle, float)
    if not np.all(np.isfinite(settle)):
        raise MeasureError("the settle line holds a value that is not a finite number")
    if not 0 <= after < np.asarray(time, float)[-1]:
        raise MeasureError(f"the count starts at {after * 1e3:g} ms, outside the record")
    edges = rising_edges(time, settle, supply / 2)
    return int(np.count_nonzero(edges > after))


def sample(time, wave, instants):
    """The waveform at each instant, interpolated; every instant must lie inside the record."""
    time, instants = np.asarray(time, float), np.asarray(instants, float)
    if instants.size == 0:
        raise MeasureError("no sampling instant")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(instants, time, np.asarray(wave, float))


def sar_instants(time, track, threshold, hold_delay):
    """Sampling instants of the SAR: each end of tracking, plus a short hold delay."""
    edges = falling_edges(time, track, threshold) + hold_delay
    return edges[edges <= time[-1]]


# TONE
def tone(samples, reference, rate, frequency, harmonics=9):
    """Gain (complex, output over reference), THD and linear drift of a coherently sampled tone.

    Both records must hold a whole number of periods. Each is fitted by least squares with an offset, a straight
    ramp and the tone's harmonics 1 to `harmonics` together, so that a slow drift of the output is reported as
    drift (V/s) and not counted as harmonics, which an unwindowed FFT of a ramp would do.
    """
    samples, reference = np.asarray(samples, float), np.asarray(reference, float)
    count = samples.size
    if samples.ndim != 1 or reference.ndim != 1 or count != reference.size:
        raise MeasureError(f"output and reference hold {count} and {reference.size} samples")
    if count < 4 * (2 * harmonics + 2):
        raise MeasureError(f"{count} samples are too few to fit {harmonics} harmonics with an offset and a drift")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(reference))):
        raise MeasureError("a sample is not a finite number")
    cycles = count * frequency / rate
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"{count} samples at {rate:g} Hz hold {cycles:g} periods of {frequency:g} Hz, not a whole number")
    cycles = int(round(cycles))
    if 2 * harmonics * cycles >= count:
        raise MeasureError(f"harmonic {harmonics} of the tone lies at or above half the sample rate")

    # FIT
    index = np.arange(count)
    phase = 2 * math.pi * cycles * index / count
    columns = [np.ones(count), (index - (count - 1) / 2) / count]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.column_stack(columns)
    fit, *_ = np.linalg.lstsq(basis, np.column_stack([samples, reference]), rcond=None)

    # A record y = Re(X exp(j k w t)) has the coefficient Re(X) on cos and -Im(X) on sin.
    output = fit[2::2, 0] - 1j * fit[3::2, 0]
    stimulus = fit[2, 1] - 1j * fit[3, 1]
    if abs(stimulus) == 0:
        raise MeasureError("the reference holds no tone")
    fundamental = abs(output[0])
    if fundamental == 0:
        raise MeasureError("the output holds no tone")
    thd = math.sqrt(float(np.sum(abs(output[1:]) ** 2))) / fundamental
    drift = fit[1, 0] * rate / count
    return output[0] / stimulus, thd, drift


def gain_and_thd(samples, reference, rate, frequency, harmonics=9):
    """Gain in dB, THD in percent, phase in degrees and drift in V/s; an inverted output is an error, not a gain."""
    gain, thd, drift = tone(samples, reference, rate, frequency, harmonics)
    if gain.real <= 0:
        raise MeasureError(f"the output is inverted against the stimulus (phase {math.degrees(np.angle(gain)):.1f} deg)")
    return 20 * math.log10(abs(gain)), 100 * thd, math.degrees(np.angle(gain)), drift


# HEADROOM
def least_margins(time, margins, instants):
    """Least value of each margin at the sampling instants, and the name of the least of them."""
    if not margins:
        raise MeasureError("no margin to judge")
    least = {}
    for name, wave in margins.items():
        wave = np.asarray(wave, float)
        if wave.shape != np.shape(time):
            raise MeasureError(f"margin {name} and time differ in length")
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"margin {name} holds a value that is not a finite number")
        least[name] = float(np.min(sample(time, wave, instants)))
    return least, min(least, key=least.get)


# START-UP
def settle_time(time, common, differential, start, common_tolerance, differential_tolerance, margin=0.1):
    """Time from start until the common mode stays within tolerance of its final value and the differential
    output within tolerance of zero. The settled stretch must cover at least the last `margin` of the record."""
    time, common, differential = (np.asarray(x, float) for x in (time, common, differential))
    if not (time.size == common.size == differential.size) or time.size < 2:
        raise MeasureError("start-up records differ in length or hold under two points")
    final = common[-1]
    outside = (np.abs(common - final) > common_tolerance) | (np.abs(differential) > differential_tolerance)
    if outside[-1]:
        raise MeasureError(f"the differential output ends {differential[-1] * 1e3:.1f} mV from zero")
    late = np.nonzero(outside)[0]
    settled = time[late[-1] + 1] if late.size else time[0]
    if settled > time[-1] - margin * (time[-1] - time[0]):
        raise MeasureError(f"not settled before the last {margin:.0%} of the record")
    return max(settled - start, 0.0), final


def check_common_mode(final, supply, ratio=COMMON_MODE, tolerance=0.05):
    """The settled output common mode must sit near ratio times the supply, which the waveform itself can't tell."""
    target = ratio * supply
    if abs(final - target) > tolerance:
        raise MeasureError(f"output common mode settles at {final:.3f} V, not within {tolerance * 1e3:.0f} mV of "
                           f"{ratio} vdd = {target:.3f} V")


# NOISE
def integrate(frequency, density):
    """Integrated rms value of a noise density (V/sqrt(Hz)) by the trapezoid rule on its power."""
    frequency, density = np.asarray(frequency, float).real, np.asarray(density, float).real
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies must rise and hold two points or more")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    power = density ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def noise_groups(frequency, contributions, groups):
    """Integrated output noise of each device group. contributions maps a device's name to its density;
    groups is a list of (group, predicate on the name). Every device must fall in exactly one group."""
    totals = {name: 0.0 for name, _ in groups}
    for device, density in contributions.items():
        found = [name for name, test in groups if test(device)]
        if len(found) != 1:
            raise MeasureError(f"noise source {device} falls in {len(found)} groups")
        totals[found[0]] += integrate(frequency, density) ** 2
    return {name: math.sqrt(power) for name, power in totals.items()}
