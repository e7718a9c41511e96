"""Post-processing of the gain, s11, two-tone and system benches.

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
SYSTEM_CLOCK_PERIOD = 10e-9
# code at the DAC switch gates, the kit buffer outputs in mixer_top
SYSTEM_CODE_BITS = ("c5", "c4", "c3", "c2", "c1", "c0")
# half-LSB bit at its DAC switch gate
SYSTEM_HALF_BIT = "ch"
# code and half at the dac_bridge outputs, where they leave the trim logic beside done
SYSTEM_CODE_PINS = ("code5", "code4", "code3", "code2", "code1", "code0", "half")
SYSTEM_HALF_PIN = "half"
LO_PERIOD = 1 / 3.96e9

# gain bench timing, as placed in benches/gain.sp
GAIN_RF_START = 4 * IF_PERIOD

# two-tone bench tones and timing, as placed in benches/two_tone.sp
TWO_TONE_HZ = (132e6, 165e6)
TWO_TONE_DBM = -25.0
TWO_TONE_PERIOD = 1 / 33e6
TWO_TONE_START = TWO_TONE_PERIOD
TWO_TONE_WINDOW = (TWO_TONE_START + TWO_TONE_PERIOD / 2, TWO_TONE_START + 3 * TWO_TONE_PERIOD / 2)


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


def code_at(plot, time, moment, level):
    """The trim code that the buffered code bits hold at a moment."""
    code = 0
    for bit in SYSTEM_CODE_BITS:
        code = 2 * code + int(np.interp(moment, time, plot[bit].real) > level)
    return code


def search_decisions(plot, time, level, t_en, t_done):
    """Each search decision as (trial code, output at the end of the trial, bit kept), bit 5 first.

    The decisions are the six rising clock edges before done. The output is
    averaged over the eight LO periods before each edge, where the trial has
    had its longest time to settle.
    """
    edges = rising_edges(time, plot["clk"].real, level, t_en, t_done)
    if len(edges) < len(SYSTEM_CODE_BITS):
        raise measure.MeasureError(f"{len(edges)} clock edges between en and done, fewer than the code bits")
    edges = edges[-len(SYSTEM_CODE_BITS):]
    after = edges[1:] + [t_done + 1e-9]
    decisions = []
    for rank, (edge, later) in enumerate(zip(edges, after)):
        trial = code_at(plot, time, edge - 0.1e-9, level)
        output = measure.mean(time, plot["vout"].real, edge - 8 * LO_PERIOD, edge)
        mask = 1 << (len(SYSTEM_CODE_BITS) - 1 - rank)
        kept = bool(code_at(plot, time, later - 0.1e-9, level) & mask)
        decisions.append((trial, output, kept))
    return decisions


def crossings(time, values, level):
    """Times of every crossing of a level, either way, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0] + 1
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def last_change(time, waves, level, before=np.inf):
    """Latest crossing of a level by any of the waves before a time, or None."""
    latest = None
    for wave in waves:
        times = crossings(time, wave, level)
        times = times[times < before]
        if times.size:
            latest = times[-1] if latest is None else max(latest, times[-1])
    return latest


