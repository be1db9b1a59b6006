#!/usr/bin/env python3
# Model bench: block runs, fit, model against transistors
import math
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import netlist  # noqa: E402

ROOT = os.getcwd()
DECKS = os.path.join(ROOT, "model", "decks")
OSDI = os.path.join(ROOT, "build", "model", "abbintdiff.osdi")
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters|singular matrix.*abort",
                    re.I | re.M)
BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19
N_COMPARATOR = 1.3
CODES = range(8)
RAMP = (4e-3, 10e-9, 16e-3, -10e-9)


class SimulationError(Exception):
    pass


def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


def simulate(run, name, body, header, cells, minutes=15):
    """Run one deck in the run folder; any ngspice error or a non-zero exit raises."""
    deck = os.path.join(run, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"* {name}\n.include {header}\n.include {cells}\n{body}\n.end\n")
    print(f"running {name}", flush=True)
    path = os.path.join(run, name + ".log")
    with open(path, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=run, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name} ran over {minutes} minutes") from None
    with open(path) as handle:
        log = handle.read()
    found = ERRORS.search(log)
    if done.returncode or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{name} failed: {reason}; see {name}.log")
    return log


def deck(name, **tokens):
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        text = handle.read()
    for token, value in dict(tokens, ROOT=ROOT).items():
        text = text.replace("$" + token, value)
    return text


def passive_deck(devices):
    """One AC source a group of passives, each group between its source and ground."""
    groups = {
        "cf": ("IN", "VINT", ["cap_cmim", "C"]),
        "cz": ("xreset_tap", "xreset_gaten", ["cap_cmim", "C"]),
        "cg": ("xreset_gn", "VCM", ["cap_cmim"]),
        "rtop": ("SENSE", "xreset_tap", ["rppd"]),
        "rbot": ("xreset_tap", "VCM", ["rppd"]),
        "rg": ("xreset_gaten", "xreset_gn", ["rppd"]),
    }
    lines = []
    for group, (first, second, models) in groups.items():
        chosen = [device for model in models for device in netlist.between(devices, first, second, model)]
        if not chosen:
            raise fit.FitError(f"no {'/'.join(models)} between {first} and {second} in the core")
        lines.append(f"v{group} {group} 0 dc 0 ac 1")
        for name, nets, kind, parameters in chosen:
            settings = " ".join(f"{key}={value}" for key, value in parameters.items())
            if kind == "C":
                lines.append(f"c{group}_{name} {group} 0 {parameters['c']}")
            elif kind == "rppd":
                lines.append(f"x{group}_{name} {group} 0 0 rppd {settings}")
            else:
                lines.append(f"x{group}_{name} {group} 0 {kind} {settings}")
    resistive = [group for group in groups if group.startswith("r")]
    capacitive = [group for group in groups if group.startswith("c")]
    lines += [".control", "set num_threads=1", "ac lin 1 1 1"]
    for group in resistive:
        lines += [f"let value = 1/abs(real(i(v{group})))", f'echo "{group}_ohm = $&value"']
    lines.append("ac lin 1 100k 100k")
    for group in capacitive:
        lines += [f"let value = abs(imag(i(v{group})))/(2*pi*100k)", f'echo "{group}_f = $&value"']
    lines.append(".endc")
    return "\n".join(lines), [group + "_ohm" for group in resistive] + [group + "_f" for group in capacitive]


