#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py  typical performance curves for the datasheet
# ==============================================================================

import argparse
import datetime
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plot_data import (PlotError, figures, phase_ripple, read_columns, read_sweep,  # noqa: E402
                       spread)

CONFIG = "signoff/pewtersense.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
MAX_PNG_BYTES = 100_000

AMP_INSTANCE = "xdut inp inn outp outn vref ibias clk chop_en step_on vdd 0 amp"
LOOP_SHORT   = "Vnoloop xdut.xcore.xrrl_vi xdut.xcore.xrrl_md 0"
KICK_STEP_US = 288
KICK_END_US  = 700


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(command, cwd, log, env=None):
    with open(log, "w") as out:
        code = subprocess.call(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=env)
    if code != 0:
        raise PlotError(f"{' '.join(command)} exited {code} (see {log})")
    return pathlib.Path(log).read_text()


def signoff_sim(root, work, bench, corner, extra=(), folder=None):
    """Runs one bench at one corner in a folder of its own and returns its figures."""
    folder = folder or f"{bench}.{corner}"
    out = work / folder
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "1"]
    command += list(extra)
    run(command, root, work / f"{folder}.log")
    if extra:
        return out, {}
    return out, figures((deck_folder(out, bench, corner) / "run.log").read_text())


def deck_folder(out, bench, corner):
    folder = out / "spec" / bench / corner
    if not (folder / "run.sp").is_file():
        raise PlotError(f"no deck written in {folder}")
    return folder


def rerun(folder, edits, name):
    """Reruns a deck that signoff wrote, with lines replaced or added, in a copy."""
    deck = (folder / "run.sp").read_text()
    for anchor, replacement in edits:
        if anchor not in deck:
            raise PlotError(f"{folder}/run.sp has no line '{anchor}'")
        deck = deck.replace(anchor, replacement, 1)
    plot_deck = folder / f"{name}.sp"
    plot_deck.write_text(deck)

    # The kit's OSDI models are loaded by its .spiceinit, read from the run folder
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    log = run(["ngspice", "-b", plot_deck.name], folder, folder / f"{name}.log", env)
    if re.search(r"^\s*Error", log, re.M):
        raise PlotError(f"ngspice error in {folder}/{name}.log")
    return log


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
def loop_gain(root, work, doc, record):
    fig, (ax_gain, ax_phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in CORNERS:
        out, found = signoff_sim(root, work, "stability", corner)
        folder = deck_folder(out, "stability", corner)
        rerun(folder, [("print pm_diff_deg", "print pm_diff_deg\nwrdata loop_diff.txt loop_db loop_deg")],
              "plot")
        frequency, (gain_db, phase_deg) = read_columns(folder / "loop_diff.txt", 2)
        margin = found["pm_diff_deg"][0]
        ax_gain.semilogx(frequency, gain_db, color=COLOURS[corner], label=f"{corner}, PM {margin:.1f} deg")
        ax_phase.semilogx(frequency, phase_deg, color=COLOURS[corner])
        record.append(f"loop_gain.png  stability at {corner}: pm_diff_deg {margin:.1f}, "
                      f"pm_cmfb1_deg {found['pm_cmfb1_deg'][0]:.1f}, pm_cmfb2_deg {found['pm_cmfb2_deg'][0]:.1f}")
    ax_gain.axhline(0, color="grey", linewidth=0.6)
    ax_gain.set_xlim(10, 10e6)
    ax_gain.set_ylim(-60, 80)
    ax_phase.set_ylim(-270, 10)
    ax_gain.set_ylabel("Loop gain (dB)")
    ax_gain.legend(fontsize=8)
    ax_gain.grid(True, which="both", linewidth=0.3)
    ax_phase.set_ylabel("Loop phase (deg)")
    ax_phase.set_xlabel("Frequency (Hz)")
    ax_phase.grid(True, which="both", linewidth=0.3)
    fig.suptitle("Differential loop gain, choppers static, extracted core", fontsize=10)
    save(fig, doc / "loop_gain.png")


def noise_spectrum(root, work, doc, record):
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        out, found = signoff_sim(root, work, "noise", corner)
        folder = deck_folder(out, "noise", corner)
        sweep = "noise v(outp,outn) vinp dec 10 100 1meg\nsetplot noise1\nwrdata noise.txt inoise_spectrum"
        rerun(folder, [("noise v(outp,outn) vinp lin 2 20k 100k", sweep), ("print vn_chop_nv", ""),
                        ("print vn_nv", "")], "plot")
        frequency, (density,) = read_columns(folder / "noise.txt", 1)
        ax.loglog(frequency, [value * 1e9 for value in density], color=COLOURS[corner],
                  label=f"{corner}, {found['vn_nv'][0]:.1f} nV/rtHz at 100 kHz")
        record.append(f"noise.png  noise at {corner}: vn_nv {found['vn_nv'][0]:.1f} at 100 kHz")
    ax.axhline(60, color="grey", linestyle="--", linewidth=0.8, label="60 nV/rtHz")
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("Input-referred noise (nV/rtHz)")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8)
    ax.set_title(".noise estimate, choppers held in one phase, extracted core", fontsize=10)
    save(fig, doc / "noise.png")