def rising_edges(time, values, level, start, stop):
    """Rising crossings of a level between two times."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    edges = []
    t = start
    while True:
        t = crossing(time, values, level, rising=True, after=t)
        if t is None or t > stop:
            return edges
        edges.append(t)


def settle_margins(time, strobe, bits, level, start, stop, period=SYSTEM_CLOCK_PERIOD):
    """Time from the last code change to each strobe that follows one within a period.

    strobe is the latch's own clock node, which strobes on its rising edge.
    bits are the code waves at the DAC switch gates. Strobes that follow no
    code change within a period decide on a code that has long settled.
    """
    margins = []
    for edge in rising_edges(time, strobe, level, start, stop):
        latest = last_change(time, bits, level, before=edge)
        if latest is not None and edge - latest < period:
            margins.append(edge - latest)
    return margins


def comp_after_clock(time, clk, comp, strobe, level, start, stop, period=SYSTEM_CLOCK_PERIOD):
    """Delay of comp's settled value from the rising clock edge before its strobe.

    A change of comp belongs to the last strobe before it. A decision on an
    input near the trip point can make comp move more than once, so the last
    move before the next strobe counts. The trim logic samples comp at the
    next rising edge, one period after that clock edge.
    """
    delays = []
    clock_edges = np.array(rising_edges(time, clk, level, time[0], np.inf))
    comp_changes = crossings(time, comp, level)
    for edge in rising_edges(time, strobe, level, start, stop):
        launch = clock_edges[clock_edges < edge]
        moved = comp_changes[(comp_changes > edge) & (comp_changes < edge + period)]
        if launch.size and moved.size:
            delays.append(moved[-1] - launch[-1])
    return delays


def done_after_code(time, pins, t_done, level):
    """Time from the last change of any code pin to done, and refuse a change after done."""
    latest = last_change(time, pins, level)
    if latest is None:
        raise measure.MeasureError("the code never changes")
    if latest > t_done + 0.2e-9:
        raise measure.MeasureError(f"code changed at {latest * 1e9:.2f} ns, after done at {t_done * 1e9:.2f} ns")
    return t_done - latest


def check_half(time, half, t_en, t_done, level):
    """Refuse a half bit that is high during the search or not high after done."""
    during = np.asarray(half)[(time > t_en) & (time < t_done - 0.2e-9)]
    if during.size and np.max(during) > level:
        raise measure.MeasureError("half is high during the search")
    rise = crossing(time, half, level, rising=True, after=t_en)
    if rise is None or abs(rise - t_done) > 0.2e-9:
        raise measure.MeasureError("half does not rise with done")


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


def post_two_tone():
    plot = raw.last(os.path.join(folder(), "two_tone.raw"))
    time = plot["time"].real
    vout = plot["vout"].real

    # tone levels and IIP3
    fundamentals, products = measure.two_tone_levels(time, vout, *TWO_TONE_HZ, *TWO_TONE_WINDOW)
    low, high = TWO_TONE_HZ
    for frequency, level in zip((low, high), fundamentals):
        say(f"fundamental_{frequency / 1e6:.0f}_mv", 1e3 * level)
    for frequency, level in zip((2 * low - high, 2 * high - low), products):
        say(f"im3_{frequency / 1e6:.0f}_uv", 1e6 * level)
    say("iip3_transistors_dbm", measure.iip3_from_levels(fundamentals, products, TWO_TONE_DBM))

    # output swing per side about its own mean
    swings = [measure.swing(time, plot[side].real, *TWO_TONE_WINDOW) for side in ("vbbp", "vbbn")]
    say("swing_bbp_mv", 1e3 * swings[0])
    say("swing_bbn_mv", 1e3 * swings[1])
    say("swing_per_side_mv", 1e3 * max(swings))


def post_system():
    plot = raw.last(os.path.join(folder(), "system.raw"))
    time = plot["time"].real
    vdd = supply()
    level = vdd / 2

    # calibration time
    t_en = crossing(time, plot["en"].real, level)
    t_done = crossing(time, plot["done"].real, level)
    if t_en is None or t_done is None:
        raise measure.MeasureError("en or done never rises")
    say("cal_time_ns", 1e9 * (t_done - t_en))

    # done and the last code change
    # The trim logic raises done and half together at the clock edge of the
    # bit-0 decision, so the last change of any code pin is at that edge and
    # the figure reads 0. Both are timed at the dac_bridge outputs, where they
    # leave the logic together. The kit buffers in front of the DAC add their
    # own delay to the code only.
    pins = [plot[pin].real for pin in SYSTEM_CODE_PINS]
    say("done_after_code_ns", 1e9 * done_after_code(time, pins, t_done, level))
    check_half(time, plot[SYSTEM_HALF_PIN].real, t_en, t_done, level)

    # settling time left before each strobe
    # from the last code change at the DAC switch gates (kit buffer outputs)
    # to the strobe at the latch's own clock node, after the delay chain
    bits = [plot[bit].real for bit in (*SYSTEM_CODE_BITS, SYSTEM_HALF_BIT)]
    strobe = plot["strobe"].real
    margins = settle_margins(time, strobe, bits, level, t_en, t_done)
    if not margins:
        raise measure.MeasureError("no strobe follows a code change during calibration")
    say("settle_margin_ns", 1e9 * min(margins))

    # strobe chain delay, from the falling clock crossing to the strobe
    clock_fall = crossing(time, plot["clk"].real, level, rising=False, after=t_en)
    first_strobe = None if clock_fall is None else crossing(time, strobe, level, rising=True, after=clock_fall)
    if first_strobe is None:
        raise measure.MeasureError("no strobe follows a falling clock edge after en")
    say("strobe_delay_ns", 1e9 * (first_strobe - clock_fall))

    # comp after the rising edge before its strobe, sampled one period later
    delays = comp_after_clock(time, plot["clk"].real, plot["comp"].real, strobe, level, t_en, t_done)
    if delays:
        say("comp_after_clk_ns", 1e9 * max(delays))
    else:
        print("comp did not change during calibration, so comp_after_clk_ns has no value", flush=True)

    # trial codes and decisions against the settled output
    # A bit is dropped when the comparator finds the output above zero. The
    # half bit rises after the bit-0 decision, so it is no decision.
    decisions = search_decisions(plot, time, level, t_en, t_done)
    for rank, (trial, _, _) in enumerate(decisions):
        say(f"trial_code_bit{len(decisions) - 1 - rank}", trial)
    say("wrong_decisions", sum(kept == (output > 0) for _, output, kept in decisions))

    # offset after calibration, RF port terminated
    start, stop = SYSTEM_OFFSET_WINDOW
    if t_done > start:
        raise measure.MeasureError("done rises after the offset window opens")
    say("final_code", code_at(plot, time, start, level))
    say("final_half", int(np.interp(start, time, plot[SYSTEM_HALF_BIT].real) > level))
    say("offset_mv", 1e3 * measure.mean(time, plot["vout"].real, start, stop))
    say("vcm_v", measure.mean(time, plot["vcm"].real, start, stop))

    # gain with the RF tone on
    say("gain_db", tone_gain_db(time, plot["vout"].real, SYSTEM_RF_START))


def dispatch(module, benches, argv):
    """Run the post script that argv names, and turn a measurement error into exit status 1."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {module} {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except (raw.RawError, measure.MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    return dispatch("majorband.post", {"gain": post_gain, "s11": post_s11, "two_tone": post_two_tone, "system": post_system}, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
