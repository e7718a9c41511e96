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
# LO periods left to settle the buffer and the coupling, then the periods fitted
SETTLE_PERIODS = 12
FIT_PERIODS = 8


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def lo_stop(band):
    return (SETTLE_PERIODS + FIT_PERIODS) / (band * 1e6)


def run_blocks(folder, header, netlist):
    deck = os.path.join(ROOT, "benches", "iq_model", "blocks.sp")
    with open(deck) as handle:
        text = handle.read()
    fields = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "BANDS": " ".join(map(str, BANDS_MHZ)),
              "LO_STOP": f"{max(lo_stop(band) for band in BANDS_MHZ):.6g}"}
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if "@" in text:
        sys.exit("iq model bench: blocks.sp keeps a placeholder")
    path = os.path.join(folder, "iq_blocks.sp")
    with open(path, "w") as handle:
        handle.write(text)
    outputs = ["iq_zi.raw", "iq_zq.raw"] + [f"iq_{kind}_{band}.raw" for kind in ("rf", "lo") for band in BANDS_MHZ]
    model_bench.run_deck(folder, path, outputs)


def gate_lo(folder, band):
    plot = raw.last(os.path.join(folder, f"iq_lo_{band}.raw"))
    time = plot["time"].real
    frequency = band * 1e6
    start = SETTLE_PERIODS / frequency
    stop = start + FIT_PERIODS / frequency
    port = iq_model.fundamental(time, plot["lo_port"].real, frequency, start, stop)
    lo_i = iq_model.fundamental(time, plot["lo_i"].real, frequency, start, stop) / port
    lo_q = iq_model.fundamental(time, plot["lo_q"].real, frequency, start, stop) / port
    return lo_i, lo_q, abs(port)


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
    z_i = complex(raw.last(os.path.join(folder, "iq_zi.raw"))["z_i"][0])
    z_q = complex(raw.last(os.path.join(folder, "iq_zq.raw"))["z_q"][0])
    say("iq_model_z_i_ohm", abs(z_i))
    say("iq_model_z_q_ohm", abs(z_q))

    # combine them with the quad-gate LO, band by band
    errors, imbalances, rejections = [], [], []
    for band in BANDS_MHZ:
        rf = raw.last(os.path.join(folder, f"iq_rf_{band}.raw"))
        tail_i, tail_q = complex(rf["tail_i"][0]), complex(rf["tail_q"][0])
        lo_i, lo_q, port = gate_lo(folder, band)
        phasor_i = iq_model.path_phasor(tail_i, z_i, lo_i)
        phasor_q = iq_model.path_phasor(tail_q, z_q, lo_q)
        error = iq_model.phase_error_deg(phasor_i, phasor_q)
        imbalance = iq_model.gain_imbalance_db(phasor_i, phasor_q)
        rejection = iq_model.image_rejection_db(phasor_i, phasor_q)
        say(f"iq_model_tail_ratio_{band}_db", 20 * math.log10(abs(tail_q / tail_i)))
        say(f"iq_model_lo_i_{band}_v", port * abs(lo_i) / 2)
        say(f"iq_model_lo_q_{band}_v", port * abs(lo_q) / 2)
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
