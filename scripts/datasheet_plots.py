#!/usr/bin/env python3
# Datasheet curves and figures
import argparse
import datetime
import glob
import hashlib
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/abbintdiff.toml"
GENERATOR = "scripts/datasheet_plots.py"
RUNS = os.path.join("build", "datasheet")
PICTURES = "doc"

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
DC_INPUTS = [-10e-9, -5e-9, -2e-9, -1e-9, 0.0, 1e-9, 2e-9, 5e-9, 10e-9]
NOISE_DC = 10e-9
SAMPLES = 20
PARALLEL = 2
SOURCES = ["cells/*.spice", "benches/ac.sp", "benches/noise.sp", "benches/*.inc", "signoff/abbintdiff*.toml",
           "build/extracted/intcore.merged.spice"]

AC_COLUMNS = ("frequency", "out_ohm", "vint_ohm")
NOISE_COLUMNS = ("frequency", "in_spectrum")
SWING_MARGIN = 0.4
GAIN_SPAN = (100.0, 30e6)
NOISE_SPAN = (1e3, 10e6)
RANGE_SPAN = (100.0, 1e6)
SPOT = 100e3

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DataError(Exception):
    pass


# Read the run files

def read_table(path, columns):
    """Return {column: array} of a wrdata file whose header names exactly these columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise DataError(f"{path} is empty")
    header = lines[0]
    if sorted(header) != sorted(columns):
        raise DataError(f"{path} has columns {' '.join(header)}, expected {' '.join(columns)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DataError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path} line {number} is not numeric: {' '.join(fields)}")
    if len(rows) < 2:
        raise DataError(f"{path} holds {len(rows)} points")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise DataError(f"{path} holds a value that is not finite")

    table = {name: values[:, index] for index, name in enumerate(header)}
    if np.any(np.diff(table["frequency"]) <= 0):
        raise DataError(f"{path} has frequencies that do not rise")
    for name in columns[1:]:
        if np.any(table[name] <= 0):
            raise DataError(f"{path} has a magnitude of zero or less in {name}")
    return table


def read_figures(path, names):
    """Return the named figures of a bench log or a levels file, each printed as 'name = number'."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}")
    printed = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            printed[match.group(1)] = match.group(2)

    figures = {}
    for name in names:
        if name not in printed:
            raise DataError(f"{path} prints no {name}")
        try:
            value = float(printed[name])
        except ValueError:
            raise DataError(f"{path} prints {name} = {printed[name]}, not a number")
        if not math.isfinite(value):
            raise DataError(f"{path} prints {name} = {value}")
        figures[name] = value
    return figures


def run_folder(out, bench):
    """Return the one run folder that signoff made for a nominal run."""
    folders = sorted(glob.glob(os.path.join(out, "spec", bench, "*", "")))
    folders = [folder for folder in folders if "_sample_" not in folder]
    if len(folders) != 1:
        raise DataError(f"{out} holds {len(folders)} {bench} runs, expected one")
    return folders[0]


def sample_folders(out, bench, count):
    folders = sorted(glob.glob(os.path.join(out, "spec", bench, "*_sample_*", "")))
    if len(folders) != count:
        raise DataError(f"{out} holds {len(folders)} {bench} samples, expected {count}")
    return folders


# Measure

def input_range(frequency, vint_ohm, vint_level, vdd, margin=SWING_MARGIN):
    """Largest input amplitude in amperes that keeps VINT within margin of either rail."""
    headroom = min(vint_level - margin, vdd - margin - vint_level)
    if headroom <= 0:
        raise DataError(f"VINT sits at {vint_level:.3f} V, outside its swing on {vdd:.2f} V")
    if len(frequency) != len(vint_ohm) or np.any(np.asarray(vint_ohm) <= 0):
        raise DataError("the VINT transfer does not match its frequencies or is not positive")
    return headroom / np.asarray(vint_ohm)


