#!/usr/bin/env python3
import contextlib
import dataclasses
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import hand_calc  # noqa: E402

SCRIPT = HERE / "hand_calc.py"
TEMP_C = 27.0

# One segment per device at tt, in the order of hand_calc.QUANTITIES, from a run of hand_calc.py on an
# earlier schematic (M1 and M2 of 16 x 6/2) rounded to five digits
SEGMENT = {
    #     gm         gds        cgg         cgso        cgdo        cdd         capbd
    "m1": (4.5493e-6, 4.6355e-8, 4.8196e-14, 1.5596e-15, 1.5253e-15, 3.1531e-17, 6.2862e-16),
    "m2": (4.6295e-6, 4.9208e-8, 4.8426e-14, 1.5596e-15, 1.5414e-15, 7.3123e-17, 6.7372e-16),
    "m3": (2.8542e-6, 2.6706e-8, 2.1077e-14, 8.0000e-17, 8.0000e-17, 5.8524e-18, 7.4479e-16),
    "m4": (2.8927e-6, 2.3742e-8, 2.1074e-14, 8.0000e-17, 8.0000e-17, 2.8483e-18, 7.0073e-16),
    "m5": (4.5542e-5, 6.9801e-7, 2.7260e-14, 1.6000e-16, 1.6000e-16, 5.9112e-18, 1.3875e-15),
    "m6": (1.4819e-5, 1.0439e-7, 5.7369e-14, 1.0354e-15, 1.0153e-15, 5.5066e-17, 4.5282e-16),
    "m7": (1.4075e-5, 1.9396e-7, 5.9897e-14, 1.0354e-15, 1.0344e-15, 4.6119e-15, 6.0426e-16),
    "m8": (1.4652e-5, 1.0599e-7, 5.7424e-14, 1.0354e-15, 1.0245e-15, 1.1781e-16, 4.8556e-16),
}

OP_OUTPUT = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
             + "".join(f"{quantity}_{device} = {value:.4e}\n" for device, values in SEGMENT.items()
                       for quantity, value in zip(hand_calc.QUANTITIES, values))
             + "out_short_gm = 3.0237e-04\n")

AC_OUTPUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_db             =  6.744455e+01
ugf                 =  1.050345e+07
phase_ugf           =  -1.064835e+02
ugf_mhz = 1.050345e+01
pm_deg = 7.351650e+01
"""

# opamp_cd at tt, from a run of hand_calc.py opamp_cd on the committed schematic, rounded to five
# digits. M9 adds gmbs, cgs and capbs after the common quantities.
CD_SEGMENT = {
    #      gm         gds        cgg         cgso        cgdo        cdd         capbd
    "m1": (8.5524e-6, 8.4624e-8, 5.0895e-14, 1.5597e-15, 1.5286e-15, 3.8997e-17, 2.4038e-15),
    "m2": (8.6797e-6, 8.8861e-8, 5.1089e-14, 1.5597e-15, 1.5427e-15, 8.3503e-17, 2.4994e-15),
    "m3": (3.9798e-6, 3.5026e-8, 2.2666e-14, 8.0000e-17, 8.0000e-17, 6.4303e-18, 1.8335e-15),
    "m4": (4.0220e-6, 3.1373e-8, 2.2662e-14, 8.0000e-17, 8.0000e-17, 3.4359e-18, 1.7628e-15),
    "m5": (5.1229e-5, 7.3652e-7, 2.8299e-14, 1.6000e-16, 1.6000e-16, 3.7476e-18, 3.3345e-15),
    "m6": (1.4621e-5, 1.0608e-7, 5.7426e-14, 1.0354e-15, 1.0252e-15, 1.2652e-16, 1.7579e-15),
    "m9": (9.2588e-5, 8.1729e-6, 2.3456e-15, 1.1248e-15, 1.0737e-15, 1.7202e-18, 1.1776e-15,
           7.0295e-6, -2.1602e-15, 1.2832e-15),
    "m10": (1.4802e-5, 1.0428e-7, 5.7364e-14, 1.0354e-15, 1.0152e-15, 5.4945e-17, 1.6766e-15),
    "m7": (1.3941e-5, 2.6130e-7, 6.1069e-14, 1.0354e-15, 1.0346e-15, 7.1034e-15, 2.0380e-15),
    "m8": (1.4635e-5, 1.0588e-7, 5.7419e-14, 1.0354e-15, 1.0245e-15, 1.1781e-16, 1.7513e-15),
}

CD_OP_OUTPUT = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                + "".join(f"{quantity}_{device} = {value:.4e}\n" for device, values in CD_SEGMENT.items()
                          for quantity, value in zip(hand_calc.QUANTITIES + hand_calc.FOLLOWER_QUANTITIES, values))
                + "n3_short_gm = 5.6791e-05\n")

CD_AC_OUTPUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_db             =  6.646436e+01
ugf                 =  1.006507e+07
phase_ugf           =  -1.033338e+02
ugf_mhz = 1.006507e+01
pm_deg = 7.666620e+01
"""