def chopped_output(root, work, doc, record):
    out, found = signoff_sim(root, work, "main", "tt")
    folder = deck_folder(out, "main", "tt")
    rerun(folder, [("let vdiff = v(outp) - v(outn)",
                    "let vdiff = v(outp) - v(outn)\nwrdata chopped.txt vdiff")], "plot")
    time, (vdiff,) = read_columns(folder / "chopped.txt", 1)
    window = [(t * 1e6, v * 1e3) for t, v in zip(time, vdiff) if 340e-6 <= t <= 500e-6]
    if not window:
        raise PlotError("the main bench wrote no samples from 340 to 500 us")
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.plot([point[0] for point in window], [point[1] for point in window], linewidth=0.7,
            label="OUTP - OUTN")
    ax.axhline(found["vout_mv"][0], color="tab:red", linestyle="--", linewidth=0.8,
               label=f"mean over 300 to 500 us, {found['vout_mv'][0]:.2f} mV")
    ax.set_xlabel("Time (us)")
    ax.set_ylabel("Differential output (mV)")
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=8)
    ax.set_title("Chopped output, 25 mV input, tt, whole circuit, extracted core", fontsize=10)
    save(fig, doc / "chopped_output.png")
    record.append(f"chopped_output.png  main at tt: vout_mv {found['vout_mv'][0]:.2f}, "
                  f"idd_ua {found['idd_ua'][0]:.2f}")


def offset_samples(root, work, doc, record, samples, jobs):
    out, _ = signoff_sim(root, work, "offset", "tt", ["--samples", str(samples), "-j", str(jobs)])
    low, high = [], []
    for sample in range(1, samples + 1):
        log = out / "spec" / "offset" / f"tt_sample_{sample}" / "run.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        found = figures(log.read_text())
        if "vos_uv" not in found or "vos_high_uv" not in found:
            raise PlotError(f"{log} prints no offset")
        low.append(found["vos_uv"][0])
        high.append(found["vos_high_uv"][0])
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    index = list(range(1, samples + 1))
    ax.plot(index, low, "o", markersize=4, label=f"0 V common mode, mean +- 3 sigma {span(low)}")
    ax.plot(index, high, "s", markersize=4, label=f"0.2 V common mode, mean +- 3 sigma {span(high)}")
    for limit in (-100, 100):
        ax.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    ax.set_xlabel("Mismatch sample")
    ax.set_ylabel("Input offset (uV)")
    ax.set_ylim(-110, 110)
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=8)
    ax.set_title(f"Untrimmed offset of {samples} mismatch samples, tt, extracted core", fontsize=10)
    save(fig, doc / "offset_samples.png")
    record.append(f"offset_samples.png  offset at tt, {samples} samples: mean +- 3 sigma "
                  f"{span(low)} at 0 V, {span(high)} at 0.2 V")


