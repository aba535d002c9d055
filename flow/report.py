import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DESIGN_PATH = Path("sky130hd") / "osc_check" / "base"

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def parse_number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{where}: '{text}' is not a number")
    return float(text)


def split_sections(text, where):
    sections = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in sections:
                raise ReportError(f"{where}: section '{name}' appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
        elif line.strip():
            raise ReportError(f"{where}: text before the first section: '{line}'")
    if "end" not in sections:
        raise ReportError(f"{where}: the report is cut short (no end section)")
    return sections


def group_slacks(lines, where):
    # slack_only table: a heading, a ruled line, then one line per path group
    slacks = {}
    for line in lines:
        fields = line.split()
        if not fields or fields == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        if len(fields) != 2:
            raise ReportError(f"{where}: unreadable line '{line.strip()}'")
        slacks[fields[0]] = parse_number(fields[1], where)
    if not slacks:
        raise ReportError(f"{where}: no path group has a slack")
    return slacks


def corner_slacks(text, where="corner slack report"):
    sections = split_sections(text, where)
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            name = f"{corner} {check}"
            if name not in sections:
                raise ReportError(f"{where}: section '{name}' is missing")
            worst[corner, check] = min(group_slacks(sections[name], f"{where}, {name}").values())
    if "check_setup" not in sections:
        raise ReportError(f"{where}: section 'check_setup' is missing")
    warnings = [line.strip() for line in sections["check_setup"] if line.strip()]
    if warnings:
        raise ReportError(f"{where}: check_setup is not clean: " + "; ".join(warnings))
    return worst


def worst_slacks(slacks):
    setup = min(slacks[corner, "setup"] for corner in CORNERS)
    hold = min(slacks[corner, "hold"] for corner in CORNERS)
    return setup, hold


def last_count(text, pattern, what, where):
    counts = re.findall(pattern, text)
    if not counts:
        raise ReportError(f"{where}: no {what} count")
    value = parse_number(counts[-1], f"{where}, {what}")
    if value != int(value) or value < 0:
        raise ReportError(f"{where}: {what} count '{counts[-1]}' is not a count")
    return int(value)


def route_violations(log, where="route log"):
    # the last count of each kind belongs to the final routing pass
    drc = last_count(log, r"(?m)\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$",
                     "routing violation", where)
    antenna = last_count(log, r"\[INFO ANT-0002\] Found (\S+) net violations",
                         "antenna violation", where)
    return drc, antenna


def drc_report_count(text):
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def figures(work):
    work = Path(work)
    reports = work / "reports" / DESIGN_PATH
    logs = work / "logs" / DESIGN_PATH
    results = work / "results" / DESIGN_PATH

    if not (results / "6_final.odb").is_file():
        raise ReportError(f"{results / '6_final.odb'} is missing, so the flow did not finish")

    slacks = corner_slacks(read_text(reports / "6_corner_slack.rpt"),
                           str(reports / "6_corner_slack.rpt"))
    for (corner, check), slack in slacks.items():
        print(f"{corner} {check} slack {slack:.4f} ns", file=sys.stderr)
    setup, hold = worst_slacks(slacks)
    drc, antenna = route_violations(read_text(logs / "5_2_route.log"), str(logs / "5_2_route.log"))
    drc = max(drc, drc_report_count(read_text(reports / "5_route_drc.rpt")))
    print(f"routing violations {drc}, antenna violations {antenna}", file=sys.stderr)
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": drc + antenna}


def main(argv):
    if len(argv) != 2:
        print("usage: report.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
