#!/usr/bin/env python3
# Datasheet tables from the last sign-off and the datasheet runs
import datetime
import json
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "doc", "datasheet.in.rst")
OUTPUT = os.path.join(ROOT, "doc", "datasheet.rst")
CONFIGS = ["abbintdiff", "intcore", "differentiator", "vcm", "bias"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
STRETCH = re.compile(r"^stretch row (\w+), (met|missed)[^:]*: (.*)$")

# what each row simulates
VIEWS = {
    "model": "model against transistors",
    "model_recovery": "model against transistors",
    "model_gain": "model",
    "pm_core": "extracted core alone",
    "pm_differentiator_block": "extracted differentiator alone",
    "pm_vcm_block": "extracted mid-rail block alone",
    "bias_accuracy": "extracted bias block alone",
}
CHANNEL = "transistors, every block extracted"


class DatasheetError(Exception):
    pass


def figures(path, names=None):
    """Printed `name = number` lines of one run log; the names asked for must all be there."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise DatasheetError(f"cannot read {path}") from None
    found = {}
    for line in lines:
        match = VALUE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            if names and match[1] in names:
                raise DatasheetError(f"{path}: {match[1]} is not a number: {match[2]}") from None
    missing = [name for name in names or [] if name not in found]
    if missing:
        raise DatasheetError(f"{path}: not printed: {', '.join(missing)}")
    return found


def report(config):
    path = os.path.join(ROOT, "build", "signoff", config, "report.json")
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError):
        raise DatasheetError(f"cannot read {path}: run make check first") from None


def rows_about(config):
    """The about text and unit of every row, from the configuration and its locked limits."""
    about = {}
    path = os.path.join(ROOT, "signoff", config + ".toml")
    while path:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for row in data.get("spec", []):
            about[row["name"]] = row.get("about", "")
        include = data.get("include")
        path = os.path.join(ROOT, include) if include else None
    return about


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def results():
    rows = []
    for config in CONFIGS:
        data = report(config)
        about = rows_about(config)
        spec = data.get("checks", {}).get("spec")
        if not spec or not spec.get("items"):
            raise DatasheetError(f"the {config} report has no spec items")
        for item in spec["items"]:
            name = item["name"]
            status = {"pass": "met", "fail": "not met"}.get(item["status"], item["status"])
            if item.get("pending"):
                status += " (pending: " + item["pending"] + ")"
            if name == "corners":
                about[name] = "the corners that the configuration ran"
            rows.append([f"``{name}``", about.get(name, ""), item["text"], VIEWS.get(name, CHANNEL), status])
        for note in spec.get("notes", []):
            match = STRETCH.match(note)
            if match:
                rows.append([f"``{match[1]}``", about.get(match[1], ""), match[3], VIEWS.get(match[1], CHANNEL),
                             f"stretch, {match[2]}"])
    return table(["row", "figure", "result", "simulated", "status"], rows)


def checks():
    rows = []
    for config in CONFIGS:
        data = report(config)
        for name, check in data.get("checks", {}).items():
            if name == "spec" or check.get("status") == "n/a":
                continue
            rows.append([f"{config}", name, check.get("status", ""),
                         "; ".join(item.get("text", "") for item in check.get("items", []))[:300]])
        rows.append([config, "verdict", data.get("verdict", ""), ""])
    return table(["configuration", "check", "status", "detail"], rows)


def trim():
    rows = []
    for code in range(8):
        row = [str(code)]
        for corner in CORNERS:
            path = os.path.join(ROOT, "build", "signoff", "abbintdiff", "spec", "trim", corner, "run.log")
            row.append(f"{figures(path, [f'gain_code{code}_mohm'])[f'gain_code{code}_mohm']:.4f}")
        rows.append(row)
    return table(["code"] + [f"{corner} (MOhm)" for corner in CORNERS], rows)


def model():
    names = ["model_gain_mohm", "transistor_gain_mohm", "gain_error_db", "recovery_model_ms",
             "recovery_transistor_ms", "recovery_error_ms"]
    rows = []
    for corner in CORNERS:
        path = os.path.join(ROOT, "build", "signoff", "abbintdiff", "spec", "model", corner, "command.log")
        found = figures(path, names)
        rows.append([corner] + [f"{found[name]:.4g}" for name in names])
    return table(["corner", "model gain (MOhm)", "transistor gain (MOhm)", "difference (dB)",
                  "model settling (ms)", "transistor settling (ms)", "difference (ms)"], rows)


def supply():
    rows = []
    names = ["psrr_1k_db", "psrr_100k_db", "psrr_vcm_1k_db", "psrr_vcm_100k_db", "vint_vcm_1k_v_per_v",
             "psrr_1k_na_per_v", "psrr_100k_na_per_v"]
    for corner in CORNERS:
        path = os.path.join(ROOT, "build", "signoff", "abbintdiff", "spec", "psrr", f"{corner}_idc_0", "run.log")
        found = figures(path, names)
        rows.append([corner] + [f"{found[name]:.1f}" for name in names[:4]] + [f"{found[names[4]]:.3f}"] +
                    [f"{found[name]:.2f}" for name in names[5:]])
    return table(["corner", "OUT/VDD at 1 kHz (dB)", "OUT/VDD at 100 kHz (dB)", "(OUT - VCM)/VDD at 1 kHz (dB)",
                  "(OUT - VCM)/VDD at 100 kHz (dB)", "(VINT - VCM)/VDD at 1 kHz (V/V)",
                  "input-referred at 1 kHz (nA/V)", "input-referred at 100 kHz (nA/V)"], rows)


def summary():
    path = os.path.join(ROOT, "build", "datasheet", "summary.txt")
    try:
        with open(path) as handle:
            text = handle.read().strip()
    except OSError:
        raise DatasheetError(f"cannot read {path}: run make plots first") from None
    if "Electrode DC voltage" not in text:
        raise DatasheetError(f"{path} holds no electrode DC voltage")
    return "The figures of those runs, as ``make plots`` wrote them:\n\n::\n\n" + "\n".join(
        "    " + line for line in text.splitlines())


def run_date():
    """Date of the last sign-off, from its report."""
    path = os.path.join(ROOT, "build", "signoff", "abbintdiff", "report.json")
    if not os.path.exists(path):
        raise DatasheetError(f"no {path}: run make check first")
    return datetime.date.fromtimestamp(os.path.getmtime(path)).isoformat()


def main():
    with open(TEMPLATE) as handle:
        text = handle.read()
    parts = {
        "@RUNDATE@": run_date,
        "@SUMMARY@": summary,
        "@RESULTS@": results,
        "@CHECKS@": checks,
        "@TRIM@": trim,
        "@MODEL@": model,
        "@SUPPLY@": supply,
    }
    for token, make in parts.items():
        if token not in text:
            raise DatasheetError(f"{TEMPLATE} has no {token}")
        print(f"filling {token.strip('@').lower()}", flush=True)
        text = text.replace(token, make() if callable(make) else make)
    with open(OUTPUT, "w") as handle:
        handle.write(".. Generated by scripts/datasheet.py from doc/datasheet.in.rst and the last runs; "
                     "edit those, not this file.\n\n" + text)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