def feedback_deck(devices, ports, vdd):
    """The differentiator's passives and trim switches, as netlisted or extracted, with its amplifier taken out.

    Every device on the amplifier's inner nets (xamp_...) or on AMP goes, except the capacitors, whose
    amplifier side is returned to ground, so the summing node keeps its wiring capacitance."""
    def amplifier_net(net):
        return net.startswith("xamp_")

    lines = [".subckt feedback " + " ".join(ports) + " sum"]
    removed = 0
    for name, nets, model, parameters in devices:
        capacitor = model in ("C", "cap_cmim")
        if not capacitor and any(amplifier_net(net) or net == "AMP" for net in nets):
            removed += 1
            continue
        nets = ["0" if amplifier_net(net) else net for net in nets]
        if model == "C":
            lines.append(f"c{name} {nets[0]} {nets[1]} {parameters['c']}")
        else:
            settings = " ".join(f"{key}={value}" for key, value in parameters.items())
            lines.append(f"{name} {' '.join(nets)} {model} {settings}")
    if not removed:
        raise fit.FitError("no amplifier device (nets xamp_...) in the differentiator")
    lines.append(".ends")
    nets = {"VINT": "vint", "OUT": "out", "AMP": "amp", "VCM": "vcm", "TRIM2": "trim2", "TRIM1": "trim1",
            "TRIM0": "trim0", "IBIAS": "ibias", "VDD": "vdd", "VSS": "0"}
    if sorted(ports) != sorted(nets):
        raise fit.FitError(f"differentiator ports changed: {' '.join(ports)}")
    lines += [
        f"xnet {' '.join(nets[port] for port in ports)} sum feedback",
        f"vdd vdd 0 {vdd}",
        f"vvcm vcm 0 {vdd / 2}",
        "vvint vint vcm dc 0 ac 0",
        "vout out vcm dc 0 ac 0",
        "vsum sum vcm dc 0 ac 0",
        "rspare_amp amp vcm 1g",
        "rspare_ibias ibias vdd 1g",
        "vtrim2 trim2 0 0", "vtrim1 trim1 0 0", "vtrim0 trim0 0 0",
        ".control", "set num_threads=1", "alter @vout[acmag]=1",
    ]
    names = []
    for code in CODES:
        for bit, source in ((4, "vtrim2"), (2, "vtrim1"), (1, "vtrim0")):
            lines.append(f"alter @{source}[dc]={vdd if code & bit else 0}")
        lines += ["ac lin 1 1 1", "let value = 1/abs(real(i(vsum)))", f'echo "rfd_code{code}_ohm = $&value"']
        names.append(f"rfd_code{code}_ohm")

    # C_FD, C_D and the summing node's own capacitance, at code 4
    for bit, source in ((4, "vtrim2"), (2, "vtrim1"), (1, "vtrim0")):
        lines.append(f"alter @{source}[dc]={vdd if 4 & bit else 0}")
    for drive, name in (("vout", "cfd_f"), ("vvint", "cd_f"), ("vsum", "csum_total_f")):
        lines += ["alter @vout[acmag]=0", "alter @vvint[acmag]=0", "alter @vsum[acmag]=0",
                  f"alter @{drive}[acmag]=1", "ac lin 1 100k 100k",
                  "let value = abs(imag(i(vsum)))/(2*pi*100k)", f'echo "{name} = $&value"']
        names.append(name)
    lines.append(".endc")
    return "\n".join(lines), names


