"""Reset test of the logic in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/towlok_pkg.sv", "rtl/towlok_fb_domain.sv", "rtl/towlok_logic.sv"]
BENCH = "benches/logic/reset_test.sv"
MODES = {"dead": [], "running": ["+fb_running"]}

CHECK = re.compile(r"^check (\w+) unknown (\d+)$")
DONE = re.compile(r"^done fb=(\w+) checks (\d+)$")
FINISH = re.compile(r"^\S+: \$finish called at \d+ \(\w+\)$")


class ResetTestError(RuntimeError):
    pass


def unknown_bits(text, mode):
    """Sum of the unknown output bits over the checks of one run; every line must be understood."""
    total = 0
    checks = 0
    done = None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        check = CHECK.match(line)
        end = DONE.match(line)
        if check and done is None:
            total += int(check.group(2))
            checks += 1
        elif end and done is None:
            done = end
        else:
            raise ResetTestError(f"unexpected line in the fb={mode} run: {line!r}")
    if done is None:
        raise ResetTestError(f"the fb={mode} run did not finish")
    if done.group(1) != mode:
        raise ResetTestError(f"the run reports fb={done.group(1)}, expected fb={mode}")
    if checks == 0 or checks != int(done.group(2)):
        raise ResetTestError(f"the fb={mode} run printed {checks} checks of {done.group(2)}")
    return total


def compile_bench(folder, include, root=ROOT):
    image = Path(folder) / "reset_test.vvp"
    command = ["iverilog", "-g2012", "-I", str(include), "-o", str(image),
               *(str(Path(root) / name) for name in RTL), str(ROOT / BENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def run(folder, include=ROOT / "rtl", root=ROOT):
    """Unknown output bits over both fb cases, printing each case as it finishes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    print("reset test: compiling", flush=True)
    image = compile_bench(folder, include, root)
    total = 0
    for mode, arguments in MODES.items():
        result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
        (folder / f"reset_test_{mode}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or result.stderr.strip():
            raise ResetTestError(f"vvp failed in the fb={mode} run:\n{result.stdout}{result.stderr}")
        count = unknown_bits(result.stdout, mode)
        print(f"reset test fb={mode}: {count} unknown bits", flush=True)
        total += count
    return total


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/reset"))
    include = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "rtl"
    try:
        total = run(folder, include)
    except (ResetTestError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
