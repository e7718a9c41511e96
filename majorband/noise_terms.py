"""Noise figure terms of the noise bench."""

from dataclasses import dataclass
import math
import os
import sys

import numpy as np

from . import measure, raw

BANDS_MHZ = (3432, 3960, 4488)
PHASES = 16
IF_HZ = 132e6
BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
SOURCE_OHMS = 100.0
SOURCE_PSD = 4 * BOLTZMANN * SOURCE_KELVIN * SOURCE_OHMS

RF_GROUPS = ("ladder", "termination", "driver", "bleed1", "tail_coils")
IF_GROUPS = ("bleed2", "dac", "loads", "quad", "cm_loop", "lo_coupling", "other")
GROUPS = RF_GROUPS + IF_GROUPS

CONTAINERS = ("mixer_top", "mixer_path", "mixer_iq_top", "mixer_iq_pair", "code_drivers", "strobe_chain")
CODE_NETS = {f"{prefix}{bit}" for prefix in ("c", "cb") for bit in [*range(6), "h"]}
OTHER_BLOCKS = ("bias_mirror", "bench_iref", "offset_lowpass", "preamp", "strongarm_latch", "lo_buffer")


@dataclass
class Device:
    path: str
    model: str
    nets: list
    block: tuple
    block_nets: list

    def __repr__(self):
        return f"{self.path} ({self.model} in {self.block}: {' '.join(self.block_nets)})"


# netlist reading