def value_at(frequency, values, target):
    """Interpolate a curve on log axes at one frequency inside its span."""
    frequency = np.asarray(frequency)
    if not frequency[0] <= target <= frequency[-1]:
        raise DataError(f"{target:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(values))))


def check_spot(frequency, spectrum, spot_fa, tolerance=0.02):
    """Check that the swept spectrum meets the one-point analysis at the spot frequency."""
    swept = value_at(frequency, spectrum, SPOT) * 1e15
    if abs(swept / spot_fa - 1) > tolerance:
        raise DataError(f"the sweep gives {swept:.4g} fA/rtHz at {SPOT:g} Hz, the spot analysis {spot_fa:.4g}")
    return swept


def spread(values, labels):
    """Return the lowest and highest value with their labels, the mean and the standard deviation."""
    if len(values) != len(labels) or len(values) < 2:
        raise DataError(f"{len(values)} values for {len(labels)} labels")
    values = np.asarray(values, dtype=float)
    low = int(np.argmin(values))
    high = int(np.argmax(values))
    return {
        "min": (float(values[low]), labels[low]),
        "max": (float(values[high]), labels[high]),
        "mean": float(np.mean(values)),
        "std": float(np.std(values, ddof=1)),
    }


# Run the benches

def sources_digest():
    digest = hashlib.sha256()
    for pattern in SOURCES:
        for path in sorted(glob.glob(os.path.join(ROOT, pattern))):
            digest.update(path.encode())
            with open(path, "rb") as handle:
                digest.update(handle.read())
    return digest.hexdigest()


def source_state():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "no commit"
    changed = git("status", "--porcelain", "--untracked-files=no", "--", "cells", "benches", "signoff")
    return f"{commit} with local changes" if changed else commit


def idc_text(idc):
    return f"idc={idc:g}"


def out_name(bench, corner, idc):
    return os.path.join(RUNS, f"{bench}_{corner}_{idc_text(idc).replace('=', '_')}")


def plan():
    runs = []
    for corner in CORNERS:
        for idc in DC_INPUTS:
            runs.append(("ac", corner, idc, 0))
        runs.append(("noise", corner, NOISE_DC, 0))
    return runs


def simulate(bench, corner, idc, samples, cores):
    out = out_name(bench, corner, idc) + (f"_samples_{samples}" if samples else "")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", idc_text(idc),
               "--samples", str(samples), "-j", str(cores), "--out", out]
    start = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, out + ".log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result.returncode, time.time() - start, out


def run_all():
    os.makedirs(os.path.join(ROOT, RUNS), exist_ok=True)
    runs = plan()
    failed = []
    before = sources_digest()
    with open(os.path.join(ROOT, RUNS, "source.txt"), "w") as handle:
        handle.write(source_state() + "\n")

    # run the nominal points two at a time
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {pool.submit(simulate, *run, 1): run for run in runs}
        for number, job in enumerate(as_completed(jobs), start=1):
            bench, corner, idc, _ = jobs[job]
            code, seconds, out = job.result()
            state = "ok" if code == 0 else f"FAILED (exit {code}, see {out}.log)"
            print(f"[{number}/{len(runs)}] {bench} {corner} {idc_text(idc)}: {state} in {seconds:.0f} s", flush=True)
            if code:
                failed.append(out)

    # run the mismatch samples alone, so that signoff may use both slots
    print(f"running ac at tt over {SAMPLES} mismatch samples", flush=True)
    code, seconds, out = simulate("ac", "tt", 0.0, SAMPLES, PARALLEL)
    print(f"ac tt {SAMPLES} samples: {'ok' if code == 0 else f'FAILED (exit {code})'} in {seconds:.0f} s",
          flush=True)
    if code:
        failed.append(out)

    # Refuse runs that straddle an edit, because their corners would show different circuits.
    if sources_digest() != before:
        failed.append("the cells, benches or sign-off configuration changed during the runs")
    return failed


# Collect the results

def collect():
    results = {}
    for corner in CORNERS:
        sweep = {}
        for idc in DC_INPUTS:
            folder = run_folder(os.path.join(ROOT, out_name("ac", corner, idc)), "ac")
            sweep[idc] = read_figures(os.path.join(folder, "run.log"), ["gain_mohm", "f_low_hz", "f_high_hz"])
            if idc == 0.0:
                curves = read_table(os.path.join(folder, "ac_curves.txt"), AC_COLUMNS)
                levels = read_figures(os.path.join(folder, "ac_levels.txt"), ["vint_v", "vdd_v"])

        folder = run_folder(os.path.join(ROOT, out_name("noise", corner, NOISE_DC)), "noise")
        spot_fa = read_figures(os.path.join(folder, "run.log"), ["in_fa"])["in_fa"]
        noise = read_table(os.path.join(folder, "noise_spectrum.txt"), NOISE_COLUMNS)
        check_spot(noise["frequency"], noise["in_spectrum"], spot_fa)

        band = curves["frequency"] <= RANGE_SPAN[1]
        results[corner] = {
            "sweep": sweep,
            "curves": curves,
            "levels": levels,
            "noise": noise,
            "noise_fa": spot_fa,
            "range_frequency": curves["frequency"][band],
            "range": input_range(curves["frequency"][band], curves["vint_ohm"][band],
                                 levels["vint_v"], levels["vdd_v"]),
        }

    # collect the electrode level over the samples
    out = os.path.join(ROOT, out_name("ac", "tt", 0.0) + f"_samples_{SAMPLES}")
    folders = sample_folders(out, "ac", SAMPLES)
    values = [read_figures(os.path.join(folder, "run.log"), ["electrode_dc_mv"])["electrode_dc_mv"]
              for folder in folders]
    labels = [f"sample {folder.rstrip(os.sep).rsplit('_', 1)[1]}" for folder in folders]
    return results, spread(values, labels)