def run_script(environment, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          env=environment, timeout=4 * hand_calc.TIMEOUT_S)


def quiet_outcome(op_text=OP_OUTPUT, ac_text=AC_OUTPUT):
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        return hand_calc.outcome(op_text, ac_text, TEMP_C)


def quiet_cd_outcome(op_text=CD_OP_OUTPUT, ac_text=CD_AC_OUTPUT):
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        return hand_calc.outcome(op_text, ac_text, TEMP_C, amplifier=hand_calc.OPAMP_CD)


def cd_values(op_text=CD_OP_OUTPUT):
    return hand_calc.run.figures(op_text, hand_calc.OPAMP_CD.op_figures)


def cd_ac_output(gain_db, ugf_mhz, pm_deg):
    return (f"gain_db             =  {gain_db:.9e}\nugf_mhz = {ugf_mhz:.9e}\npm_deg = {pm_deg:.9e}\n")


def fake_ngspice(folder, body):
    """A folder holding only an ngspice that runs `body`, for PATH."""
    program = Path(folder) / "ngspice"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return folder


def inside(hand=None, simulated=None):
    """Each figure's verdict for hand and simulated values that agree except where given."""
    figures = {"gain_db": 67.0, "ugf_hz": 10e6, "pm_deg": 70.0, "zero_hz": -10e6} | (hand or {})
    bench = {"gain_db": 67.0, "ugf_mhz": 10.0, "pm_deg": 70.0, "zero": "left"} | (simulated or {})
    return {row[0]: row[-1] for row in hand_calc.rows(figures, bench)}


class Compensation(unittest.TestCase):
    def test_plate_by_hand(self):
        # wc = lc = 12.1 - 0.025 + 0              = 12.075 um
        # carea  = 2.00e-15 * 12.075^2            = 291.61125 fF
        # cperim = 0.19e-15 * 2 * (12.075 + 12.075) =  9.177 fF
        # a plate 300.78825 fF, Cc four of them 1203.153 fF
        self.assertAlmostEqual(hand_calc.plate_farad() * 1e15, 300.78825, delta=1e-5)
        self.assertAlmostEqual(hand_calc.compensation_farad() * 1e15, 1203.153, delta=1e-4)

    def test_strip_by_hand(self):
        # weff = 0.35 - 0.001 - 0.0672 * 0.34     = 0.326152 um
        # head = 345.8312 / (0.326152 + 0.1558)   =  717.564 ohm
        # body = 325 * 9.247 / 0.326152           = 9214.339 ohm at 30 C
        # at 27 C times 0.99846898, so 9200.231 ohm
        # a strip 9917.795 ohm, Rz two of them 19835.590 ohm
        self.assertAlmostEqual(hand_calc.compensation_ohm(TEMP_C) / 2, 9917.795, delta=1e-3)
        self.assertAlmostEqual(hand_calc.compensation_ohm(TEMP_C), 19835.590, delta=2e-3)

    def test_zero_in_each_half_plane(self):
        # 1/gm5 = 1 kohm, Cc = 1 pF: Rz = 2 kohm puts the root at 1 / (2 pi 1e-12 (1000 - 2000)),
        # -159.155 MHz, and Rz = 500 ohm at +318.310 MHz
        left = hand_calc.zero_hz(1e-3, 2000, 1e-12)
        right = hand_calc.zero_hz(1e-3, 500, 1e-12)
        self.assertAlmostEqual(left / 1e6, -159.155, delta=1e-3)
        self.assertAlmostEqual(right / 1e6, 318.310, delta=1e-3)
        self.assertEqual(hand_calc.half_plane(left), "left")
        self.assertEqual(hand_calc.half_plane(right), "right")


