"""Model fit against signals and models with known answers."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from majorband import measure, model_fit, raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LO_HZ = 3.96e9
PERIOD = model_fit.TONE_PERIOD


def two_tones(frequencies, amplitude, points=60001):
    time = np.linspace(0, PERIOD, points)
    x = sum(amplitude * np.cos(2 * np.pi * f * time) for f in frequencies)
    return time, x


def test_driver_terms_known_cubic():
    print("driver terms: cubic of known g1 and g3")
    time, x = two_tones((LO_HZ + 132e6, LO_HZ + 165e6), 0.03)
    current = 6e-3 * x - 0.002 * x ** 3
    g1, g3 = model_fit.driver_terms(time, current, LO_HZ, 0.03, 0, PERIOD)
    assert g1 == pytest.approx(6e-3 - 0.002 * 9 / 4 * 0.03 ** 2, rel=1e-3)
    assert g3 == pytest.approx(0.002, rel=1e-3)


def test_driver_terms_refuse_missing_tone():
    print("driver terms: one tone only")
    time, x = two_tones((LO_HZ + 132e6,), 0.03)
    with pytest.raises(measure.MeasureError):
        model_fit.driver_terms(time, 6e-3 * x, LO_HZ, 0.03, 0, PERIOD)


def test_held_cubic_keeps_ratio():
    print("held cubic: the tail current's cubic over its linear term, on the held current")
    assert model_fit.held_cubic(20e-3, 10e-3, 0.1) == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError):
        model_fit.held_cubic(20e-3, 0, 0.1)


def test_two_tone_refuses_swapped_order():
    print("two tones: swapped order")
    time, x = two_tones((132e6, 165e6), 0.01)
    with pytest.raises(measure.MeasureError):
        model_fit.two_tone(time, x, 165e6, 132e6, 0, PERIOD)


def test_quad_terms_refer_through_pole():
    print("quad terms: tones and IM3 behind a 350 MHz pole")
    f_pole = 350e6
    z0, c3, current = 450.0, 6e4, 80e-6
    time = np.linspace(0, PERIOD, 60001)
    vout = np.zeros_like(time)
    for f in (132e6, 165e6):
        vout += z0 * current * model_fit.pole_gain(f, f_pole) * np.cos(2 * np.pi * f * time)
    for f in (99e6, 198e6):
        vout += 0.75 * c3 * z0 * current ** 3 * model_fit.pole_gain(f, f_pole) * np.cos(2 * np.pi * f * time)
    fitted_z0, fitted_c3 = model_fit.quad_terms(time, vout, current, f_pole, 0, PERIOD)
    assert fitted_z0 == pytest.approx(z0, rel=1e-3)
    assert fitted_c3 == pytest.approx(c3, rel=1e-3)
    # without the pole the transimpedance reads low by the pole's loss at 132 to 165 MHz
    plain_z0, _ = model_fit.quad_terms(time, vout, current, 1e15, 0, PERIOD)
    assert plain_z0 < 0.95 * z0


def test_conversion_adds_cubics_in_magnitude():
    print("conversion: cubic terms of either sign")
    a1, a3 = model_fit.conversion(6e-3, -0.002, 450.0, 6e4)
    same = model_fit.conversion(6e-3, 0.002, 450.0, -6e4)
    assert a1 == pytest.approx(2.7)
    assert a3 == pytest.approx(-450.0 * (0.002 + 6e4 * 6e-3 ** 3))
    assert same == pytest.approx((a1, a3))


def test_iip3_from_terms_known_answer():
    print("IIP3 from a1 and a3")
    # A = sqrt(4/3 * 3/30) = 0.3651 V, into 100 Ohm: -1.761 dBm
    assert model_fit.iip3_from_terms(3.0, -30.0) == pytest.approx(-1.761, abs=0.002)
    with pytest.raises(measure.MeasureError):
        model_fit.iip3_from_terms(3.0, 30.0)


def test_offset_terms():
    print("offset terms: bit steps and superposition")
    base, step = -0.064, 0.002
    levels = {code: base + step * code for code in model_fit.OFFSET_CODES}
    levels[63] += 0.001
    fitted_base, steps, error = model_fit.offset_terms(levels)
    assert fitted_base == pytest.approx(base)
    assert steps == pytest.approx([step * 2 ** bit for bit in range(6)])
    assert error == pytest.approx(0.001)
    del levels[16]
    with pytest.raises(measure.MeasureError):
        model_fit.offset_terms(levels)


def test_half_step():
    print("half step: the half unit alone against code 0, refused when absent")
    levels = {0: -0.064, 64: -0.063}
    assert model_fit.half_step(levels) == pytest.approx(0.001)
    with pytest.raises(measure.MeasureError):
        model_fit.half_step({0: -0.064})


def test_code_pwl_holds_each_code():
    print("code PWL: level of every bit in every window")
    vdd = 1.8
    for index, (start, stop) in enumerate(model_fit.offset_windows()):
        code = 0
        for bit in range(model_fit.HALF_BIT + 1):
            times, levels = zip(*model_fit.code_pwl(bit, vdd))
            level = np.interp((start + stop) / 2, times, levels)
            code |= int(level > vdd / 2) << bit
        assert code == model_fit.OFFSET_CODES[index]



def compiled_model(folder):
    """The Verilog-A model compiled into folder, with ngspice there to run it."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is missing"
    osdi = folder / "majorband_mixer.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "majorband_mixer.va"), "-o", str(osdi)], check=True)
    return osdi


