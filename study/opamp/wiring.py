#!/usr/bin/env python3
"""Writes benches/BLOCK/wiring.sp: an op amp's inner nodes loaded with the wiring of its extracted cells and a route estimate.

python3 study/opamp/wiring.py [--block opamp|opamp_cd] [--extracted DIR] [--output FILE]

Extract the cells first: signoff extract signoff/primitives.toml CELL ...
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# CELLS AND THEIR PORTS
# Each port of a gallery cell at the block's size, as the block's node it becomes
CELLS = {
    "opamp": {
        "ccpair_nlvt_w5000_l1200_nf1_4x8": {"DA": "N1", "GA": "INN", "DB": "N2", "GB": "INP", "S": "TAIL", "VSS": "VSS"},
        "ccpair_plvt_w4000_l2000_nf1_4x8": {"DA": "N1", "GA": "N1", "DB": "N2", "GB": "N1", "S": "VDD", "VDD": "VDD"},
        "mirror_nlvt_w4000_l3000_nf1_r4_8_40_4x13": {"DA": "NBIAS", "DB": "TAIL", "DC": "OUT", "G": "NBIAS", "VSS": "VSS"},
        "array_plvt_w8000_l1000_nf1_2x4": {"DA": "OUT", "GA": "N2", "S": "VDD", "VDD": "VDD"},
        "mim_m3_w12100_l12100_2x2": {"TOP": "Z", "BOT": "OUT"},
    },
    "opamp_cd": {
        "ccpair_nlvt_w6000_l2000_nf1_2x12": {"DA": "N1", "GA": "INN", "DB": "N2", "GB": "INP", "S": "TAIL", "VSS": "VSS"},
        "ccpair_plvt_w4000_l2000_nf1_4x8": {"DA": "N1", "GA": "N1", "DB": "N2", "GB": "N1", "S": "VDD", "VDD": "VDD"},
        "mirror_nlvt_w4000_l3000_nf1_r4_12_12_24_4x13": {"DA": "NBIAS", "DB": "TAIL", "DC": "N3", "DE": "OUT", "G": "NBIAS",
                                                         "VSS": "VSS"},
        "array_plvt_w8000_l1000_nf1_1x2": {"DA": "N3", "GA": "N2", "S": "VDD", "VDD": "VDD"},
        "array_nvt_w4000_l500_nf1_2x2": {"DA": "VDD", "GA": "N3", "S": "OUT", "VSS": "VSS"},
        "mim_m3_w13500_l13500_2x2": {"TOP": "Z", "BOT": "N3"},
    },
}
NAMES = {"opamp": "op amp", "opamp_cd": "opamp_cd"}
SUBSTRATE = "untied_substrate"  # Magic's name for the substrate under a cell, which VSS ties in the block
# The benches' own names for the op amp's ports. INN is tied to OUT in some benches and sits on
# the loop's 1 F in the others, so its wiring goes to ground.
BENCH_NETS = {"OUT": "out", "INP": "inp", "INN": "0", "VDD": "vdd", "VSS": "0"}

# BLOCK ROUTE
# Met2 and met3 of the trunk width (0.26 um) over the substrate, with Magic's sky130A.tech values for
# metal2: 17.5 aF/um2 of area and 37.76 aF/um of perimeter on each edge. The lengths follow the
# floorplan of 200 x 150 um, with the p-channel groups in a row at the top, the n-channel groups
# at the bottom and Cc and Rz between: N1 and N2 cross it once, N2 also reaches M5 and Rz. In
# opamp_cd N3 runs from M5 at the top to M6 in the mirror, to M9's gates and to Cc.
ROUTE_WIDTH_UM = 0.26
AREA_AF_UM2 = 17.5
PERIMETER_AF_UM = 37.76
ROUTE_UM = {
    "opamp": {"N1": 150, "N2": 250, "TAIL": 100, "NBIAS": 150, "Z": 50},
    "opamp_cd": {"N1": 150, "N2": 250, "N3": 200, "TAIL": 100, "NBIAS": 150, "Z": 50},
}


class Failure(Exception):
    pass


def route_ff(length_um):
    return length_um * (ROUTE_WIDTH_UM * AREA_AF_UM2 + 2 * PERIMETER_AF_UM) / 1000


def net(node, ports):
    """The cell port that an extracted node belongs to (DA__label4xn10 is DA), or None."""
    name = node.split("__")[0]
    return name if name in ports else None


def capacitors(path, ports):
    """Every wiring capacitor of an extracted cell as (port, port, farad)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"{path}: {error}")
    found = []
    for line in lines:
        if not line.startswith("C"):
            continue
        cells = line.split()
        if len(cells) != 4:
            raise Failure(f"{path}: unparsed capacitor line: {line}")
        try:
            farad = float(cells[3])
        except ValueError:
            raise Failure(f"{path}: unparsed capacitor line: {line}")
        ends = (net(cells[1], ports), net(cells[2], ports))
        if None in ends:
            raise Failure(f"{path}: {line} joins a net that is no port of the cell")
        found.append((ends[0], ends[1], farad))
    if not found:
        raise Failure(f"{path} holds no wiring capacitor")
    return found


def loads(extracted, block="opamp"):
    """Wiring capacitance in fF between each pair of bench nets of which one at least is an inner node."""
    inner = ROUTE_UM[block]

    def bench_net(node):
        return f"x1.{node.lower()}" if node in inner else BENCH_NETS[node]

    found = {}
    for cell, ports in CELLS[block].items():
        ports = dict(ports, **{SUBSTRATE: "VSS"})
        for first, second, farad in capacitors(Path(extracted) / f"{cell}.spice", ports):
            a, b = ports[first], ports[second]
            if a == b or (a not in inner and b not in inner):
                continue
            ends = tuple(sorted((bench_net(a), bench_net(b)), key=lambda name: (not name.startswith("x1."), name)))
            if ends[0] == ends[1]:
                continue
            found[ends] = found.get(ends, 0.0) + 1e15 * farad
    return found


def deck(found, block="opamp"):
    name = NAMES[block]
    lines = [f"* {name} wiring for the benches, written by study/opamp/wiring.py from the extracted gallery cells at the",
             f"* {name}'s sizes and a block route estimate. The benches name the {name}'s OUT out, INP inp and VDD vdd.", ""]
    lines.append("* ROUTE")
    for node, length in ROUTE_UM[block].items():
        lines.append(f"Croute_{node.lower()} x1.{node.lower()} 0 {route_ff(length):.2f}f")
    lines += ["", "* CELLS"]
    for (a, b), femto in sorted(found.items()):
        name = "_".join(part.removeprefix("x1.") for part in (a, b))
        lines.append(f"Cwire_{name} {a} {b} {femto:.2f}f")
    return "\n".join(lines) + "\n"


def totals(found, block="opamp"):
    """Wiring on each inner node in fF, whatever its other end, with the route."""
    total = {node: route_ff(length) for node, length in ROUTE_UM[block].items()}
    for (a, b), femto in found.items():
        for end in (a, b):
            if end.startswith("x1."):
                total[end.removeprefix("x1.").upper()] += femto
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--block", choices=sorted(CELLS), default="opamp")
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted"))
    parser.add_argument("--output")
    args = parser.parse_args()
    try:
        found = loads(args.extracted, args.block)
    except Failure as error:
        print(f"study/opamp/wiring.py: {error}", file=sys.stderr)
        return 2
    Path(args.output or ROOT / f"benches/{args.block}/wiring.sp").write_text(deck(found, args.block))
    print("| node | wiring with the route (fF) |\n|---|---|")
    for node, femto in totals(found, args.block).items():
        print(f"| {node} | {femto:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
