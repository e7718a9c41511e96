"""I/Q measurements against signals with known answers."""

import math
import shutil

import numpy as np
import pytest

from majorband import iq, measure, raw

IF_HZ = 132e6
WINDOW = (1 / IF_HZ, 4 / IF_HZ)
TIME = np.arange(0.0, 60.62e-9, 5e-12)
AVAILABLE = math.sqrt(2 * 100 * 1e-6)


def textbook_rejection_db(imbalance_db, phase_deg):
    gain = 10 ** (imbalance_db / 20)
    cosine = math.cos(math.radians(phase_deg))
    return 10 * math.log10((1 + 2 * gain * cosine + gain**2) / (1 - 2 * gain * cosine + gain**2))


def quadrature(imbalance_db, phase_error_deg, gain_db=12.0, start_deg=30.0):
    """I and Q outputs with Q leading by 90 degrees plus the phase error."""
    amplitude = AVAILABLE * 10 ** (gain_db / 20)
    omega = 2 * np.pi * IF_HZ
    vout_i = amplitude * np.cos(omega * TIME + math.radians(start_deg))
    vout_q = amplitude * 10 ** (imbalance_db / 20) * np.cos(omega * TIME + math.radians(start_deg + 90 + phase_error_deg))
    return vout_i, vout_q


def band_plot(imbalance_db=0.0, phase_error_deg=0.0, drop=(), time=TIME, lo_hz=3.96e9):
    vout_i, vout_q = quadrature(imbalance_db, phase_error_deg)
    gates = [0.9 + peak * np.sin(2 * np.pi * lo_hz * time) for peak in (0.38, 0.39, 0.37, 0.40)]
    vectors = {"time": time, "vout_i": vout_i[:time.size], "vout_q": vout_q[:time.size],
               **{gate: wave for gate, wave in zip(iq.GATES, gates)},
               "vcm_i": np.full(time.size, 1.40), "vcm_q": np.full(time.size, 1.38), "isup": np.full(time.size, 8e-3)}
    names = [name for name in vectors if name not in drop]
    return raw.Plot("made up", "Transient", "real", names, [vectors[name] for name in names])


@pytest.mark.parametrize("imbalance_db, phase_error_deg", [(0.15, 1.5), (-0.15, -1.5), (0.4, -3.0)])
def test_known_quadrature(imbalance_db, phase_error_deg):
    print(f"quadrature with {imbalance_db} dB and {phase_error_deg} deg", flush=True)
    phasor_i, phasor_q = iq.phasors(TIME, *quadrature(imbalance_db, phase_error_deg), *WINDOW)
    assert iq.phase_error_deg(phasor_i, phasor_q) == pytest.approx(phase_error_deg, abs=0.01)
    assert iq.gain_imbalance_db(phasor_i, phasor_q) == pytest.approx(imbalance_db, abs=0.002)
    expected = textbook_rejection_db(imbalance_db, phase_error_deg)
    assert iq.image_rejection_db(phasor_i, phasor_q) == pytest.approx(expected, abs=0.05)
    assert expected > 20


def test_known_path_gain():
    print("path gain of a 12 dB tone", flush=True)
    phasor_i, phasor_q = iq.phasors(TIME, *quadrature(0.15, 1.5), *WINDOW)
    assert measure.gain_db(abs(phasor_i)) == pytest.approx(12.0, abs=0.01)
    assert measure.gain_db(abs(phasor_q)) == pytest.approx(12.15, abs=0.01)


def test_swapped_paths_flip_the_signs():
    print("I and Q swapped", flush=True)
    phasor_i, phasor_q = iq.phasors(TIME, *quadrature(0.15, 1.5), *WINDOW)
    assert iq.phase_error_deg(phasor_q, phasor_i) == pytest.approx(-1.5, abs=0.01)
    assert iq.gain_imbalance_db(phasor_q, phasor_i) == pytest.approx(-0.15, abs=0.002)
    assert iq.image_rejection_db(phasor_q, phasor_i) == pytest.approx(-textbook_rejection_db(0.15, 1.5), abs=0.05)


def test_lagging_q_reads_as_image():
    print("Q lagging I by 90 deg", flush=True)
    vout_i, vout_q = quadrature(0.0, 1.0)
    phasor_i, phasor_q = iq.phasors(TIME, vout_i, -vout_q, *WINDOW)
    assert iq.image_rejection_db(phasor_i, phasor_q) < -30


@pytest.mark.parametrize("values, worst", [([1.5, -2.0], -2.0), ([-2.0, 1.5], -2.0), ([-1.0, 2.0], 2.0), ([2.0, -1.0], 2.0)])
def test_signed_worst_any_order(values, worst):
    assert iq.signed_worst(values) == worst


