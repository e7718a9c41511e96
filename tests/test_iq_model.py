import cmath
import math

import numpy as np
import pytest

from majorband import iq, iq_model, measure, raw


def test_at_if_carries_the_path_and_the_pole():
    lead = cmath.exp(1j * math.pi / 2)
    fitted = (0.010 * cmath.exp(-0.2j), 450 * cmath.exp(-0.6j))
    wanted = (0.011 * cmath.exp(-0.1j), 590 * cmath.exp(-0.33j))
    phasor_i = iq_model.at_if(2.0 * cmath.exp(0.4j), fitted, wanted)
    assert abs(phasor_i) == pytest.approx(2.0 * 1.1 * 590 / 450)
    assert cmath.phase(phasor_i) == pytest.approx(0.4 + 0.1 + 0.27)
    phasor_q = iq_model.at_if(2.0 * cmath.exp(0.4j) * lead * 0.9, fitted, wanted)
    assert iq.phase_error_deg(phasor_i, phasor_q) == pytest.approx(0.0, abs=1e-9)
    assert iq.gain_imbalance_db(phasor_i, phasor_q) == pytest.approx(20 * math.log10(0.9), abs=1e-9)
    with pytest.raises(measure.MeasureError):
        iq_model.at_if(0, fitted, wanted)
    with pytest.raises(measure.MeasureError):
        iq_model.at_if(1.0, (0, 450), wanted)


def test_impedance_needs_the_frequency_asked():
    plot = raw.Plot("made up", "AC Analysis", "complex", ["frequency", "z_i"], np.array([[132e6], [600 - 20j]]))
    assert iq_model.impedance(plot, "z_i", 132e6) == 600 - 20j
    with pytest.raises(measure.MeasureError):
        iq_model.impedance(plot, "z_i", 264e6)
    two = raw.Plot("made up", "AC Analysis", "complex", ["frequency", "z_i"],
                   np.array([[132e6, 264e6], [600 - 20j, 550 - 60j]]))
    with pytest.raises(measure.MeasureError):
        iq_model.impedance(two, "z_i", 132e6)


def test_fundamental_amplitude_and_phase():
    time = np.linspace(0, 4e-9, 4001)
    values = 0.37 * np.cos(2 * np.pi * 3.96e9 * time - 0.5) + 0.2
    value = iq_model.fundamental(time, values, 3.96e9, 1e-9, 1e-9 + 8 / 3.96e9)
    assert abs(value) == pytest.approx(0.37, rel=1e-3)
    assert cmath.phase(value) == pytest.approx(-0.5, abs=1e-3)


def test_fundamental_leaves_out_a_settling_trend():
    time = np.linspace(0, 12e-9, 12001)
    tone = 0.08 * np.cos(2 * np.pi * 264e6 * time + 0.7)
    settling = 0.06 * np.exp(-time / 4e-9)
    start, stop = 1 / 264e6, 3 / 264e6
    plain = iq_model.fundamental(time, tone + settling, 264e6, start, stop)
    fitted = iq_model.fundamental(time, tone + settling, 264e6, start, stop, trend=2)
    assert abs(abs(plain) - 0.08) > 1e-3
    assert abs(fitted) == pytest.approx(0.08, rel=1e-3)
    assert cmath.phase(fitted) == pytest.approx(0.7, abs=2e-3)


def test_fundamental_refuses_short_or_partial_windows():
    time = np.linspace(0, 2e-9, 2001)
    values = np.cos(2 * np.pi * 3.96e9 * time)
    with pytest.raises(measure.MeasureError):
        iq_model.fundamental(time, values, 3.96e9, 1e-9, 1e-9 + 8 / 3.96e9)
    with pytest.raises(measure.MeasureError):
        iq_model.fundamental(time, values, 3.96e9, 0.5e-9, 1.0e-9)
