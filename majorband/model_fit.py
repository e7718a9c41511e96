"""Parameter fit of the Verilog-A mixer model from block simulations."""

import math

import numpy as np

from . import measure

BANDS_MHZ = (3432, 3960, 4488)
BAND_KEYS = {3432: "low", 3960: "mid", 4488: "high"}
TONE1_MHZ = 132
TONE2_MHZ = 165
TONE_PERIOD = 1 / 33e6

# differential LO peak at the nominal drive, and the range of the fitted switching voltage
LO_NOMINAL = 0.8
V_SW_FLOOR = 0.01
V_SW_CEILING = 100.0

# offset run: the codes in order, their window length and the LO settling before the first
# Bit 6 of an offset code is the half-LSB pin, so 64 is the half unit alone.
OFFSET_CODES = (0, 1, 2, 4, 8, 16, 32, 63, 64)
HALF_BIT = 6
OFFSET_SETTLE = 40e-9
OFFSET_WINDOW = 14e-9
OFFSET_AVERAGE = 40 / 3.96e9


def offset_windows():
    """Averaging window of each code in the offset run, the end of each hold."""
    windows = []
    for index in range(len(OFFSET_CODES)):
        stop = OFFSET_SETTLE + (index + 1) * OFFSET_WINDOW
        windows.append((stop - OFFSET_AVERAGE, stop))
    return windows


def offset_stop():
    return OFFSET_SETTLE + len(OFFSET_CODES) * OFFSET_WINDOW


def code_pwl(bit, vdd, edge=100e-12):
    """PWL points of one code bit over the offset run."""
    levels = [vdd if code >> bit & 1 else 0.0 for code in OFFSET_CODES]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = OFFSET_SETTLE + index * OFFSET_WINDOW
            points += [(start, levels[index - 1]), (start + edge, levels[index])]
    return points


def pole_gain(frequency, f_pole):
    """Magnitude of a single-pole low-pass."""
    return 1 / math.sqrt(1 + (frequency / f_pole) ** 2)


def two_tone(time, values, f_low, f_high, start, stop):
    """Mean amplitude of the two fundamentals and of the two IM3 products."""
    if f_low >= f_high:
        raise measure.MeasureError("the two tones are not in increasing order")
    fundamentals, products = measure.two_tone_levels(time, values, f_low, f_high, start, stop)
    if min(fundamentals) <= 0:
        raise measure.MeasureError("a fundamental is missing")
    if max(products) >= min(fundamentals):
        raise measure.MeasureError("IM3 exceeds a fundamental")
    return fundamentals, products


def driver_terms(time, current, flo_hz, amplitude, start, stop):
    """Linear and third-order transconductance of the RF path from a two-tone run.

    current is the per-side RF current into the held quad tails, amplitude the
    available differential amplitude of each tone. IM3 of a cubic g3*x**3 is
    3/4*g3*A**3, so |g3| = 4/3 * IM3 / A**3.
    """
    if amplitude <= 0:
        raise measure.MeasureError("no tone amplitude")
    fundamentals, products = two_tone(time, current, flo_hz + TONE1_MHZ * 1e6, flo_hz + TONE2_MHZ * 1e6, start, stop)
    g1 = float(np.mean(fundamentals)) / amplitude
    g3 = 4 / 3 * float(np.mean(products)) / amplitude ** 3
    return g1, g3


def held_cubic(g1_held, g1_tail, g3_tail):
    """Third-order term of the RF path, referred to its held-tail current.

    The linear term is the current into held tails, because the quad's
    conversion is fitted from current injected at those nodes. The cubic comes
    from the current in the tail coils with the quad running, whose drain swing
    is the circuit's, and keeps its ratio to the linear term.
    """
    if g1_held <= 0 or g1_tail <= 0:
        raise measure.MeasureError("no RF current")
    return g3_tail * g1_held / g1_tail


def quad_terms(time, vout, current, f_pole, start, stop):
    """Conversion transimpedance and its third-order term from injected tail tones.

    The output tones are referred back through the output pole, so that both
    terms are those ahead of it, where the model places them.
    """
    if current <= 0:
        raise measure.MeasureError("no injected current")
    f1 = TONE1_MHZ * 1e6
    f2 = TONE2_MHZ * 1e6
    fundamentals, products = two_tone(time, vout, f1, f2, start, stop)
    ahead = [v / pole_gain(f, f_pole) for v, f in zip(fundamentals, (f1, f2))]
    ahead_im3 = [v / pole_gain(f, f_pole) for v, f in zip(products, (2 * f1 - f2, 2 * f2 - f1))]
    z0 = float(np.mean(ahead)) / current
    c3 = 4 / 3 * float(np.mean(ahead_im3)) / (z0 * current ** 3)
    return z0, c3


