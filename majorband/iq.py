"""I/Q gain and quadrature measurements."""

import math
import os
import sys

import numpy as np

from . import measure, post, raw
from .post import BANDS_MHZ, IF_HZ, RF_POWER_DBM, GAIN_RF_START, folder, gain_window, say, supply

GATES = ("gate_ip", "gate_in", "gate_qp", "gate_qn")


def phasors(time, vout_i, vout_q, start, stop, frequency=IF_HZ):
    """Complex IF amplitudes of the I and Q outputs over one coherent window."""
    phasor_i = measure.tone(time, vout_i, frequency, start, stop)
    phasor_q = measure.tone(time, vout_q, frequency, start, stop)
    if phasor_i == 0 or phasor_q == 0:
        raise measure.MeasureError("no IF tone on the I or the Q output")
    return phasor_i, phasor_q


def phase_error_deg(phasor_i, phasor_q):
    """Departure of the Q phase less the I phase from the nearer of +90 and -90 degrees."""
    difference = math.degrees(np.angle(phasor_q / phasor_i))
    nearest = 90.0 if difference >= 0 else -90.0
    return difference - nearest


def gain_imbalance_db(phasor_i, phasor_q):
    """Q amplitude over I amplitude, in dB."""
    return 20 * math.log10(abs(phasor_q) / abs(phasor_i))


def image_rejection_db(phasor_i, phasor_q):
    """Desired over image power of the complex baseband.

    The LO of Q lags that of I, so with RF above the LO the Q output leads
    and the wanted tone of I - jQ sits at +IF. I and Q swapped put it at the
    image, and the figure turns negative.
    """
    desired = abs(phasor_i - 1j * phasor_q)
    image = abs(phasor_i + 1j * phasor_q)
    if desired == 0 or image == 0:
        raise measure.MeasureError("the desired or the image tone is exactly zero")
    return 20 * math.log10(desired / image)


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values:
        raise measure.MeasureError("no values to pick a worst from")
    return max(values, key=abs)


def lo_peak(time, values, lo_hz, start, stop):
    """Peak of the LO fundamental over a window of whole LO periods."""
    return abs(measure.tone(time, values, lo_hz, start, stop))


def band_figures(plot, band_mhz, vdd, rf_start=GAIN_RF_START):
    """Every figure of one band's run, as a dict."""
    time = plot["time"].real
    start, stop = gain_window(rf_start)

    # measure path gains and quadrature
    phasor_i, phasor_q = phasors(time, plot["vout_i"].real, plot["vout_q"].real, start, stop)
    figures = {
        "gain_i": measure.gain_db(abs(phasor_i), RF_POWER_DBM),
        "gain_q": measure.gain_db(abs(phasor_q), RF_POWER_DBM),
        "phase_error": phase_error_deg(phasor_i, phasor_q),
        "gain_imbalance": gain_imbalance_db(phasor_i, phasor_q),
        "image_rejection": image_rejection_db(phasor_i, phasor_q),
    }

    # fit the LO at the quad gates
    figures["lo_peaks"] = [lo_peak(time, plot[gate].real, band_mhz * 1e6, start, stop) for gate in GATES]

    # average the output common modes and the supply power
    figures["vcm_i"] = measure.mean(time, plot["vcm_i"].real, start, stop)
    figures["vcm_q"] = measure.mean(time, plot["vcm_q"].real, start, stop)
    figures["power"] = 1e3 * vdd * measure.mean(time, plot["isup"].real, start, stop)
    return figures


def summary(bands):
    """Worst figures over the bands, from a dict of band_figures by band."""
    if len(bands) < 2:
        raise measure.MeasureError("a summary needs two bands at least")
    rows = list(bands.values())
    gains_i = [row["gain_i"] for row in rows]
    gains_q = [row["gain_q"] for row in rows]
    peaks = [peak for row in rows for peak in row["lo_peaks"]]
    return {
        "iq_gain_min_db": min(gains_i + gains_q),
        "iq_gain_spread_db": max(measure.spread_db(gains_i), measure.spread_db(gains_q)),
        "iq_phase_error_deg": signed_worst(row["phase_error"] for row in rows),
        "iq_gain_imbalance_db": signed_worst(row["gain_imbalance"] for row in rows),
        "image_rejection_db": min(row["image_rejection"] for row in rows),
        "lo_peak_min_v": min(peaks),
        "lo_peak_max_v": max(peaks),
    }


def post_gain():
    vdd = supply()
    bands = {}
    for band in BANDS_MHZ:
        plot = raw.last(os.path.join(folder(), f"iq_gain_{band}.raw"))
        row = band_figures(plot, band, vdd)
        bands[band] = row

        # print the band's own figures
        say(f"gain_i_{band}_db", row["gain_i"])
        say(f"gain_q_{band}_db", row["gain_q"])
        say(f"phase_error_{band}_deg", row["phase_error"])
        say(f"gain_imbalance_{band}_db", row["gain_imbalance"])
        say(f"image_rejection_{band}_db", row["image_rejection"])
        for gate, peak in zip(GATES, row["lo_peaks"]):
            say(f"lo_{gate}_{band}_v", peak)
        say(f"vcm_i_{band}_v", row["vcm_i"])
        say(f"vcm_q_{band}_v", row["vcm_q"])
        say(f"power_{band}_mw", row["power"])

    # pick the worst over the bands
    for name, value in summary(bands).items():
        say(name, value)

    # report the power of the last window
    say("iq_power_mw", bands[BANDS_MHZ[-1]]["power"])


def main(argv):
    return post.dispatch("majorband.iq", {"gain": post_gain}, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
