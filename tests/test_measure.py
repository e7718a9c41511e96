"""Measurement code against signals with known answers."""

import math

import numpy as np
import pytest

from majorband import measure, post, raw

IF_HZ = 132e6
WINDOW = (1 / IF_HZ, 4 / IF_HZ)
KNOWN_GAIN_DB = 20 * math.log10(39.891e-3 / math.sqrt(2 * 100 * 1e-6))


@pytest.mark.parametrize("name", ["tone_gain.raw", "tone_gain_ascii.raw"])
def test_known_gain(raw_folder, name):
    plot = raw.last(raw_folder / name)
    time = plot["time"].real
    amplitude = measure.tone(time, plot["vout"].real, IF_HZ, *WINDOW)
    gain = measure.gain_db(abs(amplitude))
    assert gain == pytest.approx(KNOWN_GAIN_DB, abs=0.02)
    assert abs(gain - (KNOWN_GAIN_DB - 6.02)) > 3


def test_tone_phase_keeps_sign(raw_folder):
    plot = raw.last(raw_folder / "tone_gain.raw")
    time = plot["time"].real
    straight = measure.tone(time, plot["vout"].real, IF_HZ, *WINDOW)
    inverted = measure.tone(time, -plot["vout"].real, IF_HZ, *WINDOW)
    assert straight.real > 0.039
    assert inverted.real < -0.039


def test_settling_start_is_left_out(raw_folder):
    plot = raw.last(raw_folder / "tone_gain.raw")
    time = plot["time"].real
    early = measure.gain_db(abs(measure.tone(time, plot["vout"].real, IF_HZ, 0.0, 3 / IF_HZ)))
    late = measure.gain_db(abs(measure.tone(time, plot["vout"].real, IF_HZ, *WINDOW)))
    assert late == pytest.approx(KNOWN_GAIN_DB, abs=0.02)
    assert abs(early - KNOWN_GAIN_DB) > abs(late - KNOWN_GAIN_DB)


def test_mean_keeps_sign(raw_folder):
    plot = raw.last(raw_folder / "tone_gain.raw")
    time = plot["time"].real
    assert measure.mean(time, plot["vcm"].real, *WINDOW) == pytest.approx(1.4, abs=1e-6)
    assert measure.mean(time, -plot["vcm"].real, *WINDOW) == pytest.approx(-1.4, abs=1e-6)


def test_lo_leakage_tone(raw_folder):
    plot = raw.last(raw_folder / "tone_gain.raw")
    time = plot["time"].real
    port = abs(measure.tone(time, plot["vlo"].real, 3.96e9, *WINDOW))
    leak = abs(measure.tone(time, plot["vout"].real, 3.96e9, *WINDOW))
    assert 20 * math.log10(port / leak) == pytest.approx(20 * math.log10(0.8 / 5e-3), abs=0.05)


def test_incoherent_window_refused(raw_folder):
    plot = raw.last(raw_folder / "tone_gain.raw")
    with pytest.raises(measure.MeasureError):
        measure.tone(plot["time"].real, plot["vout"].real, IF_HZ, 0.0, 2.5 / IF_HZ)


def test_window_outside_run_refused(raw_folder):
    plot = raw.last(raw_folder / "tone_gain.raw")
    with pytest.raises(measure.MeasureError):
        measure.tone(plot["time"].real, plot["vout"].real, IF_HZ, 2 / IF_HZ, 5 / IF_HZ)


def test_available_amplitude():
    assert measure.available_amplitude(-30.0) == pytest.approx(14.142e-3, rel=1e-3)


@pytest.mark.parametrize("gains", [(9.0, 7.5, 8.2), (8.2, 7.5, 9.0), (7.5, 9.0, 8.2)])
def test_spread_any_order(gains):
    assert measure.spread_db(gains) == pytest.approx(1.5)


def test_iip3_known(raw_folder):
    plot = raw.last(raw_folder / "two_tone.raw")
    time = plot["time"].real
    window = (0.0, 2 / 33e6)
    assert measure.iip3_dbm(time, plot["vout"].real, 132e6, 165e6, *window, -30.0) == pytest.approx(-10.0, abs=0.05)
    assert measure.iip3_dbm(time, plot["vout"].real, 165e6, 132e6, *window, -30.0) == pytest.approx(-10.0, abs=0.05)


def test_iip3_swapped_tones_refused(raw_folder):
    plot = raw.last(raw_folder / "two_tone.raw")
    time = plot["time"].real
    window = (0.0, 2 / 33e6)
    # naming the IM3 products as the fundamentals puts the strong tones at IM3
    with pytest.raises(measure.MeasureError):
        measure.iip3_dbm(time, plot["vout"].real, 99e6, 198e6, *window, -30.0)


def test_s11_known_load(raw_folder):
    plot = raw.last(raw_folder / "s11_load.raw")
    value = measure.s11_db(plot["frequency"], plot["vport"])
    assert value == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    halved = measure.s11_db(plot["frequency"], plot["vport"], emf=2.0)
    assert abs(halved - value) > 3


def test_s11_band_not_covered(raw_folder):
    plot = raw.last(raw_folder / "s11_load.raw")
    frequency = np.real(plot["frequency"])
    inside = frequency < 4.0e9
    with pytest.raises(measure.MeasureError):
        measure.s11_db(frequency[inside], plot["vport"][inside])


