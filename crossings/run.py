import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = "crossings/sasxo.toml"
OUT = "build/crossings"
WORKERS = 6

# name, corner, settings, what it crosses
CASES = [
    ("ss_hot_low", "ss_cold", ["temp=85"], "ss, res and cap high, 85 C, 1.62 V"),
    ("ss_cold_high", "ss_cold", ["vdd=1.98"], "ss, res and cap high, -40 C, 1.98 V"),
    ("ff_cold_low", "ff_hot", ["temp=-40", "vdd=1.62"], "ff, res and cap low, -40 C, 1.62 V"),
    ("ff_hot_low", "ff_hot", ["vdd=1.62"], "ff, res and cap low, 85 C, 1.62 V"),
    ("ff_rc_high", "ff_rc_high", [], "ff, res and cap high, 85 C, 1.62 V"),
    ("ss_rc_low", "ss_rc_low", [], "ss, res and cap low, -40 C, 1.98 V"),
]
# steady, whose search alone takes tens of CPU minutes on the extracted blocks, is
# not run here; restart runs the regulator and the slicer on the ringing crystal
BENCHES = {
    "negres": "pierce_core and load_caps",
    "powerup": "bias_pwl",
    "slicer": "the slicer",
    "restart": "the slicer and amp_reg",
}
RAMPS = [
    ("ramp_100ns_tt", "tt", ["ramp=100n"], "tt, 100 ns supply ramp"),
    ("ramp_100ns_ss", "ss_cold", ["ramp=100n"], "ss_cold, 100 ns supply ramp"),
    ("ramp_1ms_tt", "tt", ["ramp=1m"], "tt, 1 ms supply ramp"),
    ("ramp_1ms_ss", "ss_cold", ["ramp=1m"], "ss_cold, 1 ms supply ramp"),
]

# what a reader needs beside the figures of a case
SLOW_RAMP = ("startup counts from the start of the supply ramp, so a 1 ms ramp alone exceeds its "
             "200 us; the bias currents follow the supply and come within 2% of their final values "
             "before the ramp ends.")
NOTES = {"ramp_1ms_tt": SLOW_RAMP, "ramp_1ms_ss": SLOW_RAMP}


def jobs():
    found = [(case, corner, settings, bench) for case, corner, settings, _ in CASES for bench in BENCHES]
    return found + [(case, corner, settings, "powerup") for case, corner, settings, _ in RAMPS]


def command(case, corner, settings, bench):
    line = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
            "--out", os.path.join(ROOT, OUT, f"{case}.{bench}")]
    for setting in settings:
        if not setting.startswith("ramp="):
            line += ["--at", setting]
    return line


def ramp_tree(case, settings):
    """A copy of the project whose powerup deck has the case's supply ramp. The
    deck sets its own ramp, which would override a value given with --at."""
    ramp = [setting.split("=", 1)[1] for setting in settings if setting.startswith("ramp=")]
    if not ramp:
        return ROOT
    tree = os.path.join(ROOT, OUT, f"{case}.tree")
    shutil.rmtree(tree, ignore_errors=True)
    for folder in ("ip", "benches", "signoff", "crossings", os.path.join("build", "layout"), os.path.join("build", "merged")):
        shutil.copytree(os.path.join(ROOT, folder), os.path.join(tree, folder))
    deck = os.path.join(tree, "benches", "powerup.sp")
    with open(deck) as handle:
        text = handle.read()
    if ".param ramp=10u" not in text:
        raise SystemExit("crossings: powerup.sp no longer sets .param ramp=10u")
    with open(deck, "w") as handle:
        handle.write(text.replace(".param ramp=10u", f".param ramp={ramp[0]}"))
    return tree


def run(job):
    case, _, settings, bench = job
    folder = ramp_tree(case, settings)
    result = subprocess.run(command(*job), cwd=folder, capture_output=True, text=True)
    with open(os.path.join(ROOT, OUT, f"{case}.{bench}.out"), "w") as handle:
        handle.write(f"exit {result.returncode}\n{result.stdout}{result.stderr}")


