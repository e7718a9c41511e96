"""Two-tone bench post-processing against a known cubic."""

import math
import shutil

import numpy as np
import pytest

from majorband import measure, post

A1, A3 = 2.0, -13.3333
AMPLITUDE = measure.available_amplitude(post.TWO_TONE_DBM)


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["post", "two_tone"])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return status, figures


def test_known_cubic(raw_folder, tmp_path, monkeypatch, capsys):
    print("two-tone post: cubic with a known IIP3")
    shutil.copy(raw_folder / "two_tone_cubic.raw", tmp_path / "two_tone.raw")
    status, figures = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0

    # each fundamental carries 9/4*a3*A**3 besides a1*A, and each IM3 product 3/4*a3*A**3
    fundamental = A1 * AMPLITUDE + 9 / 4 * A3 * AMPLITUDE ** 3
    product = 3 / 4 * abs(A3) * AMPLITUDE ** 3
    expected = post.TWO_TONE_DBM + 10 * math.log10(fundamental / product)
    assert figures["iip3_transistors_dbm"] == pytest.approx(expected, abs=0.02)
    assert abs(expected) < 0.1
    assert figures["fundamental_132_mv"] == pytest.approx(1e3 * fundamental, rel=2e-3)
    assert figures["fundamental_165_mv"] == pytest.approx(1e3 * fundamental, rel=2e-3)
    assert figures["im3_99_uv"] == pytest.approx(1e6 * product, rel=1e-2)
    assert figures["im3_198_uv"] == pytest.approx(1e6 * product, rel=1e-2)

    # each side carries half of vout, whose peak is near a1 * 2A
    assert 45 < figures["swing_per_side_mv"] < 51
    assert figures["swing_bbp_mv"] == pytest.approx(figures["swing_bbn_mv"], rel=0.05)


def test_swapped_levels_refused():
    print("two-tone levels: IM3 stronger than the fundamentals")
    time = np.linspace(0, 2 * post.TWO_TONE_PERIOD, 20001)
    values = sum(1e-3 * np.cos(2 * np.pi * f * time) for f in (132e6, 165e6))
    values += sum(50e-3 * np.cos(2 * np.pi * f * time) for f in (99e6, 198e6))
    with pytest.raises(measure.MeasureError):
        measure.iip3_dbm(time, values, 132e6, 165e6, 0, post.TWO_TONE_PERIOD, -25.0)
    fundamentals, products = measure.two_tone_levels(time, values, 165e6, 132e6, 0, post.TWO_TONE_PERIOD)
    assert fundamentals == pytest.approx([1e-3, 1e-3], rel=1e-3)
    assert products == pytest.approx([50e-3, 50e-3], rel=1e-3)


def test_truncated_raw_fails(raw_folder, tmp_path, monkeypatch, capsys):
    print("two-tone post: truncated and missing raw files")
    blob = (raw_folder / "two_tone_cubic.raw").read_bytes()
    (tmp_path / "two_tone.raw").write_bytes(blob[: len(blob) // 2])
    status, figures = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "iip3_transistors_dbm" not in figures
    (tmp_path / "two_tone.raw").unlink()
    status, figures = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert not figures


def test_short_run_fails(raw_folder, tmp_path, monkeypatch, capsys):
    print("two-tone post: a run that ends before its window")
    # move the window one period past the end of the run
    shutil.copy(raw_folder / "two_tone_cubic.raw", tmp_path / "two_tone.raw")
    late = (post.TWO_TONE_WINDOW[0] + post.TWO_TONE_PERIOD, post.TWO_TONE_WINDOW[1] + post.TWO_TONE_PERIOD)
    monkeypatch.setattr(post, "TWO_TONE_WINDOW", late)
    status, figures = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "iip3_transistors_dbm" not in figures
