"""I/Q pair phasor model"""

import cmath
import math

import numpy as np

# Q leads I by this angle at the IF with RF above the LO
QUADRATURE_DEG = 90.0


def fundamental(time, values, frequency, start, stop, trend=0):
    """Complex fundamental amplitude over [start, stop], which must hold whole periods.

    With trend above zero, a polynomial of that order in time is fitted with
    the tone and left out, so that a slow settling does not leak into it.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"waveform covers {time[0] if time.size else 'nothing'} to {time[-1] if time.size else ''}, "
                         f"not {start} to {stop}")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError(f"window of {periods} periods is not whole")
    points = max(64, int(round(periods)) * 64)
    grid = start + (stop - start) * (np.arange(points) + 0.5) / points
    samples = np.interp(grid, time, values)
    phase = 2 * np.pi * frequency * grid
    if trend == 0:
        return 2 * np.mean(samples * np.exp(-1j * phase))
    position = (grid - start) / (stop - start)
    columns = [position ** order for order in range(trend + 1)] + [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, samples, rcond=None)
    return complex(solution[-2], -solution[-1])


def impedance(plot, name, frequency):
    """The complex value of a one-point .ac plot, which must be at the frequency asked."""
    held = np.asarray(plot["frequency"].real)
    if held.shape != (1,) or not np.isclose(held[0], frequency, rtol=1e-6):
        raise ValueError(f"plot holds {held} Hz, not {frequency} Hz")
    return complex(plot[name][0])


def efficiency(conversion, impedance):
    """Quad conversion of a tail tone over the output impedance at its IF."""
    if impedance == 0:
        raise ValueError("no output impedance")
    return conversion / impedance


def path_phasor(tail, impedance, switching):
    """IF phasor of one path, with RF above the LO.

    The RF path's current into the quad tails, the output impedance at the IF
    and the quad's conversion efficiency, which carries the LO's phase and the
    switching that its amplitude and shape give.
    """
    if switching == 0:
        raise ValueError("the quad converts nothing")
    return tail * impedance * switching


def phase_error_deg(phasor_i, phasor_q):
    """Departure of the Q phasor's lead over I from 90 degrees."""
    lead = math.degrees(cmath.phase(phasor_q / phasor_i))
    return (lead - QUADRATURE_DEG + 180.0) % 360.0 - 180.0


def gain_imbalance_db(phasor_i, phasor_q):
    return 20 * math.log10(abs(phasor_q) / abs(phasor_i))


def image_rejection_db(phasor_i, phasor_q):
    """Wanted over image power of I - jQ, the complex baseband with Q leading."""
    wanted = abs(phasor_i - 1j * phasor_q)
    image = abs(phasor_i + 1j * phasor_q)
    if image == 0:
        return math.inf
    return 20 * math.log10(wanted / image)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)