def section(job, described):
    case, _, _, bench = job
    title = f"{case}, {bench}"
    where = ""
    ramp = [setting for setting in job[2] if setting.startswith("ramp=")]
    if ramp:
        where = f", in a copy of the project whose benches/powerup.sp sets .param {ramp[0]}"
    lines = [title, "-" * len(title), "",
             f"{described[case]}; the bench judges {BENCHES.get(bench, 'bias_pwl')}{where}.", "",
             "::", "", "   " + " ".join(command(*job)).replace(ROOT + "/", ""), ""]
    path = os.path.join(ROOT, OUT, f"{case}.{bench}.out")
    if not os.path.exists(path):
        return lines + ["Not run.", ""], "no figure"
    with open(path) as handle:
        status, output = handle.read().split("\n", 1)
    summary = [line for line in output.splitlines() if re.match(rf"{bench} \S+( \S+=\S+)*: ", line)]
    rows = [line.strip() for line in output.splitlines() if line.startswith("row ")]
    # signoff sim exits 1 on a missed row, which still has its figures
    if status not in ("exit 0", "exit 1") or not summary:
        tail = output.strip().splitlines()[-6:]
        return lines + ["The run failed:", "", "::", ""] + ["   " + text for text in tail] + [""], "no figure"
    missed = "missed" if any(" missed " in row or "not measured" in row for row in rows) else ""
    note = [NOTES[case], ""] if case in NOTES else []
    return lines + ["::", ""] + ["   " + text for text in summary + rows] + [""] + note, missed


def main(only):
    # names of cases or benches run only those; --doc rewrites the document alone
    chosen = [job for job in jobs() if not only or job[3] in only or job[0] in only]
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    if only != ["--doc"]:
        with ThreadPoolExecutor(WORKERS) as pool:
            list(pool.map(run, chosen))

    described = {case: text for case, _, _, text in CASES + RAMPS}
    lines = ["Crossings", "=========", "",
             "Generated by crossings/run.py (`make crossings`) from the runs it lists. Each is",
             "`signoff sim` on crossings/sasxo.toml, which adds the two corners of passives against",
             "transistors to signoff/sasxo.toml, so the four drawn blocks are simulated from their",
             "extraction and the slicer from its schematic. A row named below is judged against",
             "the specification's limit at that crossing, which the specification does not require.",
             ""]
    sections, missed, empty = [], [], []
    for job in jobs():
        text, outcome = section(job, described)
        sections += text
        if outcome == "missed":
            missed.append(f"{job[0]}, {job[3]}")
        elif outcome:
            empty.append(f"{job[0]}, {job[3]}")
    lines += ["signoff sim words each verdict 'on the schematic'; the blocks it names as schematics in",
              "its closing line are the slicer and the output buffer alone.", "",
              "An earlier cut of the detector follower's enable path missed enable_follower_stress at",
              "ss, -40 C, 1.98 V and bias_stability at three crossings (design failures, 'Follower",
              "stressed as it comes out of disable'). signoff/sasxo.toml keeps two of those cases as",
              "rows of its own, enable_follower_stress_ss_high and bias_stability_ff_low. The runs of",
              "restart and powerup print those rows too, at the run's own crossing, and run the row's",
              "supply as well.", ""]
    lines += ["A row was missed in: " + ("; ".join(missed) if missed else "none of the runs that finished") + ".", ""]
    if empty:
        lines += ["These runs have no figure, because they were not run or did not finish: " + "; ".join(empty) + ".", ""]
    lines += sections
    with open(os.path.join(ROOT, "doc", "crossings.rst"), "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")
    print(f"{len(jobs())} runs listed, {len(missed)} with a row missed, {len(empty)} with no figure; see doc/crossings.rst")


if __name__ == "__main__":
    main(sys.argv[1:])
