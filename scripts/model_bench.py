#!/usr/bin/env python3
# ==============================================================================
# model_bench.py  model parameters from block runs, step comparison
# ==============================================================================
"""Model bench of pewtersense, run by signoff once for each corner."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = [DECKS / "step_tb.sv", ROOT / "model" / "pewtersense_model.sv",
                 ROOT / "rtl" / "controller.sv"]

# ------------------------------------------------------------------------------
# Step stimulus, the same in benches/model/step.sp
# ------------------------------------------------------------------------------
STEP_V = 10e-3
STEP_NS = 50e3
STOP_NS = 250e3
CHOP_PERIOD_NS = 50e3
WINDOW_START_NS = 150e3
WINDOW_PERIODS = 2

# ------------------------------------------------------------------------------
# Block decks and the figures each must print
# ------------------------------------------------------------------------------
BLOCK_RUNS = [
    ("fbnet", ["alpha_vv", "beta_vv", "gamma_vv"]),
    ("loop", ["aol_db", "loop_dc_db", "crossover_khz", "pm_deg"]),
    ("static", ["vout_zero_v", "vocm_v", "outp_high_v", "outn_low_v",
                "outp_low_v", "outn_high_v"]),
    ("offset", ["vout_shorted_v"]),
    ("settle", ["rrl_tau_us", "rrl_start_mv", "rrl_residue_mv"]),
]
STEP_RUN = ("step", ["vout_step_v"])

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_ERRORS = re.compile(r"error|timestep too small|aborted|failed|singular matrix|"
                        r"no such vector|not found|\bnan\b", re.IGNORECASE)


class BenchError(Exception):
    """A run, a measure or a parameter that cannot be trusted."""


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------
def check_log(text, source):
    """Raise on any line of a simulator log that reports a failure."""
    for line in text.splitlines():
        if LOG_ERRORS.search(line):
            raise BenchError(f"{source}: {line.strip()}")


def read_figures(text, names, source):
    """Return {name: value} for lines "name = number", exactly one of each."""
    figures = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise BenchError(f"{source}: {name} printed {len(found)} times, expected once")
        if not re.fullmatch(NUMBER, found[0]):
            raise BenchError(f"{source}: {name} = {found[0]} is not a number")
        value = float(found[0])
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} = {found[0]} is not finite")
        figures[name] = value
    return figures


def read_samples(text, source):
    """Return [(time_ns, value)] from lines "time value"."""
    samples = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise BenchError(f"{source}:{number}: unreadable sample '{line.strip()}'")
        samples.append((float(fields[0]), float(fields[1])))
    if not samples:
        raise BenchError(f"{source}: no samples")
    return samples


# ------------------------------------------------------------------------------
# Settled output and comparison
# ------------------------------------------------------------------------------
def whole_period_mean(samples, start, period, periods):
    """Mean of a sample-and-hold waveform over whole periods from start.

    Each sample holds until the next one, and the last for one more step. The
    window must be covered, with at least two samples in every period.
    """
    if period <= 0 or periods < 1:
        raise BenchError("window of no whole period")
    if len(samples) < 2:
        raise BenchError("fewer than two samples")
    stop = start + period * periods
    times = [time for time, _ in samples]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("sample times do not rise")
    ends = times[1:] + [2 * times[-1] - times[-2]]
    if times[0] > start or ends[-1] < stop:
        raise BenchError("samples do not cover the window")

    area = 0.0
    inside = 0
    for (time, value), held_to in zip(samples, ends):
        low = max(time, start)
        high = min(held_to, stop)
        if high > low:
            area += value * (high - low)
            if time >= start:
                inside += 1
    if inside < 2 * periods:
        raise BenchError("fewer than two samples a period in the window")
    return area / (stop - start)


def error_pct(model, transistor):
    """|model - transistor| over |transistor|, in percent."""
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor == 0:
        raise BenchError(f"no comparison of {model} with {transistor}")
    return abs(model - transistor) / abs(transistor) * 100.0


# ------------------------------------------------------------------------------
# Model parameters from block figures
# ------------------------------------------------------------------------------
def loop_fraction(aol_db, beta_vv):
    loop = 10.0 ** (aol_db / 20.0) * beta_vv
    return loop / (1.0 + loop)


def model_parameters(figures):
    """Model parameters from the block figures (names as the decks print)."""
    missing = [name for _, names in BLOCK_RUNS for name in names if name not in figures]
    if missing:
        raise BenchError(f"block figures missing: {', '.join(missing)}")

    beta = figures["beta_vv"]
    if not 0 < beta < 1:
        raise BenchError(f"feedback factor {beta} out of range")
    k_vv = figures["alpha_vv"] / beta
    gain = k_vv * loop_fraction(figures["aol_db"], beta)
    if not 1 < gain < 100:
        raise BenchError(f"closed-loop gain {gain} out of range")

    vout_low = (figures["outp_low_v"] + figures["outn_low_v"]) / 2
    vout_high = (figures["outp_high_v"] + figures["outn_high_v"]) / 2
    if not vout_low < vout_high:
        raise BenchError(f"swing limits {vout_low} and {vout_high} out of order")

    rrl_tau = figures["rrl_tau_us"]
    if not rrl_tau > 0:
        raise BenchError(f"ripple-loop time constant {rrl_tau} us out of range")
    if not figures["rrl_start_mv"] > 0:
        raise BenchError(f"ripple-loop start ripple {figures['rrl_start_mv']} mV out of range")
    rrl_residue = figures["rrl_residue_mv"] / figures["rrl_start_mv"]
    if not 0 <= rrl_residue < 1:
        raise BenchError(f"ripple-loop residue {rrl_residue} of the start out of range")

    return {
        "k_vv":                k_vv,
        "beta_vv":             beta,
        "step_ratio_vv":       -figures["gamma_vv"] / beta,
        "aol_db":              figures["aol_db"],
        "crossover_khz":       figures["crossover_khz"],
        "offset_uv":           figures["vout_shorted_v"] / gain * 1e6,
        "offset_unchopped_uv": figures["vout_zero_v"] / gain * 1e6,
        "rrl_tau_us":          rrl_tau,
        "rrl_residue":         rrl_residue,
        "vocm_offset_mv":      figures["vocm_v"] * 1e3,
        "vout_low_v":          vout_low,
        "vout_high_v":         vout_high,
        "time_step_ns":        100.0,
    }


def write_parameters(path, parameters, corner):
    lines = [f"# model parameters at {corner}, from the block runs of this invocation"]
    lines += [f"{name:<20} = {value:.9g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Return the parameters written by write_parameters, each checked."""
    text = Path(path).read_text()
    names = [line.split("=")[0].strip() for line in text.splitlines()
             if line.strip() and not line.startswith("#")]
    if not names:
        raise BenchError(f"{path}: no parameters")
    return read_figures(text, names, str(path))


