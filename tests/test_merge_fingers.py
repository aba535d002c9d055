import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")


def case_lines():
    with open(CASE) as handle:
        return handle.read().splitlines()


def params(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_parallel_fingers_become_one_instance():
    out = merge_fingers.merge(case_lines())
    nfets = [line for line in out if "nfet" in line]
    assert len(nfets) == 1
    merged = params(nfets[0])
    assert merged["m"] == "4" and merged["mult"] == "4"
    assert nfets[0].split()[1:5] == ["a", "g", "vss", "vss"]

    # the swapped finger's 1.16 drain area is on the source side
    assert float(merged["ad"]) == pytest.approx(0.58)
    assert float(merged["as"]) == pytest.approx((0.58 * 2 + 1.16 * 2) / 4)
    assert float(merged["ps"]) == pytest.approx((4.29 * 2 + 8.58 * 2) / 4)


def test_other_gate_or_length_stays_apart():
    out = merge_fingers.merge(case_lines())
    pfets = [line for line in out if "pfet" in line]
    assert len(pfets) == 3
    assert not any("m=" in line for line in pfets)


def test_resistors_and_wiring_pass_through():
    out = merge_fingers.merge(case_lines())
    assert sum("res_high_po" in line for line in out) == 2
    assert "C0 a vss 1.5f" in out
    assert out[-1] == ".ends pair"


@pytest.mark.parametrize("change", [
    ("w=4 l=0.5", "w=4 l"),
    ("w=4 l=0.5", "l=0.5"),
    ("ad=0.58", "ad=0.58 m=2"),
    (".ends pair", "* no end"),
    ("sky130_fd_pr__res_high_po_0p35", "res_high"),
    ("X5 b a vdd vdd", "X5 b a vdd"),
])
def test_garbled_netlist_fails(change):
    text = "\n".join(case_lines()).replace(*change, 1)
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text.splitlines())


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
