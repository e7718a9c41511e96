#!/usr/bin/env python3
"""I/Q model bench"""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from majorband import iq, iq_model, measure, raw  # noqa: E402
from scripts import model_bench  # noqa: E402

BANDS_MHZ = (3432, 3960, 4488)
IF_HZ = 132e6
# The RF tone sits 264 MHz above the LO, where every band's LO holds a whole
# number of periods in each 264 MHz period, so a run is a quarter of the gain
# bench's. The outputs are still settling from the LO's start, so a quadratic
# trend is fitted with each tone and left out.
TONE_IF_HZ = 264e6
RF_DBM = -30.0
SETTLE_PERIODS = 1
FIT_PERIODS = 2
TREND_ORDER = 2
STEP = "2p"


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def window():
    start = SETTLE_PERIODS / TONE_IF_HZ
    return start, start + FIT_PERIODS / TONE_IF_HZ


def run_blocks(folder, header, netlist):
    deck = os.path.join(ROOT, "benches", "iq_model", "blocks.sp")
    with open(deck) as handle:
        text = handle.read()
    fields = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "BANDS": " ".join(map(str, BANDS_MHZ)),
              "RF_EMF": f"{measure.available_amplitude(RF_DBM):.9g}", "TONE_IF": f"{TONE_IF_HZ:.6g}",
              "TONE_IF_MHZ": f"{TONE_IF_HZ / 1e6:.0f}", "STEP": STEP, "STOP": f"{window()[1] * 1.001:.9g}"}
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if "@" in text:
        sys.exit("iq model bench: blocks.sp keeps a placeholder")
    path = os.path.join(folder, "iq_blocks.sp")
    with open(path, "w") as handle:
        handle.write(text)
    outputs = [f"iq_z{path}_{kind}.raw" for path in "iq" for kind in ("if", "tone")] + \
        [f"iq_rf_{band}_{offset}.raw" for band in BANDS_MHZ for offset in (132, round(TONE_IF_HZ / 1e6))] + \
        [f"iq_tone_{band}.raw" for band in BANDS_MHZ]
    model_bench.run_deck(folder, path, outputs)


def tone_run(folder, band):
    """Quad-gate LO per side and each path's conversion of the RF tone, from one run."""
    plot = raw.last(os.path.join(folder, f"iq_tone_{band}.raw"))
    time = plot["time"].real
    start, stop = window()
    lo_i = iq_model.fundamental(time, plot["lo_i"].real, band * 1e6, start, stop) / 2
    lo_q = iq_model.fundamental(time, plot["lo_q"].real, band * 1e6, start, stop) / 2
    emf = measure.available_amplitude(RF_DBM)
    conversion_i = iq_model.fundamental(time, plot["vout_i"].real, TONE_IF_HZ, start, stop, TREND_ORDER) / emf
    conversion_q = iq_model.fundamental(time, plot["vout_q"].real, TONE_IF_HZ, start, stop, TREND_ORDER) / emf
    return lo_i, lo_q, conversion_i, conversion_q


def rf_path(folder, band):
    """Each path's RF current into its tails at the IF tone and at the fitted tone."""
    tails = []
    for offset in (132, round(TONE_IF_HZ / 1e6)):
        plot = raw.last(os.path.join(folder, f"iq_rf_{band}_{offset}.raw"))
        tails.append((complex(plot["tail_i"][0]), complex(plot["tail_q"][0])))
    return tails


def main():
    folder = model_bench.need("SIGNOFF_DIR")
    header = model_bench.need("SIGNOFF_HEADER")
    netlist = model_bench.need("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    seed = os.environ.get("SIGNOFF_SEED", "none")
    core = model_bench.core_netlist(netlist)
    os.makedirs(folder, exist_ok=True)
    model_bench.spiceinit(folder, osdi=False)
    print(f"iq model bench: fitting at corner {corner}, seed {seed}, on the {core} core", flush=True)

    # run the pair's block fits on one netlist
    run_blocks(folder, header, netlist)

    # read each path's RF transfer and output impedance
    z_i = [iq_model.impedance(raw.last(os.path.join(folder, f"iq_zi_{kind}.raw")), "z_i", frequency)
           for kind, frequency in (("if", IF_HZ), ("tone", TONE_IF_HZ))]
    z_q = [iq_model.impedance(raw.last(os.path.join(folder, f"iq_zq_{kind}.raw")), "z_q", frequency)
           for kind, frequency in (("if", IF_HZ), ("tone", TONE_IF_HZ))]
    say("iq_model_z_i_ohm", abs(z_i[0]))
    say("iq_model_z_q_ohm", abs(z_q[0]))

    # carry each path's conversion from the fitted tone to the IF tone, band by band
    errors, imbalances, rejections = [], [], []
    for band in BANDS_MHZ:
        (tail_i, tail_q), (tone_tail_i, tone_tail_q) = rf_path(folder, band)
        lo_i, lo_q, conversion_i, conversion_q = tone_run(folder, band)
        phasor_i = iq_model.at_if(conversion_i, (tone_tail_i, z_i[1]), (tail_i, z_i[0]))
        phasor_q = iq_model.at_if(conversion_q, (tone_tail_q, z_q[1]), (tail_q, z_q[0]))
        error = iq.phase_error_deg(phasor_i, phasor_q)
        imbalance = iq.gain_imbalance_db(phasor_i, phasor_q)
        rejection = iq.image_rejection_db(phasor_i, phasor_q)
        say(f"iq_model_tail_ratio_{band}_db", 20 * math.log10(abs(tail_q / tail_i)))
        say(f"iq_model_lo_i_{band}_v", abs(lo_i))
        say(f"iq_model_lo_q_{band}_v", abs(lo_q))
        say(f"iq_model_gain_i_{band}_db", 20 * math.log10(abs(phasor_i)))
        say(f"iq_model_gain_q_{band}_db", 20 * math.log10(abs(phasor_q)))
        say(f"iq_model_phase_error_{band}_deg", error)
        say(f"iq_model_gain_imbalance_{band}_db", imbalance)
        say(f"iq_model_image_rejection_{band}_db", rejection)
        errors.append(error)
        imbalances.append(imbalance)
        rejections.append(rejection)

    print(f"iq model figures, the worst of the three bands, {core} core:", flush=True)
    say("phase_error_deg", iq.signed_worst(errors))
    say("gain_imbalance_db", iq.signed_worst(imbalances))
    say("image_rejection_db", min(rejections))


if __name__ == "__main__":
    main()
