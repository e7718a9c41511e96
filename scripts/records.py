#!/usr/bin/env python3
"""Long records"""

import argparse
import concurrent.futures
import csv
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_bench  # noqa: E402
from majorband import measure, model_fit, raw  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 16

# two-tone levels per tone: transistors, and the model's sweep
TRANSISTOR_TONE_DBM = (-25.0, -20.0, -15.0)
MODEL_TONE_DBM = tuple(float(p) for p in range(-40, -4, 5))
# one-tone sweeps for compression, dBm
COMPRESSION_DBM = tuple(float(p) for p in range(-40, 1, 2))
TRANSISTOR_COMPRESSION_DBM = (-30.0, -20.0, -15.0, -10.0, -5.0, 0.0)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"records: wrote {path}", flush=True)


def environment():
    return {name: model_bench.need(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "VDD")}


def transistor_linearity(env, core, corner):
    """Two tones and one tone on the whole circuit at 3.960 GHz, three decks at a time."""
    folder = env["DIR"]
    runs = [(f"two_tone_{int(round(-power))}", power, 1) for power in TRANSISTOR_TONE_DBM]
    runs += [(f"one_tone_{int(round(-power))}", power, 0) for power in TRANSISTOR_COMPRESSION_DBM]
    decks = []
    for name, power, second in runs:
        deck = model_bench.write_deck(folder, "two_tone.sp", {
            "HEADER": env["HEADER"], "NETLIST": env["NETLIST"], "ROOT": ROOT,
            "TONE_EMF": f"{model_bench.amplitude(power):.9g}", "SECOND": second, "RAW": name + ".raw"}, name + ".sp")
        decks.append(deck)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(model_bench.run_deck, folder, deck, [run[0] + ".raw"]) for deck, run in zip(decks, runs)]
        for job in jobs:
            job.result()

    window = (2 * model_fit.TONE_PERIOD, 3 * model_fit.TONE_PERIOD)
    rows = []
    for name, power, second in runs:
        plot = raw.last(os.path.join(folder, name + ".raw"))
        time, vout = plot["time"].real, plot["vout"].real
        if second:
            fundamentals, products = model_fit.two_tone(time, vout, 132e6, 165e6, *window)
            value = measure.iip3_dbm(time, vout, 132e6, 165e6, *window, power)
            rows.append([corner, core, "transistors", "two_tone", 3960, power, sum(fundamentals) / 2, sum(products) / 2, "", value])
            model_bench.say(f"transistor_iip3_{int(round(-power))}_dbm", value)
        else:
            amplitude = abs(measure.tone(time, vout, 132e6, *window))
            gain = measure.gain_db(amplitude, power)
            rows.append([corner, core, "transistors", "one_tone", 3960, power, amplitude, "", gain, ""])
            model_bench.say(f"transistor_gain_{int(round(-power))}_db", gain)
    return rows


def model_linearity(run, card):
    """Two-tone and one-tone sweeps of the model at the three band centres."""
    folder = run["folder"]
    runs = []
    for band in model_fit.BANDS_MHZ:
        runs += [(f"sweep2_{band}_{int(round(-power))}", band, power, 1) for power in MODEL_TONE_DBM]
        runs += [(f"sweep1_{band}_{int(round(-power))}", band, power, 0) for power in COMPRESSION_DBM]
    model_bench.model_runs(folder, card, run["vdd"], runs)
    window = (model_fit.TONE_PERIOD, 2 * model_fit.TONE_PERIOD)
    rows, summary = [], []
    for band in model_fit.BANDS_MHZ:
        for power in MODEL_TONE_DBM:
            plot = raw.last(os.path.join(folder, f"sweep2_{band}_{int(round(-power))}.raw"))
            time, vout = plot["time"].real, plot["vout"].real
            try:
                fundamentals, products = model_fit.two_tone(time, vout, 132e6, 165e6, *window)
                value = measure.iip3_dbm(time, vout, 132e6, 165e6, *window, power)
            except measure.MeasureError as error:
                print(f"records: {band} MHz at {power} dBm gives no IIP3 ({error})", flush=True)
                fundamentals, products, value = [float("nan")] * 2, [float("nan")] * 2, float("nan")
            rows.append([run["corner"], run["core"], "model", "two_tone", band, power,
                         sum(fundamentals) / 2, sum(products) / 2, "", value])
        gains = []
        for power in COMPRESSION_DBM:
            plot = raw.last(os.path.join(folder, f"sweep1_{band}_{int(round(-power))}.raw"))
            amplitude = abs(measure.tone(plot["time"].real, plot["vout"].real, 132e6, *window))
            gains.append(measure.gain_db(amplitude, power))
            rows.append([run["corner"], run["core"], "model", "one_tone", band, power, amplitude, "", gains[-1], ""])
        compression = compression_point(COMPRESSION_DBM, gains)
        iip3 = [row[-1] for row in rows if row[3] == "two_tone" and row[4] == band and row[5] == -30.0][0]
        summary.append([run["corner"], run["core"], band, gains[0], iip3, compression])
        model_bench.say(f"model_iip3_{band}_dbm", iip3)
        model_bench.say(f"model_p1db_{band}_dbm", compression)
    return rows, summary


