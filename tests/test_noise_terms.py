"""Noise terms from made-up netlists and noise plots."""

from pathlib import Path

import numpy as np
import pytest

from majorband import measure, noise_terms, raw

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def devices():
    return noise_terms.flatten(*noise_terms.read_netlist(str(CASES / "noise_netlist.sp")))


def by_path(devices):
    return {device.path: device for device in devices}


def noise_plot(densities, extra=0.0):
    """A one-point noise plot with a total and two parts for each generator."""
    names, data = ["frequency", "inoise_spectrum", "onoise_spectrum"], [[132e6], [1.0], [0.0]]
    total = 0.0
    for name, density in densities.items():
        if name.startswith("m."):
            names += [f"onoise.{name}", f"onoise.{name}.id", f"onoise.{name}.1overf"]
        else:
            names += [f"onoise_{name}", f"onoise_{name}_thermal", f"onoise_{name}_1overf"]
        data += [[density], [0.8 * density], [0.6 * density]]
        total += density ** 2
    data[2] = [np.sqrt(total + extra)]
    return raw.Plot("made up", "Noise Spectral Density Curves", "real", names, np.array(data))


def test_groups_by_terminal_nets(devices):
    print("grouping the made-up core", flush=True)
    groups = {path: noise_terms.group_of(device) for path, device in by_path(devices).items()}
    assert groups["xdut.xpath.xcore.xm0"] == "bleed1"
    assert groups["xdut.xpath.xcore.xm1"] == "driver"
    assert groups["xdut.xpath.xcore.xm2"] == "quad"
    assert groups["xdut.xpath.xcore.xm3"] == "bleed2"
    assert groups["xdut.xpath.xcore.xm4"] == "dac"
    assert groups["xdut.xpath.xcore.xm5"] == "dac"
    assert groups["xdut.xpath.xcore.x62"] == "loads"
    assert groups["xdut.xpath.xcore.x33"] == "other"
    assert groups["xdut.xpath.xcore.xdacp.xu5"] == "dac"
    assert groups["xdut.xpath.xcore.xdacp.xs5"] == "dac"
    assert groups["xdut.xpath.xmatch.r1p"] == "ladder"
    assert groups["xdut.xpath.xmatch.xr4p"] == "termination"
    assert groups["xdut.xcm.xrs1"] == "cm_loop"
    assert groups["xdut.xpath.xbuf5.x0"] == "other"
    assert groups["xdut.xpath.xcodes.xbuf4.x0"] == "other"
    assert groups["xdut.xpath.xmatch2.r1p"] == "ladder"
    assert groups["xdut.xpath.xlobuf.r1"] == "other"
    assert groups["rsrc"] is None


def test_nested_nets_in_block_names(devices):
    switch = by_path(devices)["xdut.xpath.xcore.xdacp.xs5"]
    assert switch.block == ("xdut.xpath.xcore", "mixer_core")
    assert switch.block_nets == ["bbp", "cb5", "xdacp.s5", "vdd"]
    assert switch.nets == ["bbp", "xdut.xpath.cb5", "xdut.xpath.xcore.xdacp.s5", "vdd"]


def test_generators_take_totals_only():
    plot = noise_plot({"m.xdut.xpath.xcore.xm1.msky130_fd_pr__nfet_01v8": 3e-9, "r.xdut.xpath.xmatch.r1p": 4e-9})
    found = noise_terms.generators(plot)
    assert set(found) == {"xdut.xpath.xcore.xm1.msky130_fd_pr__nfet_01v8", "xdut.xpath.xmatch.r1p"}
    assert found["xdut.xpath.xmatch.r1p"][0] == pytest.approx(4e-9)


def test_generators_must_add_up():
    plot = noise_plot({"r.xdut.xpath.xmatch.r1p": 4e-9}, extra=1e-18)
    with pytest.raises(measure.MeasureError):
        noise_terms.generators(plot)


