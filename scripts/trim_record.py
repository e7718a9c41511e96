#!/usr/bin/env python3
"""Trim search record"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time as clock

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from majorband import measure, post, raw  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "majorband_mixer.osdi")
LOGIC = os.path.join(ROOT, "build", "logic", "trim_sar_cosim.so")
MODEL_SOURCE = os.path.join(ROOT, "model", "majorband_mixer.va")
LOGIC_SOURCES = [os.path.join(ROOT, "rtl", name) for name in ("trim_sar.sv", "trim_sar_cosim.v")]
DECK = os.path.join(ROOT, "benches", "model", "trim_search.sp")

# offset window, inside the 125 ns run of benches/model/trim_search.sp
OFFSET_WINDOW = (115e-9, 123e-9)

MID_CODE = 0b100000
CODE_PINS = ("code5", "code4", "code3", "code2", "code1", "code0")
LIMIT_MV = 8.0
PROGRESS_EVERY = 50
PROCESSES = 3
DEFAULT_SEED = 130


class RecordError(ValueError):
    """A parameter file, deck or run that the record cannot use."""


def say(name, value, lines):
    line = f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
    print(line, flush=True)
    lines.append(line)


# model parameters

def model_defaults(text):
    """Default of every real parameter in the Verilog-A source."""
    found = re.findall(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not found:
        raise RecordError("no parameter defaults in the Verilog-A source")
    return {name: float(value) for name, value in found}


def model_line(text):
    """The majorband .model line of a parameter file, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines = re.findall(r"^\.model\s+majorband\s+majorband_mixer\b.*$", joined, re.M | re.I)
    if len(lines) != 1:
        raise RecordError(f"the parameter file holds {len(lines)} majorband .model lines, not one")
    return lines[0]


