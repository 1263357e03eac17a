#!/usr/bin/env python3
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
CASES = ROOT / "tests/cases/startup_supply"
TOY = CASES / "toy_supply.spice"

# The study is named run.py, as is the generator's study that it loads as bias_study
_spec = importlib.util.spec_from_file_location("opamp_study", ROOT / "study/opamp/run.py")
study = importlib.util.module_from_spec(_spec)
sys.modules["opamp_study"] = study
_spec.loader.exec_module(study)
Failure = study.Failure

VDD = 1.2
BASE_OHM = 60e3
ROWS = {"slow_ramp": "startup_slow_ramp_supply", "brownout": "startup_brownout_supply"}
NAMES = ["out_error_mv", "idd_dc_ua", "idd_end_ua", "idd_error_pct"]

# VDD as each bench drives it: corners (s, V), the value at t = 0 and the time of the reading
WAVEFORMS = {
    "slow_ramp": ([(0, 0), (10e-3, VDD)], 0.0, 11e-3),
    "brownout": ([(0, VDD), (100e-6, VDD), (110e-6, 0.2), (210e-6, 0.2), (1.21e-3, VDD)], VDD, 2.21e-3),
}
TAU_S = {"slow_ramp": 5e-3, "brownout": 1e-3}
AGREEMENT_PCT = 0.01         # deck against hand, in points of idd_error_pct


# TOY BY HAND

def lagging(points, start, tau, at):
    """A piecewise-linear input through one RC pole of `tau`, read at `at`. On each segment the
    input is u0 + b t and the output u - b tau + (x0 - u0 + b tau) exp(-t / tau)."""
    value = start
    segments = list(zip(points, points[1:])) + [(points[-1], (math.inf, points[-1][1]))]
    for (time0, input0), (time1, input1) in segments:
        if at <= time0:
            break
        slope = 0.0 if math.isinf(time1) else (input1 - input0) / (time1 - time0)
        elapsed = min(at, time1) - time0
        value = input0 + slope * elapsed - slope * tau + (value - input0 + slope * tau) * math.exp(-elapsed / tau)
    return value


def shortfall(bench):
    points, start, at = WAVEFORMS[bench]
    return VDD - lagging(points, start, TAU_S[bench], at)


def by_hand(bench, lag_siemens, lead_siemens):
    """The supply current's change from its DC value, in % of it, positive when above."""
    dc = VDD / BASE_OHM + lag_siemens * VDD
    return 100 * (lead_siemens - lag_siemens) * shortfall(bench) / dc


def siemens(bench, percent):
    """(lag_siemens, lead_siemens) that put the current `percent` off its DC value, below it when negative."""
    share, missing = abs(percent) / 100, shortfall(bench)
    if percent >= 0:
        return 0.0, share * VDD / BASE_OHM / missing
    return share * VDD / BASE_OHM / (missing - share * VDD), 0.0


def parameters(bench, lag_siemens, lead_siemens):
    return (f".param vdd={VDD:g} cload=2p vcm={VDD / 2:g} base_ohm={BASE_OHM:g} lag_tau={TAU_S[bench]:g} "
            f"lag_siemens={lag_siemens:.9g} lead_siemens={lead_siemens:.9g}\n")


class ByHand(unittest.TestCase):
    def test_held_input(self):
        self.assertAlmostEqual(lagging([(0, 1.0), (1e-3, 1.0)], 1.0, 1e-3, 5e-3), 1.0, delta=1e-12)

    def test_step_from_zero(self):
        self.assertAlmostEqual(lagging([(0, 1.0)], 0.0, 1e-3, 2e-3), 1 - math.exp(-2), delta=1e-12)

    # A ramp's output trails it by slope times tau once the start has died away
    def test_ramp_trails_by_tau(self):
        self.assertAlmostEqual(lagging([(0, 0.0), (1.0, 1000.0)], 0.0, 1e-3, 0.5), 500.0 - 1.0, delta=1e-9)

    def test_reading_inside_a_segment(self):
        inside = lagging([(0, 0.0), (10e-3, 1.0)], 0.0, 1e-3, 5e-3)
        self.assertAlmostEqual(inside, 0.5 - 0.1 * (1 - math.exp(-5)), delta=1e-12)

    def test_conductances_give_the_percentage(self):
        for bench in WAVEFORMS:
            for percent in (-5.05, -4.95, 4.95, 5.05):
                with self.subTest(bench=bench, percent=percent):
                    self.assertAlmostEqual(by_hand(bench, *siemens(bench, percent)), percent, delta=1e-9)

    # Started at its DC point in place of 0 V, the ramp would leave no shortfall to read
    def test_ramp_start_matters(self):
        points, _, at = WAVEFORMS["slow_ramp"]
        from_dc = VDD - lagging(points, VDD, TAU_S["slow_ramp"], at)
        self.assertGreater(shortfall("slow_ramp") - from_dc, 0.05)


