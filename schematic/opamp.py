#!/usr/bin/env python3
"""Writes schematic/opamp.spice, one instance line per drawn segment.

python3 schematic/opamp.py [OUTPUT]
"""

import functools
import subprocess
import sys
from pathlib import Path

LATTICE = Path(__file__).resolve().parent.parent / "target/release/lattice"

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY = "sky130_fd_pr__res_high_po_0p35"

# DEVICES
# name, model, drain, gate, source, body, W and L of a segment (um), segments
DEVICES = {
    "INPUT PAIR": [
        ("M1", NFET, "N1", "INN", "TAIL", "VSS", 5, 1.2, 16),
        ("M2", NFET, "N2", "INP", "TAIL", "VSS", 5, 1.2, 16),
    ],
    "LOAD MIRROR": [
        ("M3", PFET, "N1", "N1", "VDD", "VDD", 4, 2, 16),
        ("M4", PFET, "N2", "N1", "VDD", "VDD", 4, 2, 16),
    ],
    "SECOND STAGE": [
        ("M5", PFET, "OUT", "N2", "VDD", "VDD", 8, 1, 8),
        ("M6", NFET, "OUT", "NBIAS", "VSS", "VSS", 4, 3, 40),
    ],
    "TAIL AND BIAS MIRROR": [
        ("M7", NFET, "TAIL", "NBIAS", "VSS", "VSS", 4, 3, 8),
        ("M8", NFET, "NBIAS", "NBIAS", "VSS", "VSS", 4, 3, 4),
    ],
}

# COMPENSATION
# Rz runs from the first-stage output to Z and Cc from Z to OUT, so Cc's bottom plate sits on OUT.
CC_PLATE_UM = 12.1
CC_PLATES = 4
RZ_STRIP_UM = 9
RZ_STRIPS = 2


@functools.cache
def junctions(model, width, length):
    """AD, AS, PD and PS of one drawn segment, as `lattice junctions` prints them."""
    device = model.removeprefix("sky130_fd_pr__")
    try:
        result = subprocess.run([str(LATTICE), "junctions", device, f"{width:g}", f"{length:g}"],
                                capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        sys.exit(f"schematic/opamp.py: {LATTICE} is not built (make)")
    if result.returncode != 0 or not result.stdout.startswith("AD="):
        sys.exit(f"schematic/opamp.py: lattice junctions {device} {width:g} {length:g}: {result.stderr.strip()}")
    return result.stdout.strip()


def segments(name, model, drain, gate, source, body, width, length, count):
    drawn = junctions(model, width, length)
    return [f"X{name}_{index} {drain} {gate} {source} {body} {model} W={width:g} L={length:g} nf=1 {drawn}"
            for index in range(1, count + 1)]


def body(devices, cc_plates, rz_strips, cc_plate_um=CC_PLATE_UM, rz_strip_um=RZ_STRIP_UM, cc_node="OUT"):
    """The lines between the .subckt line and .ends: the segments, Rz and Cc from N2 to `cc_node`, and the generator."""
    lines = []
    for group, rows in devices.items():
        lines += ["", f"* {group}"]
        for row in rows:
            lines += segments(*row)

    lines += ["", "* COMPENSATION"]
    lines += [f"XRz_{index} {'N2' if index == 1 else f'RZ{index - 1}'} {'Z' if index == rz_strips else f'RZ{index}'}"
              f" VSS {POLY} L={rz_strip_um:g}" for index in range(1, rz_strips + 1)]
    lines += [f"XCc_{index} Z {cc_node} {MIM} W={cc_plate_um:g} L={cc_plate_um:g}" for index in range(1, cc_plates + 1)]

    lines += ["", "* BIAS GENERATOR", "XB VDD VSS NBIAS opamp_bias"]
    return lines


def netlist(devices=DEVICES, cc_plates=CC_PLATES, rz_strips=RZ_STRIPS):
    lines = [
        "* two-stage Miller op amp with its bias generator, written by schematic/opamp.py",
        ".subckt opamp VDD VSS INP INN OUT",
    ]
    lines += body(devices, cc_plates, rz_strips) + [".ends"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("opamp.spice")
    output.write_text(netlist())
