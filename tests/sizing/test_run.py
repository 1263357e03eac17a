#!/usr/bin/env python3
"""Tests of study/sizing/run.py, and the square-law gain against ngspice at one design point."""

import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "study/sizing"))

import run  # noqa: E402

HEADER = "design  veb1  it_ua  av_db  vos_3sigma_mv  w1  l1  notes"
ROW = "     a  0.100  6.000  70.00          3.000  14.3  6.7  -"

# Both well inside a factor of 2 (6.02 dB)
GAIN_TOLERANCE_DB = 3.0
RATIO_TOLERANCE = 1.3


class Table(unittest.TestCase):
    def test_named_and_first_row(self):
        text = "\n".join([HEADER, ROW, ROW.replace("     a", "     b")])
        self.assertEqual(run.read_table(text, None)["design"], "a")
        self.assertEqual(run.read_table(text, "b")["design"], "b")

    def test_missing_design_fails(self):
        with self.assertRaisesRegex(run.Failure, "no design c"):
            run.read_table("\n".join([HEADER, ROW]), "c")

    def test_no_header_fails(self):
        with self.assertRaisesRegex(run.Failure, "no header"):
            run.read_table(ROW, None)

    def test_short_row_fails(self):
        with self.assertRaisesRegex(run.Failure, "has 7 cells"):
            run.read_table("\n".join([HEADER, ROW.rsplit(" ", 1)[0]]), None)

    def test_garbled_number_fails(self):
        row = run.read_table("\n".join([HEADER, ROW.replace("70.00", "7O.00")]), None)
        with self.assertRaisesRegex(run.Failure, "av_db = 7O.00 is not a number"):
            run.prediction(row | {"it_ua": "6", "veb1": "0.1"})

    def test_prediction_by_hand(self):
        row = run.read_table("\n".join([HEADER, ROW]), None)
        predicted = run.prediction(row)
        # gm1 = IT/VEB1 = 60 uS; 60 uS / (2 pi 1.2 pF) = 7.958 MHz
        self.assertAlmostEqual(predicted["m1_gm_us"], 60.0, places=6)
        self.assertAlmostEqual(predicted["ugf_mhz"], 7.9577, places=3)
        self.assertAlmostEqual(predicted["vos_sigma_mv"], 1.0, places=9)


class Segments(unittest.TestCase):
    def test_limit(self):
        self.assertEqual(run.segments(5.0), (1, 5.0))
        self.assertEqual(run.segments(5.001)[0], 2)
        count, width = run.segments(69.72)
        self.assertEqual(count, 14)
        self.assertAlmostEqual(count * width, 69.72)


class Figures(unittest.TestCase):
    def test_reads_named_lines(self):
        found = run.figures("x = 1\ngain_db = 70.5\nnoise\nugf_mhz = 6\n", ["gain_db", "ugf_mhz"])
        self.assertEqual(found, {"gain_db": 70.5, "ugf_mhz": 6.0})

    def test_missing_fails(self):
        with self.assertRaisesRegex(run.Failure, "not printed: ugf_mhz"):
            run.figures("gain_db = 70.5\n", ["gain_db", "ugf_mhz"])

    def test_garbled_fails(self):
        with self.assertRaisesRegex(run.Failure, "not a number"):
            run.figures("gain_db = seventy\n", ["gain_db"])

    def test_nan_fails(self):
        with self.assertRaisesRegex(run.Failure, "gain_db = nan"):
            run.figures("gain_db = nan\n", ["gain_db"])

    def test_twice_fails(self):
        with self.assertRaisesRegex(run.Failure, "printed twice"):
            run.figures("gain_db = 1\ngain_db = 2\n", ["gain_db"])


class Sigma(unittest.TestCase):
    def test_by_hand(self):
        # mean 2, squares 1 + 0 + 1, n - 1 = 2
        self.assertAlmostEqual(run.sigma([1.0, 2.0, 3.0]), 1.0)
        self.assertAlmostEqual(run.sigma([3.0, 1.0, 2.0]), 1.0)

    def test_one_sample_fails(self):
        with self.assertRaisesRegex(run.Failure, "two samples"):
            run.sigma([1.0])


class Offset(unittest.TestCase):
    def test_deck_has_one_loop_per_sample(self):
        deck = run.offset_deck(3, 7)
        self.assertIn(".option seed=7", deck)
        self.assertEqual(deck.count(" opamp\n"), 3)
        self.assertEqual(deck.count("_mv = $&vos"), 3)