def test_sequence(root, work, doc, record):
    out, found = signoff_sim(root, work, "step", "tt")
    folder = deck_folder(out, "step", "tt")
    saved = "save v(outp) v(outn) v(read_off) v(read_on)"
    probes = "v(test) v(xdut.chop_en) v(xdut.step_on) v(read_off) v(read_on) vstep"
    rerun(folder, [(saved, saved + " v(test) v(xdut.chop_en) v(xdut.step_on)"),
                   ("let vstep = v(outn) - v(outp)",
                    f"let vstep = v(outn) - v(outp)\nwrdata sequence.txt {probes}")], "plot")
    time, (test, chop_en, step_on, read_off, read_on, vstep) = read_columns(folder / "sequence.txt", 6)
    time_us = [t * 1e6 for t in time]
    fig, (ax_logic, ax_out) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                           gridspec_kw={"height_ratios": [1.3, 1]})
    traces = [("TEST", test), ("chop_en", chop_en), ("step_on", step_on),
              ("READ_OFF", read_off), ("READ_ON", read_on)]
    supply = max(max(trace) for _, trace in traces)
    for row, (label, trace) in enumerate(traces):
        offset = 1.5 * (len(traces) - 1 - row)
        ax_logic.plot(time_us, [offset + value / supply for value in trace], linewidth=0.8)
        ax_logic.text(-15, offset + 0.3, label, fontsize=7, ha="right")
    ax_logic.set_yticks([])
    ax_logic.set_xlim(-130, time_us[-1])
    ax_out.plot(time_us, [value * 1e3 for value in vstep], linewidth=0.7)
    ax_out.set_ylabel("OUTN - OUTP (mV)")
    ax_out.set_xlabel("Time (us)")
    ax_out.grid(True, linewidth=0.3)
    steps = ", ".join(f"{value:.2f}" for value in found["step_mv"])
    fig.suptitle(f"Test sequence at 0 and 50 mV input, tt, step_mv {steps}", fontsize=10)
    save(fig, doc / "test_sequence.png")
    record.append(f"test_sequence.png  step at tt: step_mv {steps}")


def gain_error(doc, record, sweep):
    curves = read_sweep(sweep)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for corner, (output_mv, error_pct) in curves.items():
        ax.plot(output_mv, error_pct, color=COLOURS.get(corner), label=corner)
    ax.set_xlabel("Differential output (mV)")
    ax.set_ylabel("Gain error (%)")
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=8)
    ax.set_title("Closed-loop gain error against output, model", fontsize=10)
    save(fig, doc / "gain_error.png")
    record.append(f"gain_error.png  model sweep record {sweep}")


