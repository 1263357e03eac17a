#!/usr/bin/env python3
import cmath
import importlib.util
import math
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/ac_bench"
TOY = CASES / "toy_loop.spice"

# The study is named run.py, as is the generator's study that it loads as bias_study
_spec = importlib.util.spec_from_file_location("opamp_study", ROOT / "study/opamp/run.py")
study = importlib.util.module_from_spec(_spec)
sys.modules["opamp_study"] = study
_spec.loader.exec_module(study)
Failure = study.Failure

CLOAD_F = 2e-12
TOY_PARAMETERS = f".param vdd=1.2 cload={CLOAD_F:g} vcm=0.6\n"
NAMES = ["gain_db", "ugf_mhz", "pm_deg", "lc_gain_db", "lc_ugf_mhz", "lc_pm_deg"]


# TOY BY HAND

def by_hand(text, loaded):
    """gain_db at 1 Hz, ugf_mhz and pm_deg of the toy's loop. In the follower Cin hangs on OUT through
    the probe, while the 1 GH loop holds INN at AC ground."""
    values = {line.split()[0]: float(line.split()[-1]) for line in text.splitlines()
              if line.startswith(("E", "R", "C"))}
    capacitance = CLOAD_F + (values["Cin"] if loaded else 0)

    def loop(frequency):
        s = 2j * math.pi * frequency
        return values["Egain"] / (1 + s * values["Rpole"] * values["Cpole"]) / (1 + s * values["Rout"] * capacitance)

    low, high = 1.0, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 20 * math.log10(abs(loop(1))), middle / 1e6, 180 + math.degrees(cmath.phase(loop(middle)))


def patched_bench(folder, patch):
    """benches/opamp/ac.sp with a patch applied to a copy, as study.bench() builds it without the wiring."""
    copy = folder / "benches/opamp"
    copy.mkdir(parents=True)
    shutil.copy(study.BENCHES / "ac.sp", copy / "ac.sp")
    result = subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / patch)], cwd=folder, capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise Failure(f"{patch} does not apply: {result.stdout}{result.stderr}")
    benches, study.BENCHES = study.BENCHES, copy
    try:
        return study.bench("ac", wiring=False)
    finally:
        study.BENCHES = benches


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def toy(self, deck, netlist=None):
        return study.simulate(self.folder / "toy", deck, TOY_PARAMETERS, netlist or TOY.read_text())


# TOY LOOP

class Toy(Folder):
    def test_figures_by_hand(self):
        found = study.figures(self.toy(study.bench("ac", wiring=False)), NAMES)
        text = TOY.read_text()
        for label, prefix, loaded in (("follower", "", True), ("1 GH loop", "lc_", False)):
            gain, ugf, pm = by_hand(text, loaded)
            print(f"\ntoy {label} by hand: gain {gain:.3f} dB, UGF {ugf:.4f} MHz, PM {pm:.3f} deg; "
                  f"deck: {found[prefix + 'gain_db']:.3f} dB, {found[prefix + 'ugf_mhz']:.4f} MHz, "
                  f"{found[prefix + 'pm_deg']:.3f} deg")
            self.assertAlmostEqual(found[prefix + "gain_db"], gain, delta=0.05)
            self.assertLess(abs(found[prefix + "ugf_mhz"] / ugf - 1), 0.01)
            self.assertAlmostEqual(found[prefix + "pm_deg"], pm, delta=1.0)

    # A follower that lost Cin on OUT would read the 1 GH loop's margin, far outside 1 deg
    def test_cin_moves_the_margin(self):
        text = TOY.read_text()
        self.assertGreater(by_hand(text, False)[2] - by_hand(text, True)[2], 5.0)
        self.assertTrue(40 < by_hand(text, True)[2] < 75)
        self.assertTrue(1 < by_hand(text, True)[1] < 10)

    # ngspice reports the failed measure and exits 0, so the Error line and the missing figures fail it
    def test_gain_below_unity_fails(self):
        text = TOY.read_text()
        self.assertEqual(text.count("INP INN 1000\n"), 1)
        with self.assertRaisesRegex(Failure, r"Error: measure  lc_ugf  when\(WHEN\) : out of interval"):
            self.toy(study.bench("ac", wiring=False), text.replace("INP INN 1000\n", "INP INN 0.5\n"))
        log = (self.folder / "toy/run.log").read_text()
        self.assertIn("meas ac ugf when follower_db=0 fall=1 failed!", log)
        with self.assertRaisesRegex(Failure, "printed no ugf_mhz, pm_deg, lc_ugf_mhz, lc_pm_deg"):
            study.figures(log, NAMES)

    def test_garbled_output_fails(self):
        output = self.toy(study.bench("ac", wiring=False))
        self.assertEqual(len(re.findall(r"^pm_deg = \S+$", output, re.M)), 1)
        for text, message in [
            (re.sub(r"^pm_deg = \S+$", "", output, flags=re.M), "printed no pm_deg"),
            (re.sub(r"^pm_deg = \S+$", "pm_deg = 5.19x01", output, flags=re.M), "not a number"),
            (re.sub(r"^pm_deg = \S+$", "pm_deg = nan", output, flags=re.M), "pm_deg = nan"),
            (output + "pm_deg = 6.0e+01\n", "printed twice"),
            ("", "printed no gain_db"),
        ]:
            with self.subTest(message=message), self.assertRaisesRegex(Failure, message):
                study.figures(text, NAMES)



