#!/usr/bin/env python3
"""Writes schematic/opamp_cd.spice, one instance line per drawn segment.

python3 schematic/opamp_cd.py [OUTPUT]
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from opamp import NFET, PFET, body  # noqa: E402

NATIVE = "sky130_fd_pr__nfet_03v3_nvt"

# DEVICES
# name, model, drain, gate, source, body, W and L of a segment (um), segments
DEVICES = {
    "INPUT PAIR": [
        ("M1", NFET, "N1", "INN", "TAIL", "VSS", 6, 2, 12),
        ("M2", NFET, "N2", "INP", "TAIL", "VSS", 6, 2, 12),
    ],
    "LOAD MIRROR": [
        ("M3", PFET, "N1", "N1", "VDD", "VDD", 4, 2, 16),
        ("M4", PFET, "N2", "N1", "VDD", "VDD", 4, 2, 16),
    ],
    "SECOND STAGE": [
        ("M5", PFET, "N3", "N2", "VDD", "VDD", 8, 1, 2),
        ("M6", NFET, "N3", "NBIAS", "VSS", "VSS", 4, 3, 12),
    ],
    # M9's body is the substrate: the native device has no well of its own
    "FOLLOWER": [
        ("M9", NATIVE, "VDD", "N3", "OUT", "VSS", 4, 0.5, 4),
        ("M10", NFET, "OUT", "NBIAS", "VSS", "VSS", 4, 3, 24),
    ],
    "TAIL AND BIAS MIRROR": [
        ("M7", NFET, "TAIL", "NBIAS", "VSS", "VSS", 4, 3, 12),
        ("M8", NFET, "NBIAS", "NBIAS", "VSS", "VSS", 4, 3, 4),
    ],
}

# COMPENSATION
# Rz and Cc run from the first-stage output to M9's gate, so that the follower stays outside the
# Miller loop. Returned to OUT, the loop takes in the follower's own pole with the 2 pF load, and
# its gain rises above 0 dB again at 25 to 35 MHz (doc/opamp_cd.md). Rz, above 1/gm5, puts the
# zero in the left half plane, where its lead makes up for the follower's pole.
CC_PLATE_UM = 13.5
CC_PLATES = 4
RZ_STRIP_UM = 10
RZ_STRIPS = 2


def netlist(devices=DEVICES, cc_plates=CC_PLATES, rz_strips=RZ_STRIPS, cc_plate_um=CC_PLATE_UM,
            rz_strip_um=RZ_STRIP_UM):
    lines = [
        "* two-stage op amp with the native common-drain output M9 and its bias generator, written by"
        " schematic/opamp_cd.py",
        ".subckt opamp_cd VDD VSS INP INN OUT",
    ]
    lines += body(devices, cc_plates, rz_strips, cc_plate_um, rz_strip_um, cc_node="N3") + [".ends"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("opamp_cd.spice")
    output.write_text(netlist())
