#!/usr/bin/env python3
# Noise shares of the reset branch and the mid-rail block
import math
import os
import sys

BLOCKS = {
    "reset_share_fa": ".xcore.xreset.",
    "vcm_share_fa": ".xvcm.",
    "ota_int_share_fa": ".xcore.xamp.",
    "differentiator_share_fa": ".xdiff.",
}

# Nets of the extracted core, where devices lose their block's name
CORE = ".xcore."
CORE_BLOCKS = {
    ".xcore.xreset.": ("xreset_", {"IB_RST", "SENSE", "VREFL", "VREFH"}),
    ".xcore.xamp.": ("xamp_", {"IB_INT", "VCMF", "AMP"}),
}


class RawError(Exception):
    pass


def read_raw(path):
    """Return {name: value} of a one-point ASCII rawfile."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}")
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise RawError(f"{path} has no rawfile header")
    if points != 1:
        raise RawError(f"{path} holds {points} points, expected one frequency")

    names = []
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise RawError(f"unparsed variable line: {line!r}")
        names.append(fields[1])

    numbers = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise RawError(f"unparsed value line: {line!r}")
    if len(numbers) != count:
        raise RawError(f"{path} gives {len(numbers)} values for {count} variables")

    table = {}
    for name, value in zip(names, numbers):
        if not math.isfinite(value) or value < 0:
            raise RawError(f"{name} is {value}")
        table.setdefault(name, value)
    return table


def core_devices(path):
    """Map each device of a flat intcore netlist to its block's marker by the nets it touches.

    Returns an empty map when intcore is hierarchical (a schematic), where the names carry the block.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}")
    inside = False
    devices = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "intcore"
            continue
        if not inside or head.startswith("*") or head.startswith("+"):
            continue
        if head == ".ends":
            inside = False
            continue
        if head in ("xamp", "xreset"):
            return {}
        if not head.startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word][:-1]
        for marker, (prefix, ports) in CORE_BLOCKS.items():
            if any(net.startswith(prefix) or net in ports for net in nets):
                devices[head] = marker
                break
    return devices


def block_member(name, marker, devices):
    if marker in name:
        return True
    if marker in CORE_BLOCKS and CORE in name:
        instance = name.split(CORE, 1)[1].split(".", 1)[0]
        return devices.get(instance) == marker
    return False


def device_totals(table):
    """Keep one entry per noise source: drop the components of a device listed with its total."""
    devices = [n for n in table if n.startswith("onoise_") and n != "onoise_spectrum"]
    return {n: table[n] for n in devices
            if not any(n.startswith(other + "_") for other in devices if other != n)}


def shares(table, devices=None):
    for needed in ("onoise_spectrum", "inoise_spectrum"):
        if needed not in table:
            raise RawError(f"{needed} missing")
    total = table["onoise_spectrum"]
    if total <= 0:
        raise RawError("output noise is zero")
    transimpedance = total / table["inoise_spectrum"]

    # check that the sources add up to the total
    sources = device_totals(table)
    summed = math.sqrt(sum(v * v for v in sources.values()))
    if abs(summed / total - 1) > 0.01:
        raise RawError(f"sources add to {summed:.4g} V/rtHz, total is {total:.4g}")

    # check that every noisy device of a flat core has found its block
    if devices:
        loose = [v for n, v in sources.items() if CORE in n
                 and not any(block_member(n, marker, devices) for marker in CORE_BLOCKS)]
        if math.sqrt(sum(v * v for v in loose)) > 0.01 * total:
            raise RawError("devices of the extracted core carry noise but touch no block's nets")

    result = {"in_total_fa": table["inoise_spectrum"] * 1e15}
    for figure, marker in BLOCKS.items():
        members = [v for n, v in sources.items() if block_member(n, marker, devices or {})]
        if not members:
            raise RawError(f"no noise source matches {marker}")
        result[figure] = math.sqrt(sum(v * v for v in members)) / transimpedance * 1e15
    return result


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "noise_contributions.raw")
    netlist = argv[2] if len(argv) > 2 else os.path.join(folder, "cells.spice")
    print(f"reading {path} and {netlist}")
    try:
        result = shares(read_raw(path), core_devices(netlist))
    except RawError as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
