"""I/Q system bench post on made-up traces."""

import numpy as np
import pytest

from majorband import iq_system, measure, raw

VDD = 1.8
STEP_MV = 2.0
T_EN = 21.1e-9
DECISION_EDGES = [51e-9 + 10e-9 * k for k in range(6)]
PIN_DELAY = 1.46e-9
GATE_DELAY = 1.6e-9
STROBE_DELAY = 1.5e-9


def search_codes(offset_codes):
    """Code after each decision of an ideal search on vout = step (code - 31.5 + offset)."""
    codes, code, trial = [], 32, 32
    for _ in range(6):
        if STEP_MV * (code - 31.5 + offset_codes) > 0:
            code &= ~trial
        code |= trial >> 1
        trial >>= 1
        codes.append(code)
    return codes


def held(time, start_value, changes):
    """A wave that starts at a value and takes each (moment, value) in turn."""
    wave = np.full(time.size, float(start_value))
    for moment, value in changes:
        wave[time >= moment] = value
    return wave


def path_vectors(time, path, offset_codes, late_code_change=False, done_rises=True):
    codes = search_codes(offset_codes)
    t_done = DECISION_EDGES[-1] + PIN_DELAY
    pin_codes = held(time, 32, [(edge + PIN_DELAY, code) for edge, code in zip(DECISION_EDGES, codes)]).astype(int)
    gate_codes = held(time, 32, [(edge + GATE_DELAY, code) for edge, code in zip(DECISION_EDGES, codes)]).astype(int)
    pin_half = held(time, 0, [(t_done, 1)])
    gate_half = held(time, 0, [(DECISION_EDGES[-1] + GATE_DELAY, 1)])
    if late_code_change:
        pin_codes[time >= 110e-9] ^= 1

    vectors = {
        f"vout{path}": 1e-3 * STEP_MV * (gate_codes + gate_half / 2 - 31.5 + offset_codes),
        f"vcm{path}": np.full(time.size, 1.4),
        f"done_{path}": VDD * held(time, 0, [(t_done, 1)] if done_rises else []),
        f"comp_{path}": np.zeros(time.size),
        f"ch{path}": VDD * gate_half,
        f"half{path}": VDD * pin_half,
    }
    for bit in range(6):
        vectors[f"c{path}{bit}"] = VDD * ((gate_codes >> bit) & 1)
        vectors[f"code{path}{bit}"] = VDD * ((pin_codes >> bit) & 1)
    return vectors


def pair_trace(offset_i, offset_q, stop=123e-9, **faults):
    """Vectors of the bench for two ideal searches, with a fault in the Q path if asked."""
    time = np.arange(0.0, stop, 25e-12)
    vectors = {"time": time}
    vectors["en"] = VDD * held(time, 0, [(T_EN, 1)])
    vectors["clk"] = np.where((time - 0.95e-9) % 10e-9 < 5e-9, VDD, 0.0)
    vectors["strobe"] = np.where((time - 5.95e-9 - STROBE_DELAY) % 10e-9 < 3e-9, VDD, 0.0)
    vectors.update(path_vectors(time, "i", offset_i))
    vectors.update(path_vectors(time, "q", offset_q, **faults))
    return vectors


def as_plot(vectors):
    names = list(vectors)
    return raw.Plot("made up", "Transient Analysis", "real", names, np.array([vectors[name] for name in names]))


def write_raw(path, vectors):
    names = list(vectors)
    data = np.array([vectors[name] for name in names])
    header = ["Title: made up", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {data.shape[1]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode("ascii"))
        handle.write(data.T.astype("<f8").tobytes())


def figures(vectors):
    return dict(iq_system.measure_pair(as_plot(vectors), VDD))


def test_known_searches():
    print("ideal searches from +14.3 and -15.2 codes")
    result = figures(pair_trace(14.3, -15.2))
    assert [result[f"trial_code_i_bit{bit}"] for bit in range(5, -1, -1)] == [32, 16, 24, 20, 18, 17]
    assert [result[f"trial_code_q_bit{bit}"] for bit in range(5, -1, -1)] == [32, 48, 40, 44, 46, 47]
    assert result["final_code_i"] == 17 and result["final_code_q"] == 46
    assert result["final_half_i"] == 1 and result["final_half_q"] == 1
    assert result["iq_offset_i_mv"] == pytest.approx(0.6, abs=0.01)
    assert result["iq_offset_q_mv"] == pytest.approx(-0.4, abs=0.01)
    assert result["iq_offset_worst_mv"] == pytest.approx(0.6, abs=0.01)
    assert result["untrimmed_i_mv"] == pytest.approx(29.6, abs=0.01)
    assert result["untrimmed_q_mv"] == pytest.approx(-29.4, abs=0.01)
    assert result["wrong_decisions_i"] == 0 and result["wrong_decisions_q"] == 0
    assert result["iq_cal_time_ns"] == pytest.approx(1e9 * (DECISION_EDGES[-1] + PIN_DELAY - T_EN), abs=0.05)
    assert result["settle_margin_ns"] == pytest.approx(4.85, abs=0.05)


@pytest.mark.parametrize("offset_i, offset_q", [(14.3, -15.4), (-15.4, 14.3)])
def test_worst_offset_either_path(offset_i, offset_q):
    print(f"worst offset with {offset_i} codes on I and {offset_q} on Q")
    result = figures(pair_trace(offset_i, offset_q))
    assert sorted([result["iq_offset_i_mv"], result["iq_offset_q_mv"]]) == pytest.approx([-0.8, 0.6], abs=0.01)
    assert result["iq_offset_worst_mv"] == pytest.approx(-0.8, abs=0.01)


def test_worst_signed_both_orders():
    assert iq_system.worst_signed([0.6, -0.8]) == -0.8
    assert iq_system.worst_signed([-0.8, 0.6]) == -0.8
    assert iq_system.worst_signed([0.9, -0.8]) == 0.9
    with pytest.raises(measure.MeasureError):
        iq_system.worst_signed([])


def test_missing_done_fails():
    print("Q done never rises")
    with pytest.raises(measure.MeasureError, match="q path: done never rises"):
        figures(pair_trace(14.3, -15.2, done_rises=False))


def test_code_change_after_done_fails():
    print("Q code changes 7.5 ns after done")
    with pytest.raises(measure.MeasureError, match="after done"):
        figures(pair_trace(14.3, -15.2, late_code_change=True))


def test_run_ending_early_fails():
    print("run stopped before the offset window closes")
    with pytest.raises(measure.MeasureError):
        figures(pair_trace(14.3, -15.2, stop=118e-9))


def test_raw_file_read_and_truncated(tmp_path, monkeypatch, capsys):
    print("whole raw file, then the same file cut short, then none")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    target = tmp_path / iq_system.RAW_NAME
    write_raw(target, pair_trace(14.3, -15.2))
    assert iq_system.main() == 0
    assert "iq_offset_worst_mv = 0.6" in capsys.readouterr().out

    blob = target.read_bytes()
    target.write_bytes(blob[:len(blob) - 1000])
    assert iq_system.main() == 1
    assert "truncated" in capsys.readouterr().err

    target.unlink()
    assert iq_system.main() == 1