def compression_point(powers, gains):
    """Input power at which the gain has fallen 1 dB below its value at the lowest power."""
    drop = np.asarray(gains, dtype=float) - gains[0] + 1.0
    below = np.nonzero(drop < 0)[0]
    if below.size == 0:
        return float("nan")
    index = below[0]
    if index == 0:
        raise measure.MeasureError("the gain is compressed at the lowest power")
    p0, p1 = powers[index - 1], powers[index]
    d0, d1 = drop[index - 1], drop[index]
    return p0 + d0 * (p1 - p0) / (d0 - d1)


def read_csv(path):
    if not os.path.exists(path):
        sys.exit(f"records: {path} is missing, run its record first")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2:
        sys.exit(f"records: {path} holds no rows")
    return rows[0], rows[1:]


def sample_figures(folder, bench, names, corner="tt"):
    """Figures printed by each mismatch sample of a signoff sim run, by sample number."""
    base = os.path.join(folder, "spec", bench)
    samples = {}
    for entry in sorted(os.listdir(base)) if os.path.isdir(base) else []:
        if not entry.startswith(f"{corner}_sample_"):
            continue
        text = ""
        for log in ("run.log", "post.log", "command.log"):
            path = os.path.join(base, entry, log)
            if os.path.exists(path):
                with open(path) as handle:
                    text += handle.read()
        values = {}
        for name in names:
            match = re.search(rf"^{name} = (\S+)", text, re.M)
            if not match:
                sys.exit(f"records: {entry} of {bench} printed no {name}")
            values[name] = float(match.group(1))
        samples[int(entry.rsplit("_", 1)[1])] = values
    if len(samples) != SAMPLES:
        sys.exit(f"records: {len(samples)} samples of {bench} in {base}, not {SAMPLES}")
    return dict(sorted(samples.items()))


def untrimmed_at_start(code0_mv, code63_mv):
    """Offset at the search's first trial, code 100000, on a straight line between the end codes."""
    return code0_mv + (code63_mv - code0_mv) * 32 / 63


def linearity_plot(model_rows, transistor_rows, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def column(rows, run, index):
        picked = [row for row in rows if row[0] == "tt" and row[3] == run and row[4] == "3960"]
        return np.array([float(row[5]) for row in picked]), np.array([float(row[index]) if row[index] else np.nan for row in picked])

    figure, (tones, gain) = plt.subplots(1, 2, figsize=(9, 3.6))
    for index, label in ((6, "fundamental"), (7, "IM3")):
        power, level = column(model_rows, "two_tone", index)
        tones.plot(power, 20 * np.log10(level), label=f"{label}, model")
        power, level = column(transistor_rows, "two_tone", index)
        tones.plot(power, 20 * np.log10(level), "o", label=f"{label}, transistors")
    tones.set_xlabel("input power per tone (dBm)")
    tones.set_ylabel("output per tone (dBV)")
    tones.set_title("two tones, LO 3.960 GHz, tt")
    tones.legend(fontsize=7)
    power, value = column(model_rows, "one_tone", 8)
    gain.plot(power, value, label="model")
    power, value = column(transistor_rows, "one_tone", 8)
    gain.plot(power, value, "o", label="transistors")
    gain.set_xlabel("input power (dBm)")
    gain.set_ylabel("conversion gain (dB)")
    gain.set_title("compression, LO 3.960 GHz, tt")
    gain.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"records: wrote {path}", flush=True)


