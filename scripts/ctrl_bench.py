#!/usr/bin/env python3
# ============================================================================
# ctrl_bench.py  Runs the controller testbench around the model
# ============================================================================
# Prints failures and checks from the testbench. Works in $SIGNOFF_DIR, else
# build/ctrl_bench. A failed check is reported in failures; a compile error,
# a crash or a run without its end line ends the script with exit status 1.

import os
import re
import shutil
import subprocess
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/glodub_clock_gate.sv", "rtl/glodub_ctrl.sv", "model/glodub.sv",
           "tests/ctrl/ctrl_bench.sv"]
FINISH  = "ctrl_bench finished"
TIMEOUT = 600


class BenchError(Exception):
    pass


def run(command, log, folder=None):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                    cwd=folder, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT} s, see {log}")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")


def main():
    os.chdir(ROOT)
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "ctrl_bench")
    os.makedirs(folder, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    for path in SOURCES:
        if not os.path.isfile(path):
            raise BenchError(f"missing file: {path}")

    # ------------------------------------------------------------------------
    # Compile and run
    # ------------------------------------------------------------------------

    program = os.path.abspath(os.path.join(folder, "ctrl_bench.vvp"))
    log     = os.path.join(folder, "ctrl_bench.log")
    for path in (program, log):
        if os.path.exists(path):
            os.remove(path)

    run(["iverilog", "-g2012", "-o", program, *SOURCES], os.path.join(folder, "ctrl_bench_compile.log"))
    run(["vvp", "-n", program], log, folder)

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------

    text = open(log).read()
    if FINISH not in text:
        raise BenchError(f"the testbench did not reach its end, see {log}")
    figures = {}
    for name in ("failures", "checks"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the testbench printed {len(found)} lines of {name}, see {log}")
        figures[name] = int(found[0])
    if figures["checks"] == 0:
        raise BenchError("the testbench made no check")

    failed = [line for line in text.splitlines() if line.startswith("FAIL")]
    for line in failed[:20]:
        print(line)
    if len(failed) > 20:
        print(f"{len(failed) - 20} more failed checks in {log}")

    print(f"failures = {figures['failures']}")
    print(f"checks = {figures['checks']}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        sys.exit(1)
