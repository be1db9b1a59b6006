#!/usr/bin/env python3
# Parallel fingers of an extracted netlist merged into one device
import re
import sys

MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
MIM = "cap_cmim"
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"unreadable number {text!r}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def unfold(lines):
    """Join SPICE continuation lines."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parameters(words, line):
    params = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"unparsed parameter {word!r} in: {line}")
        name, text = word.split("=", 1)
        params[name.lower()] = text
    return params


def merge(lines):
    """Merge MOS devices with the same gate, bulk, source-drain pair, model and size other than width,
    and MIM units of one size between the same top and bottom plates into one device with m."""
    merged = []
    groups = {}
    units = {}
    for line in unfold(lines):
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("x") and words[3] == MIM:
            params = parameters(words[4:], line)
            if "m" in params or "w" not in params or "l" not in params:
                raise NetlistError(f"MIM unit without w and l, or already multiplied: {line}")
            key = (words[1], words[2], tuple(sorted(params.items())))
            if key in units:
                units[key]["count"] += 1
            else:
                units[key] = {"words": words, "count": 1}
                merged.append(units[key])
            continue
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in MOS:
            merged.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = parameters(words[6:], line)
        if "w" not in params or "l" not in params:
            raise NetlistError(f"device without w or l: {line}")
        fixed = tuple(sorted((name, text) for name, text in params.items() if name not in SUMMED + ("ng",)))
        key = (model, gate, bulk, tuple(sorted((drain, source))), fixed)
        if key in groups:
            group = groups[key]
        else:
            group = groups[key] = {"name": words[0], "nodes": (drain, gate, source, bulk), "model": model,
                                   "params": params, "sums": dict.fromkeys(SUMMED, 0.0), "fingers": 0}
            merged.append(group)
        # a finger drawn the other way round brings its source area to the group's drain
        flipped = (drain, source) != (group["nodes"][0], group["nodes"][2])
        for name in SUMMED:
            if name in params:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if flipped else name
                group["sums"][target] += value(params[name])
        group["fingers"] += int(value(params.get("ng", "1")))

    text = []
    for item in merged:
        if isinstance(item, str):
            text.append(item)
            continue
        if "count" in item:
            text.append(" ".join(item["words"] + ([f"m={item['count']}"] if item["count"] > 1 else [])))
            continue
        params = dict(item["params"])
        for name in SUMMED:
            if name in params:
                params[name] = f"{item['sums'][name]:.6g}"
        params["ng"] = str(item["fingers"])
        words = [item["name"], *item["nodes"], item["model"]] + [f"{name}={text}" for name, text in params.items()]
        text.append(" ".join(words))
    return text, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_parallel.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    print(f"merging parallel fingers of {argv[1]}")
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        devices = sum(1 for line in lines if len(line.split()) > 5 and line.split()[5] in MOS)
        text, groups = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    if devices == 0:
        print(f"merge_parallel: no MOS device in {argv[1]}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* written by scripts/merge_parallel.py from {argv[1]}\n")
        handle.write("\n".join(text) + "\n")
    mims = sum(1 for line in lines if len(line.split()) > 3 and line.split()[3] == MIM)
    kept = sum(1 for line in text if len(line.split()) > 3 and line.split()[3] == MIM)
    print(f"wrote {argv[2]}: {devices} MOS fingers in {groups} devices, {mims} MIM units in {kept} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