def ripple_loop(root, work, doc, record, samples, jobs):
    # own folder, so that the offset curve can run beside it
    out, _ = signoff_sim(root, work, "offset", "tt", ["--samples", str(samples), "-j", str(jobs)],
                         folder="offset_ripple.tt")
    folders = [out / "spec" / "offset" / f"tt_sample_{sample}" for sample in range(1, samples + 1)]
    with_loop = []
    for folder in folders:
        found = figures((folder / "run.log").read_text()) if (folder / "run.log").is_file() else {}
        if "ripple_mv" not in found:
            raise PlotError(f"{folder}/run.log prints no ripple")
        with_loop.append(found["ripple_mv"][0])

    # Without the loop the ripple is steady once the supply ramp has settled, so each sample is
    # screened over 100 to 200 us to keep the reruns short.
    def screen(folder):
        rerun(folder, [(AMP_INSTANCE, f"{AMP_INSTANCE}\n{LOOP_SHORT}"),
                       ("tran 50n 450u 0 500n",
                        "tran 50n 200u 0 500n\nlet vdiff = v(outp) - v(outn)\n"
                        "wrdata screen.txt vdiff\nquit")], "screen")
        time, (vdiff,) = read_columns(folder / "screen.txt", 1)
        return abs(sum(phase_ripple(time, vdiff, [2, 3])) / 2) * 1e3

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        screened = list(pool.map(screen, folders))
    chosen = max(range(samples), key=lambda index: screened[index])
    folder = folders[chosen]

    # chosen sample in full, with and without the loop
    def full(name):
        edits = [(AMP_INSTANCE, f"{AMP_INSTANCE}\n{LOOP_SHORT}")] if name == "noloop" else []
        log = rerun(folder, edits + [("let vdiff = v(outp) - v(outn)",
                                      f"let vdiff = v(outp) - v(outn)\nwrdata {name}.txt vdiff")], name)
        found = figures(log)
        if "ripple_mv" not in found:
            raise PlotError(f"{folder}/{name}.log prints no ripple")
        time, (vdiff,) = read_columns(folder / f"{name}.txt", 1)
        return found["ripple_mv"][0], time, vdiff

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        traces = dict(zip(("loop", "noloop"), pool.map(full, ("loop", "noloop"))))

    # the rerun with the loop must repeat the sample's own draw
    if abs(traces["loop"][0] - with_loop[chosen]) > 0.01 + 0.01 * with_loop[chosen]:
        raise PlotError(f"rerun of sample {chosen + 1} gives ripple_mv {traces['loop'][0]:.3f}, "
                        f"its run {with_loop[chosen]:.3f}")

    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    largest = 0
    for name, label, colour in (("noloop", "without loop", "tab:red"), ("loop", "with loop", "tab:blue")):
        ripple, time, vdiff = traces[name]
        window = [(t * 1e6, v * 1e3) for t, v in zip(time, vdiff) if 200e-6 <= t <= 400e-6]
        largest = max([largest] + [abs(point[1]) for point in window])
        ax.plot([point[0] for point in window], [point[1] for point in window], color=colour,
                linewidth=0.7, label=f"{label}, ripple_mv {ripple:.2f}")
    ax.set_xlim(200, 400)
    ax.set_ylim(-1.2 * largest, 1.6 * largest)
    ax.set_xlabel("Time (us)")
    ax.set_ylabel("OUTP - OUTN (mV)")
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=8, loc="upper center", ncol=2)
    ax.set_title(f"Inputs shorted at 0 V, mismatch sample {chosen + 1}, tt, 52 % duty, extracted core",
                 fontsize=10)
    save(fig, doc / "ripple_loop.png")
    record.append(f"ripple_loop.png  offset at tt, {samples} samples: sample {chosen + 1} has the largest "
                  f"ripple without the loop, {screened[chosen]:.2f} mV over 100 to 200 us in reruns to "
                  f"200 us with xrrl_vi shorted to xrrl_md")
    record.append(f"ripple_loop.png  offset at tt, sample {chosen + 1}: ripple_mv {traces['loop'][0]:.3f} "
                  f"with the loop and {traces['noloop'][0]:.2f} without it, {min(with_loop):.3f} to "
                  f"{max(with_loop):.3f} with the loop over the {samples} samples")