class Ngspice(unittest.TestCase):
    def test_broken_deck_fails(self):
        folder = ROOT / "build/tests/sizing/broken"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "broken.sp").write_text("* broken deck\nR1 a\n.end\n")
        with self.assertRaisesRegex(run.Failure, "ngspice broken.sp exited"):
            run.ngspice(folder, "broken.sp")

    def test_missing_ngspice_fails(self):
        path = os.environ["PATH"]
        os.environ["PATH"] = "/nonexistent"
        try:
            with self.assertRaisesRegex(run.Failure, "ngspice is not installed"):
                run.ngspice(ROOT, "absent.sp")
        finally:
            os.environ["PATH"] = path


def listed(item):
    """The reason of a tests:sizing:ITEM row of signoff/pending, or None."""
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key == f"tests:sizing:{item}":
            return reason.strip()
    return None


def simulate(designs, design, vcm, folder):
    command = [sys.executable, str(ROOT / "study/sizing/run.py"), "--ac-only", "--designs", str(designs),
               "--design", design, "--vcm", str(vcm), "--run", str(ROOT / "build/tests/sizing" / folder)]
    result = subprocess.run(command, capture_output=True, text=True, env=os.environ)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        cells = line.split()
        if len(cells) == 3 and cells[0] in ("gain_db", "ugf_mhz", "m1_gm_us"):
            values[cells[0]] = (float(cells[1]), float(cells[2]))
    if sorted(values) != ["gain_db", "m1_gm_us", "ugf_mhz"]:
        raise AssertionError(f"run.py printed no comparison:\n{result.stdout}")
    return values


def misses(values):
    """Figures whose square-law value lands outside the tolerance of the simulation."""
    found = []
    predicted, simulated = values["gain_db"]
    if abs(predicted - simulated) >= GAIN_TOLERANCE_DB:
        found.append(f"gain {predicted:.2f} dB against {simulated:.2f} dB")
    for name in ("ugf_mhz", "m1_gm_us"):
        predicted, simulated = values[name]
        if not 1 / RATIO_TOLERANCE < predicted / simulated < RATIO_TOLERANCE:
            found.append(f"{name} {predicted:.2f} against {simulated:.2f}")
    return found


class SquareLawAgainstNgspice(unittest.TestCase):
    """The second simulation of the sizing gain, with gm1 and the UGF from the same run."""

    def test_misses_are_found_in_both_directions(self):
        self.assertEqual(misses({"gain_db": (70.0, 67.1), "ugf_mhz": (5.0, 5.0), "m1_gm_us": (40, 40)}), [])
        self.assertEqual(len(misses({"gain_db": (70.0, 67.0), "ugf_mhz": (5.0, 5.0), "m1_gm_us": (40, 40)})), 1)
        self.assertEqual(len(misses({"gain_db": (67.0, 70.0), "ugf_mhz": (5.0, 5.0), "m1_gm_us": (40, 40)})), 1)
        self.assertEqual(len(misses({"gain_db": (70.0, 70.0), "ugf_mhz": (6.6, 5.0), "m1_gm_us": (40, 40)})), 1)
        self.assertEqual(len(misses({"gain_db": (70.0, 70.0), "ugf_mhz": (5.0, 6.6), "m1_gm_us": (40, 40)})), 1)
        self.assertEqual(len(misses({"gain_db": (70.0, 70.0), "ugf_mhz": (5.0, 5.0), "m1_gm_us": (80, 40)})), 1)
        self.assertEqual(misses({"gain_db": (70.0, 70.0), "ugf_mhz": (6.4, 5.0), "m1_gm_us": (40, 51)}), [])

    def test_strong_inversion_point(self):
        values = simulate(ROOT / "tests/cases/sizing/strong_inversion.toml", "strong", 0.85, "strong")
        print(f"\nstrong inversion: {values}")
        self.assertEqual(misses(values), [])

    def test_opamp_design_2(self):
        values = simulate(ROOT / "study/sizing/opamp.toml", "2", 0.6, "opamp_2")
        found = misses(values)
        reason = listed("opamp_design2.square_law")
        print(f"\nopamp design 2: {values}")
        if reason is None:
            self.assertEqual(found, [], "not listed in signoff/pending")
        else:
            self.assertNotEqual(found, [], "listed in signoff/pending but now within tolerance")
            print(f"listed miss tests:sizing:opamp_design2.square_law: {'; '.join(found)}")


if __name__ == "__main__":
    unittest.main(verbosity=2)