def parse_params(text):
    """Supply and offset terms of a fitted parameter file."""
    supplies = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(supplies) != 1:
        raise RecordError(f"the parameter file holds {len(supplies)} .param vdd lines, not one")
    fields = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s()]+)", model_line(text).split("(", 1)[-1]))
    values = {}
    for name in ("v_os0", "v_th", *(f"step{bit}" for bit in range(6)), "step_h"):
        if name not in fields:
            raise RecordError(f"the majorband model card has no {name}")
        values[name] = parse_number(fields[name], name)
    if "v_edge" in fields:
        values["v_edge"] = parse_number(fields["v_edge"], "v_edge")
    return parse_number(supplies[0], "vdd"), values


def parse_number(token, name):
    try:
        value = float(token)
    except ValueError:
        raise RecordError(f"{name}={token} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{name}={token} is not finite")
    return value


def shifted_card(text):
    """The parameter file with v_os0 taken from the deck's v_os0_draw."""
    line = model_line(text)
    shifted, count = re.subn(r"\bv_os0\s*=\s*[^\s()]+", "v_os0={v_os0_draw}", line)
    if count != 1:
        raise RecordError(f"the majorband model card sets v_os0 {count} times")
    joined = re.sub(r"\n\+", " ", text)
    return joined.replace(line, shifted)


def bit_level(voltage, threshold, edge):
    return 0.5 * (1 + math.tanh((voltage - threshold) / edge))


def base_offset(untrimmed, values, vdd):
    """v_os0 that gives the model an offset of untrimmed at the mid code, volts."""
    total = untrimmed
    for bit in range(6):
        level = vdd if MID_CODE >> bit & 1 else 0.0
        total -= values[f"step{bit}"] * bit_level(level, values["v_th"], values["v_edge"])
    return total


def offset_at(code, untrimmed, steps, half_step=0.0):
    """Model offset at a code, with half_step added when half is high, for an offset of untrimmed at the mid code."""
    return untrimmed + sum(steps[bit] * ((code >> bit & 1) - (MID_CODE >> bit & 1)) for bit in range(6)) + half_step


def ideal_search(untrimmed, comparator, steps):
    """Code that a settled SAR search ends on, and the comparator input at each trial, bit 5 first.

    comp drops the trial bit when the output plus the comparator offset is above zero.
    """
    code = 0
    inputs = []
    for bit in range(5, -1, -1):
        code |= 1 << bit
        inputs.append(offset_at(code, untrimmed, steps) + comparator)
        if inputs[-1] > 0:
            code &= ~(1 << bit)
    return code, inputs


# one draw from its raw file

def code_at(plot, time, moment, half):
    code = 0
    for pin in CODE_PINS:
        code = 2 * code + int(np.interp(moment, time, plot[pin].real) > half)
    return code


def read_draw(plot, vdd):
    """First trial code, final code, residual offset (mV) and calibration time (ns, NaN without done)."""
    time = plot["time"].real
    half = vdd / 2
    start, stop = OFFSET_WINDOW
    measure.window(time, start, stop)

    # find en and the first code change after it
    t_en = post.crossing(time, plot["en"].real, half)
    if t_en is None:
        raise measure.MeasureError("en never rises")
    changes = [times[times > t_en] for times in (post.crossings(time, plot[pin].real, half) for pin in CODE_PINS)]
    changes = [times[0] for times in changes if times.size]
    if not changes:
        raise measure.MeasureError("the code never changes after en")
    first_trial = code_at(plot, time, min(changes) - 0.1e-9, half)

    # done before the offset window
    t_done = post.crossing(time, plot["done"].real, half, after=t_en)
    done_ns = 1e9 * (t_done - t_en) if t_done is not None and t_done < start else math.nan

    # final code and settled output
    final_code = code_at(plot, time, stop, half)
    if not math.isnan(done_ns) and code_at(plot, time, start, half) != final_code:
        raise measure.MeasureError("the code moves inside the offset window after done")
    half_high = [np.interp(moment, time, plot["half"].real) > half for moment in (start, stop)]
    if half_high != [not math.isnan(done_ns)] * 2:
        raise measure.MeasureError("half does not follow done through the offset window")
    residual_mv = 1e3 * measure.mean(time, plot["vout"].real, start, stop)
    return first_trial, final_code, residual_mv, done_ns


# statistics

def summarise(residual_mv, done_ns, limit_mv=LIMIT_MV):
    """Residual statistics over every draw, finished or not, and the worst calibration time."""
    residual_mv = np.asarray(residual_mv, dtype=float)
    done_ns = np.asarray(done_ns, dtype=float)
    if residual_mv.size < 2 or residual_mv.shape != done_ns.shape:
        raise measure.MeasureError("the statistics need two draws or more, each with a calibration time")
    if not np.all(np.isfinite(residual_mv)):
        raise measure.MeasureError("a residual offset is not a number")
    finished = np.isfinite(done_ns)
    return {
        "residual_mean_mv": float(np.mean(residual_mv)),
        "residual_sigma_mv": float(np.std(residual_mv, ddof=1)),
        "residual_min_mv": float(np.min(residual_mv)),
        "residual_max_mv": float(np.max(residual_mv)),
        f"residual_outside_{limit_mv:g}mv": int(np.sum(np.abs(residual_mv) > limit_mv)),
        "unfinished_draws": int(np.sum(~finished)),
        "worst_cal_time_ns": float(np.max(done_ns[finished])) if finished.any() else math.nan,
    }


# ngspice runs

def check_builds():
    if shutil.which("ngspice") is None:
        raise RecordError("ngspice is missing")
    for built, sources, target in ((OSDI, [MODEL_SOURCE], "model"), (LOGIC, LOGIC_SOURCES, "logic")):
        if not os.path.exists(built):
            raise RecordError(f"{built} is missing, run make {target}")
        if any(os.path.getmtime(source) > os.path.getmtime(built) for source in sources):
            raise RecordError(f"{built} is older than its sources, run make {target}")


def write_deck(folder, card, draw, v_os0, comparator):
    with open(DECK) as handle:
        text = handle.read()
    fields = {"CARD": card, "LOGIC": LOGIC, "OSDI": OSDI, "DRAW": str(draw),
              "V_OS0_DRAW": f"{v_os0:.12g}", "COMPARATOR_OFFSET": f"{comparator:.12g}"}
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise RecordError(f"trim_search.sp keeps placeholders {sorted(set(left))}")
    with open(os.path.join(folder, "trim_search.sp"), "w") as handle:
        handle.write(text)


def run_draw(folder, draw):
    """Run one draw in its own ngspice process and check that it wrote its raw file."""
    log = os.path.join(folder, "trim_search.log")
    with open(log, "w") as handle:
        status = subprocess.call(["ngspice", "-b", "trim_search.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    written = os.path.exists(os.path.join(folder, "trim_search.raw"))
    echoed = re.search(rf"^trim draw {draw} done", text, re.M)
    if status != 0 or not written or not echoed or re.search(r"^\s*(Error|error)\b", text, re.M):
        raise RecordError(f"ngspice failed on draw {draw} (status {status}), see {log}")
    return draw


def histogram(path, untrimmed_mv, residual_mv):
    try:
        import matplotlib
    except ImportError:
        print("trim record: matplotlib is not installed, so no histogram is drawn", flush=True)
        return
    matplotlib.use("Agg")
    from matplotlib import pyplot

    low = math.floor(min(np.min(untrimmed_mv), np.min(residual_mv), -LIMIT_MV)) - 1
    high = math.ceil(max(np.max(untrimmed_mv), np.max(residual_mv), LIMIT_MV)) + 1
    bins = np.arange(low, high + 0.5, 0.5)
    figure, axes = pyplot.subplots(figsize=(5, 3), dpi=100)
    axes.hist(untrimmed_mv, bins=bins, histtype="stepfilled", alpha=0.5, label="untrimmed")
    axes.hist(residual_mv, bins=bins, histtype="stepfilled", alpha=0.7, label="after trim")
    for edge in (-LIMIT_MV, LIMIT_MV):
        axes.axvline(edge, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("baseband offset (mV)")
    axes.set_ylabel("draws")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    print(f"trim record: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="trim search on the mixer model over drawn untrimmed offsets")
    parser.add_argument("--params", required=True, help="fitted model parameter file")
    parser.add_argument("--mean-mv", type=float, required=True, help="mean of the untrimmed offset, mV")
    parser.add_argument("--sigma-mv", type=float, required=True, help="sigma of the untrimmed offset, mV")
    parser.add_argument("--comparator-sigma-mv", type=float, default=1.0, help="budgeted comparator offset sigma at the mixer output, mV")
    parser.add_argument("--draws", type=int, default=500)
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "records", "trim"))
    args = parser.parse_args()
    if args.draws < 2 or args.sigma_mv < 0 or args.comparator_sigma_mv < 0:
        parser.error("draws must be 2 or more and sigmas must not be negative")
    started = clock.monotonic()

    try:
        check_builds()
        with open(args.params) as handle:
            params_text = handle.read()
        with open(MODEL_SOURCE) as handle:
            defaults = model_defaults(handle.read())
        vdd, values = parse_params(params_text)
        values.setdefault("v_edge", defaults["v_edge"])
        card_text = shifted_card(params_text)
    except (OSError, RecordError) as error:
        sys.exit(f"trim record: {error}")
    steps = [values[f"step{bit}"] for bit in range(6)]

    # draw the untrimmed and comparator offsets
    # Each set has its own generator spawned from the seed, so a draw keeps
    # its values when the count or the other sigma changes.
    untrimmed_rng, comparator_rng = (np.random.default_rng(seed) for seed in np.random.SeedSequence(args.seed).spawn(2))
    untrimmed = 1e-3 * untrimmed_rng.normal(args.mean_mv, args.sigma_mv, args.draws)
    comparator = 1e-3 * comparator_rng.normal(0.0, args.comparator_sigma_mv, args.draws)
    v_os0 = [base_offset(value, values, vdd) for value in untrimmed]
    print(f"trim record: {args.draws} draws, seed {args.seed}, untrimmed {args.mean_mv:g} +- {args.sigma_mv:g} mV, "
          f"comparator sigma {args.comparator_sigma_mv:g} mV", flush=True)

    # run every draw in its own folder, three ngspice processes at a time
    runs_folder = os.path.join(os.path.abspath(args.out), "runs")
    shutil.rmtree(runs_folder, ignore_errors=True)
    os.makedirs(runs_folder)
    card = os.path.join(runs_folder, "model_params.spice")
    with open(card, "w") as handle:
        handle.write(card_text)
    folders = []
    for draw in range(args.draws):
        folder = os.path.join(runs_folder, f"draw_{draw:04d}")
        os.makedirs(folder)
        write_deck(folder, card, draw, v_os0[draw], comparator[draw])
        folders.append(folder)
    finished = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        jobs = [pool.submit(run_draw, folder, draw) for draw, folder in enumerate(folders)]
        try:
            for job in concurrent.futures.as_completed(jobs):
                job.result()
                finished += 1
                if finished % PROGRESS_EVERY == 0 or finished == args.draws:
                    print(f"trim record: {finished} of {args.draws} draws run", flush=True)
        except RecordError as error:
            pool.shutdown(cancel_futures=True)
            sys.exit(f"trim record: {error}")

    # read every draw
    rows = []
    first_trials = []
    mismatches = 0
    settle_error = 0.0
    for index, folder in enumerate(folders):
        path = os.path.join(folder, "trim_search.raw")
        try:
            first_trial, final_code, residual_mv, done_ns = read_draw(raw.last(path), vdd)
        except (raw.RawError, measure.MeasureError, KeyError) as error:
            sys.exit(f"trim record: {path}: {error}")
        first_trials.append(first_trial)
        ideal_code, inputs = ideal_search(untrimmed[index], comparator[index], steps)
        if final_code != ideal_code:
            mismatches += 1
            closest = 1e6 * min(abs(value) for value in inputs)
            print(f"trim record: draw {index} ends on code {final_code}, a settled search on {ideal_code}, "
                  f"with its closest decision {closest:.3g} uV from the trip point", flush=True)
        half_step = 0.0 if math.isnan(done_ns) else values["step_h"]
        settle_error = max(settle_error, abs(residual_mv - 1e3 * offset_at(final_code, untrimmed[index], steps, half_step)))
        rows.append([index, 1e3 * untrimmed[index], 1e3 * comparator[index], final_code, residual_mv, done_ns])
    print(f"trim record: read {len(rows)} raw files", flush=True)

    # write the table and the histogram
    os.makedirs(args.out, exist_ok=True)
    table = os.path.join(args.out, "trim_search.csv")
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["draw", "untrimmed_mv", "comparator_offset_mv", "final_code", "residual_mv", "done_ns"])
        for draw, untrimmed_mv, comparator_mv, code, residual_mv, done_ns in rows:
            writer.writerow([draw, f"{untrimmed_mv:.4f}", f"{comparator_mv:.4f}", code, f"{residual_mv:.4f}",
                             "nan" if math.isnan(done_ns) else f"{done_ns:.3f}"])
    print(f"trim record: wrote {table}", flush=True)
    residual = [row[4] for row in rows]
    histogram(os.path.join(args.out, "trim_search.png"), 1e3 * untrimmed, residual)

    # summary
    wall_time = clock.monotonic() - started
    lines = []
    print("trim record: the comparator offset is a budgeted sigma referred to the mixer output, not a simulated figure", flush=True)
    lines.append("* The comparator offset is a budgeted sigma referred to the mixer output, not a simulated figure.")
    print("trim record: half rises with done and adds the model's fitted half step to every finished draw", flush=True)
    lines.append("* half rises with done and adds the model's fitted half step to every finished draw.")
    say("draws", len(rows), lines)
    say("untrimmed_mean_mv", float(np.mean(1e3 * untrimmed)), lines)
    say("untrimmed_sigma_mv", float(np.std(1e3 * untrimmed, ddof=1)), lines)
    say("comparator_sigma_budget_mv", float(args.comparator_sigma_mv), lines)
    try:
        figures = summarise(residual, [row[5] for row in rows])
    except measure.MeasureError as error:
        sys.exit(f"trim record: {error}")
    for name, value in figures.items():
        say(name, value, lines)
    wrong_start = sum(trial != MID_CODE for trial in first_trials)
    say("first_trial_not_msb", wrong_start, lines)
    say("ideal_search_mismatches", mismatches, lines)
    say("residual_model_error_max_mv", float(settle_error), lines)
    say("wall_time_s", float(wall_time), lines)
    with open(os.path.join(args.out, "trim_search_summary.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # fail on a search that did not start from the MSB trial or did not finish
    if wrong_start:
        sys.exit(f"trim record: {wrong_start} draws did not start from the MSB trial")
    if figures["unfinished_draws"]:
        sys.exit(f"trim record: {figures['unfinished_draws']} draws never raised done")


if __name__ == "__main__":
    main()