class PhaseMargin(unittest.TestCase):
    def test_zero_sign_matters(self):
        # UGF 10, p2 20, zero at 10 in either half plane:
        # 90 - atan(0.5) + atan(1) = 90 - 26.565 + 45 = 108.435 deg
        # 90 - atan(0.5) - atan(1) = 90 - 26.565 - 45 =  18.435 deg
        self.assertAlmostEqual(hand_calc.phase_margin(10, 20, -10), 108.435, delta=1e-3)
        self.assertAlmostEqual(hand_calc.phase_margin(10, 20, 10), 18.435, delta=1e-3)

    def test_third_pole_and_mirror(self):
        # 108.435 - atan(10/40) - atan(10/10) + atan(10/20) = 108.435 - 14.036 - 45 + 26.565 = 75.964 deg
        self.assertAlmostEqual(hand_calc.phase_margin(10, 20, -10, p3=40, mirror=10), 75.964, delta=1e-3)

    def test_mirror_doublet_alone(self):
        # 90 - 45 + 26.565, the zero far out
        self.assertAlmostEqual(hand_calc.phase_margin(10, float("inf"), -1e12, mirror=10), 71.565, delta=1e-3)

    def test_recorded_operating_point(self):
        # UGF 9.629 MHz against p2 20.65, p3 29.74, mirror 10.02 and the zero at -7.74 MHz, with
        # Rz at two 9 um strips
        hand = hand_calc.by_hand(hand_calc.run.figures(OP_OUTPUT, hand_calc.OP_FIGURES), TEMP_C)
        self.assertAlmostEqual(hand["gain_db"], 67.49, delta=0.01)
        self.assertAlmostEqual(hand["ugf_hz"] / 1e6, 9.629, delta=1e-3)
        self.assertAlmostEqual(hand["pm_deg"], 80.07, delta=0.05)
        self.assertEqual(hand_calc.half_plane(hand["zero_hz"]), "left")


class Limits(unittest.TestCase):
    def test_all_agree(self):
        self.assertTrue(all(inside().values()))

    def test_gain(self):
        for hand, expected in ((68.99, True), (65.01, True), (69.01, False), (64.99, False), (73.0, False)):
            with self.subTest(hand=hand):
                self.assertEqual(inside({"gain_db": hand}), {"gain_db": expected, "ugf_mhz": True, "pm_deg": True,
                                                             "zero": True})

    def test_ugf(self):
        for hand, expected in ((12.49e6, True), (7.51e6, True), (12.51e6, False), (7.49e6, False), (20e6, False),
                               (5e6, False)):
            with self.subTest(hand=hand):
                self.assertEqual(inside({"ugf_hz": hand})["ugf_mhz"], expected)

    def test_ugf_never_crossed(self):
        self.assertFalse(inside(simulated={"ugf_mhz": 0.0})["ugf_mhz"])

    def test_phase_margin(self):
        for hand, expected in ((79.99, True), (60.01, True), (80.01, False), (59.99, False)):
            with self.subTest(hand=hand):
                self.assertEqual(inside({"pm_deg": hand})["pm_deg"], expected)

    def test_zero(self):
        self.assertFalse(inside({"zero_hz": 10e6})["zero"])
        self.assertFalse(inside(simulated={"zero": "right"})["zero"])
        self.assertTrue(inside({"zero_hz": 10e6}, {"zero": "right"})["zero"])


class Parse(unittest.TestCase):
    def test_recorded_run_agrees(self):
        self.assertEqual(quiet_outcome(), 0)

    def test_missing_figure_cannot_run(self):
        text = AC_OUTPUT.replace("pm_deg = 7.351650e+01\n", "")
        with self.assertRaisesRegex(hand_calc.Failure, "printed no pm_deg"):
            hand_calc.simulated_figures(OP_OUTPUT, text)
        self.assertEqual(quiet_outcome(ac_text=text), 2)

    def test_missing_device_value_cannot_run(self):
        text = OP_OUTPUT.replace("gds_m6 = 1.0439e-07\n", "")
        with self.assertRaisesRegex(hand_calc.Failure, "printed no gds_m6"):
            hand_calc.run.figures(text, hand_calc.OP_FIGURES)
        self.assertEqual(quiet_outcome(op_text=text), 2)

    def test_garbled_figure_cannot_run(self):
        text = AC_OUTPUT.replace("ugf_mhz = 1.050345e+01", "ugf_mhz = 1.05e+01x")
        with self.assertRaisesRegex(hand_calc.Failure, "ugf_mhz = 1.05e\\+01x is not a number"):
            hand_calc.simulated_figures(OP_OUTPUT, text)
        self.assertEqual(quiet_outcome(ac_text=text), 2)

    def test_nan_cannot_run(self):
        self.assertEqual(quiet_outcome(ac_text=AC_OUTPUT.replace("gain_db             =  6.744455e+01",
                                                                 "gain_db = nan")), 2)

    def test_dead_device_cannot_run(self):
        text = OP_OUTPUT.replace("gds_m2 = 4.9208e-08", "gds_m2 = 0").replace("gds_m4 = 2.3742e-08", "gds_m4 = 0")
        self.assertEqual(quiet_outcome(op_text=text), 2)

    def test_zero_at_infinity_cannot_run(self):
        self.assertEqual(quiet_outcome(op_text=OP_OUTPUT.replace("out_short_gm = 3.0237e-04", "out_short_gm = 0")), 2)

    def test_zero_in_the_other_half_plane_disagrees(self):
        self.assertEqual(quiet_outcome(op_text=OP_OUTPUT.replace("out_short_gm = 3.0", "out_short_gm = -3.0")), 1)

    def test_halved_input_pair_disagrees(self):
        self.assertEqual(quiet_outcome(op_text=OP_OUTPUT.replace("gm_m1 = 4.5493", "gm_m1 = 2.2746")), 1)

    def test_lower_phase_margin_disagrees(self):
        self.assertEqual(quiet_outcome(ac_text=AC_OUTPUT.replace("pm_deg = 7.351650e+01", "pm_deg = 6.5e+01")), 1)