def model_ports(osdi, lo_amp="0.4"):
    """The model instance with its RF terminations, LO, mid code and control preamble."""
    return f"""rrfp rfp_s rfp 50
rrfn rfn_s rfn 50
vlop lop_s 0 sin(0 {lo_amp} 3.96g 0 0 0)
vlon lon_s 0 sin(0 {lo_amp} 3.96g 0 0 180)
rlop lop_s lop 50
rlon lon_s lon 50
vd5 d5 0 1.8
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vdh dh 0 0
nmix rfp rfn lop lon bbp bbn d5 d4 d3 d2 d1 d0 dh majorband
.control
pre_osdi {osdi}
set num_threads=1
"""

def test_slope_known_and_refused():
    print("slope: 3:1 line and a single power")
    powers = [-30, -25, -20]
    amplitudes = [10 ** (3 * p / 20) for p in powers]
    assert model_fit.slope(powers, amplitudes) == pytest.approx(3.0)
    assert model_fit.slope(list(reversed(powers)), list(reversed(amplitudes))) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        model_fit.slope([-30], [1e-3])


def test_model_two_tone_matches_its_terms(tmp_path):
    print("Verilog-A model: IIP3 and gain of a two-tone run against its own terms")
    osdi = compiled_model(tmp_path)
    a1, a3, f_pole = 3.0, -30.0, 350e6
    card = model_fit.model_card("majorband", {"a1_mid": a1, "a3_mid": a3, "f_pole": f_pole})
    emf = measure.available_amplitude(-25.0)
    deck = tmp_path / "tones.sp"
    deck.write_text(f"""model two-tone test
{card}
vrf1p rfp_s rfp_t sin(0 {emf} 4.092g 0 0 0)
vrf2p rfp_t 0 sin(0 {emf} 4.125g 0 0 0)
vrf1n rfn_s rfn_t sin(0 {emf} 4.092g 0 0 180)
vrf2n rfn_t 0 sin(0 {emf} 4.125g 0 0 180)
{model_ports(osdi)}tran 2p {2 * PERIOD} 0 2p
let vout = v(bbp) - v(bbn)
write tones.raw vout
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "tones.sp"], cwd=tmp_path, check=True, capture_output=True)
    plot = raw.last(tmp_path / "tones.raw")
    time, vout = plot["time"].real, plot["vout"].real
    iip3 = measure.iip3_dbm(time, vout, 132e6, 165e6, PERIOD, 2 * PERIOD, -25.0)
    assert iip3 == pytest.approx(model_fit.iip3_from_terms(a1, a3), abs=0.1)
    fundamental = abs(measure.tone(time, vout, 132e6, PERIOD, 2 * PERIOD))
    # each fundamental of two equal tones carries 9/4 * a3 * A**3 besides a1 * A
    expected = (a1 + 9 / 4 * a3 * emf ** 2) * model_fit.pole_gain(132e6, f_pole)
    assert fundamental / emf == pytest.approx(expected, rel=0.005)
    offset = measure.mean(time, vout, PERIOD, 2 * PERIOD)
    assert offset == pytest.approx(-0.06 + 0.064, abs=1e-4)


def test_tanh_fundamental_limits():
    print("tanh fundamental: linear, square-wave and integrated values")
    from scipy.integrate import quad

    assert model_fit.tanh_fundamental(0.01) == pytest.approx(0.01, rel=1e-4)
    assert model_fit.tanh_fundamental(1000.0) == pytest.approx(4 / math.pi, rel=1e-3)
    for drive in (0.5, 2.0, 5.0):
        exact = 2 / math.pi * quad(lambda theta: math.tanh(drive * math.cos(theta)) * math.cos(theta), 0, math.pi)[0]
        assert model_fit.tanh_fundamental(drive) == pytest.approx(exact, rel=1e-6)


def test_switching_voltage_round_trip():
    print("switching voltage: fitted back from the ratio it gives")
    for v_sw in (0.05, 0.2, 0.5, 2.0):
        ratio = model_fit.lo_conversion(0.6, v_sw)
        assert model_fit.switching_voltage(ratio, 0.6) == pytest.approx(v_sw, rel=1e-6)
    assert model_fit.lo_conversion(0.8, 0.2) == pytest.approx(1.0)

    # a conversion that falls more with the LO is a softer switch
    soft = model_fit.switching_voltage(10 ** (-1.0 / 20), 0.6)
    hard = model_fit.switching_voltage(10 ** (-0.2 / 20), 0.6)
    assert soft > 2 * hard


def test_switching_voltage_limits():
    print("switching voltage: ratios outside the tanh law")
    assert model_fit.switching_voltage(1.01, 0.6) == model_fit.V_SW_FLOOR
    for ratio in (0.75, 0.7, float("nan")):
        with pytest.raises(measure.MeasureError):
            model_fit.switching_voltage(ratio, 0.6)
    with pytest.raises(measure.MeasureError):
        model_fit.switching_voltage(0.9, 0.8)


def test_model_lo_law(tmp_path):
    print("Verilog-A model: conversion at 0.4 and 0.3 V of LO against the tanh law")
    osdi = compiled_model(tmp_path)
    a1, f_pole, v_sw = 3.0, 350e6, 0.2
    card = model_fit.model_card("majorband", {"a1_mid": a1, "a3_mid": -1e-3, "f_pole": f_pole, "v_sw": v_sw})
    emf = measure.available_amplitude(-30.0)
    runs = "\n".join(f"alterparam lo_amp={amp}\nreset\ntran 1p {2 * PERIOD} 0 1p\nlet vout = v(bbp) - v(bbn)\nwrite lo_{name}.raw vout"
                     for name, amp in (("nominal", 0.4), ("low", 0.3)))
    deck = tmp_path / "lo.sp"
    deck.write_text(f"""model LO law test
.param lo_amp=0.4
{card}
vrfp rfp_s 0 sin(0 {emf} 4.092g 0 0 0)
vrfn rfn_s 0 sin(0 {emf} 4.092g 0 0 180)
{model_ports(osdi, "{lo_amp}")}{runs}
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "lo.sp"], cwd=tmp_path, check=True, capture_output=True)
    levels = {}
    for name in ("nominal", "low"):
        plot = raw.last(tmp_path / f"lo_{name}.raw")
        levels[name] = abs(measure.tone(plot["time"].real, plot["vout"].real, 132e6, PERIOD, 2 * PERIOD))
    assert levels["nominal"] / emf == pytest.approx(a1 * model_fit.pole_gain(132e6, f_pole), rel=0.002)
    assert levels["low"] / levels["nominal"] == pytest.approx(model_fit.lo_conversion(0.6, v_sw), rel=0.002)
    # a plain product would lose a quarter of the conversion
    assert levels["low"] / levels["nominal"] > 0.95
