"""Logic bench command"""

import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from towlok import logic_bench  # noqa: E402

HERE = Path(__file__).resolve().parent
TOP = "towlok_logic"
RESET_TEST = [sys.executable, "-m", "towlok.logic_reset"]
SEED = 1


class BenchFailure(RuntimeError):
    pass


def sources():
    rtl = ROOT / "rtl"
    package = rtl / "towlok_pkg.sv"
    others = sorted(path for path in rtl.glob("*.sv") if path != package)
    if not package.exists() or not others:
        raise BenchFailure("rtl/ lacks towlok_pkg.sv or the logic's sources")
    return [package] + others


def simulate(out, calibration, includes):
    """Build the RTL and run every case; runs in a child process whose output the parent filters."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sources(), includes=[ROOT / "rtl", *includes], hdl_toplevel=TOP, build_dir=out / "build",
                 timescale=("1ns", "1ps"), always=True)
    environment = {
        "LOGIC_BENCH_RESULTS": str(out / "results.jsonl"),
        "LOGIC_BENCH_CALIBRATION": str(calibration),
        "PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")]),
    }
    runner.test(test_module="test_logic", hdl_toplevel=TOP, build_dir=out / "build", test_dir=out,
                seed=SEED, extra_env=environment, results_xml=str(out / "results.xml"))


def run_cases(out, calibration, includes):
    results = out / "results.jsonl"
    results.unlink(missing_ok=True)
    log = out / "simulation.log"
    command = [sys.executable, str(Path(__file__).resolve()), "--simulate", "--out", str(out),
               "--calibration", str(calibration)] + [f"--include={folder}" for folder in includes]
    print("logic bench: building the RTL and running the cases in Icarus", flush=True)
    with open(log, "w") as record:
        child = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in child.stdout:
            record.write(line)
            if line.startswith("logic "):
                print(line.rstrip(), flush=True)
        status = child.wait()
    if status != 0:
        tail = log.read_text().splitlines()[-30:]
        raise BenchFailure(f"the simulation ended with status {status}; last lines of {log}:\n" + "\n".join(tail))
    return tally(results)


def tally(results):
    """Failed checks of every planned case; a case that did not report its end is a bench failure."""
    if not results.exists():
        raise BenchFailure(f"{results} was not written")
    plan, ended, failed, checks = None, set(), {}, {}
    for number, line in enumerate(results.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            raise BenchFailure(f"{results}:{number} is not JSON: {line!r}") from None
        if "plan" in entry:
            plan = entry["plan"]
        elif entry.get("end"):
            ended.add(entry["case"])
        elif "check" in entry and "passed" in entry:
            checks[entry["case"]] = checks.get(entry["case"], 0) + 1
            failed[entry["case"]] = failed.get(entry["case"], 0) + (not entry["passed"])
        else:
            raise BenchFailure(f"{results}:{number} is not a check: {line!r}")
    if not plan:
        raise BenchFailure("the cases' plan was not written")
    missing = [case for case in plan if case not in ended]
    if missing:
        raise BenchFailure(f"cases without an end: {missing}")
    empty = [case for case in plan if not checks.get(case)]
    if empty:
        raise BenchFailure(f"cases that checked nothing: {empty}")
    return plan, checks, failed


def reset_test(out):
    """Unknown outputs after reset, from the logic's own reset test in its own folder."""
    folder = out / "reset"
    folder.mkdir(exist_ok=True)
    result = subprocess.run(RESET_TEST, cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    for line in result.stdout.splitlines():
        if not line.strip().startswith("reset_unknown"):
            print(line, flush=True)
    if result.returncode != 0:
        raise BenchFailure(f"the reset test ended with status {result.returncode}:\n{result.stderr[-2000:]}")
    return logic_bench.figure(result.stdout, "reset_unknown")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_bench")))
    parser.add_argument("--calibration", type=Path, default=ROOT / "towlok/calibration.json")
    parser.add_argument("--include", type=Path, action="append", default=[],
                        help="another include folder for the RTL, searched after rtl/")
    parser.add_argument("--simulate", action="store_true", help=argparse.SUPPRESS)
    arguments = parser.parse_args()
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    if arguments.simulate:
        simulate(out, arguments.calibration.resolve(), [folder.resolve() for folder in arguments.include])
        return 0

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchFailure(f"{tool} is not on the PATH")
        logic_bench.read_calibration(arguments.calibration)
        unknown = reset_test(out)
        plan, checks, failed = run_cases(out, arguments.calibration.resolve(),
                                         [folder.resolve() for folder in arguments.include])
    except (BenchFailure, logic_bench.BenchError, OSError, KeyError, ValueError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    for case in plan:
        print(f"logic case {case}: {checks[case]} checks, {failed[case]} failed")
    print(f"failures = {sum(failed.values())}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
