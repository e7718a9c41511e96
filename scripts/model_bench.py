#!/usr/bin/env python3
"""Model bench"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from majorband import measure, model_fit, post, raw  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "majorband_mixer.osdi")
DECKS = os.path.join(ROOT, "benches", "model")

# injected tail current per tone and side, about that of a -25 dBm tone at 3.960 GHz
QUAD_TONE_AMPS = 300e-6
# RF path two-tone level per tone
RF_TONE_DBM = -25.0
# model two-tone levels per tone, and the single tone of the gain check
MODEL_TONE_DBM = (-40.0, -35.0, -30.0)
GAIN_DBM = -30.0
# The limiting LO switches in about 20 ps, and a 2 ps step moved the model's
# gain by 0.01 dB and an IM3 slope by 0.02.
MODEL_TIMESTEP = "1p"
# LO peak per side: nominal, and the second drive of the switching fit and its agreement check
LO_AMP = 0.4
LO_SECOND = 0.3
SECOND_TAG = f"lo{round(1000 * LO_SECOND)}"


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def need(variable):
    value = os.environ.get(variable)
    if not value:
        sys.exit(f"model bench: {variable} is not set")
    return value


def core_netlist(netlist):
    """Which netlist of mixer_core the run simulates."""
    with open(netlist) as handle:
        text = handle.read()
    if not re.search(r"^\.subckt mixer_core\b", text, re.M | re.I):
        sys.exit("model bench: the netlist holds no mixer_core")
    return "extracted" if re.search(r"^\* mixer_core, extracted", text, re.M) else "schematic"


def write_deck(folder, name, fields, out=None):
    with open(os.path.join(DECKS, name)) as handle:
        text = handle.read()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        sys.exit(f"model bench: {name} keeps placeholders {sorted(set(left))}")
    path = os.path.join(folder, out or name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_deck(folder, deck, outputs):
    """Run one ngspice deck in the folder and check that it wrote its files."""
    name = os.path.splitext(os.path.basename(deck))[0]
    log = os.path.join(folder, name + ".log")
    print(f"model bench: running {name}", flush=True)
    with open(log, "w") as handle:
        status = subprocess.call(["ngspice", "-b", os.path.basename(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    lost = [path for path in outputs if not os.path.exists(os.path.join(folder, path))]
    if status != 0 or lost or re.search(r"^\s*(Error|error):", text, re.M):
        sys.exit(f"model bench: {name} failed (status {status}, missing {lost}), see {log}")
    print(f"model bench: {name} done", flush=True)
    return text


def echoed(text, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)", text, re.M)
    if not match:
        sys.exit(f"model bench: no {name} in the log")
    return float(match.group(1))


def spiceinit(folder, osdi):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]
    if osdi:
        lines.append(f"osdi '{OSDI}'")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def amplitude(power_dbm):
    return measure.available_amplitude(power_dbm)


def code_sources(vdd):
    lines = []
    for name, bit in [*((str(bit), bit) for bit in range(5, -1, -1)), ("h", model_fit.HALF_BIT)]:
        points = " ".join(f"{t:.6g} {v:.6g}" for t, v in model_fit.code_pwl(bit, vdd))
        lines.append(f"vc{name} c{name}_s 0 pwl({points})")
    return "\n".join(lines)


def transistor_runs(folder, header, netlist, vdd, bands):
    """Block runs on transistors, three at a time."""
    common = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        offset_deck = write_deck(folder, "offset.sp", dict(common, CODE_SOURCES=code_sources(vdd), STOP=f"{model_fit.offset_stop():.6g}"))
        jobs = {"offset": pool.submit(run_deck, folder, offset_deck, ["offset.raw"])}
        for band in bands:
            deck = write_deck(folder, "quad.sp", dict(common, BANDS=band, TONE_AMP=f"{QUAD_TONE_AMPS:.6g}", LO_AMP=LO_AMP, NAME="quad"),
                              f"quad_{band}.sp")
            jobs[f"quad_{band}"] = pool.submit(run_deck, folder, deck, [f"quad_{band}.raw"])
        gain_deck = write_deck(folder, "gain.sp", dict(common, LO_AMP=LO_AMP, NAME="gain"))
        jobs["gain"] = pool.submit(run_deck, folder, gain_deck, ["gain.raw"])
        baseband_deck = write_deck(folder, "baseband.sp", common)
        jobs["baseband"] = pool.submit(run_deck, folder, baseband_deck, [])

        # The RF path's .ac holds the quad tails at their average with the LO running.
        results["offset"] = jobs["offset"].result()
        plot = raw.last(os.path.join(folder, "offset.raw"))
        time = plot["time"].real
        start, stop = model_fit.offset_windows()[0]
        tails = [measure.mean(time, plot[node].real, start, stop) for node in ("tp", "tn")]
        rf_deck = write_deck(folder, "rf.sp", dict(common, VTP=f"{tails[0]:.6g}", VTN=f"{tails[1]:.6g}",
                                                 TONE_EMF=f"{amplitude(RF_TONE_DBM):.9g}", LO_AMP=LO_AMP, BANDS=" ".join(map(str, bands))))
        jobs["rf"] = pool.submit(run_deck, folder, rf_deck, [f"rf_{band}.raw" for band in bands])

        # Queue the second LO drive behind the RF path, which sets the wall time.
        deck = write_deck(folder, "quad.sp", dict(common, BANDS=3960, TONE_AMP=f"{QUAD_TONE_AMPS:.6g}", LO_AMP=LO_SECOND,
                                                  NAME=f"quad_{SECOND_TAG}"), f"quad_{SECOND_TAG}_3960.sp")
        jobs[f"quad_{SECOND_TAG}"] = pool.submit(run_deck, folder, deck, [f"quad_{SECOND_TAG}_3960.raw"])
        deck = write_deck(folder, "gain.sp", dict(common, LO_AMP=LO_SECOND, NAME=f"gain_{SECOND_TAG}"), f"gain_{SECOND_TAG}.sp")
        jobs[f"gain_{SECOND_TAG}"] = pool.submit(run_deck, folder, deck, [f"gain_{SECOND_TAG}.raw"])
        for key, job in jobs.items():
            results[key] = job.result()
    return results, tails


def fit(folder, logs, vdd, bands):
    params = {}

    # output pole and load, with the quad switched
    baseband = logs["baseband"]
    r_side = echoed(baseband, "r_side_state1")
    f_pole = echoed(baseband, "pole_state1")
    say("model_r_side_ohm", r_side)
    say("model_pole_balanced_mhz", echoed(baseband, "pole_state0") / 1e6)
    say("model_pole_mhz", f_pole / 1e6)

    # RF path and quad at each band
    start, stop = 10e-9, 10e-9 + model_fit.TONE_PERIOD
    quad_window = (2 * model_fit.TONE_PERIOD, 3 * model_fit.TONE_PERIOD)
    conversions = {}
    for band in bands:
        key = model_fit.BAND_KEYS[band]
        g1_ac = echoed(logs["rf"], f"g1_{band}")
        plot = raw.last(os.path.join(folder, f"rf_{band}.raw"))
        g1_tail, g3_tail = model_fit.driver_terms(plot["time"].real, plot["irf"].real, band * 1e6, amplitude(RF_TONE_DBM), start,
                                                  stop)
        g3 = model_fit.held_cubic(g1_ac, g1_tail, g3_tail)
        plot = raw.last(os.path.join(folder, f"quad_{band}.raw"))
        z0, c3 = model_fit.quad_terms(plot["time"].real, plot["vout"].real, QUAD_TONE_AMPS, f_pole, *quad_window)
        a1, a3 = model_fit.conversion(g1_ac, g3, z0, c3)
        conversions[band] = z0
        # a hard-switched quad gives 2/pi of the tail current to each side's load
        efficiency = z0 / (4 / math.pi * r_side)
        say(f"model_g1_{band}_ms", 1e3 * g1_ac)
        say(f"model_tail_ratio_{band}", g1_tail / g1_ac)
        say(f"model_g3_{band}", g3)
        say(f"model_z0_{band}_ohm", z0)
        say(f"model_c3_{band}", c3)
        say(f"model_switching_efficiency_{band}", efficiency)
        say(f"model_a1_{band}", a1)
        say(f"model_a3_{band}", a3)
        say(f"model_iip3_terms_{band}_dbm", model_fit.iip3_from_terms(a1, a3))
        params[f"a1_{key}"] = a1
        params[f"a3_{key}"] = a3

    # switching voltage from the quad at the second LO drive, 3.960 GHz
    plot = raw.last(os.path.join(folder, f"quad_{SECOND_TAG}_3960.raw"))
    z0_second, _ = model_fit.quad_terms(plot["time"].real, plot["vout"].real, QUAD_TONE_AMPS, f_pole, *quad_window)
    ratio = z0_second / conversions[3960]
    v_sw = model_fit.switching_voltage(ratio, 2 * LO_SECOND, 2 * LO_AMP)
    say(f"model_z0_{SECOND_TAG}_3960_ohm", z0_second)
    say("model_quad_lo_ratio_db", 20 * math.log10(ratio))
    say("model_v_sw", v_sw)
    if v_sw == model_fit.V_SW_FLOOR:
        print("model bench: the quad's conversion does not fall with the LO, so v_sw is held at its floor", flush=True)
    params["v_sw"] = v_sw

    # bands left out take the 3.960 GHz terms
    for band in model_fit.BANDS_MHZ:
        key = model_fit.BAND_KEYS[band]
        params.setdefault(f"a1_{key}", params["a1_mid"])
        params.setdefault(f"a3_{key}", params["a3_mid"])

    # offset against code
    plot = raw.last(os.path.join(folder, "offset.raw"))
    time = plot["time"].real
    levels = {}
    for code, (start, stop) in zip(model_fit.OFFSET_CODES, model_fit.offset_windows()):
        levels[code] = measure.mean(time, plot["vout"].real, start, stop)
        say(f"model_offset_code{code}_mv", 1e3 * levels[code])
    base, steps, error = model_fit.offset_terms(levels)
    step_half = model_fit.half_step(levels)
    start, stop = model_fit.offset_windows()[0]
    v_cm = measure.mean(time, plot["vcm"].real, start, stop)
    say("model_v_cm", v_cm)
    say("model_superposition_error_mv", 1e3 * error)
    say("model_half_step_mv", 1e3 * step_half)
    params.update(v_lo=2 * LO_AMP, f_pole=f_pole, v_cm=v_cm, v_os0=base, v_th=vdd / 2, step_h=step_half)
    for bit, value in enumerate(steps):
        params[f"step{bit}"] = value
    return params


def tone_runs(bands, powers):
    """Two-tone runs at each band and power, and the one-tone gain runs at 3.960 GHz at both LO drives."""
    runs = [(f"tones_{band}_{int(round(-power))}", band, power, 1) for band in bands for power in powers]
    runs.append(("gain_model", 3960, GAIN_DBM, 0))
    runs.append((f"gain_model_{SECOND_TAG}", 3960, GAIN_DBM, 0, LO_SECOND))
    return runs


def model_runs(folder, card, vdd, runs):
    """Run the model, one transient for each (name, band, power per tone, second tone on[, LO peak per side])."""
    params_file = os.path.join(folder, "model_params.spice")
    with open(params_file, "w") as handle:
        handle.write("* model parameters fitted by scripts/model_bench.py\n")
        handle.write(f".param vdd={vdd}\n")
        handle.write(card)
    lines = []
    for name, band, power, second, *drive in runs:
        lo_amp = drive[0] if drive else LO_AMP
        lines.append(f"alterparam flo_mhz={band}\nalterparam tone_emf={amplitude(power):.9g}\nalterparam second={second}\n"
                     f"alterparam lo_amp={lo_amp:.6g}\nreset\n"
                     f"tran {MODEL_TIMESTEP} {2 * model_fit.TONE_PERIOD:.9g} 0 {MODEL_TIMESTEP}\n"
                     f"let vout = v(bbp) - v(bbn)\nwrite {name}.raw vout")
    deck = write_deck(folder, "tones.sp", {"PARAMS": params_file, "OSDI": OSDI, "RUNS": "\n".join(lines)})
    run_deck(folder, deck, [name + ".raw" for name, *_ in runs])


def model_iip3(folder, band, powers):
    """IIP3 of the model at each power, and the IM3 and fundamental slopes."""
    start, stop = model_fit.TONE_PERIOD, 2 * model_fit.TONE_PERIOD
    f1, f2 = model_fit.TONE1_MHZ * 1e6, model_fit.TONE2_MHZ * 1e6
    values, fundamentals, products = [], [], []
    for power in powers:
        plot = raw.last(os.path.join(folder, f"tones_{band}_{int(round(-power))}.raw"))
        time, vout = plot["time"].real, plot["vout"].real
        values.append(measure.iip3_dbm(time, vout, f1, f2, start, stop, power))
        fund, prod = model_fit.two_tone(time, vout, f1, f2, start, stop)
        fundamentals.append(sum(fund) / 2)
        products.append(sum(prod) / 2)
    return values, model_fit.slope(powers, fundamentals), model_fit.slope(powers, products)


def fit_at_corner(bands):
    """Run the block simulations at the signoff corner and fit the model; returns the run's facts and the card."""
    folder = need("SIGNOFF_DIR")
    header = need("SIGNOFF_HEADER")
    netlist = need("SIGNOFF_NETLIST")
    vdd = float(need("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    if not os.path.exists(OSDI):
        sys.exit(f"model bench: {OSDI} is missing, run make model")
    core = core_netlist(netlist)
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder, osdi=True)
    print(f"model bench: fitting at corner {corner} on the {core} core", flush=True)

    # run the block simulations and fit
    logs, tails = transistor_runs(folder, header, netlist, vdd, bands)
    say("model_tail_p_v", tails[0])
    say("model_tail_n_v", tails[1])
    params = fit(folder, logs, vdd, bands)
    card = model_fit.model_card("majorband", params)
    print(f"model parameters, fitted on the {core} core at {corner}:", flush=True)
    print(card, end="", flush=True)

    # The runs sweep the LO, so the model's band follows it.
    card = model_fit.model_card("majorband", dict(params, f_lo="{flo_mhz*1e6}"))
    return {"folder": folder, "header": header, "netlist": netlist, "vdd": vdd, "corner": corner, "core": core}, card


def main():
    parser = argparse.ArgumentParser(description="fit the mixer model at the corner, then run it")
    parser.add_argument("--bands", default="3432,3960,4488", help="bands to fit, comma separated")
    parser.add_argument("--powers", default=",".join(str(p) for p in MODEL_TONE_DBM), help="model two-tone powers, dBm per tone")
    args = parser.parse_args()
    bands = [int(band) for band in args.bands.split(",")]
    powers = [float(power) for power in args.powers.split(",")]
    for band in bands:
        if band not in model_fit.BANDS_MHZ:
            sys.exit(f"model bench: {band} is not a band centre")
    if 3960 not in bands:
        sys.exit("model bench: the 3960 band is needed for the figures")

    run, card = fit_at_corner(bands)
    folder, vdd, core = run["folder"], run["vdd"], run["core"]

    # run the model
    model_runs(folder, card, vdd, tone_runs(bands, powers))
    print(f"model figures, Verilog-A model fitted on the {core} core:", flush=True)
    for band in bands:
        values, fund_slope, im3_slope = model_iip3(folder, band, powers)
        for power, value in zip(powers, values):
            say(f"model_iip3_{band}_{int(round(-power))}_dbm", value)
        say(f"model_fundamental_slope_{band}", fund_slope)
        say(f"model_im3_slope_{band}", im3_slope)
        if abs(im3_slope - 3) > 0.1 or abs(fund_slope - 1) > 0.05:
            sys.exit(f"model bench: the model's tones at {band} do not follow 1:1 and 3:1")
        if band == 3960:
            say("iip3_dbm", values[0])

    # set the model's gain against the transistors at both LO drives
    for label, drive in (("", LO_AMP), (f"_{SECOND_TAG}", LO_SECOND)):
        plot = raw.last(os.path.join(folder, f"gain_model{label}.raw"))
        model_gain = measure.gain_db(abs(measure.tone(plot["time"].real, plot["vout"].real, post.IF_HZ, model_fit.TONE_PERIOD,
                                                      2 * model_fit.TONE_PERIOD)), GAIN_DBM)
        plot = raw.last(os.path.join(folder, f"gain{label}.raw"))
        transistor_gain = post.tone_gain_db(plot["time"].real, plot["vout"].real, post.GAIN_RF_START)
        say(f"model_gain_3960{label}_db", model_gain)
        say(f"transistor_gain_3960{label}_db", transistor_gain)
        print(f"gain_delta{label}_db is the model's gain less the {core} core's transistor gain, LO {drive} V peak per side:",
              flush=True)
        say(f"gain_delta{label}_db", model_gain - transistor_gain)


if __name__ == "__main__":
    main()