class Wiring(unittest.TestCase):
    TEXT = """* wiring
* ROUTE
Croute_n1 x1.n1 0 12.01f
Croute_n2 x1.n2 0 20.02f
Cwire_n1_n2 x1.n1 x1.n2 33.09f
Cwire_n2_out x1.n2 out 4.06f
Cwire_z_out x1.z out 55.20f
Cwire_z_0 x1.z 0 3.61f
"""

    # A coupling capacitor counts on both of its inner nodes; Z's own ground is left out
    def test_sums_by_node(self):
        found = hand_calc.wiring(self.TEXT)
        self.assertAlmostEqual(found["n1"], (12.01 + 33.09) * 1e-15, delta=1e-20)
        self.assertAlmostEqual(found["n2"], (20.02 + 33.09 + 4.06) * 1e-15, delta=1e-20)
        self.assertAlmostEqual(found["z_out"], 55.20e-15, delta=1e-20)

    def test_committed_wiring_reads(self):
        found = hand_calc.wiring(hand_calc.WIRING.read_text())
        self.assertGreater(found["n2"], 50e-15)
        self.assertGreater(found["z_out"], 0)

    def test_garbled_lines_fail(self):
        for line in ("Cwire x1.n1 0", "Cwire x1.n1 0 12.01", "Cwire x1.n1 0 twelvef", "Rwire x1.n1 0 12f"):
            with self.assertRaisesRegex(hand_calc.Failure, "unparsed line"):
                hand_calc.wiring(line + "\n")

    def test_wiring_lowers_the_hand_margin(self):
        values = hand_calc.run.figures(OP_OUTPUT, hand_calc.OP_FIGURES)
        bare = hand_calc.by_hand(values, TEMP_C)
        wired = hand_calc.by_hand(values, TEMP_C, hand_calc.wiring(self.TEXT))
        self.assertLess(wired["pm_deg"], bare["pm_deg"])
        self.assertAlmostEqual(wired["cc_f"] - bare["cc_f"], 55.20e-15, delta=1e-20)


class Decks(unittest.TestCase):
    def test_every_device_probed(self):
        self.assertEqual(set(hand_calc.TRANSISTORS), {f"M{number}" for number in range(1, 9)})
        deck = hand_calc.op_deck()
        self.assertIn("let gm_m5 = @m.x1.xm5_1.msky130_fd_pr__pfet_01v8_lvt[gm]", deck)
        self.assertIn("let capbd_m6 = @m.x1.xm6_1.msky130_fd_pr__nfet_01v8_lvt[capbd]", deck)

    # The deck keeps the bench whole and adds the wiring estimate after the load
    def test_bench_kept_whole(self):
        bench = hand_calc.BENCH.read_text()
        deck = hand_calc.ac_deck()
        self.assertTrue(deck.startswith(bench.splitlines(keepends=True)[0] + ".include corner.spice\n"))
        wiring = f".include {hand_calc.WIRING}\n"
        self.assertEqual(deck.count(wiring), 1)
        self.assertEqual(deck.replace(".include corner.spice\n.include generator.spice\n", "", 1).replace(wiring, "", 1), bench)

    def test_same_circuit_in_both(self):
        _, circuit, _ = hand_calc.bench()
        self.assertIn(circuit, hand_calc.op_deck())
        self.assertIn("Cload out 0 {cload}", circuit)


