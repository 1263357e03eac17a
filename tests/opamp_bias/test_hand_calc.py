#!/usr/bin/env python3
"""Tests of tests/opamp_bias/hand_calc.py, and its comparison at tt."""

import contextlib
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import hand_calc  # noqa: E402

SCRIPT = HERE / "hand_calc.py"

OUTPUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ibias = 3.0240872996e-06
id_mb2 = 2.3187952195e-07
id_mb7 = 2.3382821879e-07
id_mb11 = 2.3235981827e-06
id_mb12 = 7.0048014789e-07
i_rb1 = 2.3187892173e-07
i_rb2 = 4.9098835481e-07
vgs_mb1 = 3.9671275415e-01
vgs_mb2 = 3.3031338729e-01
vsg_mb6 = 5.1551972640e-01
"""


def run_script(environment):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                          timeout=2 * hand_calc.TIMEOUT_S)


def quiet_outcome(text):
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        return hand_calc.outcome(text)


def fake_ngspice(folder, body):
    """A folder holding only an ngspice that runs `body`, for PATH."""
    program = Path(folder) / "ngspice"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return folder


class Resistor(unittest.TestCase):
    def test_segment_by_hand(self):
        # weff = 0.35 - 0.001 - 0.0672 * 0.34         = 0.326152 um
        # head = 345.8312 / (0.326152 + 0.1558)       =   717.564 ohm
        # body = 325 * 47.247 / 0.326152             = 47080.119 ohm at 30 C
        # at 27 C times 1 - 3 * 0.514e-3 + 9 * 0.122e-5 = 0.99846898, so 47008.038 ohm
        # a segment 47725.602 ohm, RB1 6 of them 286.354 kohm, RB2 22 of them 1049.963 kohm
        self.assertAlmostEqual(hand_calc.segment_ohm(), 47725.602, delta=0.01)
        self.assertAlmostEqual(hand_calc.R1_SEGMENTS * hand_calc.segment_ohm(), 286353.61, delta=0.1)
        self.assertAlmostEqual(hand_calc.R2_SEGMENTS * hand_calc.segment_ohm(), 1049963.25, delta=0.3)

    def test_no_temperature_term_at_tnom(self):
        # 47080.119 + 717.564
        self.assertAlmostEqual(hand_calc.segment_ohm(temp_c=30.0), 47797.683, delta=0.01)


class Tolerance(unittest.TestCase):
    def test_just_inside(self):
        inside = hand_calc.TOLERANCE_PCT - 0.1
        self.assertTrue(hand_calc.agrees(1 + inside / 100, 1.0))
        self.assertTrue(hand_calc.agrees(1 - inside / 100, 1.0))

    def test_just_past(self):
        past = hand_calc.TOLERANCE_PCT + 0.1
        self.assertFalse(hand_calc.agrees(1 + past / 100, 1.0))
        self.assertFalse(hand_calc.agrees(1 - past / 100, 1.0))

    def test_factor_of_2(self):
        self.assertFalse(hand_calc.agrees(2.0, 1.0))
        self.assertFalse(hand_calc.agrees(0.5, 1.0))

    def test_nothing_simulated(self):
        self.assertFalse(hand_calc.agrees(1.0, 0.0))
        self.assertFalse(hand_calc.agrees(0.0, 0.0))

    def test_worst_in_both_orders(self):
        small = ("a", 1.01, 1.0)
        large = ("b", 0.9, 1.0)
        self.assertEqual(hand_calc.worst([small, large]), large)
        self.assertEqual(hand_calc.worst([large, small]), large)


class Parse(unittest.TestCase):
    def test_all_values(self):
        values = hand_calc.figures(OUTPUT)
        self.assertEqual(sorted(values), sorted(hand_calc.FIGURES))
        self.assertEqual(values["vsg_mb6"], 0.5155197264)

    def test_missing_value_cannot_run(self):
        text = OUTPUT.replace("id_mb12 = 7.0048014789e-07\n", "")
        with self.assertRaisesRegex(hand_calc.Failure, "printed no id_mb12"):
            hand_calc.figures(text)
        self.assertEqual(quiet_outcome(text), 2)

    def test_garbled_value_cannot_run(self):
        text = OUTPUT.replace("ibias = 3.0240872996e-06", "ibias = 1.2e-6x")
        with self.assertRaisesRegex(hand_calc.Failure, "ibias = 1.2e-6x is not a number"):
            hand_calc.figures(text)
        self.assertEqual(quiet_outcome(text), 2)

    def test_nan_cannot_run(self):
        text = OUTPUT.replace("i_rb2 = 4.9098835481e-07", "i_rb2 = nan")
        with self.assertRaisesRegex(hand_calc.Failure, "i_rb2 = nan"):
            hand_calc.figures(text)

    def test_twice_cannot_run(self):
        with self.assertRaisesRegex(hand_calc.Failure, "ibias printed twice"):
            hand_calc.figures(OUTPUT + "ibias = 3e-06\n")

    def test_recorded_run_agrees(self):
        self.assertEqual(quiet_outcome(OUTPUT), 0)

    def test_dead_resistor_disagrees(self):
        self.assertEqual(quiet_outcome(OUTPUT.replace("i_rb1 = 2.3187892173e-07", "i_rb1 = 0")), 1)

    def test_halved_current_disagrees(self):
        self.assertEqual(quiet_outcome(OUTPUT.replace("id_mb12 = 7.0048", "id_mb12 = 3.5024")), 1)


class Ngspice(unittest.TestCase):
    def test_not_on_path(self):
        with tempfile.TemporaryDirectory() as empty:
            result = run_script(os.environ | {"PATH": empty})
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn("ngspice is not on PATH", result.stderr)

    def test_nonzero_exit(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(os.environ | {"PATH": fake_ngspice(folder, "exit 1")})
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn("ngspice failed: exit 1", result.stderr)

    def test_time_out(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.environ["PATH"]
            os.environ["PATH"] = fake_ngspice(folder, f"exec {shutil.which('sleep')} 5")
            try:
                with self.assertRaisesRegex(hand_calc.Failure, "ngspice ran past 0.5 s"):
                    hand_calc.simulate(timeout=0.5)
            finally:
                os.environ["PATH"] = path

    def test_tt_agrees(self):
        result = run_script(os.environ)
        print(f"\n{result.stdout}", end="")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
