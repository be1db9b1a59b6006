#!/usr/bin/env python3
# Noise rawfile cases
import math
import os

HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def write_case(name, entries, garbled=None):
    lines = ["Title: written by tests/make_noise_cases.py", "Date: none",
             "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(entries)}", "No. Points: 1", "Variables:"]
    for index, (variable, _) in enumerate(entries):
        kind = "frequency" if index == 0 else (
            "current-density" if variable.startswith("inoise") else "voltage-density")
        lines.append(f"\t{index}\t{variable}\t{kind}")
    lines.append("Values:")
    for index, (variable, value) in enumerate(entries):
        text = garbled[1] if garbled and variable == garbled[0] else f"{value:.15e}"
        lines.append(f" 0\t{text}" if index == 0 else f"\t{text}")
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def entries(reset, vcm, amplifier, differentiator, total=None):
    quadrature = math.sqrt(reset**2 + vcm**2 + amplifier**2 + differentiator**2)
    return [
        ("frequency", 1e5),
        ("inoise_spectrum", quadrature / 1e6),
        ("onoise_spectrum", quadrature if total is None else total),
        ("onoise_n.xdut.xcore.xreset.xmn.nsg13_hv_nmos", reset),
        ("onoise_n.xdut.xcore.xreset.xmn.nsg13_hv_nmos_flicker", 0.6 * reset),
        ("onoise_n.xdut.xcore.xreset.xmn.nsg13_hv_nmos_idid", 0.8 * reset),
        ("onoise_n.xdut.xvcm.xbuffer.xm1.nsg13_hv_pmos", vcm),
        ("onoise_n.xdut.xcore.xamp.xm1.nsg13_hv_pmos", amplifier),
        ("onoise_n.xdut.xdiff.xrf.nr1", differentiator),
        ("onoise_rref", 0.0),
    ]


def flat_entries(reset, amplifier, loose=0.0):
    """The same blocks as an extracted core names them: numbered devices, block known by its nets."""
    quadrature = math.sqrt(reset**2 + amplifier**2 + loose**2 + 2e-14)
    return [
        ("frequency", 1e5),
        ("inoise_spectrum", quadrature / 1e6),
        ("onoise_spectrum", quadrature),
        ("onoise_n.xdut.xcore.x0.nsg13_hv_nmos", reset),
        ("onoise_n.xdut.xcore.x0.nsg13_hv_nmos_idid", 0.8 * reset),
        ("onoise_n.xdut.xcore.x1.nsg13_hv_pmos", amplifier),
        ("onoise_n.xdut.xcore.x2.nsg13_hv_pmos", loose),
        ("onoise_n.xdut.xvcm.xm1.nsg13_hv_pmos", 1e-7),
        ("onoise_n.xdut.xdiff.xrf.nr1", 1e-7),
    ]


# write the known, swapped, inconsistent and garbled cases
if __name__ == "__main__":
    write_case("noise_known.txt", entries(3e-7, 2e-7, 1e-7, 1e-7))
    write_case("noise_swapped.txt", entries(2e-7, 3e-7, 1e-7, 1e-7))
    write_case("noise_inconsistent.txt", entries(3e-7, 2e-7, 1e-7, 1e-7, total=2 * math.sqrt(15) * 1e-7))
    write_case("noise_flat.txt", flat_entries(3e-7, 1e-7))
    write_case("noise_flat_loose.txt", flat_entries(3e-7, 1e-7, loose=1e-7))
    write_case("noise_garbled.txt", entries(3e-7, 2e-7, 1e-7, 1e-7),
               garbled=("onoise_n.xdut.xvcm.xbuffer.xm1.nsg13_hv_pmos", "2.0e-07x"))
    print("wrote 6 cases in", HERE)