def ripple_kick(root, work, doc, record):
    step_period = KICK_STEP_US // 50
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    shown = []
    for corner in CORNERS:
        out, _ = signoff_sim(root, work, "ripple", corner)
        folder = deck_folder(out, "ripple", corner)
        rerun(folder, [("Vinp   inp_s   0     50m",
                        f"Vinp   inp_s   0     pwl(0 0 {KICK_STEP_US}u 0 {KICK_STEP_US + 0.01}u 50m)"),
                       ("tran 50n 300u 0 500n",
                        f"tran 50n {KICK_END_US}u 0 500n\nlet vdiff = v(outp) - v(outn)\n"
                        "wrdata kick.txt vdiff\nquit")], "kick")
        time, (vdiff,) = read_columns(folder / "kick.txt", 1)

        # The period holding the step carries the step itself and is left out of the curve.
        periods = list(range(KICK_END_US // 50))
        ripple = [value * 1e3 for value in phase_ripple(time, vdiff, periods)]
        ripple[step_period] = float("nan")
        after = ripple[step_period + 1:]
        peak = max(after, key=abs)
        shown += [value for value in ripple if not math.isnan(value)]
        above = [number for number, value in enumerate(after, 1) if abs(value) >= 1]
        count = above[-1] if above else 0
        if count == len(after):
            raise PlotError(f"ripple at {corner} is still {abs(after[-1]):.2f} mV at {KICK_END_US} us")

        ax.plot([index * 50 + 25 for index in periods], ripple, "o-", color=COLOURS[corner],
                markersize=3, linewidth=0.8,
                label=f"{corner}, peak {abs(peak):.2f} mV, {count} periods above 1 mV")
        record.append(f"ripple_kick.png  ripple at {corner}, 0 to 50 mV at {KICK_STEP_US} us: "
                      f"{abs(ripple[step_period - 1]):.2f} mV in the period before, peak kick "
                      f"{abs(peak):.2f} mV, {count} periods above 1 mV after the step's own")
    ax.axvline(KICK_STEP_US, color="grey", linestyle=":", linewidth=0.8)
    for limit in (-1, 1):
        ax.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    ax.set_xlabel("Chop period centre (us)")
    ax.set_ylabel("Phase A less phase B mean (mV)")
    ax.grid(True, linewidth=0.3)
    # room for the legend below the curves
    span = max(shown) - min(shown)
    ax.set_ylim(min(shown) - 0.6 * span, max(shown) + 0.15 * span)
    ax.legend(fontsize=8, loc="lower right")
    ax.set_title(f"Ripple of each chop period, 50 mV input step at {KICK_STEP_US} us, extracted core",
                 fontsize=10)
    save(fig, doc / "ripple_kick.png")


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def span(values):
    low, high = spread(values)
    return f"{low:.1f} to {high:.1f} uV"


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    if path.stat().st_size > MAX_PNG_BYTES:
        raise PlotError(f"{path} is {path.stat().st_size} bytes, over {MAX_PNG_BYTES}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--doc", default="doc/plots")
    parser.add_argument("--work", default="build/plots")
    parser.add_argument("--sweep", default="signoff/records/model_gain_error.csv")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--only", default="loop,noise,chopped,offset,sequence,gain,ripple,kick")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    root = pathlib.Path.cwd()
    work = root / args.work
    doc = root / args.doc
    work.mkdir(parents=True, exist_ok=True)
    doc.mkdir(parents=True, exist_ok=True)

    records = {}
    jobs = {
        "loop": lambda record: loop_gain(root, work, doc, record),
        "noise": lambda record: noise_spectrum(root, work, doc, record),
        "chopped": lambda record: chopped_output(root, work, doc, record),
        "offset": lambda record: offset_samples(root, work, doc, record, args.samples, args.jobs),
        "sequence": lambda record: test_sequence(root, work, doc, record),
        "gain": lambda record: gain_error(doc, record, pathlib.Path(args.sweep)),
        "ripple": lambda record: ripple_loop(root, work, doc, record, args.samples, args.jobs),
        "kick": lambda record: ripple_kick(root, work, doc, record),
    }
    chosen = [name for name in args.only.split(",") if name]
    unknown = [name for name in chosen if name not in jobs]
    if unknown:
        sys.exit(f"unknown curves: {', '.join(unknown)}")

    failed = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for name in chosen:
            records[name] = []
            futures[name] = pool.submit(jobs[name], records[name])
        for name, future in futures.items():
            try:
                future.result()
            except PlotError as error:
                failed.append(f"{name}: {error}")

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, cwd=root).stdout.strip() or "unknown"
    lines = [f"# Written by scripts/datasheet_plots.py at {commit}, "
             f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"]
    for name in chosen:
        lines += records[name]
    lines += [f"FAILED {entry}" for entry in failed]
    record_file = doc / "runs.txt"
    previous = record_file.read_text().splitlines() if record_file.is_file() else []
    kept = [line for line in previous[1:]
            if not any(line.startswith(f"{png} ") or line.startswith(f"FAILED {name}:")
                       for name, png in NAMES.items() if name in chosen)]
    record_file.write_text("\n".join(lines[:1] + kept + lines[1:]) + "\n")
    print("\n".join(lines))
    if failed:
        sys.exit(1)


NAMES = {"loop": "loop_gain.png", "noise": "noise.png", "chopped": "chopped_output.png",
         "offset": "offset_samples.png", "sequence": "test_sequence.png", "gain": "gain_error.png",
         "ripple": "ripple_loop.png", "kick": "ripple_kick.png"}

if __name__ == "__main__":
    main()