def collect_isolation():
    """Gather the LO isolation of the mismatch samples at every corner into records/."""
    out = os.path.join(ROOT, "records")
    runs = os.path.join(ROOT, "build", "records")
    rows = []
    for corner in CORNERS:
        samples = sample_figures(os.path.join(runs, f"lo_isolation_{corner}"), "gain", ["lo_isolation_db"], corner)
        rows += [[corner, number, values["lo_isolation_db"]] for number, values in samples.items()]
        model_bench.say(f"lo_isolation_min_{corner}_db", min(values["lo_isolation_db"] for values in samples.values()))
    write_csv(os.path.join(out, "lo_isolation.csv"), ["corner", "sample", "lo_isolation_db"], rows)


def collect_iq():
    """Gather the I/Q pair's transistor and model samples at tt into records/, die by die."""
    out = os.path.join(ROOT, "records")
    runs = os.path.join(ROOT, "build", "records")
    bands = (3432, 3960, 4488)
    names = [f"{kind}_{band}_{unit}" for band in bands for kind, unit in (("phase_error", "deg"), ("gain_imbalance", "db"),
                                                                           ("image_rejection", "db"))]
    gates = [f"lo_gate_{gate}_3432_v" for gate in ("ip", "in")]
    transistors = sample_figures(os.path.join(runs, "iq_samples"), "iq_gain", names + gates)
    model = sample_figures(os.path.join(runs, "iq_model_samples"), "iq_model",
                           [f"iq_model_{name}" for name in names] + ["iq_model_lo_i_3432_v"])

    # The two decks place the same kit devices in the same order, so a sample
    # number is one die in both. The I gate's LO amplitude shows it: it spreads
    # by about 5 mV sigma over dies, and the two benches, which fit it over
    # different windows, must agree within 1 mV on every sample.
    rows = []
    for number in transistors:
        gate = sum(transistors[number][name] for name in gates) / 2
        if abs(gate - model[number]["iq_model_lo_i_3432_v"]) > 1e-3:
            sys.exit(f"records: sample {number} is not the same die in iq_gain and iq_model "
                     f"({gate:.5f} V against {model[number]['iq_model_lo_i_3432_v']:.5f} V at the I gate)")
        for band in bands:
            values = [transistors[number][f"{kind}_{band}_{unit}"] for kind, unit in
                      (("phase_error", "deg"), ("gain_imbalance", "db"), ("image_rejection", "db"))]
            fitted = [model[number][f"iq_model_{kind}_{band}_{unit}"] for kind, unit in
                      (("phase_error", "deg"), ("gain_imbalance", "db"), ("image_rejection", "db"))]
            rows.append([number, band, *values, *fitted])
    write_csv(os.path.join(out, "iq_samples.csv"), ["sample", "band_mhz", "phase_error_deg", "gain_imbalance_db",
                                                    "image_rejection_db", "model_phase_error_deg",
                                                    "model_gain_imbalance_db", "model_image_rejection_db"], rows)
    for label, column in (("phase_error_deg", 2), ("gain_imbalance_db", 3)):
        transistor = [row[column] for row in rows]
        fitted = [row[column + 3] for row in rows]
        model_bench.say(f"iq_transistor_{label}_sigma", float(np.std(transistor, ddof=1)))
        model_bench.say(f"iq_model_{label}_sigma", float(np.std(fitted, ddof=1)))
        model_bench.say(f"iq_model_less_transistor_{label}_worst", max((m - t for m, t in zip(fitted, transistor)), key=abs))
    model_bench.say("iq_transistor_image_rejection_min_db", min(row[4] for row in rows))
    model_bench.say("iq_model_image_rejection_min_db", min(row[7] for row in rows))


