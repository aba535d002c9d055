import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "osc_check.sv")
MODEL = os.path.join(ROOT, "model", "sasxo_model.sv")
MODEL_PARAMETERS = os.path.join(ROOT, "model", "tt.params")
BENCH = os.path.join(ROOT, "benches", "logic", "osc_check_tb.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "logic", "osc_check_reset_tb.sv")

# scenarios, the number of checks that each must log, and whether it runs the model
SCENARIOS = {
    "model": (19, True),
    "stop_restart": (6, False),
    "double": (1, False),
    "half": (1, False),
    "fast": (1, False),
    "dead": (1, False),
}
RESET_CHECKS = 4
JOBS = 2

CHECK = re.compile(r"(pass|fail) (\w+) (\d+\.\d+) (\S.*)")
NOTE = re.compile(r"note (\w+) (\S.*)")
UNKNOWNS = re.compile(r"reset_unknowns (\d+)")
SIMULATOR_ERROR = re.compile(r"error|fatal", re.IGNORECASE)


class BenchError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the log ({error})")


def read_log(path, name, expected_checks):
    """Failed checks in one testbench log, and the reset test's unknown outputs
    when name is reset. Every line must parse, the log must end with its marker
    and hold exactly the expected number of checks."""
    lines = read_lines(path)
    checks = failures = 0
    unknowns = None
    ended = False
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        if ended:
            raise BenchError(f"{where}: text after the end marker")
        if line == f"end {name}":
            ended = True
            continue
        match = CHECK.fullmatch(line)
        if match and match[2] == name:
            checks += 1
            failures += match[1] == "fail"
            continue
        if NOTE.fullmatch(line) and NOTE.fullmatch(line)[1] == name:
            continue
        match = UNKNOWNS.fullmatch(line)
        if match and name == "reset" and unknowns is None:
            unknowns = int(match[1])
            continue
        raise BenchError(f"{where}: unexpected line {line!r}")
    if not ended:
        raise BenchError(f"{path}: no end marker, so {name} did not finish")
    if checks != expected_checks:
        raise BenchError(f"{path}: {checks} checks logged, {expected_checks} expected")
    if name == "reset" and unknowns is None:
        raise BenchError(f"{path}: no count of unknown outputs")
    return failures, unknowns


def figures(folder):
    failures = 0
    for name, (expected, _) in SCENARIOS.items():
        failures += read_log(os.path.join(folder, f"logic_{name}.log"), name, expected)[0]
    reset_failures, unknowns = read_log(os.path.join(folder, "logic_reset.log"), "reset",
                                        RESET_CHECKS)
    return {"failures": failures + reset_failures, "reset_unknowns": unknowns}


def run(command, folder, output):
    with open(os.path.join(folder, output), "w") as handle:
        try:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"cannot run {command[0]} ({error})")
    with open(os.path.join(folder, output)) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited with {result.returncode}:\n{text}")
    errors = [line for line in text.splitlines() if SIMULATOR_ERROR.search(line)]
    if errors:
        raise BenchError(f"{output}: " + "\n".join(errors))


def simulate(folder):
    for path in (RTL, MODEL, MODEL_PARAMETERS, BENCH, RESET_BENCH):
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing")

    # compile
    model_bench = os.path.join(folder, "osc_check_tb.vvp")
    clock_bench = os.path.join(folder, "osc_check_clock_tb.vvp")
    reset_bench = os.path.join(folder, "osc_check_reset_tb.vvp")
    run(["iverilog", "-g2012", f'-DMODEL_PARAMETERS="{MODEL_PARAMETERS}"', "-o", model_bench,
         RTL, MODEL, BENCH], folder, "logic_compile.out")
    run(["iverilog", "-g2012", "-DBENCH_CLOCK_ONLY", "-o", clock_bench, RTL, BENCH], folder,
        "logic_clock_compile.out")
    run(["iverilog", "-g2012", "-o", reset_bench, RTL, RESET_BENCH], folder,
        "logic_reset_compile.out")

    # simulate, two at a time
    for name in [*SCENARIOS, "reset"]:
        log = os.path.join(folder, f"logic_{name}.log")
        if os.path.exists(log):
            os.remove(log)
    jobs = [(["vvp", "-n", model_bench if model else clock_bench, f"+scenario={name}",
              f"+log=logic_{name}.log"], f"logic_{name}.out")
            for name, (_, model) in SCENARIOS.items()]
    jobs.append((["vvp", "-n", reset_bench, "+log=logic_reset.log"], "logic_reset.out"))
    with ThreadPoolExecutor(JOBS) as pool:
        for result in [pool.submit(run, command, folder, output) for command, output in jobs]:
            result.result()


def main(arguments):
    read_only = arguments[:1] == ["--read"]
    if read_only:
        arguments = arguments[1:]
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("give a run folder or set SIGNOFF_DIR")
    folder = os.path.abspath(folder)
    if not read_only:
        os.makedirs(folder, exist_ok=True)
        simulate(folder)
    values = figures(folder)
    for name, value in values.items():
        print(f"{name} = {value}")
    if not read_only:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