def _logical_lines(path, title):
    try:
        with open(path) as handle:
            text = handle.read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}") from None
    if title and text:
        text = text[1:]
    lines = []
    for line in text:
        line = line.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise measure.MeasureError(f"{path}: continuation before any line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_netlist(deck):
    """Subcircuits and top-level elements of a deck and its relative includes."""
    subckts = {}
    top = []
    pending = [(deck, True)]
    while pending:
        path, title = pending.pop(0)
        folder = os.path.dirname(path)
        current = None
        in_control = False
        for line in _logical_lines(path, title):
            tokens = line.lower().split()
            word = tokens[0]
            if in_control:
                in_control = word != ".endc"
                continue
            if word == ".control":
                in_control = True
            elif word == ".include":
                name = tokens[1].strip("'\"")
                if not os.path.isabs(name):
                    pending.append((os.path.join(folder, name), False))
            elif word == ".subckt":
                ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
                current = (tokens[1], ports, [])
            elif word == ".ends":
                if current is None:
                    raise measure.MeasureError(f"{path}: .ends without .subckt")
                subckts[current[0]] = current
                current = None
            elif not word.startswith("."):
                (current[2] if current else top).append(tokens)
        if current is not None:
            raise measure.MeasureError(f"{path}: .subckt {current[0]} never ends")
    return subckts, top


def _instance(tokens):
    # nodes run up to the subcircuit name, the last token before any parameter
    words = []
    for token in tokens[1:]:
        if "=" in token or token == "params:":
            break
        words.append(token)
    if len(words) < 2:
        raise measure.MeasureError(f"unparsed instance {' '.join(tokens)}")
    return words[:-1], words[-1]


def flatten(subckts, top):
    """Every noisy leaf device with its nets, flat and in its block's own names."""
    devices = []

    def walk(elements, prefix, full, local, block):
        for tokens in elements:
            name = tokens[0]
            path = prefix + name
            if name[0] == "x":
                nodes, model = _instance(tokens)
                nets = [full(node) for node in nodes]
                block_nets = [local(node) for node in nodes]
                if model.startswith("sky130_fd_pr__") or model not in subckts:
                    devices.append(Device(path, model, nets, block, block_nets))
                    continue
                _, ports, children = subckts[model]
                if len(ports) != len(nodes):
                    raise measure.MeasureError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                outer = dict(zip(ports, nets))
                outer_local = dict(zip(ports, block_nets))
                inner_full = lambda node, outer=outer, path=path: outer.get(node, f"{path}.{node}")
                if model in CONTAINERS:
                    walk(children, path + ".", inner_full, inner_full, None)
                elif block is None:
                    walk(children, path + ".", inner_full, lambda node: node, (path, model))
                else:
                    inner_local = lambda node, outer=outer_local, path=path, block=block: outer.get(
                        node, f"{path[len(block[0]) + 1:]}.{node}")
                    walk(children, path + ".", inner_full, inner_local, block)
            elif name[0] == "r":
                nodes = tokens[1:3]
                devices.append(Device(path, "resistor", [full(node) for node in nodes], block,
                                      [local(node) for node in nodes]))

    def ground(node):
        return "0" if node in ("0", "gnd") else node

    walk(top, "", ground, ground, None)
    return devices


# device groups

def _kind(model):
    if model == "resistor" or model.startswith("sky130_fd_pr__res_"):
        return "resistor"
    if model.startswith("sky130_fd_pr__nfet"):
        return "nfet"
    if model.startswith("sky130_fd_pr__pfet"):
        return "pfet"
    return model


def _core_group(kind, nets):
    if kind in ("nfet", "pfet"):
        gate = nets[1]
        if kind == "nfet" and gate in ("gp", "gn"):
            return "driver"
        if kind == "nfet" and gate in ("lop_g", "lon_g"):
            return "quad"
        if kind == "pfet" and gate == "vb_p1":
            return "bleed1"
        if kind == "pfet" and gate == "vb_p2":
            return "bleed2"
        if kind == "pfet" and (gate == "vb_dac" or gate in CODE_NETS):
            return "dac"
    if kind == "resistor":
        ends = set(nets[:2])
        if len(ends) == 1:
            return "other"
        if ends in ({"vdd", "bbp"}, {"vdd", "bbn"}):
            return "loads"
        if ends in ({"vdd", "b1p"}, {"vdd", "b1n"}):
            return "bleed1"
    return None


def group_of(device):
    """The term that a device's noise counts under, or None when no rule claims it."""
    if device.block is None:
        return None
    block = device.block[1]
    kind = _kind(device.model)
    if block == "mixer_core":
        return _core_group(kind, device.block_nets)
    if block in ("rf_match", "rf_match_iq"):
        ends = set(device.block_nets[:2])
        if kind == "resistor" and device.model != "resistor" and "vg_rf" in ends and ends & {"gp", "gn"}:
            return "termination"
        return "ladder"
    if block == "tail_coils":
        return "tail_coils"
    if block == "lo_coupling":
        return "lo_coupling"
    if block == "cm_loop":
        return "cm_loop"
    if block in OTHER_BLOCKS or block.startswith("sky130_fd_sc_"):
        return "other"
    return None


# noise plots

def generators(plot):
    """Output noise density of each noise generator in a .noise plot, by element path."""
    names = [name for name in plot.names if name.lower().startswith("onoise") and name.lower() != "onoise_spectrum"]
    lowered = {name.lower() for name in names}
    found = {}
    for name in names:
        low = name.lower()
        cuts = [index for index, char in enumerate(low) if char in "._" and index > len("onoise")]
        if any(low[:index] in lowered for index in cuts):
            continue
        rest = low[len("onoise") + 1:]
        path = rest.split(".", 1)[1] if "." in rest else rest
        found[path] = np.abs(plot[name].real)
    if not found:
        raise measure.MeasureError(f"plot {plot.name!r} holds no device noise; was the summary count given to .noise?")
    total = np.abs(plot["onoise_spectrum"].real) ** 2
    summed = sum(value ** 2 for value in found.values())
    if not np.allclose(summed, total, rtol=1e-3, atol=0):
        raise measure.MeasureError(f"device noise adds to {summed} V^2/Hz against {total} V^2/Hz at the output")
    return found


def owner(path, devices):
    """The device whose element makes a noise generator, the longest path that holds it."""
    paths = devices if isinstance(devices, dict) else {device.path: device for device in devices}
    parts = path.split(".")
    for count in range(len(parts), 0, -1):
        device = paths.get(".".join(parts[:count]))
        if device is not None:
            return device
    return None


def group_power(plot, devices):
    """Output noise power density of each group, and of each device."""
    power = {group: 0.0 for group in GROUPS}
    by_device = {}
    paths = {device.path: device for device in devices}
    for path, density in generators(plot).items():
        device = owner(path, paths)
        if device is None:
            raise measure.MeasureError(f"noise generator {path} belongs to no device of the netlist")
        group = group_of(device)
        if group is None:
            raise measure.MeasureError(f"no group claims {device}")
        power[group] = power[group] + density ** 2
        by_device[device.path] = by_device.get(device.path, 0.0) + density ** 2
    return power, by_device


# conversion gain

def conversion_gain(rf_currents, impedances):
    """Voltage conversion gain from the source EMF to the IF output, one per band.

    rf_currents holds, for each static phase in order, the differential RF
    current into the shorted outputs per volt of EMF. Its first Fourier
    coefficient over the LO cycle is the conversion transconductance, and the
    phase-averaged output impedance at the IF turns it into a voltage.
    """
    currents = np.array([np.asarray(current, dtype=complex) for current in rf_currents])
    if currents.ndim != 2 or currents.shape[0] < 4:
        raise measure.MeasureError("the conversion gain needs the RF current of four phases at least")
    phases = 2 * np.pi * np.arange(currents.shape[0]) / currents.shape[0]
    transconductance = np.abs(np.mean(currents * np.cos(phases)[:, None], axis=0))
    impedance = abs(np.mean(np.asarray(impedances, dtype=complex)))
    if impedance <= 0 or np.any(transconductance <= 0):
        raise measure.MeasureError("no conversion through the quad")
    return transconductance * impedance


def terms(rf_power, rf_gain, if_powers, gains):
    """F - 1 of every group at each band.

    rf_power holds each group's output noise in the bands with the quad
    switched, and rf_gain the voltage gain from the source EMF to the output
    there. if_powers holds each group's output noise at the IF for every
    phase, and gains the conversion gain of each band. Only the RF-side groups
    are read in the bands and only the others at the IF, so that no device
    is counted twice.
    """
    gains = np.asarray(gains, dtype=float)
    rf_gain = np.asarray(rf_gain, dtype=float)
    source_rf = SOURCE_PSD * rf_gain ** 2
    # Double sideband: the source noise of both sidebands reaches the IF output.
    source_if = 2 * SOURCE_PSD * gains ** 2
    result = {}
    for group in GROUPS:
        if group in RF_GROUPS:
            result[group] = np.asarray(rf_power[group], dtype=float) / source_rf
        else:
            result[group] = np.mean([float(np.squeeze(powers[group])) for powers in if_powers]) / source_if
    return result


def worst_band(result):
    """Index of the band with the largest noise factor."""
    total = 1 + sum(result.values())
    return int(np.argmax(total)), total


# bench post script

def check_frequencies(plot, wanted):
    frequency = np.asarray(plot["frequency"].real)
    if frequency.shape != (len(wanted),) or not np.allclose(frequency, wanted, rtol=1e-6):
        raise measure.MeasureError(f"plot {plot.name!r} holds {frequency} Hz, not {wanted} Hz")


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print("noise_terms: reading the netlist", flush=True)
    devices = flatten(*read_netlist(os.path.join(folder, "run.sp")))

    print("noise_terms: RF-side noise with the quad switched", flush=True)
    rf_plot = raw.last(os.path.join(folder, "rf_noise.raw"))
    check_frequencies(rf_plot, [1e6 * band for band in BANDS_MHZ])
    rf_power, _ = group_power(rf_plot, devices)
    rf_gain = np.abs(rf_plot["onoise_spectrum"].real) / np.abs(rf_plot["inoise_spectrum"].real)

    print(f"noise_terms: output-side noise over {PHASES} LO phases", flush=True)
    if_powers, currents, impedances, poly = [], [], [], {}
    for phase in range(PHASES):
        plot = raw.last(os.path.join(folder, f"if_noise_{phase}.raw"))
        check_frequencies(plot, [IF_HZ])
        power, by_device = group_power(plot, devices)
        if_powers.append(power)
        for path, value in by_device.items():
            poly[path] = poly.get(path, 0.0) + float(np.squeeze(value)) / PHASES
        currents.append(raw.last(os.path.join(folder, f"rf_current_{phase}.raw"))["rf_current"])
        impedances.append(complex(np.squeeze(raw.last(os.path.join(folder, f"if_impedance_{phase}.raw"))["z_out"])))
    gains = conversion_gain(currents, impedances)

    # check that the poly resistors of the loads and cm_loop make noise
    checked = [device for device in devices if _kind(device.model) == "resistor" and device.model != "resistor"
               and group_of(device) in ("loads", "cm_loop")]
    if not checked:
        raise measure.MeasureError("no res_high_po in the loads or cm_loop")
    quietest = min(poly.get(device.path, 0.0) for device in checked)
    say("poly_noise_min_nv", 1e9 * math.sqrt(quietest))
    say("poly_noise_loads_nv", 1e9 * math.sqrt(sum(poly.get(device.path, 0.0) for device in checked
                                                   if group_of(device) == "loads")))
    if not quietest > 0:
        raise measure.MeasureError("a res_high_po of the loads or cm_loop makes no noise")

    # terms at the worst band
    result = terms(rf_power, rf_gain, if_powers, gains)
    worst, total = worst_band(result)
    for band, gain, factor in zip(BANDS_MHZ, gains, total):
        say(f"conv_gain_{band}_db", 20 * math.log10(2 * gain))
        say(f"nf_{band}_db", 10 * math.log10(factor))
    say("nf_worst_band_mhz", BANDS_MHZ[worst])
    for group in GROUPS:
        say(f"nf_term_{group}", result[group][worst])
    say("nf_dsb_db", 10 * math.log10(total[worst]))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (raw.RawError, measure.MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
