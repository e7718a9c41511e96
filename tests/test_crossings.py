"""Crossing table readers against small logs."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings  # noqa: E402


def test_rows_keep_value_and_state():
    print("rows: value and state, the corner cut off")
    text = ("row gain_3432, met on the schematic: 12.2 dB (at least 5) at ss_hot_low\n"
            "row search_directed, missed on the schematic: 1 (at most 0) at ss_hot_low offset_codes=14; 4 values\n"
            "gain ss_hot_low: gain_3432_db=12.2\n")
    rows = crossings.read_rows(text, "ss_hot_low")
    assert rows == {"gain_3432": ("met", "12.2 dB (at least 5)"), "search_directed": ("missed", "1 (at most 0)")}


def test_figures_from_run_and_post_logs(tmp_path):
    print("figures: read from both logs of the nominal run, missing names reported")
    folder = tmp_path / "spec" / "stability" / "ff_hot_low"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("loop_dc_lo_db = 36.6349\nbleed2_lo_avg = 2.5e-04\n")
    (folder / "post.log").write_text("sat_min_mv = 152.812\n")
    figures, missing = crossings.read_figures(tmp_path, "ff_hot_low", ["stability"])
    assert figures == {"stability.loop_dc_lo_db": "36.635", "stability.bleed2_lo_avg": "0.00025",
                       "stability.sat_min_mv": "152.81"}
    assert missing == ["stability.vcm_out_lo"]


def test_figures_of_a_bench_not_run_are_left_out(tmp_path):
    print("figures: a bench outside the run gives nothing and misses nothing")
    figures, missing = crossings.read_figures(tmp_path, "ff_hot_low", ["gain"])
    assert "stability.loop_dc_lo_db" not in figures and not any(name.startswith("stability.") for name in missing)
    assert sorted(missing) == sorted(f"gain.{name}" for name in crossings.FIGURES["gain"])
