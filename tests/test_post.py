"""Search decisions read back from a made-up system bench trace."""

import numpy as np
import pytest

from majorband import post, raw

VDD = 1.8
STEP_MV = 2.0
T_EN = 21.05e-9
T_DONE = 103.2e-9
EDGES = [51e-9 + 10e-9 * k for k in range(6)]
CODE_DELAY = 2.2e-9


def search_trace(offset_codes, flip_rank=None):
    """An ideal search on vout = step (code - 31.5 + offset), with one decision flipped if asked."""
    codes, code, trial = [], 32, 32
    for rank in range(6):
        dropped = STEP_MV * (code - 31.5 + offset_codes) > 0
        if rank == flip_rank:
            dropped = not dropped
        code = (code & ~trial if dropped else code) | (trial >> 1)
        trial >>= 1
        codes.append(code)

    time = np.arange(0.0, 130e-9, 50e-12)
    applied = np.full(time.size, 32)
    for edge, value in zip(EDGES, codes):
        applied[time >= edge + CODE_DELAY] = value
    names = ["time", "vout", "clk", "c5", "c4", "c3", "c2", "c1", "c0"]
    clk = np.where((time - 0.95e-9) % 10e-9 < 5e-9, VDD, 0.0)
    bits = [VDD * ((applied >> (5 - index)) & 1) for index in range(6)]
    vout = 1e-3 * STEP_MV * (applied - 31.5 + offset_codes)
    return raw.Plot("made up", "Transient", "real", names, [time, vout, clk, *bits]), codes


@pytest.mark.parametrize("offset_codes, trials", [
    (14, [32, 16, 24, 20, 18, 17]),
    (-15, [32, 48, 40, 44, 46, 47]),
    (9, [32, 16, 24, 20, 22, 23]),
    (-10, [32, 48, 40, 44, 42, 41]),
])
def test_trial_codes(offset_codes, trials):
    print(f"search with offset {offset_codes} codes", flush=True)
    plot, _ = search_trace(offset_codes)
    decisions = post.search_decisions(plot, plot["time"].real, VDD / 2, T_EN, T_DONE)
    assert [trial for trial, _, _ in decisions] == trials
    assert not any(kept == (output > 0) for _, output, kept in decisions)


def test_flipped_decision_counted():
    plot, codes = search_trace(14, flip_rank=1)
    assert codes[-1] < 16
    decisions = post.search_decisions(plot, plot["time"].real, VDD / 2, T_EN, T_DONE)
    wrong = [rank for rank, (_, output, kept) in enumerate(decisions) if kept == (output > 0)]
    assert wrong == [1]


def test_final_code():
    plot, codes = search_trace(-10)
    assert post.code_at(plot, plot["time"].real, 115e-9, VDD / 2) == codes[-1]


def test_too_few_edges_refused():
    plot, _ = search_trace(0)
    with pytest.raises(post.measure.MeasureError):
        post.search_decisions(plot, plot["time"].real, VDD / 2, 80e-9, T_DONE)


def step_wave(time, moment, low=0.0, high=VDD):
    return np.where(time >= moment, high, low)


def test_done_after_code_counts_half():
    print("done after code: bit 0 kept a period before done, half rising with done")
    time = np.arange(0.0, 130e-9, 50e-12)
    code0 = step_wave(time, 93.2e-9)
    half = step_wave(time, T_DONE)
    assert post.done_after_code(time, [code0], T_DONE, VDD / 2) == pytest.approx(10e-9, abs=0.1e-9)
    assert post.done_after_code(time, [code0, half], T_DONE, VDD / 2) == pytest.approx(0.0, abs=0.1e-9)
    assert post.done_after_code(time, [half, code0], T_DONE, VDD / 2) == pytest.approx(0.0, abs=0.1e-9)


def test_done_after_code_refuses_late_or_missing_change():
    print("done after code: a change 5 ns after done, and no change at all")
    time = np.arange(0.0, 130e-9, 50e-12)
    with pytest.raises(post.measure.MeasureError):
        post.done_after_code(time, [step_wave(time, T_DONE + 5e-9)], T_DONE, VDD / 2)
    with pytest.raises(post.measure.MeasureError):
        post.done_after_code(time, [np.zeros_like(time)], T_DONE, VDD / 2)


def test_half_checked_against_done():
    print("half: with done, a period early, never")
    time = np.arange(0.0, 130e-9, 50e-12)
    post.check_half(time, step_wave(time, T_DONE), T_EN, T_DONE, VDD / 2)
    with pytest.raises(post.measure.MeasureError):
        post.check_half(time, step_wave(time, T_DONE - 10e-9), T_EN, T_DONE, VDD / 2)
    with pytest.raises(post.measure.MeasureError):
        post.check_half(time, np.zeros_like(time), T_EN, T_DONE, VDD / 2)
