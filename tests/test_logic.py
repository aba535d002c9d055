import os
import shutil
import subprocess
import sys

import pytest

import logic

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUN = os.path.join(CASES, "logic_run")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "logic.py")


def read_figures(folder):
    result = subprocess.run([sys.executable, SCRIPT, "--read", str(folder)],
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    return result.returncode, values, result.stderr


def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def test_counts_failure_lines(tmp_path):
    code, values, _ = read_figures(run_copy(tmp_path))
    assert code == 0
    assert values == {"failures": 2, "reset_unknowns": 0}


def test_counts_unknown_outputs(tmp_path):
    folder = run_copy(tmp_path)
    shutil.copy(os.path.join(CASES, "logic_reset_unknowns.log"), folder / "logic_reset.log")
    code, values, _ = read_figures(folder)
    assert code == 0
    assert values == {"failures": 3, "reset_unknowns": 3}


def test_one_log_alone():
    failures, unknowns = logic.read_log(os.path.join(RUN, "logic_model.log"), "model", 19)
    assert (failures, unknowns) == (2, None)
    assert logic.read_log(os.path.join(RUN, "logic_dead.log"), "dead", 1) == (0, None)
    assert logic.read_log(os.path.join(CASES, "logic_reset_unknowns.log"), "reset", 4) == (1, 3)


@pytest.mark.parametrize("case, message", [
    ("logic_no_end.log", "no end marker"),
    ("logic_garbled.log", "unexpected line"),
    ("logic_missing_check.log", "5 checks logged, 6 expected"),
    ("logic_wrong_scenario.log", "unexpected line"),
])
def test_bad_scenario_log_fails(tmp_path, case, message):
    folder = run_copy(tmp_path)
    shutil.copy(os.path.join(CASES, case), folder / "logic_stop_restart.log")
    code, values, error = read_figures(folder)
    assert code != 0
    assert values == {}
    assert message in error


def test_reset_log_without_count_fails(tmp_path):
    folder = run_copy(tmp_path)
    shutil.copy(os.path.join(CASES, "logic_reset_no_count.log"), folder / "logic_reset.log")
    code, values, error = read_figures(folder)
    assert code != 0
    assert values == {}
    assert "no count of unknown outputs" in error


@pytest.mark.parametrize("name", ["logic_dead.log", "logic_reset.log"])
def test_missing_log_fails(tmp_path, name):
    folder = run_copy(tmp_path)
    os.remove(folder / name)
    code, values, error = read_figures(folder)
    assert code != 0
    assert values == {}
    assert "cannot read the log" in error


def test_empty_and_binary_logs_fail(tmp_path):
    folder = run_copy(tmp_path)
    (folder / "logic_half.log").write_text("")
    code, values, _ = read_figures(folder)
    assert code != 0 and values == {}
    (folder / "logic_half.log").write_bytes(b"\xff\xfe\x00pass half")
    code, values, _ = read_figures(folder)
    assert code != 0 and values == {}


def test_no_run_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot run iverilog" in result.stderr
