"""Trim record offsets, search and statistics against known answers."""

import math
import re
import os
import sys

import numpy as np
import pytest

from majorband import measure, raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import trim_record  # noqa: E402

STEPS = [2e-3 * 2 ** bit for bit in range(6)]
CARD = """* model parameters
.param vdd=1.8
.model majorband majorband_mixer (a1_mid=2.7 v_os0=-0.0677 v_th=0.9 step0=0.002 step1=0.004
+ step2=0.008 step3=0.016 step4=0.032 step5=0.064 step_h=0.001 f_lo={flo_mhz*1e6})
"""


def search_plot(codes, vout_after, done=True, names=None, half=None):
    """Run of the trim bench with a code change every 10 ns from 52.4 ns and done at 102.4 ns."""
    time = np.linspace(0, 125e-9, 12501)
    vdd = 1.8
    en = np.where(time > 21.1e-9, vdd, 0.0)
    changes = [52.4e-9 + 10e-9 * step for step in range(len(codes) - 1)]
    code = np.full(time.shape, codes[0])
    for moment, value in zip(changes, codes[1:]):
        code[time >= moment] = value
    done_wave = np.where(time >= 102.4e-9, vdd, 0.0) if done else np.zeros_like(time)
    vout = np.where(time > 104.4e-9, vout_after, 0.02)
    half_wave = done_wave if half is None else half
    data = {"time": time, "vout": vout, "v(en)": en, "v(done)": done_wave, "v(half)": half_wave}
    for rank, pin in enumerate(trim_record.CODE_PINS):
        data[f"v({pin})"] = vdd * ((code >> (5 - rank)) & 1)
    names = names or list(data)
    return raw.Plot("trim", "Transient Analysis", "real", names, np.array([data[name] for name in names]))


def test_base_offset_puts_draw_at_mid_code():
    print("base offset: model offset at code 100000 equals the draw")
    _, values = trim_record.parse_params(CARD)
    values["v_edge"] = 0.05
    assert trim_record.base_offset(0.005, values, 1.8) == pytest.approx(0.005 - 0.064, abs=1e-12)
    assert trim_record.base_offset(-0.005, values, 1.8) == pytest.approx(-0.005 - 0.064, abs=1e-12)


def test_ideal_search_known_codes():
    print("ideal search: 9 mV untrimmed with 2 mV steps, comparator offsets of either sign")
    code, inputs = trim_record.ideal_search(0.009, 0.0, STEPS)
    assert code == 27
    assert inputs == pytest.approx([0.009, -0.023, -0.007, 0.001, -0.003, -0.001])
    assert trim_record.ideal_search(0.009, 0.0015, STEPS)[0] == 26
    assert trim_record.ideal_search(0.009, -0.0015, STEPS)[0] == 28
    assert trim_record.offset_at(27, 0.009, STEPS) == pytest.approx(-0.001)
    assert trim_record.ideal_search(1.0, 0.0, STEPS)[0] == 0
    assert trim_record.ideal_search(-1.0, 0.0, STEPS)[0] == 63


def test_read_draw_known_run():
    print("read draw: codes 32 48 40 44 42 41, done at 102.4 ns, 1.5 mV left")
    plot = search_plot([32, 48, 40, 44, 42, 41], 1.5e-3)
    first, final, residual_mv, done_ns = trim_record.read_draw(plot, 1.8)
    assert first == 32
    assert final == 41
    assert residual_mv == pytest.approx(1.5, abs=1e-6)
    assert done_ns == pytest.approx(102.4 - 21.1, abs=0.02)

    # a negative residual keeps its sign
    _, _, residual_mv, _ = trim_record.read_draw(search_plot([32, 16, 24, 28], -0.7e-3), 1.8)
    assert residual_mv == pytest.approx(-0.7, abs=1e-6)


def test_read_draw_checks_half_against_done():
    print("read draw: half low after done, half high without done")
    time = np.linspace(0, 125e-9, 12501)
    with pytest.raises(measure.MeasureError):
        trim_record.read_draw(search_plot([32, 48, 40], 1e-3, half=np.zeros_like(time)), 1.8)
    with pytest.raises(measure.MeasureError):
        trim_record.read_draw(search_plot([32, 48, 40], 1e-3, done=False, half=np.full_like(time, 1.8)), 1.8)


