#!/usr/bin/env python3
# Crossed-corner runs and their record
import csv
import datetime
import os
import re
import subprocess
import sys

CONFIG = "crossings/crossings.toml"
CORNERS = ["ss_cold_hv", "ff_hot_lv", "tt_rlow_chigh", "tt_rhigh_clow"]
BENCHES = ["ac", "noise", "thd", "dcsweep", "loops", "servo", "enable", "function", "settle", "psrr", "trim", "model"]
ROW = re.compile(r"^row (\S+), (met|missed|not measured)(?: on the ([^:]+))?: (.*)$")
LOGS = os.path.join("build", "crossings")
RECORD = os.path.join("doc", "crossings.rst")


def run(bench):
    """One bench at every crossed corner, its output kept in the bench's log folder."""
    folder = os.path.join(LOGS, bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--samples", "0", "--out", folder]
    print("running " + " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "sim.log"), "w") as handle:
        handle.write(done.stdout + done.stderr + f"\nexit {done.returncode}\n")
    return collect(bench)


def collect(bench):
    """The judged rows of one bench's last run and every value by corner."""
    folder = os.path.join(LOGS, bench)
    try:
        with open(os.path.join(folder, "sim.log")) as handle:
            output = handle.read()
    except OSError:
        output = ""
    rows = {}
    for line in output.splitlines():
        found = ROW.match(line.strip())
        if found:
            rows[found.group(1)] = (found.group(2), found.group(3) or "", found.group(4))
    values = {}
    table = os.path.join(folder, "spec", "values.csv")
    if os.path.exists(table):
        with open(table) as handle:
            for entry in csv.DictReader(handle):
                values.setdefault(entry["row"], []).append(f"{entry['value']} {entry['unit']} at {entry['where']}")
    if not rows:
        rows["(none)"] = ("not measured", "", f"no row was judged, see {folder}/sim.log")
    print(f"{bench}: " + ", ".join(f"{name} {status}" for name, (status, _, _) in rows.items()), flush=True)
    return [(bench, name, status, netlist, worst, values.get(name, [])) for name, (status, netlist, worst) in rows.items()]


def write_record(results, started):
    lines = [
        f".. written by crossings/run.py (make crossings), started {started}",
        "",
        "Crossed corners",
        "===============",
        "",
        "Each block's short benches were run once at the corners that the specification's ranges allow",
        "but sign-off does not cover: slow MOS and cold at the high supply (ss_cold_hv, 3.6 V, -40 C),",
        "fast MOS and hot at the low supply (ff_hot_lv, 3.0 V, 85 C), and typical MOS at 3.3 V and 27 C",
        "with the passives crossed (tt_rlow_chigh, tt_rhigh_clow). The netlists are the sign-off ones:",
        "every drawn block extracted (merged fingers and MIM units). Mismatch samples",
        "are left out. Every row is judged against",
        f"the specification's limit or the project's own, as in sign-off. The logs are in ``{LOGS}``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 10 18 10 62",
        "",
        "   * - Bench",
        "     - Row",
        "     - Status",
        "     - Worst, then every value",
    ]
    for bench, name, status, netlist, worst, values in results:
        detail = worst
        if values:
            detail += ". Values: " + "; ".join(values)
        lines += [f"   * - {bench}", f"     - {name}", f"     - {status}", f"     - {detail}"]
    missed = [name for _, name, status, _, _, _ in results if status != "met"]
    lines += ["", "Summary", "-------", ""]
    if missed:
        lines.append("Rows not met at a crossed corner: " + ", ".join(missed)
                     + ". Each stands in ``signoff/pending`` until it is mended.")
    else:
        lines.append("Every row was met at every crossed corner.")
    with open(RECORD, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {RECORD}: {len(missed)} rows not met")
    return missed


def main(argv):
    os.makedirs(LOGS, exist_ok=True)
    stamp = os.path.join(LOGS, "started.txt")
    if "--from-logs" in argv:
        with open(stamp) as handle:
            started = handle.read().strip()
        results = [row for bench in BENCHES for row in collect(bench)]
    else:
        started = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
        with open(stamp, "w") as handle:
            handle.write(started + "\n")
        results = [row for bench in BENCHES for row in run(bench)]
    return 1 if write_record(results, started) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