def summary(results, electrode, date, source):
    lines = [f"Datasheet figures by {GENERATOR} from signoff sim runs of {date} in {RUNS}",
             f"Sources at commit {source}", ""]
    row = "{:<8} {:>10} {:>10} {:>10} {:>18} {:>12}"
    lines.append(row.format("corner", "gain", "f_high", "f_low", "f_low worst", "noise"))
    lines.append(row.format("", "(MOhm)", "(MHz)", "(Hz)", "(Hz, -10..10 nA)", "(fA/rtHz)"))
    for corner, result in results.items():
        nominal = result["sweep"][0.0]
        worst = spread([result["sweep"][idc]["f_low_hz"] for idc in DC_INPUTS],
                       [f"{idc * 1e9:+g} nA" for idc in DC_INPUTS])["max"]
        lines.append(row.format(corner, f"{nominal['gain_mohm']:.4f}", f"{nominal['f_high_hz'] / 1e6:.3f}",
                                f"{nominal['f_low_hz']:.0f}", f"{worst[0]:.0f} at {worst[1]}",
                                f"{result['noise_fa']:.1f}"))
    lines.append("")
    lines.append("Gain at 100 kHz, f_high and f_low with no DC input, noise at 100 kHz with 10 nA DC input.")
    lines.append(f"Electrode DC voltage V(IN) - V(VCM) at tt, no DC input, {SAMPLES} mismatch samples:")
    lines.append(f"  min {electrode['min'][0]:.3f} mV ({electrode['min'][1]}), "
                 f"max {electrode['max'][0]:.3f} mV ({electrode['max'][1]}), "
                 f"mean {electrode['mean']:.3f} mV, standard deviation {electrode['std']:.3f} mV")
    return "\n".join(lines) + "\n"


# Draw the curves

def draw(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def save(figure, axes, name, xlabel, ylabel):
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
        axes.legend(fontsize="small")
        figure.tight_layout()
        path = os.path.join(ROOT, PICTURES, name)
        figure.savefig(path, dpi=100, metadata={"Software": GENERATOR})
        plt.close(figure)
        print(f"wrote {os.path.join(PICTURES, name)}", flush=True)

    def new():
        return plt.subplots(figsize=(6.4, 4.0))

    # draw the transimpedance
    figure, axes = new()
    for corner, result in results.items():
        curves = result["curves"]
        axes.loglog(curves["frequency"], curves["out_ohm"] / 1e6, label=corner)
    axes.set_xlim(*GAIN_SPAN)
    axes.set_title("Transimpedance, no DC input")
    save(figure, axes, "gain.png", "Frequency (Hz)", "|V(OUT) / I(IN)| (MOhm)")

    # draw the input-referred noise
    figure, axes = new()
    for corner, result in results.items():
        noise = result["noise"]
        axes.loglog(noise["frequency"], noise["in_spectrum"] * 1e15, label=corner)
    axes.set_xlim(*NOISE_SPAN)
    axes.set_title("Input-referred current noise, 10 nA DC input")
    save(figure, axes, "noise.png", "Frequency (Hz)", "Current noise (fA/rtHz)")

    # draw the lower corner
    figure, axes = new()
    inputs = np.array(DC_INPUTS) * 1e9
    for corner, result in results.items():
        axes.plot(inputs, [result["sweep"][idc]["f_low_hz"] for idc in DC_INPUTS], marker="o", label=corner)
    axes.set_xticks([-10, -5, -2, 0, 2, 5, 10])
    axes.set_ylim(bottom=0)
    axes.set_title("Lower -3 dB corner against DC input")
    save(figure, axes, "low_corner.png", "DC input current (nA)", "Lower -3 dB frequency (Hz)")

    # draw the input range
    figure, axes = new()
    for corner, result in results.items():
        axes.loglog(result["range_frequency"], result["range"] * 1e9, label=corner)
    axes.set_xlim(*RANGE_SPAN)
    axes.set_title(f"Largest input amplitude, VINT {SWING_MARGIN} V from either rail")
    save(figure, axes, "input_range.png", "Frequency (Hz)", "Input amplitude (nA peak)")


def main(argv):
    parser = argparse.ArgumentParser(description="Run the ac and noise benches and draw the datasheet curves.")
    parser.add_argument("--no-sim", action="store_true", help=f"draw from the runs already in {RUNS}")
    options = parser.parse_args(argv[1:])
    start = time.time()

    if not options.no_sim:
        failed = run_all()
        if failed:
            print(f"datasheet_plots: failed: {', '.join(failed)}", file=sys.stderr)
            return 1

    try:
        results, electrode = collect()
    except DataError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    record = os.path.join(ROOT, RUNS, "source.txt")
    try:
        with open(record) as handle:
            source = handle.read().strip()
    except OSError as error:
        print(f"datasheet_plots: cannot read {record}: {error.strerror}", file=sys.stderr)
        return 1
    date = datetime.date.fromtimestamp(os.path.getmtime(record)).isoformat()
    text = summary(results, electrode, date, source)
    print(text, end="")
    with open(os.path.join(ROOT, RUNS, "summary.txt"), "w") as handle:
        handle.write(text)
    print(f"wrote {os.path.join(RUNS, 'summary.txt')}", flush=True)

    draw(results)
    print(f"done in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