# ------------------------------------------------------------------------------
# Simulator runs
# ------------------------------------------------------------------------------
def run_spice(name, figures, folder, header, netlist):
    template = (DECKS / f"{name}.sp").read_text()
    deck = (template.replace("$SIGNOFF_HEADER", header)
                    .replace("$SIGNOFF_NETLIST", netlist)
                    .replace("$ROOT", str(ROOT)))
    deck_path = folder / f"model_{name}.sp"
    log_path = folder / f"model_{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{deck_path.name}: ngspice exit {result.returncode} (see {log_path})")
    check_log(log, log_path.name)
    return read_figures(log, figures, log_path.name)


def compile_model(parameters, folder):
    overrides = [f"-Pstep_tb.{name}={value:.9g}" for name, value in parameters.items()]
    binary = folder / "model_step.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *overrides,
                             *map(str, MODEL_SOURCES)],
                            capture_output=True, text=True)
    (folder / "model_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog exit {result.returncode} (see model_compile.log)")
    return binary


def simulate_model(binary, folder, vin=STEP_V):
    """Return the model's gain and its settled output for an input step of vin."""
    sample_path = folder / "model_step.txt"
    sample_path.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", binary.name, f"+vin={vin!r}",
                             f"+step_ns={STEP_NS}", f"+stop_ns={STOP_NS}"],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "model_step.log").write_text(log)
    if result.returncode != 0 or "step_tb done" not in log:
        raise BenchError(f"vvp exit {result.returncode} (see model_step.log)")
    gain = read_figures(log, ["model_gain_vv"], "model_step.log")["model_gain_vv"]
    samples = read_samples(sample_path.read_text(), sample_path.name)
    settled = whole_period_mean(samples, WINDOW_START_NS, CHOP_PERIOD_NS, WINDOW_PERIODS)
    return gain, settled


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model_bench: {missing} is not set", file=sys.stderr)
        return 2

    try:
        figures = {}
        for name, names in BLOCK_RUNS:
            figures.update(run_spice(name, names, folder, header, netlist))
        parameters = model_parameters(figures)
        write_parameters(folder / "model_params.txt", parameters, corner)

        binary = compile_model(read_parameters(folder / "model_params.txt"), folder)
        model_gain, model_settled = simulate_model(binary, folder)
        spice_settled = run_spice(*STEP_RUN, folder, header, netlist)["vout_step_v"]
        error = error_pct(model_settled, spice_settled)
    except (BenchError, OSError) as failure:
        print(f"model_bench: {failure}", file=sys.stderr)
        return 1

    # figures
    print(f"gain_vv = {model_gain:.6f}")
    for name, value in parameters.items():
        if name != "time_step_ns":
            print(f"{name} = {value:.6g}")
    print(f"pm_deg = {figures['pm_deg']:.4g}")
    print(f"vout_model_mv = {model_settled * 1e3:.5f}")
    print(f"vout_spice_mv = {spice_settled * 1e3:.5f}")
    print(f"error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