# A LOOP THAT CROSSES 0 DB TWICE
# The bench reads the phase margin at the loop gain's first fall through 0 dB only. A loop whose
# gain rises above 0 dB again past the UGF passes the row although it rings (finding P1 of the
# review table), and stays a listed miss (tests:ac_bench.second_crossing in signoff/pending).
RESONANT = CASES / "resonant_loop.spice"


def resonant_by_hand(frequency):
    """The resonant toy's loop gain: the dominant pole, then the series RLC into Cres."""
    s = 2j * math.pi * frequency
    dominant = 1000 / (1 + s * 1e6 * 30e-12)
    return dominant / (1 + s * 159 * 1e-12 + s * s * 10.13e-6 * 1e-12)


class SecondCrossing(Folder):
    def test_toy_rises_above_0_db_again(self):
        self.assertGreater(abs(resonant_by_hand(50e6)), 2.0)
        self.assertLess(abs(resonant_by_hand(12e6)), 1.0)
        found = study.figures(self.toy(study.bench("ac", wiring=False), RESONANT.read_text()), NAMES)
        self.assertLess(found["ugf_mhz"], 12.0)

    @unittest.expectedFailure
    def test_phase_margin_row_fails_a_second_crossing(self):
        found = study.figures(self.toy(study.bench("ac", wiring=False), RESONANT.read_text()), NAMES)
        self.assertLess(found["pm_deg"], 55.0)

class Patched(Folder):
    def test_patches_say_they_are_test_bugs(self):
        for name in ("injection_at_mid.patch", "probe_reversed.patch"):
            self.assertTrue((CASES / name).read_text().startswith("Deliberate test bug:"), name)

    def test_injection_at_mid_moves_the_margin(self):
        found = study.figures(self.toy(patched_bench(self.folder, "injection_at_mid.patch")), NAMES)
        print(f"\ninjection at MID: PM {found['pm_deg']:.2f} deg against {by_hand(TOY.read_text(), True)[2]:.2f} by hand")
        self.assertGreater(abs(found["pm_deg"] - by_hand(TOY.read_text(), True)[2]), 1.0)

    def test_probe_reversed_loses_the_crossing(self):
        with self.assertRaisesRegex(Failure, r"measure  ugf  when\(WHEN\) : out of interval"):
            self.toy(patched_bench(self.folder, "probe_reversed.patch"))


# OP AMP AT TT

class Schematic(Folder):
    def test_out_break_matches_inn_break(self):
        corner = study.corners()[0]
        netlist = study.OPAMP.read_text() + study.GENERATOR.read_text()
        deck = study.bench("ac")
        self.assertEqual(deck.count(study.LOAD), 1)
        found = {}
        for place, text in (("INN", deck), ("OUT", deck.replace(study.LOAD, "Cload inn 0 {cload}\n"))):
            output = study.simulate(self.folder / place, text, study.corner_text(corner), netlist)
            found[place] = study.figures(output, NAMES)
        print()
        for place, values in found.items():
            print(f"{corner['name']}, loop broken at {place}: gain {values['gain_db']:.4f} dB, "
                  f"UGF {values['ugf_mhz']:.4f} MHz, PM {values['pm_deg']:.3f} deg")
        values = found["INN"]
        print(f"{corner['name']}, 1 GH loop: gain {values['lc_gain_db']:.4f} dB, UGF {values['lc_ugf_mhz']:.4f} MHz, "
              f"PM {values['lc_pm_deg']:.3f} deg")
        self.assertAlmostEqual(found["OUT"]["gain_db"], found["INN"]["gain_db"], delta=0.05)
        self.assertLess(abs(found["OUT"]["ugf_mhz"] / found["INN"]["ugf_mhz"] - 1), 0.01)
        self.assertAlmostEqual(found["OUT"]["pm_deg"], found["INN"]["pm_deg"], delta=0.5)


if __name__ == "__main__":
    unittest.main(verbosity=2)
