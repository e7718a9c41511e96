"""Tone, gain, IIP3 and S11 measurements."""

import math

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the data given."""


def available_amplitude(power_dbm, resistance=100.0):
    """Peak voltage across a matched load for a source of this available power."""
    power = 1e-3 * 10 ** (power_dbm / 10)
    return math.sqrt(2 * resistance * power)


def window(time, start, stop):
    """Check that a transient covers start..stop and return its sample mask."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time vector is not one increasing series")
    if stop <= start:
        raise MeasureError(f"empty window {start} .. {stop}")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"window {start:.4g} .. {stop:.4g} s lies outside the run {time[0]:.4g} .. {time[-1]:.4g} s")
    return (time >= start) & (time <= stop)


def _resample(time, values, start, stop):
    # keep the simulator's own points and add the window's ends
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    window(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, values)


def tone(time, values, frequency, start, stop):
    """Complex amplitude (peak, with phase) of one tone over a coherent window.

    The Fourier coefficient is integrated on the simulator's own time points,
    so the LO and its harmonics cannot alias into the baseband tone.
    """
    cycles = (stop - start) * frequency
    if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasureError(f"window of {stop - start:.6g} s holds {cycles:.6f} periods of {frequency:.6g} Hz, not a whole number")
    grid, samples = _resample(time, values, start, stop)
    phase = np.exp(-2j * np.pi * frequency * grid)
    return 2.0 / (stop - start) * np.trapezoid(samples * phase, grid)


def mean(time, values, start, stop):
    """Average of a waveform over a window."""
    grid, samples = _resample(time, values, start, stop)
    return np.trapezoid(samples, grid) / (stop - start)


def spectrum(time, values, start, stop, points=4096):
    """Coherent FFT over the window on a uniform grid; returns frequencies and peak amplitudes."""
    grid, samples = _resample(time, values, start, stop)
    uniform = np.linspace(start, stop, points, endpoint=False)
    resampled = np.interp(uniform, grid, samples)
    amplitude = np.abs(np.fft.rfft(resampled)) * 2.0 / points
    amplitude[0] /= 2.0
    return np.fft.rfftfreq(points, (stop - start) / points), amplitude


def gain_db(output_amplitude, power_dbm=-30.0, resistance=100.0):
    """Conversion gain: output amplitude over the available input amplitude."""
    if output_amplitude <= 0:
        raise MeasureError("no output tone")
    return 20 * math.log10(output_amplitude / available_amplitude(power_dbm, resistance))


def spread_db(gains):
    """Largest minus smallest of the band gains, in whatever order they come."""
    values = [float(value) for value in gains]
    if len(values) < 2:
        raise MeasureError("a spread needs two gains at least")
    return max(values) - min(values)


def two_tone_levels(time, values, f_tone1, f_tone2, start, stop):
    """Peak amplitudes of the two fundamentals and of the IM3 products below and above them.

    The tones may be given in either order; both lists run from low to high frequency.
    """
    if f_tone1 == f_tone2:
        raise MeasureError("the two tones coincide")
    low, high = sorted((f_tone1, f_tone2))
    fundamentals = [abs(tone(time, values, f, start, stop)) for f in (low, high)]
    products = [abs(tone(time, values, f, start, stop)) for f in (2 * low - high, 2 * high - low)]
    return fundamentals, products


def iip3_from_levels(fundamentals, products, power_dbm):
    """Input IP3 in dBm from the output levels of the two fundamentals and the two IM3 products."""
    if min(fundamentals) <= 0 or min(products) <= 0:
        raise MeasureError("a tone is missing")
    if max(products) >= min(fundamentals):
        raise MeasureError("IM3 exceeds a fundamental: the tones are swapped or the output is compressed")
    fund_db = 20 * math.log10(np.mean(fundamentals))
    im3_db = 20 * math.log10(np.mean(products))
    return power_dbm + (fund_db - im3_db) / 2


def iip3_dbm(time, values, f_tone1, f_tone2, start, stop, power_dbm):
    """Input IP3 from the two fundamentals and the two IM3 products at the output.

    f_tone1 and f_tone2 are the output frequencies of the fundamentals
    (132 and 165 MHz here), power_dbm the input power of each tone.
    """
    return iip3_from_levels(*two_tone_levels(time, values, f_tone1, f_tone2, start, stop), power_dbm)


def swing(time, values, start, stop):
    """Largest excursion of a waveform from its own mean over a window."""
    _, samples = _resample(time, values, start, stop)
    return float(np.max(np.abs(samples - mean(time, values, start, stop))))


def reflection(vport, emf=1.0):
    """S11 from the port voltage of a source of known EMF and matching resistance."""
    return 2 * np.asarray(vport, dtype=complex) / emf - 1


def s11_db(frequency, vport, emf=1.0, band=(3.168e9, 4.752e9)):
    """Worst S11 over a band, from the port voltage of a source of known EMF and matching resistance."""
    frequency = np.real(np.asarray(frequency))
    vport = np.asarray(vport, dtype=complex)
    if frequency.shape != vport.shape or frequency.size < 2:
        raise MeasureError("frequency and port voltage differ in length")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if frequency.min() > band[0] or frequency.max() < band[1] or inside.sum() < 3:
        raise MeasureError(f"the sweep {frequency.min():.4g} .. {frequency.max():.4g} Hz does not cover the band")
    return 20 * np.log10(np.max(np.abs(reflection(vport[inside], emf))))