# DECKS ON THE TOY

class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def run_toy(self, bench, lag_siemens=0.0, lead_siemens=0.0, deck=None, place="toy"):
        output = study.simulate(self.folder / place, deck or study.bench(bench, wiring=False),
                                parameters(bench, lag_siemens, lead_siemens), TOY.read_text())
        return study.figures(output, NAMES)

    def judged(self, bench, value):
        figure, low, high = study.rows()[ROWS[bench]]
        self.assertEqual(figure, f"{bench}.idd_error_pct")
        return study.margin(value, low, high) > 0

    def patched(self, bench, patch):
        """The bench with a patch applied to a copy, built as study.bench() builds it without the wiring."""
        copy = self.folder / "benches/opamp"
        copy.mkdir(parents=True, exist_ok=True)
        shutil.copy(study.BENCHES / f"{bench}.sp", copy / f"{bench}.sp")
        result = subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / patch)], cwd=self.folder,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise Failure(f"{patch} does not apply: {result.stdout}{result.stderr}")
        benches, study.BENCHES = study.BENCHES, copy
        try:
            return study.bench(bench, wiring=False)
        finally:
            study.BENCHES = benches


class Toy(Folder):
    def test_at_dc_value_passes(self):
        for bench in WAVEFORMS:
            with self.subTest(bench=bench):
                found = self.run_toy(bench, place=bench)
                self.assertAlmostEqual(found["idd_dc_ua"], 1e6 * VDD / BASE_OHM, delta=1e-6)
                self.assertAlmostEqual(found["idd_end_ua"], found["idd_dc_ua"], delta=1e-6)
                self.assertLess(found["idd_error_pct"], 1e-6)
                self.assertEqual(found["out_error_mv"], 0)
                self.assertTrue(self.judged(bench, found["idd_error_pct"]))

    def test_limit_both_signs(self):
        print()
        for bench in WAVEFORMS:
            for percent, passes in ((-5.05, False), (-4.95, True), (4.95, True), (5.05, False)):
                with self.subTest(bench=bench, percent=percent):
                    conductances = siemens(bench, percent)
                    found = self.run_toy(bench, *conductances, place=f"{bench}_{percent:+}")
                    print(f"toy {bench} at {percent:+.2f} % by hand: deck {found['idd_error_pct']:.4f} %, "
                          f"{found['idd_end_ua']:.4f} against {found['idd_dc_ua']:.4f} uA")
                    self.assertAlmostEqual(found["idd_error_pct"], abs(percent), delta=AGREEMENT_PCT)
                    self.assertEqual(found["idd_end_ua"] > found["idd_dc_ua"], percent > 0)
                    self.assertEqual(self.judged(bench, found["idd_error_pct"]), passes)


class Patched(Folder):
    def test_patches_say_they_are_test_bugs(self):
        for path in CASES.glob("*.patch"):
            self.assertTrue(path.read_text().startswith("Deliberate test bug:"), path.name)

    def test_print_missing_fails(self):
        deck = self.patched("slow_ramp", "ramp_print_missing.patch")
        with self.assertRaisesRegex(Failure, "printed no idd_error_pct"):
            self.run_toy("slow_ramp", deck=deck)

    def test_dc_point_missing_fails(self):
        deck = self.patched("brownout", "brownout_dc_missing.patch")
        with self.assertRaisesRegex(Failure, "ngspice failed: Error: &idd_dc: no such variable"):
            self.run_toy("brownout", deck=deck)

    def test_sign_reversed_fails(self):
        found = self.run_toy("brownout", deck=self.patched("brownout", "brownout_sign_reversed.patch"))
        self.assertAlmostEqual(found["idd_error_pct"], 200.0, delta=1e-3)
        self.assertFalse(self.judged("brownout", found["idd_error_pct"]))


class GarbledOutput(Folder):
    def test_garbled_supply_line_fails(self):
        output = study.simulate(self.folder / "toy", study.bench("slow_ramp", wiring=False),
                                parameters("slow_ramp", 0.0, 0.0), TOY.read_text())
        line = r"^idd_error_pct = \S+$"
        self.assertEqual(len(re.findall(line, output, re.M)), 1)
        for text, message in [
            (re.sub(line, "", output, flags=re.M), "printed no idd_error_pct"),
            (re.sub(line, "idd_error_pct = 4.9x00", output, flags=re.M), "not a number"),
            (re.sub(line, "idd_error_pct = nan", output, flags=re.M), "idd_error_pct = nan"),
            (output + "idd_error_pct = 1.0e+00\n", "printed twice"),
            ("", "printed no out_error_mv"),
        ]:
            with self.subTest(message=message), self.assertRaisesRegex(Failure, message):
                study.figures(text, NAMES)


if __name__ == "__main__":
    unittest.main(verbosity=2)