def test_group_power(devices):
    plot = noise_plot({
        "m.xdut.xpath.xcore.xm1.msky130_fd_pr__nfet_01v8": 3e-9,
        "r.xdut.xpath.xcore.x62.x0.rbody": 2e-9,
        "r.xdut.xpath.xcore.x62.x0.rhead": 1e-9,
    })
    power, by_device = noise_terms.group_power(plot, devices)
    assert power["driver"] == pytest.approx(9e-18)
    assert power["loads"] == pytest.approx(5e-18)
    assert by_device["xdut.xpath.xcore.x62"] == pytest.approx(5e-18)


def test_unclaimed_device_fails(devices):
    print("a bench resistor that makes noise must fail", flush=True)
    plot = noise_plot({"rsrc": 1e-9})
    with pytest.raises(measure.MeasureError, match="no group claims"):
        noise_terms.group_power(plot, devices)


def test_unknown_generator_fails(devices):
    plot = noise_plot({"r.xdut.xpath.xnew.r1": 1e-9})
    with pytest.raises(measure.MeasureError):
        noise_terms.group_power(plot, devices)


def test_conversion_of_a_multiplier():
    print("a linear multiplier converts at half its peak", flush=True)
    phases = 2 * np.pi * np.arange(16) / 16
    currents = [[-0.02 * np.cos(phase), 0.01 * np.cos(phase)] for phase in phases]
    impedances = [500 + 100j] * 16
    gains = noise_terms.conversion_gain(currents, impedances)
    assert gains == pytest.approx([0.01 * abs(500 + 100j), 0.005 * abs(500 + 100j)])


def test_conversion_of_a_switch():
    phases = 2 * np.pi * np.arange(16) / 16
    currents = [[0.02 * np.sign(np.cos(phase))] for phase in phases]
    gain = noise_terms.conversion_gain(currents, [600.0] * 16)
    assert gain[0] == pytest.approx(0.02 * 600 * 0.62843, rel=1e-4)


def test_conversion_needs_phases():
    with pytest.raises(measure.MeasureError):
        noise_terms.conversion_gain([[0.02], [0.01]], [600.0, 600.0])


def test_terms_refer_both_sidebands():
    print("each term refers to the source once, the IF side to both sidebands", flush=True)
    rf_gain = np.array([2.0, 3.0, 4.0])
    gains = np.array([1.0, 1.5, 2.0])
    rf_power = {group: 0.0 for group in noise_terms.GROUPS}
    rf_power["driver"] = noise_terms.SOURCE_PSD * rf_gain ** 2
    if_power = {group: 0.0 for group in noise_terms.GROUPS}
    if_power["quad"] = noise_terms.SOURCE_PSD * 2.0
    # the output side must not be read from the RF run
    rf_power["quad"] = 1.0
    result = noise_terms.terms(rf_power, rf_gain, [if_power, if_power], gains)
    assert result["driver"] == pytest.approx([1.0, 1.0, 1.0])
    assert result["quad"] == pytest.approx([1.0, 1 / 2.25, 0.25])
    assert result["ladder"] == pytest.approx([0.0, 0.0, 0.0])


@pytest.mark.parametrize("order", [(0.5, 2.0, 1.0), (2.0, 0.5, 1.0)])
def test_worst_band(order):
    result = {"driver": np.array(order), "quad": np.array([0.1, 0.1, 0.1])}
    worst, total = noise_terms.worst_band(result)
    assert worst == int(np.argmax(order))
    assert total[worst] == pytest.approx(1 + max(order) + 0.1)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        noise_terms.read_netlist(str(tmp_path / "run.sp"))


def test_truncated_netlist_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* title\n.subckt mixer_core a b\nr1 a b 1k\n")
    with pytest.raises(measure.MeasureError):
        noise_terms.read_netlist(str(deck))


def test_missing_run_fails(tmp_path, monkeypatch):
    deck = CASES / "noise_netlist.sp"
    (tmp_path / "run.sp").write_text(deck.read_text())
    (tmp_path / "noise_cells.spice").write_text((CASES / "noise_cells.spice").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError):
        noise_terms.main()


def test_wrong_frequency_fails():
    plot = noise_plot({"r.xdut.xpath.xmatch.r1p": 4e-9})
    noise_terms.check_frequencies(plot, [132e6])
    with pytest.raises(measure.MeasureError):
        noise_terms.check_frequencies(plot, [3.432e9, 3.96e9, 4.488e9])
