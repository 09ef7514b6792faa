#!/usr/bin/env python3
# ==============================================================================
# logic_bench.py  runs the controller's Icarus benches for sign-off
# ==============================================================================
"""Controller bench around the model and reset test, in Icarus, with their two figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = "model/pewtersense_model.sv"
RTL = "rtl/controller.sv"
BENCH = "verif/logic_tb.sv"
RESET = "verif/reset_tb.sv"

# Gate-level controller from Yosys in the run folder, because benches share no results
CELL_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
CELL_LIB = CELL_DIR + "/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_VERILOG = [CELL_DIR + "/verilog/sg13g2_stdcell.v", CELL_DIR + "/verilog/sg13g2_udp.v"]
DONT_USE = ["sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2"]

BENCH_SUMMARY = ("checks run", re.compile(r"^checks run: (\d+), failed: (\d+)$"))
RESET_SUMMARY = ("clocks checked", re.compile(r"^clocks checked: (\d+), unknown outputs: (\d+)$"))
SIMULATOR_ERROR = re.compile(r"(?i)^(error|fatal|vvp:|.*: error:|.*internal error)")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading the simulator's output
# ------------------------------------------------------------------------------
def read_summary(text, summary, marker, what):
    """The two counts of a bench's summary line, checked against its marked lines."""
    head, pattern = summary
    found = []
    marked = 0
    for line in text.splitlines():
        line = line.strip()
        if SIMULATOR_ERROR.match(line):
            raise BenchError(f"{what}: simulator error: {line}")
        if line.startswith(marker):
            marked += 1
        if line.startswith(head):
            match = pattern.match(line)
            if not match:
                raise BenchError(f"{what}: unreadable summary line: {line}")
            found.append((int(match.group(1)), int(match.group(2))))
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} summary lines, expected one")
    total, counted = found[0]
    if total == 0:
        raise BenchError(f"{what}: ran no check")
    if counted != marked:
        raise BenchError(f"{what}: summary counts {counted} but {marked} lines start with '{marker}'")
    if counted > total:
        raise BenchError(f"{what}: {counted} failed of {total}")
    return total, counted


def read_bench(text, what="logic_tb"):
    """Checks run and failed checks of the bench around the model."""
    return read_summary(text, BENCH_SUMMARY, "FAIL", what)


def read_reset(text, what="reset_tb"):
    """Clocks checked and unknown outputs of one reset run."""
    return read_summary(text, RESET_SUMMARY, "UNKNOWN", what)


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(folder, log).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (see {log}):\n{tail}")
    return result.stdout


def project_file(name):
    path = ROOT / name
    if not path.is_file():
        raise BenchError(f"{name} not found")
    return str(path)


def kit_file(pdk_root, name):
    path = Path(pdk_root, name)
    if not path.is_file():
        raise BenchError(f"kit file {path} not found")
    return str(path)


def synthesise(folder, pdk_root):
    liberty = kit_file(pdk_root, CELL_LIB)
    dont_use = " ".join("-dont_use " + cell for cell in DONT_USE)
    script = (f"read_liberty -lib {liberty}; read_slang {project_file(RTL)} --top controller; "
              f"synth -top controller -flatten; "
              f"dfflibmap -liberty {liberty} {dont_use}; "
              f"abc -liberty {liberty} {dont_use}; "
              f"hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; "
              f"opt_clean -purge; check -assert; "
              f"write_verilog -noattr -noexpr controller_gates.v")
    run(["yosys", "-q", "-p", script], folder, "synth.log")
    return str(Path(folder, "controller_gates.v"))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def echo(what, text, markers):
    for line in text.splitlines():
        if line.startswith(markers):
            print(f"{what}: {line}")


def designs(folder, pdk_root):
    """Sources of the controller as RTL and as the PDK's standard cells."""
    gates = synthesise(folder, pdk_root)
    return {
        "rtl": [project_file(RTL)],
        "gates": [gates] + [kit_file(pdk_root, name) for name in CELL_VERILOG],
    }


def bench_runs(folder, controllers):
    failed = 0
    for design, sources in controllers.items():
        what = f"logic_tb {design}"
        image = f"logic_{design}.vvp"
        run(["iverilog", "-g2012", "-o", image, project_file(BENCH), project_file(MODEL)] + sources,
            folder, f"logic_{design}.compile.log")
        text = run(["vvp", "-n", image], folder, f"logic_{design}.log")
        echo(what, text, ("FAIL", "NOTE"))
        total, count = read_bench(text, what)
        print(f"{what}: {total} checks run, {count} failed")
        failed += count
    return failed


def reset_runs(folder, controllers):
    unknown = 0
    for design, sources in controllers.items():
        image = f"reset_{design}.vvp"
        run(["iverilog", "-g2012", "-o", image, project_file(RESET)] + sources, folder, f"reset_{design}.compile.log")
        for late in (False, True):
            what = f"reset_tb {design}, TEST {'late' if late else 'from reset'}"
            log = f"reset_{design}{'_late' if late else ''}.log"
            text = run(["vvp", "-n", image] + (["+test_late"] if late else []), folder, log)
            echo(what, text, ("UNKNOWN",))
            clocks, count = read_reset(text, what)
            print(f"{what}: {clocks} clocks checked, {count} unknown outputs")
            unknown += count
    return unknown


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/logic"),
                        help="folder for the simulator's files (default $SIGNOFF_DIR)")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set")
        controllers = designs(folder, pdk_root)
        failed = bench_runs(folder, controllers)
        unknown = reset_runs(folder, controllers)
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
