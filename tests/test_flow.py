import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = Path("sky130hd") / "osc_check" / "base"

CLEAN_ROUTE = """[INFO DRT-0199]   Number of violations = 18.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


def work_folder(folder, slack=None, route=None, drc=""):
    for kind in ("reports", "logs", "results"):
        (folder / kind / DESIGN).mkdir(parents=True)
    (folder / "results" / DESIGN / "6_final.odb").write_bytes(b"")
    if slack is None:
        slack = (CASES / "flow_corner_slack.rpt").read_text()
    (folder / "reports" / DESIGN / "6_corner_slack.rpt").write_text(slack)
    (folder / "logs" / DESIGN / "5_2_route.log").write_text(CLEAN_ROUTE if route is None else route)
    (folder / "reports" / DESIGN / "5_route_drc.rpt").write_text(drc)
    return folder


def run(folder):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), str(folder)],
                            capture_output=True, text=True, env=dict(os.environ))
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return result.returncode, values, result.stderr


def sections(text):
    blocks = text.split("== ")
    return blocks[0], ["== " + block for block in blocks[1:]]


def swap_corners(text):
    # fast sections first, then slow, then the rest as written
    head, blocks = sections(text)
    fast = [block for block in blocks if block.startswith("== fast")]
    slow = [block for block in blocks if block.startswith("== slow")]
    rest = [block for block in blocks if block not in fast + slow]
    return head + "".join(fast + slow + rest)


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_of_two_corners(tmp_path, swapped):
    text = (CASES / "flow_corner_slack.rpt").read_text()
    if swapped:
        text = swap_corners(text)
        assert text.index("== fast") < text.index("== slow")
    status, values, _ = run(work_folder(tmp_path, slack=text))
    assert status == 0
    assert values["setup_slack_ns"] == pytest.approx(94.8426, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.0996, abs=1e-4)
    assert values["violations"] == 0


@pytest.mark.parametrize("swapped", [False, True])
def test_negative_slack(tmp_path, swapped):
    text = (CASES / "flow_corner_slack_negative.rpt").read_text()
    if swapped:
        text = swap_corners(text)
    status, values, _ = run(work_folder(tmp_path, slack=text))
    assert status == 0
    assert values["setup_slack_ns"] == pytest.approx(-0.3120, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(-0.0450, abs=1e-4)


def test_last_routing_pass_counts(tmp_path):
    route = (CASES / "flow_route.log").read_text()
    status, values, _ = run(work_folder(tmp_path, route=route))
    assert status == 0
    assert values["violations"] == 4


def test_drc_report_entries_count(tmp_path):
    drc = (CASES / "flow_route_drc.rpt").read_text()
    status, values, _ = run(work_folder(tmp_path, drc=drc))
    assert status == 0
    assert values["violations"] == 3


def test_missing_slack_report(tmp_path):
    folder = work_folder(tmp_path)
    (folder / "reports" / DESIGN / "6_corner_slack.rpt").unlink()
    status, values, error = run(folder)
    assert status != 0 and not values
    assert "6_corner_slack.rpt is missing" in error


@pytest.mark.parametrize("name", ["5_2_route.log", "5_route_drc.rpt", "6_final.odb"])
def test_missing_route_files(tmp_path, name):
    folder = work_folder(tmp_path)
    next(folder.rglob(name)).unlink()
    status, values, _ = run(folder)
    assert status != 0 and not values


@pytest.mark.parametrize("section", ["== fast hold", "== slow setup", "== check_setup", "== end"])
def test_missing_section(tmp_path, section):
    head, blocks = sections((CASES / "flow_corner_slack.rpt").read_text())
    text = head + "".join(block for block in blocks if not block.startswith(section))
    status, values, _ = run(work_folder(tmp_path, slack=text))
    assert status != 0 and not values


def test_empty_section(tmp_path):
    text = (CASES / "flow_corner_slack.rpt").read_text()
    start = text.index("== fast hold")
    end = text.index("== check_setup")
    text = text[:start] + "== fast hold\n\n" + text[end:]
    status, values, _ = run(work_folder(tmp_path, slack=text))
    assert status != 0 and not values


@pytest.mark.parametrize("garbled", ["0.09x6", "0.0996.1", "INF", "-"])
def test_garbled_slack(tmp_path, garbled):
    text = (CASES / "flow_corner_slack.rpt").read_text().replace("0.0996", garbled)
    status, values, _ = run(work_folder(tmp_path, slack=text))
    assert status != 0 and not values


@pytest.mark.parametrize("garbled", ["Number of violations = 1O.", "Number of violations = ."])
def test_garbled_route_count(tmp_path, garbled):
    route = CLEAN_ROUTE.replace("Number of violations = 0.", garbled)
    status, values, _ = run(work_folder(tmp_path, route=route))
    assert status != 0 and not values


@pytest.mark.parametrize("line", ["[INFO DRT-0199]", "[INFO ANT-0002]"])
def test_route_log_without_count(tmp_path, line):
    route = "".join(text for text in CLEAN_ROUTE.splitlines(True) if not text.startswith(line))
    status, values, _ = run(work_folder(tmp_path, route=route))
    assert status != 0 and not values


def test_unclean_check_setup(tmp_path):
    text = (CASES / "flow_corner_slack.rpt").read_text().replace(
        "== check_setup\n",
        "== check_setup\nWarning: There are 5 unconstrained endpoints.\n  sync[0]/D\n")
    status, values, error = run(work_folder(tmp_path, slack=text))
    assert status != 0 and not values
    assert "unconstrained" in error