def collect(trim_only=False):
    """Gather the record runs under build/records into records/."""
    out = os.path.join(ROOT, "records")
    runs = os.path.join(ROOT, "build", "records")
    header = None
    if not trim_only:
        model_rows, summary_rows = [], []
        for corner in CORNERS:
            folder = os.path.join(runs, f"linearity_{corner}", "spec", "linearity", corner)
            header, rows = read_csv(os.path.join(folder, "linearity_model.csv"))
            model_rows += rows
            summary_header, rows = read_csv(os.path.join(folder, "linearity_summary.csv"))
            summary_rows += rows
        write_csv(os.path.join(out, "linearity_model.csv"), header, model_rows)
        write_csv(os.path.join(out, "linearity_summary.csv"), summary_header, summary_rows)
        _, transistor_rows = read_csv(os.path.join(runs, "transistors", "spec", "transistor_linearity", "tt", "linearity_transistors.csv"))
        write_csv(os.path.join(out, "linearity_transistors.csv"), header, transistor_rows)
        linearity_plot(model_rows, transistor_rows, os.path.join(out, "linearity_3960.png"))

        collect_isolation()

    # draw the trim record's offsets from the transistor samples
    samples = sample_figures(os.path.join(runs, "trim_samples"), "trim", ["diff_code0_mv", "diff_code63_mv"])
    offsets = [untrimmed_at_start(values["diff_code0_mv"], values["diff_code63_mv"]) for values in samples.values()]
    write_csv(os.path.join(out, "trim_samples.csv"), ["sample", "diff_code0_mv", "diff_code63_mv", "untrimmed_mv"],
              [[number, values["diff_code0_mv"], values["diff_code63_mv"], offset]
               for (number, values), offset in zip(samples.items(), offsets)])
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    model_bench.say("untrimmed_mean_mv", mean)
    model_bench.say("untrimmed_sigma_mv", sigma)
    params = os.path.join(runs, "linearity_tt", "spec", "linearity", "tt", "model_params.spice")
    trim_out = os.path.join(runs, "trim")
    command = [sys.executable, os.path.join(ROOT, "scripts", "trim_record.py"), "--params", params,
               "--mean-mv", f"{mean:.4f}", "--sigma-mv", f"{sigma:.4f}", "--out", trim_out]
    print("records: " + " ".join(command), flush=True)
    if subprocess.call(command) != 0:
        sys.exit("records: the trim search record failed")
    for name in ("trim_search.csv", "trim_search.png"):
        shutil.copy(os.path.join(trim_out, name), os.path.join(out, name))
        print(f"records: wrote {os.path.join(out, name)}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="records too long for CI, run as a command bench")
    parser.add_argument("record", choices=["linearity", "transistor-linearity", "collect", "collect-trim", "collect-isolation",
                                           "collect-iq"])
    args = parser.parse_args()
    if args.record == "collect-iq":
        collect_iq()
        return
    if args.record == "collect-isolation":
        collect_isolation()
        return
    if args.record.startswith("collect"):
        collect(trim_only=args.record == "collect-trim")
        return
    env = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    core = model_bench.core_netlist(env["NETLIST"])
    os.makedirs(env["DIR"], exist_ok=True)
    model_bench.spiceinit(env["DIR"], osdi=True)
    header = ["corner", "core", "source", "run", "band_mhz", "power_dbm", "fundamental_v", "im3_v", "gain_db", "iip3_dbm"]
    if args.record == "linearity":
        run, card = model_bench.fit_at_corner(list(model_fit.BANDS_MHZ))
        rows, summary = model_linearity(run, card)
        write_csv(os.path.join(env["DIR"], "linearity_model.csv"), header, rows)
        write_csv(os.path.join(env["DIR"], "linearity_summary.csv"),
                  ["corner", "core", "band_mhz", "small_signal_gain_db", "iip3_dbm", "p1db_dbm"], summary)
    if args.record == "transistor-linearity":
        rows = transistor_linearity(env, core, corner)
        write_csv(os.path.join(env["DIR"], "linearity_transistors.csv"), header, rows)


if __name__ == "__main__":
    main()