class Ngspice(unittest.TestCase):
    arguments = ()
    printed = "pm_deg = 7.351650e+01"
    missing = "ugf"

    def amplifier(self):
        return hand_calc.OPAMP

    def test_not_on_path(self):
        with tempfile.TemporaryDirectory() as empty:
            result = run_script(os.environ | {"PATH": empty}, *self.arguments)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn("ngspice is not on PATH", result.stderr)

    def test_nonzero_exit(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_script(os.environ | {"PATH": fake_ngspice(folder, "exit 1")}, *self.arguments)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn("ngspice failed: exit 1", result.stderr)

    def test_error_line(self):
        with tempfile.TemporaryDirectory() as folder:
            body = f"echo '{self.printed}'; echo 'Error: no such vector {self.missing}'; exit 0"
            result = run_script(os.environ | {"PATH": fake_ngspice(folder, body)}, *self.arguments)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn(f"ngspice failed: Error: no such vector {self.missing}", result.stderr)

    def test_time_out(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.environ["PATH"]
            os.environ["PATH"] = fake_ngspice(folder, f"exec {shutil.which('sleep')} 5")
            try:
                with self.assertRaisesRegex(hand_calc.Failure, "ngspice ran past 0.5 s"):
                    hand_calc.simulate(timeout=0.5, amplifier=self.amplifier())
            finally:
                os.environ["PATH"] = path

    def test_tt_agrees(self):
        result = run_script(os.environ, *self.arguments)
        print(f"\n{result.stdout}", end="")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)



# OPAMP_CD

class FollowerByHand(unittest.TestCase):
    def test_compensation_by_hand(self):
        # wc = lc = 13.5 - 0.025 + 0                = 13.475 um
        # carea  = 2.00e-15 * 13.475^2              = 363.15125 fF
        # cperim = 0.19e-15 * 2 * (13.475 + 13.475) =  10.241 fF
        # a plate 373.39225 fF, Cc four of them 1493.569 fF
        # a 10 um strip 717.564 + 325 * 10.247 / 0.326152 * 0.99846898 = 10912.738 ohm, Rz two of them
        self.assertAlmostEqual(hand_calc.plate_farad(13.5) * 1e15, 373.39225, delta=1e-5)
        self.assertAlmostEqual(hand_calc.compensation_farad(hand_calc.opamp_cd) * 1e15, 1493.569, delta=1e-4)
        self.assertAlmostEqual(hand_calc.compensation_ohm(TEMP_C, hand_calc.opamp_cd), 21825.475, delta=2e-3)

    def test_follower_gain_loss(self):
        # gm9 4 * 92.588 = 370.352 uS, gmb9 28.118 uS, gds9 32.6916 uS, gds10 24 * 0.10428 = 2.5027 uS
        # A9 = 370.352 / 433.6643 = 0.854006, -1.3708 dB
        # first stage 104.1564 / (1.066332 + 0.501968) = 66.4136, second 102.458 / 2.74600 = 37.3117
        # 20 log10(66.4136 * 37.3117 * 0.854006) = 66.511 dB
        hand = hand_calc.by_hand_cd(cd_values(), TEMP_C)
        self.assertAlmostEqual(hand["follower_db"], -1.3708, delta=1e-4)
        self.assertAlmostEqual(hand["gain_db"], 66.511, delta=1e-3)

    def test_output_pole(self):
        # C(OUT) = 2 pF + M9's source 4 * 1.2832 fF + M10's drain 24 * 2.746745 fF + M1's gate 12 * 53.9833 fF
        #        = 2000 + 5.1328 + 65.9219 + 647.7996 = 2718.8543 fF
        # p_out = 433.6643 uS / (2 pi 2718.8543 fF) = 25.386 MHz
        hand = hand_calc.by_hand_cd(cd_values(), TEMP_C)
        self.assertAlmostEqual(hand["c_out_f"] * 1e15, 2718.854, delta=1e-3)
        self.assertAlmostEqual(hand["output_hz"] / 1e6, 25.386, delta=1e-3)

    def test_ugf(self):
        # 0.854006 * 12 * 8.5524 uS / (2 pi 1493.569 fF) = 9.340 MHz
        hand = hand_calc.by_hand_cd(cd_values(), TEMP_C)
        self.assertAlmostEqual(hand["ugf_hz"] / 1e6, 9.340, delta=1e-3)

    def test_output_pole_in_the_margin(self):
        # 90 - atan(0.5) + atan(1) - atan(1) = 63.435 deg
        self.assertAlmostEqual(hand_calc.phase_margin(10, 20, -10, output=10), 63.435, delta=1e-3)
        self.assertAlmostEqual(hand_calc.phase_margin(10, 20, -10, output=float("inf")), 108.435, delta=1e-3)

    def test_recorded_operating_point(self):
        # No wiring: p2 86.00, p3 53.51, mirror 12.57, p_out 25.39 MHz and the zero at -8.83 MHz
        hand = hand_calc.by_hand_cd(cd_values(), TEMP_C)
        self.assertAlmostEqual(hand["pm_deg"], 84.07, delta=0.01)
        self.assertAlmostEqual(hand["zero_hz"] / 1e6, -8.832, delta=1e-3)
        self.assertEqual(hand_calc.half_plane(hand["zero_hz"]), "left")

    def test_follower_bootstraps_its_gate(self):
        # M5's drain 2 * 3.49825 = 6.9965 fF, M6's 12 * 2.90962 = 34.9154 fF, M9's gate 4 * 4.5441 = 18.1764 fF
        # of which gate to source 4 * (1.1248 + 2.1602) = 13.140 fF, bootstrapped by A9 = 0.854006
        # C(N3) = 6.9965 + 34.9154 + 18.1764 - 0.854006 * 13.140 = 48.867 fF
        hand = hand_calc.by_hand_cd(cd_values(), TEMP_C)
        self.assertAlmostEqual(hand["c_n3_f"] * 1e15, 48.867, delta=1e-3)


class FollowerComparison(unittest.TestCase):
    def test_recorded_run_agrees(self):
        self.assertEqual(quiet_cd_outcome(), 0)

    def test_just_past_each_tolerance(self):
        hand = hand_calc.by_hand_cd(cd_values(), TEMP_C)
        gain, ugf, pm = hand["gain_db"], hand["ugf_hz"] / 1e6, hand["pm_deg"]
        cases = [
            (cd_ac_output(gain - 2.01, ugf, pm), 1), (cd_ac_output(gain + 2.01, ugf, pm), 1),
            (cd_ac_output(gain - 1.99, ugf, pm), 0), (cd_ac_output(gain + 1.99, ugf, pm), 0),
            (cd_ac_output(gain, ugf / 1.2501, pm), 1), (cd_ac_output(gain, ugf / 0.7499, pm), 1),
            (cd_ac_output(gain, ugf / 1.2499, pm), 0), (cd_ac_output(gain, ugf / 0.7501, pm), 0),
            (cd_ac_output(gain, ugf, pm - 10.01), 1), (cd_ac_output(gain, ugf, pm + 10.01), 1),
            (cd_ac_output(gain, ugf, pm - 9.99), 0), (cd_ac_output(gain, ugf, pm + 9.99), 0),
        ]
        for text, expected in cases:
            with self.subTest(text=text):
                self.assertEqual(quiet_cd_outcome(ac_text=text), expected)

    def test_rz_below_inverse_gm5(self):
        simulated = hand_calc.simulated_figures(CD_OP_OUTPUT, CD_AC_OUTPUT, "n3_short_gm")
        values = cd_values()
        inverse_gm5 = 1 / (2 * values["gm_m5"])
        for factor in (0.9, 0.5):
            with self.subTest(factor=factor), mock.patch.object(hand_calc, "compensation_ohm",
                                                                 return_value=factor * inverse_gm5):
                hand = hand_calc.by_hand_cd(values, TEMP_C)
                self.assertEqual(hand_calc.half_plane(hand["zero_hz"]), "right")
                verdicts = {row[0]: row[-1] for row in hand_calc.rows(hand, simulated)}
                self.assertFalse(verdicts["pm_deg"])
                self.assertEqual(quiet_cd_outcome(), 1)

    # One strip of 5 um, 5938 ohm against 1/gm5 of 9760 ohm
    def test_short_rz_strip(self):
        simulated = hand_calc.simulated_figures(CD_OP_OUTPUT, CD_AC_OUTPUT, "n3_short_gm")
        with mock.patch.object(hand_calc.opamp_cd, "RZ_STRIPS", 1), \
                mock.patch.object(hand_calc.opamp_cd, "RZ_STRIP_UM", 5):
            hand = hand_calc.by_hand_cd(cd_values(), TEMP_C)
        self.assertAlmostEqual(hand["rz_ohm"], 5938.03, delta=0.01)
        self.assertEqual(hand_calc.half_plane(hand["zero_hz"]), "right")
        self.assertGreater(abs(hand["pm_deg"] - simulated["pm_deg"]), hand_calc.PM_TOLERANCE_DEG)

    def test_halved_cc_disagrees(self):
        simulated = hand_calc.simulated_figures(CD_OP_OUTPUT, CD_AC_OUTPUT, "n3_short_gm")
        with mock.patch.object(hand_calc.opamp_cd, "CC_PLATES", 2):
            hand = hand_calc.by_hand_cd(cd_values(), TEMP_C)
            self.assertEqual(quiet_cd_outcome(), 1)
        self.assertAlmostEqual(hand["ugf_hz"] / 1e6, 2 * 9.340, delta=2e-3)
        self.assertFalse({row[0]: row[-1] for row in hand_calc.rows(hand, simulated)}["ugf_mhz"])

    def test_halved_input_pair_disagrees(self):
        text = CD_OP_OUTPUT.replace("gm_m1 = 8.5524e-06", "gm_m1 = 4.2762e-06")
        simulated = hand_calc.simulated_figures(text, CD_AC_OUTPUT, "n3_short_gm")
        hand = hand_calc.by_hand_cd(cd_values(text), TEMP_C)
        self.assertAlmostEqual(hand["ugf_hz"] / 1e6, 9.340 / 2, delta=1e-3)
        self.assertFalse({row[0]: row[-1] for row in hand_calc.rows(hand, simulated)}["ugf_mhz"])
        self.assertEqual(quiet_cd_outcome(op_text=text), 1)

    def test_zero_in_the_other_half_plane_disagrees(self):
        self.assertEqual(quiet_cd_outcome(op_text=CD_OP_OUTPUT.replace("n3_short_gm = 5.6", "n3_short_gm = -5.6")), 1)


class FollowerParse(unittest.TestCase):
    def test_missing_body_transconductance_cannot_run(self):
        text = CD_OP_OUTPUT.replace("gmbs_m9 = 7.0295e-06\n", "")
        with self.assertRaisesRegex(hand_calc.Failure, "printed no gmbs_m9"):
            cd_values(text)
        self.assertEqual(quiet_cd_outcome(op_text=text), 2)

    def test_garbled_device_value_cannot_run(self):
        text = CD_OP_OUTPUT.replace("cgs_m9 = -2.1602e-15", "cgs_m9 = -2.1602e-15x")
        with self.assertRaisesRegex(hand_calc.Failure, "cgs_m9 = -2.1602e-15x is not a number"):
            cd_values(text)
        self.assertEqual(quiet_cd_outcome(op_text=text), 2)

    def test_missing_short_cannot_run(self):
        text = CD_OP_OUTPUT.replace("n3_short_gm = 5.6791e-05\n", "")
        self.assertEqual(quiet_cd_outcome(op_text=text), 2)
        self.assertEqual(quiet_cd_outcome(op_text=text + "out_short_gm = 5.6791e-05\n"), 2)

    def test_zero_at_infinity_cannot_run(self):
        self.assertEqual(quiet_cd_outcome(op_text=CD_OP_OUTPUT.replace("n3_short_gm = 5.6791e-05",
                                                                       "n3_short_gm = 0")), 2)

    def test_missing_figure_cannot_run(self):
        self.assertEqual(quiet_cd_outcome(ac_text=CD_AC_OUTPUT.replace("pm_deg = 7.666620e+01\n", "")), 2)

    def test_garbled_figure_cannot_run(self):
        self.assertEqual(quiet_cd_outcome(ac_text=CD_AC_OUTPUT.replace("ugf_mhz = 1.006507e+01",
                                                                       "ugf_mhz = 1.01e+01x")), 2)

    def test_nan_cannot_run(self):
        self.assertEqual(quiet_cd_outcome(ac_text=CD_AC_OUTPUT.replace("gain_db             =  6.646436e+01",
                                                                       "gain_db = nan")), 2)

    def test_dead_follower_cannot_run(self):
        self.assertEqual(quiet_cd_outcome(op_text=CD_OP_OUTPUT.replace("gm_m9 = 9.2588e-05", "gm_m9 = 0")), 2)


class FollowerWiring(unittest.TestCase):
    TEXT = """* wiring
Croute_n3 x1.n3 0 16.01f
Cwire_n2_n3 x1.n2 x1.n3 0.94f
Cwire_n3_out x1.n3 out 27.87f
Cwire_n3_z x1.n3 x1.z 67.87f
Cwire_nbias_out x1.nbias out 11.27f
Cwire_z_0 x1.z 0 4.00f
"""

    # Z to N3 joins Cc, N3 to OUT is kept apart for the follower to bootstrap
    def test_sums_by_node(self):
        found = hand_calc.wiring(self.TEXT, "n3")
        self.assertAlmostEqual(found["n2"], 0.94e-15, delta=1e-20)
        self.assertAlmostEqual(found["n3"], (16.01 + 0.94) * 1e-15, delta=1e-20)
        self.assertAlmostEqual(found["out"], 11.27e-15, delta=1e-20)
        self.assertAlmostEqual(found["z_n3"], 67.87e-15, delta=1e-20)
        self.assertAlmostEqual(found["n3_out"], 27.87e-15, delta=1e-20)

    def test_committed_wiring_reads(self):
        found = hand_calc.wiring(hand_calc.CD_WIRING.read_text(), "n3")
        self.assertGreater(found["z_n3"], 0)
        self.assertGreater(found["n3_out"], 0)
        self.assertGreater(found["n3"], 0)

    def test_garbled_lines_fail(self):
        for line in ("Cwire x1.n3 out", "Cwire x1.n3 x1.z 67.87", "Rwire x1.n3 0 16f"):
            with self.assertRaisesRegex(hand_calc.Failure, "unparsed line"):
                hand_calc.wiring(line + "\n", "n3")

    def test_wiring_joins_cc(self):
        values = cd_values()
        bare = hand_calc.by_hand_cd(values, TEMP_C)
        wired = hand_calc.by_hand_cd(values, TEMP_C, hand_calc.wiring(self.TEXT, "n3"))
        self.assertAlmostEqual(wired["cc_f"] - bare["cc_f"], 67.87e-15, delta=1e-20)
        self.assertLess(wired["ugf_hz"], bare["ugf_hz"])


class FollowerDecks(unittest.TestCase):
    def test_every_device_probed(self):
        self.assertEqual(set(hand_calc.OPAMP_CD.transistors), {f"M{number}" for number in range(1, 11)})
        deck = hand_calc.op_deck(hand_calc.OPAMP_CD)
        for quantity in ("gm", "gmbs", "gds", "cgs", "capbs"):
            self.assertIn(f"let {quantity}_m9 = @m.x1.xm9_1.msky130_fd_pr__nfet_03v3_nvt[{quantity}]\n", deck)
        self.assertIn("let gds_m10 = @m.x1.xm10_1.msky130_fd_pr__nfet_01v8_lvt[gds]\n", deck)
        self.assertNotIn("gmbs_m1 ", deck)

    def test_short_at_n3(self):
        deck = hand_calc.op_deck(hand_calc.OPAMP_CD)
        self.assertIn("Vshort x1.n3 short 0\n", deck)
        self.assertLess(deck.index("alter @vinp[acmag] = 0"), deck.index("ac lin 1 1e+09 1e+09"))
        self.assertLess(deck.index("alter @idrive[acmag] = 1"), deck.index("ac lin 1 1e+09 1e+09"))

    # The deck keeps the bench whole, with the project root put in for $ROOT
    def test_bench_kept_whole(self):
        bench = hand_calc.CD_BENCH.read_text()
        deck = hand_calc.ac_deck(hand_calc.OPAMP_CD)
        self.assertNotIn("$ROOT", deck)
        self.assertEqual(deck.replace(".include corner.spice\n.include generator.spice\n", "", 1)
                         .replace(str(hand_calc.ROOT), "$ROOT"), bench)

    def test_same_circuit_in_both(self):
        _, circuit, _ = hand_calc.bench(hand_calc.OPAMP_CD)
        self.assertIn(circuit, hand_calc.op_deck(hand_calc.OPAMP_CD))
        self.assertIn(f".include {hand_calc.CD_WIRING}\n", circuit)

    def test_bench_without_its_wiring_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "ac.sp"
            copy.write_text(hand_calc.CD_BENCH.read_text().replace(".include $ROOT/benches/opamp_cd/wiring.sp\n", ""))
            with self.assertRaisesRegex(hand_calc.Failure, "has no single '.include \\$ROOT"):
                hand_calc.bench(dataclasses.replace(hand_calc.OPAMP_CD, bench=copy))

    def test_missing_bench_fails(self):
        missing = dataclasses.replace(hand_calc.OPAMP_CD, bench=hand_calc.ROOT / "benches/opamp_cd/none.sp")
        with self.assertRaises(hand_calc.Failure):
            hand_calc.bench(missing)


class FollowerNgspice(Ngspice):
    arguments = ("opamp_cd",)
    printed = "gmbs_m9 = 7.0295e-06"
    missing = "gmbs_m9"

    def amplifier(self):
        return hand_calc.OPAMP_CD

    def test_unknown_amplifier(self):
        for arguments in (["opamp_cs"], ["opamp", "opamp_cd"]):
            with self.subTest(arguments=arguments):
                result = run_script(os.environ, *arguments)
                self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
                self.assertIn("usage", result.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
