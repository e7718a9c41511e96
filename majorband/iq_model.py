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


def at_if(conversion, fitted, wanted):
    """A path's conversion carried from the fitted tone to the IF tone.

    conversion is the output at the fitted tone's IF over the RF EMF. fitted and
    wanted are each (RF current into the tails, output impedance) at the fitted
    and at the wanted tone, so the RF path and the output pole set the change
    and the quad's switching is taken as the same at both.
    """
    (tail_fitted, impedance_fitted), (tail_wanted, impedance_wanted) = fitted, wanted
    if tail_fitted == 0 or impedance_fitted == 0:
        raise ValueError("no RF path or output impedance at the fitted tone")
    if conversion == 0:
        raise ValueError("the path converts nothing")
    return conversion * (tail_wanted / tail_fitted) * (impedance_wanted / impedance_fitted)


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
