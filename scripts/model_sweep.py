#!/usr/bin/env python3
# ==============================================================================
# model_sweep.py  gain error of the model over the input range
# ==============================================================================
"""Runs the real-number model from 0 to 50 mV in 1 mV steps at each corner,
with the parameters that a model bench run wrote, and writes the gain error
against output as CSV."""

import argparse
import sys
from pathlib import Path

import model_bench as bench

INPUTS_MV = range(0, 51)
IDEAL_GAIN = 10.0


def gain_error_pct(vin, vout):
    """Output against the ideal 10 V/V, in percent; None at zero input."""
    if vin == 0:
        return None
    return (vout / (IDEAL_GAIN * vin) - 1.0) * 100.0


def sweep(parameters, folder):
    """Return [(vin_mv, vout_mv, error_pct)] over INPUTS_MV."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = bench.compile_model(parameters, folder)
    rows = []
    for vin_mv in INPUTS_MV:
        _, vout = bench.simulate_model(binary, folder, vin_mv * 1e-3)
        rows.append((vin_mv, vout * 1e3, gain_error_pct(vin_mv * 1e-3, vout)))
    return rows


def format_rows(corner, rows):
    lines = []
    for vin_mv, vout_mv, error in rows:
        error_text = "" if error is None else f"{error:.5f}"
        lines.append(f"{corner},{vin_mv},{vout_mv:.5f},{error_text}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", nargs="+", metavar="CORNER=FILE",
                        help="corner and the model_params.txt of its model bench run")
    parser.add_argument("--work", type=Path, default=Path("build/model_sweep"))
    parser.add_argument("--source", required=True, help="run that made the parameters")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    lines = [
        "# Gain error of the real-number model against output, 10 V/V ideal",
        f"# parameters from {args.source}",
        "# input 0 to 50 mV in 1 mV steps, settled output over two whole chop periods;",
        "# the gain error is left empty at 0 mV input, where the output is the offset alone",
        "corner,vin_mv,vout_mv,gain_error_pct",
    ]
    try:
        for item in args.params:
            corner, _, path = item.partition("=")
            if not corner or not path:
                raise bench.BenchError(f"'{item}' is not CORNER=FILE")
            parameters = bench.read_parameters(path)
            rows = sweep(parameters, (args.work / corner).resolve())
            lines += format_rows(corner, rows)
    except (bench.BenchError, OSError) as failure:
        print(f"model_sweep: {failure}", file=sys.stderr)
        return 1

    args.output.write_text("\n".join(lines) + "\n")
    print(f"model_sweep: {len(lines) - 5} rows in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
