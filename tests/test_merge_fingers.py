"""Tests of the finger merge applied to the extracted core."""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import merge_fingers  # noqa: E402

CASE = pathlib.Path(__file__).parent / "cases" / "fingers_extracted.spice"


def merged_lines():
    lines = CASE.read_text().replace("\n+", " ").splitlines(keepends=True)
    text, fingers, instances = merge_fingers.merge(lines)
    return text, fingers, instances


def params(line):
    return dict(field.split("=") for field in line.split() if "=" in field)


def test_parallel_fingers_become_one_instance():
    text, fingers, instances = merged_lines()
    assert (fingers, instances) == (3, 2)
    mos = [line for line in text if line.startswith("XM")]
    pair = [line for line in mos if " d1 " in line][0]
    values = params(pair)
    assert values["m"] == "2" and values["mult"] == "2"


def test_junction_totals_are_kept_per_node():
    text, _, _ = merged_lines()
    pair = [line for line in text if line.startswith("XM") and " d1 " in line][0]
    values = params(pair)
    terminals = pair.split()[1:4]
    drain_total = 2 * float(values["ad"]) if terminals[0] == "d1" else 2 * float(values["as"])
    source_total = 2 * float(values["as"]) if terminals[0] == "d1" else 2 * float(values["ad"])
    assert abs(drain_total - 1.0) < 1e-9
    assert abs(source_total - 1.4) < 1e-9


def test_capacitors_and_resistors_pass_unchanged():
    text, _, _ = merged_lines()
    body = "".join(text)
    assert "C0 d1 vss 1.5e-15" in body and "C1 d1 d2 2.5e-16" in body
    assert re.search(r"^X3 d1 vss d2 vss sky130_fd_pr__res_high_po_2p85 l=9.69", body, re.M)
