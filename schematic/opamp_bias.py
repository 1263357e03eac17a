#!/usr/bin/env python3
"""Writes schematic/opamp_bias.spice, one instance line per drawn segment.

python3 schematic/opamp_bias.py [OUTPUT]
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from opamp import NFET, PFET, junctions  # noqa: E402

POLY = "sky130_fd_pr__res_high_po_0p35"
STRIP_UM = 47

# DEVICES
# Each group: a comment, then name, model, drain, gate, source, body, W and L (um), segments
DEVICES = [
    ("PTAT BETA MULTIPLIER", ["MB1 and MB2 are the 1:8 pair, with RB1 in MB2's source"], [
        ("MB1", NFET, "VN", "VN", "VSS", "VSS", 8, 4, 1),
        ("MB2", NFET, "VP", "VN", "SR", "VSS", 8, 4, 8),
        ("RB1", "SR VSS VSS", 6),
        ("MB3", PFET, "VN", "VP", "VDD", "VDD", 2, 8, 2),
        ("MB4", PFET, "VP", "VP", "VDD", "VDD", 2, 8, 2),
    ]),
    ("CTAT LOOP", ["MB6 holds its VSG across RB2. H is the loop's dominant pole, set by the MOS capacitor MB10."], [
        ("MB5", NFET, "H", "VN", "VSS", "VSS", 8, 4, 1),
        ("MB6", PFET, "H", "R", "VDD", "VDD", 2, 4, 2),
        ("MB7", PFET, "VNC", "H", "VDD", "VDD", 2, 8, 2),
        ("MB8", NFET, "VNC", "VNC", "VSS", "VSS", 1, 2, 2),
        ("MB9", NFET, "R", "VNC", "VSS", "VSS", 1, 2, 4),
        ("RB2", "VDD R VSS", 22),
        ("MB10", NFET, "VSS", "H", "VSS", "VSS", 10, 10, 12),
    ]),
    ("OUTPUT INTO THE M8 DIODE", [], [
        ("MB11", PFET, "NBIAS", "VP", "VDD", "VDD", 2, 8, 20),
        ("MB12", PFET, "NBIAS", "H", "VDD", "VDD", 2, 8, 6),
    ]),
    ("START-UP", ["With the loop off VN is low, X rises and MB16 pulls VP down. Once the loop runs, MB15",
                  "sinks more than the long MB13 and MB14 can source, and X falls to a few mV."], [
        ("MB13", PFET, "XS", "VN", "VDD", "VDD", 0.42, 20, 1),
        ("MB14", PFET, "X", "VN", "XS", "VDD", 0.42, 20, 1),
        ("MB15", NFET, "X", "VN", "VSS", "VSS", 8, 4, 1),
        ("MB16", NFET, "VP", "X", "VSS", "VSS", 0.42, 1, 1),
    ]),
]


def segments():
    """Segment count of every transistor, by name."""
    return {row[0]: row[-1] for _, _, rows in DEVICES for row in rows if len(row) == 9}


def resistor(segments):
    return f"res_hpo_w350_l{STRIP_UM * 1000}_s{segments}"


def device_lines(row):
    if len(row) == 3:
        name, nodes, count = row
        return [f"X{name} {nodes} {resistor(count)}"]
    name, model, drain, gate, source, body, width, length, count = row
    drawn = junctions(model, width, length)
    names = [f"X{name}"] if count == 1 else [f"X{name}_{index}" for index in range(1, count + 1)]
    return [f"{instance} {drain} {gate} {source} {body} {model} W={width:g} L={length:g} nf=1 {drawn}"
            for instance in names]


def resistor_subckt(count):
    lines = [f".subckt {resistor(count)} A B VSS"]
    for index in range(1, count + 1):
        start = "A" if index == 1 else f"J{index - 1}"
        end = "B" if index == count else f"J{index}"
        lines.append(f"XR{index} {start} {end} VSS {POLY} L={STRIP_UM}")
    return lines + [".ends"]


def netlist():
    lines = ["* bias generator of the op amp: PTAT beta multiplier plus CTAT VSG/R loop, with a start-up that works at"
             " DC, written by schematic/opamp_bias.py",
             ".subckt opamp_bias VDD VSS NBIAS"]
    for group, notes, rows in DEVICES:
        lines += ["", f"* {group}"] + [f"* {note}" for note in notes]
        for row in rows:
            lines += device_lines(row)
    lines += [".ends", "", f"* {STRIP_UM} um res_high_po_0p35 strips in series, as the poly_res primitive draws them"]
    for count in sorted({row[2] for _, _, rows in DEVICES for row in rows if len(row) == 3}):
        lines += resistor_subckt(count) + [""]
    return "\n".join(lines[:-1]) + "\n"


if __name__ == "__main__":
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("opamp_bias.spice")
    output.write_text(netlist())