def test_truncated_raw_refused(raw_folder, tmp_path):
    blob = (raw_folder / "tone_gain.raw").read_bytes()
    for cut in (len(blob) - 8, len(blob) // 2, 200):
        path = tmp_path / f"cut{cut}.raw"
        path.write_bytes(blob[:cut])
        with pytest.raises(raw.RawError):
            raw.read(path)


def test_truncated_ascii_raw_refused(raw_folder, tmp_path):
    lines = (raw_folder / "tone_gain_ascii.raw").read_text().splitlines(keepends=True)
    path = tmp_path / "cut.raw"
    path.write_text("".join(lines[: len(lines) - 3]))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_garbled_raw_refused(raw_folder, tmp_path):
    text = (raw_folder / "tone_gain_ascii.raw").read_text()
    garbled = {
        "points": text.replace("No. Points:", "No. Pints:", 1),
        "number": text.replace("1.400000000000000e+00", "1.4O0000000000000e+00", 1),
        "count": text.replace("No. Variables: 5", "No. Variables: 6", 1),
    }
    for name, body in garbled.items():
        path = tmp_path / f"{name}.raw"
        path.write_text(body)
        with pytest.raises(raw.RawError):
            raw.read(path)


def test_binary_garbage_refused(raw_folder, tmp_path):
    blob = bytearray((raw_folder / "tone_gain.raw").read_bytes())
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    blob[start:start + 8] = b"\xff" * 8
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(blob))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_missing_raw_refused(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")


def _wave(time, edges, high=1.8, ramp=0.1e-9, start_high=False):
    """A logic wave that starts low (or high) and toggles at each edge, with linear ramps centred on it."""
    level = high if start_high else 0.0
    values = np.full_like(time, level)
    for edge in edges:
        target = 0.0 if level else high
        share = np.clip((time - (edge - ramp / 2)) / ramp, 0.0, 1.0)
        values = np.where(time >= edge - ramp / 2, level + (target - level) * share, values)
        level = target
    return values


TIME = np.linspace(0.0, 40e-9, 40001)


def test_settle_margin_counts_from_the_latest_bit():
    bits = [_wave(TIME, [2.5e-9]), _wave(TIME, [3.0e-9], start_high=True), _wave(TIME, [])]
    strobe = _wave(TIME, [7.5e-9, 12.0e-9, 17.5e-9, 22.0e-9])
    margins = post.settle_margins(TIME, strobe, bits, 0.9, 0.0, 30e-9)
    # the strobe at 17.5 ns follows no code change within a period
    assert margins == pytest.approx([4.5e-9], abs=2e-12)


def test_settle_margin_ignores_a_change_after_the_strobe():
    bits = [_wave(TIME, [3.0e-9, 8.0e-9])]
    strobe = _wave(TIME, [7.5e-9, 12.0e-9, 17.5e-9, 22.0e-9])
    margins = post.settle_margins(TIME, strobe, bits, 0.9, 0.0, 30e-9)
    assert margins == pytest.approx([4.5e-9, 9.5e-9], abs=2e-12)


def test_settle_margin_takes_the_strobe_node_not_the_clock():
    bits = [_wave(TIME, [3.0e-9])]
    late = _wave(TIME, [7.5e-9, 12.0e-9])
    early = _wave(TIME, [6.0e-9, 11.0e-9])
    assert post.settle_margins(TIME, late, bits, 0.9, 0.0, 30e-9) == pytest.approx([4.5e-9], abs=2e-12)
    assert post.settle_margins(TIME, early, bits, 0.9, 0.0, 30e-9) == pytest.approx([3.0e-9], abs=2e-12)


def test_last_change_same_edge_as_done():
    # done and bit 0 leave the logic at one edge, so done reads no later than the code
    pins = [_wave(TIME, [2.5e-9]), _wave(TIME, [12.5e-9], start_high=True)]
    done = _wave(TIME, [12.5e-9])
    t_done = post.crossing(TIME, done, 0.9)
    assert t_done - post.last_change(TIME, pins, 0.9) == pytest.approx(0.0, abs=1e-15)
    assert post.last_change(TIME, [_wave(TIME, [])], 0.9) is None


def test_comp_after_clock_from_the_edge_before_its_strobe():
    clk = _wave(TIME, [1e-9, 6e-9, 11e-9, 16e-9, 21e-9, 26e-9, 31e-9, 36e-9])
    strobe = _wave(TIME, [7.2e-9, 12.7e-9, 17.2e-9, 22.7e-9, 27.2e-9, 32.7e-9])
    # comp moves after the strobes at 7.2 and 27.2 ns, and holds after the one at 17.2 ns
    comp = _wave(TIME, [7.9e-9, 28.3e-9])
    delays = post.comp_after_clock(TIME, clk, comp, strobe, 0.9, 0.0, 35e-9)
    assert delays == pytest.approx([6.9e-9, 7.3e-9], abs=2e-12)


def test_comp_after_clock_takes_the_settled_value():
    clk = _wave(TIME, [1e-9, 6e-9, 11e-9, 16e-9])
    strobe = _wave(TIME, [7.2e-9, 12.7e-9])
    # a decision near the trip point: comp falls, then rises again to stay
    comp = _wave(TIME, [8.1e-9, 9.0e-9], start_high=True)
    delays = post.comp_after_clock(TIME, clk, comp, strobe, 0.9, 0.0, 15e-9)
    assert delays == pytest.approx([8.0e-9], abs=2e-12)