def conversion(g1, g3, z0, c3):
    """Model terms a1 and a3 from the RF path and the quad.

    The output is z0*(i + c3*i**3) with i = g1*x + g3*x**3. The two cubic terms
    are added in magnitude, whatever their phases, so the model's IIP3 is a
    lower bound of the two in cascade.
    """
    a1 = g1 * z0
    a3 = -z0 * (abs(g3) + abs(c3) * g1 ** 3)
    return a1, a3


def tanh_fundamental(drive, points=64):
    """Fundamental amplitude of tanh(drive*cos), by the model's own midpoint rule."""
    theta = np.pi * (np.arange(points) + 0.5) / points
    return float(2 * np.sum(np.tanh(drive * np.cos(theta)) * np.cos(theta)) / points)


def lo_conversion(amplitude, v_sw, v_lo=LO_NOMINAL):
    """The model's conversion at an LO amplitude, relative to that at v_lo."""
    return tanh_fundamental(amplitude / v_sw) / tanh_fundamental(v_lo / v_sw)


def switching_voltage(ratio, amplitude, v_lo=LO_NOMINAL):
    """v_sw for which the model's conversion at amplitude over that at v_lo is ratio.

    Amplitudes are the differential LO peaks. A linear product gives the
    amplitude ratio and a hard switch gives one, so a ratio outside that range
    cannot be fitted. A quad whose conversion does not fall with the LO is
    held at V_SW_FLOOR, which is a hard switch for the model.
    """
    if not 0 < amplitude < v_lo:
        raise measure.MeasureError(f"the second LO amplitude {amplitude} V must lie below the nominal {v_lo} V")
    if not math.isfinite(ratio) or ratio <= amplitude / v_lo:
        raise measure.MeasureError(f"conversion ratio {ratio:.4g} at {amplitude} V is not above the linear {amplitude / v_lo:.4g}")
    if ratio >= lo_conversion(amplitude, V_SW_FLOOR, v_lo):
        return V_SW_FLOOR

    if ratio <= lo_conversion(amplitude, V_SW_CEILING, v_lo):
        raise measure.MeasureError(f"conversion ratio {ratio:.6g} needs v_sw above {V_SW_CEILING} V")

    # bisect on log v_sw, where the ratio falls monotonically
    low, high = math.log(V_SW_FLOOR), math.log(V_SW_CEILING)
    for _ in range(80):
        middle = (low + high) / 2
        if lo_conversion(amplitude, math.exp(middle), v_lo) > ratio:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def iip3_from_terms(a1, a3, resistance=100.0):
    """Input IP3 in dBm of y = a1*x + a3*x**3, x the available amplitude."""
    if a1 <= 0 or a3 >= 0:
        raise measure.MeasureError("the terms give no compressive cubic")
    amplitude = math.sqrt(4 / 3 * a1 / abs(a3))
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def offset_terms(levels):
    """Offset at code 0, the step of each bit, and the superposition error at code 63.

    levels maps each code of OFFSET_CODES to the differential output.
    """
    missing = [code for code in OFFSET_CODES if code not in levels]
    if missing:
        raise measure.MeasureError(f"no offset at codes {missing}")
    base = levels[0]
    steps = [levels[1 << bit] - base for bit in range(6)]
    error = levels[63] - (base + sum(steps))
    return base, steps, error


def half_step(levels):
    """Step of the half-LSB unit from the offset run."""
    half = 1 << HALF_BIT
    if 0 not in levels or half not in levels:
        raise measure.MeasureError("no offset with the half unit alone")
    return levels[half] - levels[0]


def slope(powers_dbm, amplitudes):
    """Slope in dB per dB of a tone's amplitude against input power, by least squares."""
    powers = np.asarray(powers_dbm, dtype=float)
    levels = 20 * np.log10(np.asarray(amplitudes, dtype=float))
    if powers.size < 2 or powers.size != levels.size or np.ptp(powers) <= 0:
        raise measure.MeasureError("a slope needs two distinct powers")
    return float(np.polyfit(powers, levels, 1)[0])


def model_card(name, params):
    """ngspice .model line of the Verilog-A model; a string value goes in as an expression."""
    fields = " ".join(f"{key}={value}" if isinstance(value, str) else f"{key}={value:.9g}" for key, value in params.items())
    return f".model {name} majorband_mixer ({fields})\n"
