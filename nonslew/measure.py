"""Figures from ngspice results: settling, spectra, fits and loop gain."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23


class MeasureError(ValueError):
    """A result that cannot give a figure."""


# WAVEFORM FILES

def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such result file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows of data")
    names = lines[0]
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: data that is not finite")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def column(table, name):
    """A column by its schematic name. A cell that signoff extracts flat keeps its inner nets'
    paths joined by underscores, so v(xdut.xip.xcore.hold) is also found as v(xdut.xip_xcore_hold)."""
    key = name.lower()
    if key not in table and key.startswith("v(") and "." in key:
        top, _, inner = key[2:].partition(".")
        flat = f"v({top}.{inner.replace('.', '_')}"
        if flat in table:
            return table[flat]
    try:
        return table[key]
    except KeyError:
        raise MeasureError(f"no column {name} among {sorted(table)}") from None


# SAMPLING

def sample(time, value, instants):
    """Values at the given instants, by linear interpolation inside the record."""
    time = np.asarray(time, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(instants, time, value)


def window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError("fewer than three points in the window")
    return time[inside], value[inside]


def falling_crossings(time, value, level):
    """Instants where value falls through level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    index = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    share = (value[index] - level) / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def delays(time, cause, effect, level_cause, level_effect):
    """Delay from each falling edge of cause to the next falling edge of effect."""
    causes = falling_crossings(time, cause, level_cause)
    effects = falling_crossings(time, effect, level_effect)
    if len(causes) == 0:
        raise MeasureError("the cause never falls through its level")
    result = []
    for instant in causes:
        later = effects[effects >= instant]
        if len(later) == 0:
            raise MeasureError(f"no falling edge follows the one at {instant:g} s")
        result.append(later[0] - instant)
    return np.array(result)


# SETTLING

def settling_time(time, value, reference, start, band):
    """Time after start of the last exit from reference +/- band.

    A record that ends outside the band reports its whole length, so a miss
    is never hidden.
    """
    reference = np.broadcast_to(np.asarray(reference, dtype=float), np.shape(time))
    _, reference = window(time, reference, start, np.asarray(time)[-1])
    time, value = window(time, value, start, np.asarray(time)[-1])
    if band <= 0:
        raise MeasureError("the band must be positive")
    outside = np.abs(value - reference) > band
    if outside[-1]:
        return time[-1] - start
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # crossing into the band between the last outside point and the next one
    error_out = abs(value[last] - reference[last]) - band
    error_in = abs(value[last + 1] - reference[last + 1]) - band
    share = error_out / (error_out - error_in) if error_out != error_in else 0.0
    return time[last] + share * (time[last + 1] - time[last]) - start


def overshoot(time, value, final, start, initial):
    """Largest excursion beyond final, in the direction of the step from initial."""
    _, value = window(time, value, start, np.asarray(time)[-1])
    direction = 1.0 if final >= initial else -1.0
    return max(0.0, float(np.max(direction * (value - final))))


# SPECTRA AND FITS

def sfdr_db(samples):
    """Spurious-free dynamic range of a coherently sampled sine, in dB."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16 or not np.all(np.isfinite(samples)):
        raise MeasureError("an SFDR needs at least 16 finite samples")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))[1:len(samples) // 2 + 1]
    fundamental = int(np.argmax(spectrum))
    if spectrum[fundamental] <= 0:
        raise MeasureError("the record has no signal")
    spurs = np.delete(spectrum, fundamental)
    largest = max(float(spurs.max()), spectrum[fundamental] * 1e-12)
    return 20 * math.log10(spectrum[fundamental] / largest)


def sine_amplitude(time, value, frequency):
    """Amplitude at one frequency, from a least-squares fit with offset and trend."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 5 or len(time) != len(value):
        raise MeasureError("a sine fit needs at least five samples")
    phase = 2 * math.pi * frequency * time
    centred = time - time.mean()
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time), centred])
    coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


def slope(time, value, start, stop):
    """Least-squares slope in the window, V/s."""
    time, value = window(time, value, start, stop)
    return float(np.polyfit(time - time.mean(), value, 1)[0])


def rejection_db(disturbance, response):
    if disturbance <= 0 or response <= 0:
        raise MeasureError("a rejection needs two positive amplitudes")
    return 20 * math.log10(disturbance / response)


# LOOP GAIN

def loop_phase(loop):
    """Unwrapped phase in degrees, taken near zero at the lowest frequency."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return phase - 360 * round(phase[0] / 360)


def phase_margin(frequency, loop_real, loop_imag):
    """Phase margin in degrees of loop gain L at its first unity crossing.

    L is the return ratio, positive at low frequency for negative feedback.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop_real, dtype=float) + 1j * np.asarray(loop_imag, dtype=float)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls to one")
    phase = loop_phase(loop)
    index = below[0]
    share = (math.log(magnitude[index - 1])) / (
        math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + crossing


def unity_frequency(frequency, loop_real, loop_imag):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(loop_real) + 1j * np.asarray(loop_imag))
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("no unity crossing inside the sweep")
    index = below[0]
    share = math.log(magnitude[index - 1]) / (
        math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    return float(math.exp(math.log(frequency[index - 1]) + share * (
        math.log(frequency[index]) - math.log(frequency[index - 1]))))


# NOISE

def ktc_noise(temp_c, capacitance):
    """RMS voltage of kT/C."""
    if capacitance <= 0:
        raise MeasureError("capacitance must be positive")
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def total_noise(*rms):
    return math.sqrt(sum(value * value for value in rms))


# WORST CASE

def worst(figures, larger_is_worse=True):
    figures = [float(value) for value in figures]
    if not figures or not all(math.isfinite(value) for value in figures):
        raise MeasureError("no finite figure to choose from")
    return max(figures) if larger_is_worse else min(figures)
