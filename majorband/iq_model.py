"""I/Q pair phasor model"""

import cmath
import math

import numpy as np

# Q leads I by this angle at the IF with RF above the LO
QUADRATURE_DEG = 90.0


def fundamental(time, values, frequency, start, stop):
    """Complex fundamental amplitude over [start, stop], which must hold whole periods."""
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
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def path_phasor(tail, impedance, lo):
    """IF phasor of one path with RF above the LO and a hard-switched quad.

    The IF takes the RF path's phase less the LO's, and its amplitude does not
    follow the LO's, so only the LO phase enters.
    """
    if lo == 0:
        raise ValueError("no LO at the quad gates")
    return tail * impedance * (lo / abs(lo)).conjugate()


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
