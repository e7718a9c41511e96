"""I/Q system bench post script."""

import os
import sys

import numpy as np

from . import measure, post, raw

PATHS = ("i", "q")
RAW_NAME = "iq_system.raw"

# untrimmed output at the MSB trial code, 19 LO periods before en
EN_CLOCK_EDGE = 21e-9
UNTRIMMED_WINDOW = (EN_CLOCK_EDGE - 19 * post.LO_PERIOD, EN_CLOCK_EDGE)


class PathPlot:
    """One path's vectors under the names that the system bench's post reads."""

    def __init__(self, plot, path):
        self.plot = plot
        self.names = {
            "vout": f"vout{path}",
            "vcm": f"vcm{path}",
            "done": f"done_{path}",
            "comp": f"comp_{path}",
            "ch": f"ch{path}",
            "half": f"half{path}",
        }
        for bit in range(6):
            self.names[f"c{bit}"] = f"c{path}{bit}"
            self.names[f"code{bit}"] = f"code{path}{bit}"

    def __getitem__(self, key):
        return self.plot[self.names.get(key, key)]


def worst_signed(values):
    """The value of larger magnitude, sign kept."""
    values = [float(value) for value in values]
    if not values:
        raise measure.MeasureError("no values to pick a worst from")
    return max(values, key=abs)


def measure_path(plot, time, level, t_en):
    """Figures of one path's search and its offset, as a dict."""
    figures = {}

    # done and the untrimmed output
    t_done = post.crossing(time, plot["done"].real, level, rising=True, after=t_en)
    if t_done is None:
        raise measure.MeasureError("done never rises after en")
    figures["t_done"] = t_done
    figures["untrimmed_mv"] = 1e3 * measure.mean(time, plot["vout"].real, *UNTRIMMED_WINDOW)

    # refuse a code change after done and a half bit out of step
    pins = [plot[pin].real for pin in post.SYSTEM_CODE_PINS]
    post.done_after_code(time, pins, t_done, level)
    post.check_half(time, plot[post.SYSTEM_HALF_PIN].real, t_en, t_done, level)

    # settling time before each strobe
    bits = [plot[bit].real for bit in (*post.SYSTEM_CODE_BITS, post.SYSTEM_HALF_BIT)]
    margins = post.settle_margins(time, plot["strobe"].real, bits, level, t_en, t_done)
    if not margins:
        raise measure.MeasureError("no strobe follows a code change during calibration")
    figures["settle_margin_ns"] = 1e9 * min(margins)

    # trial codes and decisions against the settled output
    decisions = post.search_decisions(plot, time, level, t_en, t_done)
    figures["trials"] = [trial for trial, _, _ in decisions]
    figures["wrong_decisions"] = sum(kept == (output > 0) for _, output, kept in decisions)

    # offset after calibration
    start, stop = post.SYSTEM_OFFSET_WINDOW
    if t_done > start:
        raise measure.MeasureError(f"done rises at {t_done * 1e9:.2f} ns, after the offset window opens")
    figures["final_code"] = post.code_at(plot, time, start, level)
    figures["final_half"] = int(float(np.interp(start, time, plot[post.SYSTEM_HALF_BIT].real)) > level)
    figures["offset_mv"] = 1e3 * measure.mean(time, plot["vout"].real, start, stop)
    figures["vcm_v"] = measure.mean(time, plot["vcm"].real, start, stop)
    return figures


def measure_pair(plot, vdd):
    """Every printed figure of the bench, as (name, value) in print order."""
    time = plot["time"].real
    level = vdd / 2
    t_en = post.crossing(time, plot["en"].real, level)
    if t_en is None:
        raise measure.MeasureError("en never rises")

    paths = {}
    for path in PATHS:
        try:
            paths[path] = measure_path(PathPlot(plot, path), time, level, t_en)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{path} path: {error}") from None

    # headline figures of both paths
    lines = [(f"untrimmed_{path}_mv", figures["untrimmed_mv"]) for path, figures in paths.items()]
    lines += [(f"iq_offset_{path}_mv", figures["offset_mv"]) for path, figures in paths.items()]
    lines.append(("iq_offset_worst_mv", worst_signed(figures["offset_mv"] for figures in paths.values())))
    lines.append(("iq_cal_time_ns", 1e9 * (max(figures["t_done"] for figures in paths.values()) - t_en)))
    lines += [(f"wrong_decisions_{path}", figures["wrong_decisions"]) for path, figures in paths.items()]
    lines.append(("settle_margin_ns", min(figures["settle_margin_ns"] for figures in paths.values())))

    # each search in detail
    for path, figures in paths.items():
        lines.append((f"cal_time_{path}_ns", 1e9 * (figures["t_done"] - t_en)))
        lines.append((f"settle_margin_{path}_ns", figures["settle_margin_ns"]))
        for rank, trial in enumerate(figures["trials"]):
            lines.append((f"trial_code_{path}_bit{5 - rank}", trial))
        lines.append((f"final_code_{path}", figures["final_code"]))
        lines.append((f"final_half_{path}", figures["final_half"]))
        lines.append((f"vcm_{path}_v", figures["vcm_v"]))
    return lines


def main():
    path = os.path.join(post.folder(), RAW_NAME)
    try:
        print(f"iq_system: reading {path}", flush=True)
        plot = raw.last(path)
        for name, value in measure_pair(plot, post.supply()):
            post.say(name, value)
    except (raw.RawError, measure.MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