def test_offset_at_adds_half_step():
    print("offset at a code: the half step on top of the code's offset")
    assert trim_record.offset_at(27, 0.009, STEPS, 0.001) == pytest.approx(0.0)
    assert trim_record.offset_at(27, 0.009, STEPS) == pytest.approx(-0.001)


def test_read_draw_keeps_unfinished_run():
    print("read draw: done never rises")
    first, final, _, done_ns = trim_record.read_draw(search_plot([32, 48, 40], 1e-3, done=False), 1.8)
    assert (first, final) == (32, 40)
    assert math.isnan(done_ns)


def test_read_draw_refuses_missing_and_garbled_input(tmp_path):
    print("read draw: no done vector, a garbled raw file, a run too short")
    plot = search_plot([32, 48], 1e-3, names=["time", "vout", "v(en)"] + [f"v({pin})" for pin in trim_record.CODE_PINS])
    with pytest.raises(KeyError):
        trim_record.read_draw(plot, 1.8)
    garbled = tmp_path / "draw_0000.raw"
    garbled.write_text("Title: trim\nPlotname: Transient Analysis\nNo. Variables: x\n")
    with pytest.raises(raw.RawError):
        trim_record.read_draw(raw.last(garbled), 1.8)
    short = search_plot([32, 48], 1e-3)
    short.data = short.data[:, :10000]
    with pytest.raises(measure.MeasureError):
        trim_record.read_draw(short, 1.8)


def test_summarise_known_figures():
    print("summary: five draws, one outside 8 mV, one unfinished")
    residual = [-1.0, 1.0, 3.0, -9.0, 8.0]
    done = [81.3, math.nan, 81.4, 81.3, 81.3]
    figures = trim_record.summarise(residual, done)
    assert figures["residual_mean_mv"] == pytest.approx(0.4)
    assert figures["residual_sigma_mv"] == pytest.approx(math.sqrt(155.2 / 4))
    assert (figures["residual_min_mv"], figures["residual_max_mv"]) == (-9.0, 8.0)
    assert figures["residual_outside_8mv"] == 1
    assert figures["unfinished_draws"] == 1
    assert figures["worst_cal_time_ns"] == pytest.approx(81.4)
    with pytest.raises(measure.MeasureError):
        trim_record.summarise([1.0, math.nan], [81.3, 81.3])
    with pytest.raises(measure.MeasureError):
        trim_record.summarise([1.0, 2.0], [81.3])


def test_parameter_file_parsed_and_refused():
    print("parameter file: fitted card, missing step, garbled value, no v_os0")
    vdd, values = trim_record.parse_params(CARD)
    assert vdd == 1.8
    assert values["step5"] == 0.064 and values["v_os0"] == -0.0677
    shifted = trim_record.shifted_card(CARD)
    assert "v_os0={v_os0_draw}" in shifted and "-0.0677" not in shifted
    assert "f_lo={flo_mhz*1e6}" in shifted
    assert values["step_h"] == 0.001
    with pytest.raises(trim_record.RecordError):
        trim_record.parse_params(CARD.replace("step3=0.016 ", ""))
    with pytest.raises(trim_record.RecordError):
        trim_record.parse_params(CARD.replace("step_h=0.001 ", ""))
    with pytest.raises(trim_record.RecordError):
        trim_record.parse_params(CARD.replace("step2=0.008", "step2=0.0o8"))
    with pytest.raises(trim_record.RecordError):
        trim_record.shifted_card(CARD.replace("v_os0=-0.0677 ", ""))
    with pytest.raises(trim_record.RecordError):
        trim_record.parse_params(CARD.replace(".param vdd=1.8\n", ""))


def test_deck_carries_half_to_the_model():
    print("deck: the trim logic gives every bit of the d_cosim shell, and half reaches the model")
    with open(trim_record.DECK) as handle:
        deck = handle.read()
    with open(os.path.join(trim_record.ROOT, "rtl", "trim_sar_cosim.v")) as handle:
        width = re.search(r"output\s+wire\s+\[(\d+):0\]\s+out", handle.read())
    assert width
    logic = re.search(r"^atrim \[[^]]*\] \[([^]]*)\] trim_logic$", deck, re.M)
    assert logic and len(logic.group(1).split()) == int(width.group(1)) + 1
    assert logic.group(1).split()[-2:] == ["done_d", "half_d"]
    model = re.search(r"^nmix (.*) majorband$", deck, re.M)
    assert model and model.group(1).split()[-7:] == ["code5", "code4", "code3", "code2", "code1", "code0", "half"]
