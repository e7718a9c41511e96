"""I/Q pair phasor model"""

import numpy as np

from . import measure


def fundamental(time, values, frequency, start, stop, trend=0):
    """Complex fundamental amplitude over [start, stop], which must hold whole periods.

    With trend above zero, a polynomial of that order in time is fitted with
    the tone and left out, so that a slow settling does not leak into it.
    """
    # measure.tone also checks the window and its whole periods
    coefficient = measure.tone(time, values, frequency, start, stop)
    if trend == 0:
        return coefficient
    periods = round((stop - start) * frequency)
    grid = start + (stop - start) * (np.arange(periods * 64) + 0.5) / (periods * 64)
    samples = np.interp(grid, np.asarray(time, dtype=float), np.asarray(values, dtype=float))
    phase = 2 * np.pi * frequency * grid
    position = (grid - start) / (stop - start)
    columns = [position ** order for order in range(trend + 1)] + [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, samples, rcond=None)
    return complex(solution[-2], -solution[-1])


def impedance(plot, name, frequency):
    """The complex value of a one-point .ac plot, which must be at the frequency asked."""
    held = np.asarray(plot["frequency"].real)
    if held.shape != (1,) or not np.isclose(held[0], frequency, rtol=1e-6):
        raise measure.MeasureError(f"plot holds {held} Hz, not {frequency} Hz")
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
        raise measure.MeasureError("no RF path or output impedance at the fitted tone")
    if conversion == 0:
        raise measure.MeasureError("the path converts nothing")
    return conversion * (tail_wanted / tail_fitted) * (impedance_wanted / impedance_fitted)
