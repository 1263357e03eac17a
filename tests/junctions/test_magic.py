#!/usr/bin/env python3
"""Tests of `lattice junctions` against Magic's extraction of gallery cells that draw the same segments."""

import re
import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LATTICE = ROOT / "target/release/lattice"
EXTRACTED = ROOT / "build/extracted"
TIMEOUT_S = 600

# cell: device, W, L and fingers of its segment, and per device its drain, gate and source ports and segments
CELLS = {
    "ccpair_nlvt_w5000_l1200_nf1_4x8": ("nfet_01v8_lvt", "5", "1.2", 1, {"A": ("DA", "GA", "S", 16), "B": ("DB", "GB", "S", 16)}),
    "ccpair_plvt_w4000_l2000_nf1_4x8": ("pfet_01v8_lvt", "4", "2", 1, {"A": ("DA", "GA", "S", 16), "B": ("DB", "GB", "S", 16)}),
    "array_plvt_w8000_l1000_nf1_2x4": ("pfet_01v8_lvt", "8", "1", 1, {"A": ("DA", "GA", "S", 8)}),
    "ccpair_nlvt_w8000_l2000_nf3_4x4": ("nfet_01v8_lvt", "8", "2", 3, {"A": ("DA", "GA", "S", 8), "B": ("DB", "GB", "S", 8)}),
    "array_nvt_w4000_l500_nf1_2x2": ("nfet_03v3_nvt", "4", "0.5", 1, {"A": ("DA", "GA", "S", 4)}),
    "array_nvt_w420_l800_nf1_1x1": ("nfet_03v3_nvt", "0.42", "0.8", 1, {"A": ("DA", "GA", "S", 1)}),
}
# Magic prints two decimals per finger
TOLERANCE = 0.006
DEVICE_LINE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(?:[np]fet_01v8_lvt|nfet_03v3_nvt) (.*)$")
FIGURES = ("ad", "as", "pd", "ps")


class Failure(Exception):
    pass


def printed(device, w, l, fingers):
    """AD, AS, PD and PS of one segment as `lattice junctions` prints them."""
    result = subprocess.run([str(LATTICE), "junctions", device, w, l, str(fingers)], capture_output=True, text=True,
                            timeout=60)
    if result.returncode != 0:
        raise Failure(f"lattice junctions failed: {result.stderr}")
    values = dict(pair.split("=") for pair in result.stdout.split())
    return {key.lower(): float(value) for key, value in values.items()}


def net(node):
    return node.split("__")[0]


def extracted(text, drain, gate, source):
    """Drain and source junctions summed over every finger whose gate is on `gate`."""
    total = dict.fromkeys(FIGURES, 0.0)
    fingers = 0
    for line in text.splitlines():
        match = DEVICE_LINE.match(line)
        if not match or net(match.group(2)) != gate:
            continue
        try:
            values = {key: float(value) for key, value in (pair.split("=") for pair in match.group(5).split())}
        except ValueError:
            raise Failure(f"unparsed device line: {line}")
        if any(key not in values for key in FIGURES):
            raise Failure(f"no ad, as, pd or ps on: {line}")
        ends = (net(match.group(1)), net(match.group(3)))
        if ends == (drain, source):
            pairs = (("ad", "ad"), ("pd", "pd"), ("as", "as"), ("ps", "ps"))
        elif ends == (source, drain):
            pairs = (("ad", "as"), ("pd", "ps"), ("as", "ad"), ("ps", "pd"))
        else:
            raise Failure(f"a finger on {gate} joins {ends}, not {drain} and {source}: {line}")
        for ours, magic in pairs:
            total[ours] += values[magic]
        fingers += 1
    if not fingers:
        raise Failure(f"no finger has its gate on {gate}")
    return total, fingers


class Parsing(unittest.TestCase):
    LINE = "X1 DA__l1 GA__l2 S__l3 VSS__l0 sky130_fd_pr__nfet_01v8_lvt ad=1.12 pd=8.28 as=2.28 ps=16.57 w=8 l=2"

    def test_native_device_line(self):
        line = self.LINE.replace("nfet_01v8_lvt", "nfet_03v3_nvt")
        self.assertEqual(extracted(line, "DA", "GA", "S")[1], 1)

    def test_other_device_is_not_read(self):
        with self.assertRaisesRegex(Failure, "no finger has its gate on GA"):
            extracted(self.LINE.replace("nfet_01v8_lvt", "nfet_05v0_nvt"), "DA", "GA", "S")

    def test_drain_and_source_either_way(self):
        swapped = "X2 S__l3 GA__l2 DA__l1 VSS__l0 sky130_fd_pr__nfet_01v8_lvt ad=2.28 pd=16.57 as=1.12 ps=8.28 w=8 l=2"
        for line in (self.LINE, swapped):
            total, fingers = extracted(line, "DA", "GA", "S")
            self.assertEqual((total, fingers), ({"ad": 1.12, "as": 2.28, "pd": 8.28, "ps": 16.57}, 1))

    def test_missing_gate_fails(self):
        with self.assertRaisesRegex(Failure, "no finger has its gate on GB"):
            extracted(self.LINE, "DB", "GB", "S")

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(Failure, "no ad, as, pd or ps"):
            extracted(self.LINE.replace(" ps=16.57", ""), "DA", "GA", "S")

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(Failure, "unparsed device line"):
            extracted(self.LINE.replace("ad=1.12", "ad=1.1x"), "DA", "GA", "S")

    def test_wrong_nets_fail(self):
        with self.assertRaisesRegex(Failure, "joins"):
            extracted(self.LINE, "DB", "GA", "S")


class Magic(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        result = subprocess.run(["signoff", "extract", "signoff/primitives.toml", *CELLS], cwd=ROOT,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
        if result.returncode != 0:
            raise Failure(f"signoff extract failed: {result.stdout}{result.stderr}")

    # By hand, a 5/1.2 segment: 0.285 um of diffusion each side, 0.285 x 5 = 1.425 um2, 2 x (0.285 + 5) = 10.57 um
    def test_hand_value_of_the_input_pair_segment(self):
        self.assertEqual(printed("nfet_01v8_lvt", "5", "1.2", 1), {"ad": 1.425, "as": 1.425, "pd": 10.57, "ps": 10.57})

    # By hand, M9's 4/0.5 native segment: 0.285 x 4 = 1.14 um2 and 2 x (0.285 + 4) = 8.57 um
    def test_hand_value_of_the_native_follower_segment(self):
        self.assertEqual(printed("nfet_03v3_nvt", "4", "0.5", 1), {"ad": 1.14, "as": 1.14, "pd": 8.57, "ps": 8.57})

    def test_every_device_as_magic_extracts_it(self):
        for cell, (device, w, l, fingers, devices) in CELLS.items():
            segment = printed(device, w, l, fingers)
            text = (EXTRACTED / f"{cell}.spice").read_text()
            for letter, (drain, gate, source, segments) in devices.items():
                total, found = extracted(text, drain, gate, source)
                self.assertEqual(found, segments * fingers, f"{cell} {letter}")
                for key in FIGURES:
                    self.assertAlmostEqual(total[key] / segments, segment[key], delta=TOLERANCE * fingers,
                                           msg=f"{cell} {letter} {key}")


if __name__ == "__main__":
    unittest.main(verbosity=2)
