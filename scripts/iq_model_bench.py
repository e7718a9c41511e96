#!/usr/bin/env python3
"""I/Q model bench"""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from majorband import iq_model, raw  # noqa: E402
from scripts import model_bench  # noqa: E402

BANDS_MHZ = (3432, 3960, 4488)
IF_HZ = 132e6
# The tail tones sit 264 MHz above the LO, where every band's LO holds a whole
# number of periods in each 264 MHz period. The outputs are still settling from
# the LO's start, so a quadratic trend is fitted with each tone and left out.
TAIL_IF_HZ = 264e6
TAIL_AMPS = 100e-6
SETTLE_PERIODS = 1
FIT_PERIODS = 2
TREND_ORDER = 2
STEP = "2p"


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def window():
    start = SETTLE_PERIODS / TAIL_IF_HZ
    return start, start + FIT_PERIODS / TAIL_IF_HZ


def run_blocks(folder, header, netlist):
    deck = os.path.join(ROOT, "benches", "iq_model", "blocks.sp")
    with open(deck) as handle:
        text = handle.read()
    fields = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "BANDS": " ".join(map(str, BANDS_MHZ)),
              "TAIL_AMP": f"{TAIL_AMPS:.6g}", "TAIL_IF": f"{TAIL_IF_HZ:.6g}", "STEP": STEP, "STOP": f"{window()[1] * 1.001:.9g}"}
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if "@" in text:
        sys.exit("iq model bench: blocks.sp keeps a placeholder")
    path = os.path.join(folder, "iq_blocks.sp")
    with open(path, "w") as handle:
        handle.write(text)
    outputs = [f"iq_z{path}_{kind}.raw" for path in "iq" for kind in ("if", "tail")] + [f"iq_{kind}_{band}.raw" for kind in ("rf", "tail") for band in BANDS_MHZ]
    model_bench.run_deck(folder, path, outputs)


def tail_run(folder, band):
    """Quad-gate LO per side and each path's conversion of the tail tone, from one run."""
    plot = raw.last(os.path.join(folder, f"iq_tail_{band}.raw"))
    time = plot["time"].real
    start, stop = window()
    lo_i = iq_model.fundamental(time, plot["lo_i"].real, band * 1e6, start, stop) / 2
    lo_q = iq_model.fundamental(time, plot["lo_q"].real, band * 1e6, start, stop) / 2
    conversion_i = iq_model.fundamental(time, plot["vout_i"].real, TAIL_IF_HZ, start, stop, TREND_ORDER) / TAIL_AMPS
    conversion_q = iq_model.fundamental(time, plot["vout_q"].real, TAIL_IF_HZ, start, stop, TREND_ORDER) / TAIL_AMPS
    return lo_i, lo_q, conversion_i, conversion_q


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
           for kind, frequency in (("if", IF_HZ), ("tail", TAIL_IF_HZ))]
    z_q = [iq_model.impedance(raw.last(os.path.join(folder, f"iq_zq_{kind}.raw")), "z_q", frequency)
           for kind, frequency in (("if", IF_HZ), ("tail", TAIL_IF_HZ))]
    say("iq_model_z_i_ohm", abs(z_i[0]))
    say("iq_model_z_q_ohm", abs(z_q[0]))

    # combine them with each path's quad conversion, band by band
    errors, imbalances, rejections = [], [], []
    for band in BANDS_MHZ:
        rf = raw.last(os.path.join(folder, f"iq_rf_{band}.raw"))
        tail_i, tail_q = complex(rf["tail_i"][0]), complex(rf["tail_q"][0])
        lo_i, lo_q, conversion_i, conversion_q = tail_run(folder, band)
        efficiency_i = iq_model.efficiency(conversion_i, z_i[1])
        efficiency_q = iq_model.efficiency(conversion_q, z_q[1])
        phasor_i = iq_model.path_phasor(tail_i, z_i[0], efficiency_i)
        phasor_q = iq_model.path_phasor(tail_q, z_q[0], efficiency_q)
        error = iq_model.phase_error_deg(phasor_i, phasor_q)
        imbalance = iq_model.gain_imbalance_db(phasor_i, phasor_q)
        rejection = iq_model.image_rejection_db(phasor_i, phasor_q)
        say(f"iq_model_tail_ratio_{band}_db", 20 * math.log10(abs(tail_q / tail_i)))
        say(f"iq_model_lo_i_{band}_v", abs(lo_i))
        say(f"iq_model_lo_q_{band}_v", abs(lo_q))
        say(f"iq_model_efficiency_i_{band}", abs(efficiency_i))
        say(f"iq_model_efficiency_q_{band}", abs(efficiency_q))
        say(f"iq_model_phase_error_{band}_deg", error)
        say(f"iq_model_gain_imbalance_{band}_db", imbalance)
        say(f"iq_model_image_rejection_{band}_db", rejection)
        errors.append(error)
        imbalances.append(imbalance)
        rejections.append(rejection)

    print(f"iq model figures, the worst of the three bands, {core} core:", flush=True)
    say("phase_error_deg", iq_model.worst(errors))
    say("gain_imbalance_db", iq_model.worst(imbalances))
    say("image_rejection_db", min(rejections))


if __name__ == "__main__":
    main()
