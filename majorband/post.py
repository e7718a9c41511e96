"""Post-processing of the gain, s11 and system benches.

Run as `python3 -m majorband.post BENCH` from the project root; the bench's
raw files are read from $SIGNOFF_DIR (or the current folder) and each figure
is printed as "name = value".
"""

import os
import sys

import numpy as np

from . import measure, raw

IF_HZ = 132e6
IF_PERIOD = 1 / IF_HZ
BANDS_MHZ = (3432, 3960, 4488)
RF_POWER_DBM = -30.0

# system bench timing, as placed in benches/system.sp
SYSTEM_OFFSET_WINDOW = (115e-9, 115e-9 + IF_PERIOD)
SYSTEM_RF_START = 123e-9
SYSTEM_CODE_BITS = ("c5", "c4", "c3", "c2", "c1", "c0")
LO_PERIOD = 1 / 3.96e9

# gain bench timing, as placed in benches/gain.sp
GAIN_RF_START = 4 * IF_PERIOD


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def gain_window(t_start):
    # settle one IF period, then transform the next three
    return t_start + IF_PERIOD, t_start + 4 * IF_PERIOD


def tone_gain_db(time, vout, t_start):
    """Conversion gain of the IF tone in the window that follows t_start."""
    start, stop = gain_window(t_start)
    return measure.gain_db(abs(measure.tone(time, vout, IF_HZ, start, stop)), RF_POWER_DBM)


def crossing(time, values, level, rising=True, after=0.0):
    """Time of the first crossing of a level after a given time, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    if rising:
        edges = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    else:
        edges = np.nonzero(~above[1:] & above[:-1])[0] + 1
    edges = edges[time[edges - 1] > after] if after > time[0] else edges
    if edges.size == 0:
        return None
    index = edges[0]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def code_at(plot, time, moment, half):
    """The trim code that the buffered code bits hold at a moment."""
    code = 0
    for bit in SYSTEM_CODE_BITS:
        code = 2 * code + int(np.interp(moment, time, plot[bit].real) > half)
    return code


def search_decisions(plot, time, half, t_en, t_done):
    """Each search decision as (trial code, output at the end of the trial, bit kept), bit 5 first.

    The decisions are the six rising clock edges before done. The output is
    averaged over the eight LO periods before each edge, where the trial has
    had its longest time to settle.
    """
    edges = []
    t = t_en
    while True:
        t = crossing(time, plot["clk"].real, half, after=t)
        if t is None or t > t_done:
            break
        edges.append(t)
    if len(edges) < len(SYSTEM_CODE_BITS):
        raise measure.MeasureError(f"{len(edges)} clock edges between en and done, fewer than the code bits")
    edges = edges[-len(SYSTEM_CODE_BITS):]
    after = edges[1:] + [t_done + 1e-9]
    decisions = []
    for rank, (edge, later) in enumerate(zip(edges, after)):
        trial = code_at(plot, time, edge - 0.1e-9, half)
        output = measure.mean(time, plot["vout"].real, edge - 8 * LO_PERIOD, edge)
        mask = 1 << (len(SYSTEM_CODE_BITS) - 1 - rank)
        kept = bool(code_at(plot, time, later - 0.1e-9, half) & mask)
        decisions.append((trial, output, kept))
    return decisions


def post_gain():
    gains = []
    for band in BANDS_MHZ:
        plot = raw.last(os.path.join(folder(), f"gain_{band}.raw"))
        time = plot["time"].real
        start, stop = gain_window(GAIN_RF_START)
        gains.append(tone_gain_db(time, plot["vout"].real, GAIN_RF_START))
        say(f"gain_{band}_db", gains[-1])
        say(f"vcm_{band}_v", measure.mean(time, plot["vcm"].real, start, stop))
        if band == 3960:
            lo_hz = band * 1e6
            lo_port = abs(measure.tone(time, plot["vlo"].real, lo_hz, start, stop))
            lo_out = abs(measure.tone(time, plot["vout"].real, lo_hz, start, stop))
            say("lo_isolation_db", 20 * np.log10(lo_port / lo_out))
            current = measure.mean(time, plot["isup"].real, start, stop)
            say("power_mw", 1e3 * supply() * current)
    say("gain_spread_db", measure.spread_db(gains))


def post_s11():
    plot = raw.last(os.path.join(folder(), "s11.raw"))
    say("s11_max_db", measure.s11_db(plot["frequency"].real, plot["vport"]))


def post_system():
    plot = raw.last(os.path.join(folder(), "system.raw"))
    time = plot["time"].real
    vdd = supply()
    half = vdd / 2

    # calibration time
    t_en = crossing(time, plot["en"].real, half)
    t_done = crossing(time, plot["done"].real, half)
    if t_en is None or t_done is None:
        raise measure.MeasureError("en or done never rises")
    say("cal_time_ns", 1e9 * (t_done - t_en))

    # last code change before done
    last_change = t_en
    for bit in SYSTEM_CODE_BITS:
        wave = plot[bit].real > half
        changes = np.nonzero(wave[1:] != wave[:-1])[0]
        if changes.size:
            last_change = max(last_change, time[changes[-1] + 1])
    say("done_after_code_ns", 1e9 * (t_done - last_change))
    if last_change > t_done + 0.2e-9:
        raise measure.MeasureError(f"code changed at {last_change * 1e9:.2f} ns, after done at {t_done * 1e9:.2f} ns")

    # settling time left before each strobe
    strobes = []
    t = t_en
    while True:
        t = crossing(time, plot["clk"].real, half, rising=False, after=t)
        if t is None or t > t_done:
            break
        strobes.append(t)
    margins = []
    for strobe in strobes:
        before = time <= strobe
        latest = None
        for bit in SYSTEM_CODE_BITS:
            wave = plot[bit].real[before] > half
            changes = np.nonzero(wave[1:] != wave[:-1])[0]
            if changes.size:
                moment = time[before][changes[-1] + 1]
                latest = moment if latest is None else max(latest, moment)
        if latest is not None and strobe - latest < 10e-9:
            margins.append(strobe - latest)
    if margins:
        say("settle_margin_ns", 1e9 * min(margins))

    # trial codes and decisions against the settled output
    # A bit is dropped when the comparator finds the output above zero.
    decisions = search_decisions(plot, time, half, t_en, t_done)
    for rank, (trial, _, _) in enumerate(decisions):
        say(f"trial_code_bit{len(decisions) - 1 - rank}", trial)
    say("wrong_decisions", sum(kept == (output > 0) for _, output, kept in decisions))

    # offset after calibration, RF port terminated
    start, stop = SYSTEM_OFFSET_WINDOW
    if t_done > start:
        raise measure.MeasureError("done rises after the offset window opens")
    say("final_code", code_at(plot, time, start, half))
    say("offset_mv", 1e3 * measure.mean(time, plot["vout"].real, start, stop))
    say("vcm_v", measure.mean(time, plot["vcm"].real, start, stop))

    # gain with the RF tone on
    say("gain_db", tone_gain_db(time, plot["vout"].real, SYSTEM_RF_START))


def main(argv):
    benches = {"gain": post_gain, "s11": post_s11, "system": post_system}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m majorband.post {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except (raw.RawError, measure.MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
