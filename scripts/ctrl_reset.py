#!/usr/bin/env python3
# ============================================================================
# ctrl_reset.py  Controller reset test on the RTL and the netlist
# ============================================================================
# Prints unknown_outputs, the output samples found X or Z after reset, summed
# over both runs. Works in $SIGNOFF_DIR, else build/ctrl_reset. Any step that
# cannot run or be read ends the script with exit status 1.

import os
import re
import shutil
import subprocess
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH   = "tests/ctrl/ctrl_reset_tb.sv"
RTL     = ["rtl/glodub_clock_gate.sv", "rtl/glodub_ctrl.sv"]
FINISH  = "ctrl_reset_tb finished"
FIGURES = ("unknown_outputs", "unknown_before_reset", "samples")
TIMEOUT = 600

# Clock, delay, low-power and zero-strength cells are kept out as in
# scripts/map_ctrl.sh, so the netlist has the cells of cells/glodub_ctrl.spice.
AVOID = "-dont_use *__clk* -dont_use *__dly* -dont_use *__lpflow_* -dont_use *__probe* -dont_use *_0"


class TestError(Exception):
    pass


def run(command, log, environment=None):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                    env=environment, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TestError(f"{command[0]} timed out after {TIMEOUT} s, see {log}")
    if result.returncode != 0:
        raise TestError(f"{command[0]} exited with {result.returncode}, see {log}")


# ----------------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------------

def kit_files():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TestError("PDK_ROOT is not set")
    library = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd")
    files = {
        "liberty":    os.path.join(library, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"),
        "primitives": os.path.join(library, "verilog", "primitives.v"),
        "cells":      os.path.join(library, "verilog", "sky130_fd_sc_hd.v"),
    }
    for path in files.values():
        if not os.path.isfile(path):
            raise TestError(f"kit file missing: {path}")
    return files


def check_setup():
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            raise TestError(f"missing tool: {tool}")
    for path in RTL + [BENCH]:
        if not os.path.isfile(path):
            raise TestError(f"missing file: {path}")


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

def synthesise(kit, folder):
    netlist = os.path.join(folder, "glodub_ctrl_netlist.v")
    if os.path.exists(netlist):
        os.remove(netlist)

    script = f"""
      read_liberty -lib {kit['liberty']}
      read_slang -D SYNTHESIS {' '.join(RTL)} --top glodub_ctrl
      synth -top glodub_ctrl -flatten
      dfflibmap -liberty {kit['liberty']}
      abc -liberty {kit['liberty']} {AVOID}
      opt_clean -purge
      write_verilog -noattr {netlist}
    """
    # abc writes its scratch files under TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    run(["yosys", "-q", "-p", script], os.path.join(folder, "yosys.log"), environment)

    try:
        text = open(netlist).read()
    except OSError:
        raise TestError(f"Yosys wrote no netlist {netlist}")
    if "module glodub_ctrl" not in text:
        raise TestError(f"{netlist} holds no module glodub_ctrl")
    cells = len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s", text, re.MULTILINE))
    if cells == 0:
        raise TestError(f"{netlist} holds no kit cell")
    return netlist, cells


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(name, sources, options, folder):
    program = os.path.join(folder, f"{name}.vvp")
    log     = os.path.join(folder, f"{name}.log")
    trace   = os.path.join(folder, f"{name}.trace")
    for path in (program, log, trace):
        if os.path.exists(path):
            os.remove(path)

    run(["iverilog", "-g2012", *options, "-o", program, *sources],
        os.path.join(folder, f"{name}_compile.log"))
    run(["vvp", "-n", program, f"+trace={trace}"], log)

    text = open(log).read()
    if FINISH not in text:
        raise TestError(f"{name} run did not reach its end, see {log}")
    figures = {}
    for figure in FIGURES:
        found = re.findall(rf"^{figure} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise TestError(f"{name} run printed {len(found)} lines of {figure}, see {log}")
        figures[figure] = int(found[0])

    # Unknowns before reset show that the flops really started unknown
    if figures["unknown_before_reset"] == 0:
        raise TestError(f"{name} run shows no unknown output before reset, "
                        f"so the flops did not start unknown")
    if figures["samples"] == 0:
        raise TestError(f"{name} run took no sample")

    for line in text.splitlines():
        if line.startswith("unknown output"):
            print(f"{name}: {line}")

    try:
        figures["trace"] = open(trace).read().splitlines()
    except OSError:
        raise TestError(f"{name} run wrote no trace {trace}")
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    os.chdir(ROOT)
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "ctrl_reset")
    os.makedirs(folder, exist_ok=True)

    check_setup()
    kit = kit_files()
    netlist, cells = synthesise(kit, folder)

    rtl = simulate("rtl", RTL + [BENCH], [], folder)

    # FUNCTIONAL drops the timing checks, and UNIT_DELAY gives every flop and
    # latch a 1 ns delay so that no flop races the gated clock.
    gates = simulate("netlist", [BENCH, netlist, kit["primitives"], kit["cells"]],
                     ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], folder)

    if len(rtl["trace"]) != len(gates["trace"]):
        raise TestError("the RTL and netlist traces differ in length")
    mismatches = sum(a != b for a, b in zip(rtl["trace"], gates["trace"]))

    print(f"unknown_outputs = {rtl['unknown_outputs'] + gates['unknown_outputs']}")
    print(f"unknown_outputs_rtl = {rtl['unknown_outputs']}")
    print(f"unknown_outputs_netlist = {gates['unknown_outputs']}")
    print(f"samples = {rtl['samples'] + gates['samples']}")
    print(f"netlist_mismatches = {mismatches}")
    print(f"netlist_cells = {cells}")


if __name__ == "__main__":
    try:
        main()
    except TestError as error:
        print(f"ctrl_reset: {error}", file=sys.stderr)
        sys.exit(1)