def main():
    run, header, cells, vdd, temp = environment()
    ut = BOLTZMANN_Q * (temp + 273.15)
    with open(cells) as handle:
        text = handle.read()
    hierarchical = re.search(r"^\.subckt\s+reset\s", text, re.M | re.I) is not None
    prefix = "xcore.xreset." if hierarchical else "xcore.xreset_"

    # passives of the core as netlisted or extracted
    body, names = passive_deck(netlist.flatten(text, "intcore"))
    passives = fit.values(simulate(run, "passives", body, header, cells), names)

    # differentiator network at every trim code
    cells_found = netlist.subcircuits(text)
    if "differentiator" not in cells_found:
        raise fit.FitError("no subcircuit differentiator in the netlist")
    body, names = feedback_deck(netlist.flatten(text, "differentiator"), cells_found["differentiator"][0], vdd)
    network = fit.values(simulate(run, "feedback", body, header, cells), names)
    rfd0, rfd_step = fit.trim_law(list(CODES), [network[f"rfd_code{code}_ohm"] for code in CODES])
    csum = network["csum_total_f"] - network["cd_f"] - network["cfd_f"]

    # open-loop amplifiers, the reset gate node held at the replica
    held = {"GATE": prefix + "gaten", "REPLICA": prefix + "qrep"}
    log = simulate(run, "amplifiers", deck("amplifiers", **held), header, cells)
    amplifiers = fit.values(log, ["supply_a", "iref_ohm", "cin_total_f", "cf_f"])
    sweep = fit.table(os.path.join(run, "amplifiers_open.txt"), 2)
    a0_int, gbw_int = fit.amplifier(sweep[:, 0], sweep[:, 1])

    # ota_diff open loop in a deck of its own, whose operating point solves apart from the core's
    log = simulate(run, "amplifier_diff", deck("amplifier_diff"), header, cells)
    amplifiers.update(fit.values(log, ["diff_supply_a"]))
    sweep = fit.table(os.path.join(run, "amplifier_diff_open.txt"), 2)
    a0_diff, gbw_diff = fit.amplifier(sweep[:, 0], sweep[:, 1])
    cin = amplifiers["cin_total_f"] - amplifiers["cf_f"]
    swing = fit.values(simulate(run, "swing", deck("swing", **held), header, cells),
                       ["int_low_v", "int_high_v", "diff_low_v", "diff_high_v"])

    # reset devices and acquisition levels
    log = simulate(run, "reset", deck("reset", GATE=prefix + "gaten", REPLICA=prefix + "qrep"), header, cells)
    reset = fit.values(log, ["reset_bias_a", "window_centre_v", "boost_low", "boost_high", "vcm_offset_v"])
    ramp = fit.table(os.path.join(run, "reset_ramp.txt"), 3)
    currents, gates = fit.ramp_points(ramp[:, 0], ramp[:, 1], ramp[:, 2], passives["cf_f"], RAMP)
    iq, slope_source, slope_sink, v0 = fit.class_ab_law(currents, gates)
    unit = reset["reset_bias_a"] / 50

    # boosts and precharge against VINT, the gate held at the replica and 0.3 V either side
    simulate(run, "boost", deck("boost", **held), header, cells)
    centred, below, above = (fit.joined(fit.table(os.path.join(run, f"boost_{offset}_low.txt"), 2),
                                        fit.table(os.path.join(run, f"boost_{offset}_high.txt"), 2))
                             for offset in ("0", "-0.3", "0.3"))
    low, high = fit.boost(centred[:, 0], centred[:, 1], vdd)
    precharge_up = fit.precharge(centred[:, 0], centred[:, 1], below[:, 1], vdd, upward=True)
    precharge_down = fit.precharge(centred[:, 0], centred[:, 1], above[:, 1], vdd, upward=False)
    if_max = 2 * unit / 25

    card = {
        "cf": passives["cf_f"], "cin": cin, "a0_int": a0_int, "gbw_int": gbw_int,
        "cd": network["cd_f"], "cfd": network["cfd_f"], "csum": max(csum, 0.0),
        "vlow_int": swing["int_low_v"], "vhigh_int": vdd - swing["int_high_v"],
        "vlow_diff": swing["diff_low_v"], "vhigh_diff": vdd - swing["diff_high_v"],
        "rfd0": rfd0, "rfd_step": rfd_step, "a0_diff": a0_diff, "gbw_diff": gbw_diff,
        "rtop": passives["rtop_ohm"], "rbot": passives["rbot_ohm"], "cz": passives["cz_f"],
        "gm_filter": if_max / (2 * N_COMPARATOR * ut), "if_max": if_max,
        "rg": passives["rg_ohm"], "cg": passives["cg_f"],
        "rshift": 2 * N_COMPARATOR * ut / (2 * unit),
        "iq": iq, "n_source": slope_source / ut, "n_sink": slope_sink / ut, "vq": v0,
        "ib_low": low[0], "frac_low": low[1], "width_low": low[2],
        "ib_high": high[0], "frac_high": high[1], "width_high": high[2],
        "ipre_up": precharge_up, "ipre_down": precharge_down, "vwin_centre": reset["window_centre_v"],
        "vwin": N_COMPARATOR * ut * math.log(24),
        "vcm_offset": reset["vcm_offset_v"], "riref": amplifiers["iref_ohm"],
        "idd": amplifiers["supply_a"] + amplifiers["diff_supply_a"],
    }
    card_path = os.path.join(run, "model_card.spice")
    with open(card_path, "w") as handle:
        handle.write(f"* model card fitted by model/bench.py at {os.environ.get('SIGNOFF_CORNER', '')}\n")
        handle.write(".model abbintdiff_fit abbintdiff_model\n")
        for key, value in card.items():
            handle.write(f"+ {key}={value:.6g}\n")
    print(f"wrote {card_path}", flush=True)

    # the channel as transistors and as the model
    if not os.path.exists(OSDI):
        raise SimulationError(f"{OSDI} is missing: run make model")
    log = simulate(run, "channel", deck("channel"), header, cells, minutes=20)
    transistors = fit.values(log, ["gain_ohm"])["gain_ohm"]
    step = fit.table(os.path.join(run, "channel_step.txt"), 2)
    transistor_settle = fit.settle_time(step[:, 0], step[:, 1], 1e-4)
    log = simulate(run, "model", deck("model", CARD=card_path, OSDI=OSDI), header, cells)
    model = fit.values(log, ["gain_ohm"])["gain_ohm"]
    step = fit.table(os.path.join(run, "model_step.txt"), 2)
    model_settle = fit.settle_time(step[:, 0], step[:, 1], 1e-4)

    # figures
    figures = {
        "gain_error_db": fit.gain_error_db(model, transistors),
        "model_gain_mohm": model / 1e6,
        "transistor_gain_mohm": transistors / 1e6,
        "ratio_mohm": card["cd"] * (rfd0 + 4 * rfd_step) / card["cf"] / 1e6,
        "recovery_model_ms": 1e3 * model_settle,
        "recovery_transistor_ms": 1e3 * transistor_settle,
        "recovery_error_ms": 1e3 * abs(model_settle - transistor_settle),
        "cf_pf": card["cf"] * 1e12,
        "cin_pf": card["cin"] * 1e12,
        "cd_pf": card["cd"] * 1e12,
        "cfd_pf": card["cfd"] * 1e12,
        "rfd_code4_kohm": (rfd0 + 4 * rfd_step) / 1e3,
        "rfd_step_kohm": rfd_step / 1e3,
        "a0_int_db": 20 * math.log10(a0_int),
        "gbw_int_mhz": gbw_int / 1e6,
        "a0_diff_db": 20 * math.log10(a0_diff),
        "gbw_diff_mhz": gbw_diff / 1e6,
        "alpha": card["rbot"] / (card["rtop"] + card["rbot"]),
        "iq_na": iq * 1e9,
        "n_source": card["n_source"],
        "n_sink": card["n_sink"],
        "boost_low_na": low[0] * 1e9,
        "boost_high_na": high[0] * 1e9,
        "boost_low_fraction": low[1],
        "boost_high_fraction": high[1],
        "precharge_up_na": precharge_up * 1e9,
        "precharge_down_na": precharge_down * 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, fit.FitError, netlist.NetlistError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