def test_signed_worst_of_nothing_refused():
    with pytest.raises(measure.MeasureError):
        iq.signed_worst([])


def test_summary_any_order():
    print("summary of two bands, both orders", flush=True)
    low = {"gain_i": 12.0, "gain_q": 12.5, "phase_error": 1.5, "gain_imbalance": -0.3, "image_rejection": 36.0,
           "lo_peaks": [0.38, 0.39, 0.37, 0.40]}
    high = {"gain_i": 11.0, "gain_q": 12.8, "phase_error": -2.0, "gain_imbalance": 0.1, "image_rejection": 33.0,
            "lo_peaks": [0.36, 0.41, 0.38, 0.38]}
    for bands in ({3432: low, 4488: high}, {4488: high, 3432: low}):
        figures = iq.summary(bands)
        assert figures["iq_gain_min_db"] == 11.0
        assert figures["iq_gain_spread_db"] == pytest.approx(1.0)
        assert figures["iq_phase_error_deg"] == -2.0
        assert figures["iq_gain_imbalance_db"] == -0.3
        assert figures["image_rejection_db"] == 33.0
        assert figures["lo_peak_min_v"] == 0.36
        assert figures["lo_peak_max_v"] == 0.41


def test_band_figures_of_a_made_up_run():
    print("one band from a made-up plot", flush=True)
    figures = iq.band_figures(band_plot(0.15, 1.5), 3960, 1.8)
    assert figures["phase_error"] == pytest.approx(1.5, abs=0.01)
    assert figures["lo_peaks"] == pytest.approx([0.38, 0.39, 0.37, 0.40], abs=1e-3)
    assert figures["power"] == pytest.approx(14.4, rel=1e-6)


def test_missing_vector_refused():
    with pytest.raises(KeyError):
        iq.band_figures(band_plot(drop=("gate_qn",)), 3960, 1.8)


def test_short_run_refused():
    with pytest.raises(measure.MeasureError):
        iq.band_figures(band_plot(time=TIME[TIME < 50e-9]), 3960, 1.8)


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def test_known_run(raw_folder, monkeypatch, capsys):
    print("post script on the known three-band case", flush=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(raw_folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert iq.main(["iq", "gain"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["gain_i_3432_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["gain_q_3432_db"] == pytest.approx(12.15, abs=0.01)
    assert figures["phase_error_3432_deg"] == pytest.approx(1.5, abs=0.01)
    assert figures["gain_imbalance_3432_db"] == pytest.approx(0.15, abs=0.002)
    assert figures["image_rejection_3432_db"] == pytest.approx(textbook_rejection_db(0.15, 1.5), abs=0.05)
    assert figures["phase_error_4488_deg"] == pytest.approx(-1.0, abs=0.01)
    assert figures["iq_gain_min_db"] == pytest.approx(11.45, abs=0.01)
    assert figures["iq_gain_spread_db"] == pytest.approx(1.5, abs=0.01)
    assert figures["iq_phase_error_deg"] == pytest.approx(1.5, abs=0.01)
    assert figures["iq_gain_imbalance_db"] == pytest.approx(-0.3, abs=0.002)
    assert figures["image_rejection_db"] == pytest.approx(textbook_rejection_db(-0.3, -0.5), abs=0.05)
    assert figures["lo_peak_min_v"] == pytest.approx(0.36, abs=1e-3)
    assert figures["lo_peak_max_v"] == pytest.approx(0.42, abs=1e-3)
    assert figures["iq_power_mw"] == pytest.approx(14.4, rel=1e-3)
    assert figures["vcm_i_3960_v"] == pytest.approx(1.40, abs=1e-4)
    assert figures["vcm_q_3960_v"] == pytest.approx(1.38, abs=1e-4)


def copy_case(raw_folder, tmp_path):
    for band in iq.BANDS_MHZ:
        shutil.copy(raw_folder / f"iq_gain_{band}.raw", tmp_path)
    return tmp_path


def test_missing_raw_fails(raw_folder, tmp_path, monkeypatch):
    print("one band's raw file missing", flush=True)
    folder = copy_case(raw_folder, tmp_path)
    (folder / "iq_gain_3960.raw").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert iq.main(["iq", "gain"]) == 1


def test_truncated_raw_fails(raw_folder, tmp_path, monkeypatch):
    print("last band's raw file truncated", flush=True)
    folder = copy_case(raw_folder, tmp_path)
    path = folder / "iq_gain_4488.raw"
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) * 2 // 3])
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert iq.main(["iq", "gain"]) == 1


def test_missing_supply_fails(raw_folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(raw_folder))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert iq.main(["iq", "gain"]) == 1
