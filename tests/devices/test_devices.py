#!/usr/bin/env python3
"""Tests of check/devices.py on the op amp's netlists and on the small cases in tests/cases/devices/."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "check" / "devices.py"
CASES = ROOT / "tests" / "cases" / "devices"
OPAMP = ROOT / "schematic" / "opamp.spice"
OPAMP_BIAS = ROOT / "schematic" / "opamp_bias.spice"
OPAMP_CD = ROOT / "schematic" / "opamp_cd.spice"

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
TIMEOUT_S = 30


def check(top, *paths):
    return subprocess.run([sys.executable, str(CHECK), top, *map(str, paths)], stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=TIMEOUT_S)


class Checked(unittest.TestCase):
    def assertPasses(self, top, *paths):
        result = check(top, *paths)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), 1, result.stdout)
        self.assertTrue(lines[0].startswith(f"devices: {top} PASS: segments "), lines[0])
        return lines[0]

    def assertFails(self, path, line, word, top="top", *more):
        """The check exits 1 and names `path`, `line` and `word` on one line of its report."""
        result = check(top, path, *more)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(result.stdout, "")
        where = f"{path}:{line}: " if line else f"{path}"
        reasons = [text.replace(where, " ") for text in result.stderr.splitlines() if where in text]
        self.assertTrue(reasons, f"no report at {where}:\n{result.stderr}")
        self.assertTrue(any(word in reason for reason in reasons), f"no {word!r} at {where}:\n{result.stderr}")
        return result.stderr

    def case(self, name):
        return CASES / f"{name}.spice"


# PROJECT NETLISTS
class Project(Checked):
    def test_op_amp_passes(self):
        line = self.assertPasses("opamp", OPAMP, OPAMP_BIAS)
        self.assertRegex(line, rf"segments \d+ {NFET}, \d+ {PFET}, least L [\d.]+ um \(")

    def test_files_in_either_order(self):
        self.assertEqual(self.assertPasses("opamp", OPAMP_BIAS, OPAMP), self.assertPasses("opamp", OPAMP, OPAMP_BIAS))

    def test_bias_generator_alone_passes(self):
        self.assertPasses("opamp_bias", OPAMP_BIAS)

    def test_without_bias_file_fails(self):
        number = next(number for number, text in enumerate(OPAMP.read_text().splitlines(), 1)
                      if re.search(r"\sopamp_bias\s*$", text))
        self.assertFails(OPAMP, number, "not defined", "opamp")

    def test_input_segment_past_limit_fails(self):
        lines = OPAMP.read_text().splitlines()
        number = next(number for number, text in enumerate(lines, 1) if text.startswith("XM1_1 "))
        lines[number - 1], count = re.subn(r"\bL=\S+", "L=0.34", lines[number - 1])
        self.assertEqual(count, 1, lines[number - 1])
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder) / "opamp.spice"
            copy.write_text("\n".join(lines) + "\n")
            self.assertFails(copy, number, "below 0.35", "opamp", OPAMP_BIAS)


# LENGTH
class Length(Checked):
    def test_just_past_limit(self):
        self.assertFails(self.case("l_below"), 4, "L=0.34 um is below 0.35 um")

    def test_at_limit(self):
        line = self.assertPasses("top", self.case("l_at_limit"))
        self.assertIn("least L 0.35 um (XM2 in top", line)

    def test_passives_have_no_limit(self):
        line = self.assertPasses("top", self.case("short_passives"))
        self.assertIn("least L 1 um", line)

    def test_least_in_both_orders(self):
        for name, instance, number in [("least_first", "XM1", 3), ("least_last", "XM2", 4)]:
            with self.subTest(name):
                line = self.assertPasses("top", self.case(name))
                self.assertIn(f"least L 0.5 um ({instance} in top, {self.case(name)}:{number})", line)

    def test_least_below_in_both_orders(self):
        for name in ["least_below_first", "least_below_last"]:
            with self.subTest(name):
                line = self.assertPasses("top", self.case(name))
                self.assertIn(f"least L 0.5 um (XM2 in short, {self.case(name)}:8)", line)


# DEVICES
class Devices(Checked):
    def test_standard_threshold(self):
        self.assertFails(self.case("another_device"), 4, "another device (sky130_fd_pr__nfet_01v8)")

    def test_5v_device(self):
        self.assertFails(self.case("another_device_5v"), 3, "another device")

    def test_other_kit(self):
        self.assertFails(self.case("nokit_device"), 3, "not defined")

    def test_ideal_capacitor(self):
        self.assertFails(self.case("ideal_capacitor"), 5, "ideal")

    def test_primitive_mosfet(self):
        self.assertFails(self.case("ideal_mosfet"), 3, "ideal")

    def test_subckt_named_as_kit_device(self):
        self.assertFails(self.case("kit_name_subckt"), 6, "kit device")


# NATIVE FOLLOWER
class Native(Checked):
    def test_follower_of_opamp_cd_passes(self):
        line = self.assertPasses("opamp_cd", self.case("native_follower"))
        self.assertIn("1 sky130_fd_pr__pfet_01v8_lvt, 2 sky130_fd_pr__nfet_03v3_nvt, least L 0.5 um (XM9_1 in opamp_cd", line)

    def test_just_under_its_least_length(self):
        self.assertFails(self.case("native_short"), 4, "L=0.49 um is below 0.5 um", "opamp_cd")

    def test_other_device_of_opamp_cd(self):
        self.assertFails(self.case("native_other_device"), 4, "allowed only as XM9 in opamp_cd", "opamp_cd")

    def test_follower_name_in_opamp(self):
        self.assertFails(self.case("native_other_block"), 3, "XM9_1 in opamp is a", "opamp")

    def test_inside_a_subckt_called_as_m9(self):
        self.assertFails(self.case("native_below_follower"), 7, "XM1 in follower is a", "opamp_cd")

    def test_project_opamp_cd_passes(self):
        line = self.assertPasses("opamp_cd", OPAMP_CD, OPAMP_BIAS)
        follower = sum(1 for text in OPAMP_CD.read_text().splitlines() if text.startswith("XM9_"))
        self.assertGreater(follower, 0)
        self.assertIn(f", {follower} sky130_fd_pr__nfet_03v3_nvt, least L 0.5 um (XM9_1 in opamp_cd", line)


# PARAMETERS
class Parameters(Checked):
    def test_braces(self):
        self.assertFails(self.case("braces"), 3, "plain number")

    def test_unit_suffix(self):
        self.assertFails(self.case("unit_suffix"), 3, "plain number")

    def test_missing_value(self):
        self.assertFails(self.case("missing_value"), 3, "no value")

    def test_missing_length(self):
        self.assertFails(self.case("missing_length"), 3, "needs L=")

    def test_unknown_parameter(self):
        self.assertFails(self.case("unknown_parameter"), 3, "no parameter mult")

    def test_fraction_of_segment(self):
        self.assertFails(self.case("fraction_m"), 3, "whole number")

    def test_drawn_junctions_pass(self):
        self.assertPasses("top", self.case("junctions"))

    def test_zero_junction_area_fails(self):
        self.assertFails(self.case("junction_zero"), 3, "AD=0 must be positive")


# LINES
class Lines(Checked):
    def test_transistor_short_of_a_node(self):
        self.assertFails(self.case("ports_short"), 3, "3 nodes")

    def test_subckt_call_with_extra_node(self):
        self.assertFails(self.case("ports_subckt"), 3, "5 nodes, subckt half has 4 ports")

    def test_word_after_parameters(self):
        self.assertFails(self.case("word_after_parameters"), 3, "follows the parameters")

    def test_unparsable_token(self):
        self.assertFails(self.case("unparsable_token"), 3, "unparsable token")

    def test_continuation(self):
        line = self.assertPasses("top", self.case("continuation"))
        self.assertIn("least L 0.75 um", line)

    def test_continuation_after_comment(self):
        self.assertFails(self.case("continuation_after_comment"), 5, "continuation")

    def test_inline_comment(self):
        self.assertFails(self.case("inline_comment"), 3, "not supported")

    def test_control_line(self):
        self.assertFails(self.case("control_line"), 2, ".include is not supported")

    def test_element_outside_subckt(self):
        self.assertFails(self.case("element_outside"), 2, "outside")

    def test_instance_twice(self):
        self.assertFails(self.case("instance_twice"), 4, "twice")

    def test_every_fault_listed(self):
        report = self.assertFails(self.case("two_faults"), 3, "below")
        self.assertIn(f"{self.case('two_faults')}:5: R1 is an ideal", report)
        self.assertIn("FAIL: 2 problems", report)


# HIERARCHY
class Hierarchy(Checked):
    def test_segment_counts(self):
        line = self.assertPasses("top", self.case("counts"))
        self.assertIn(f"segments 11 {NFET}, 6 {PFET}, least L 1 um (XM2 in cell", line)

    def test_two_files(self):
        for paths in [(self.case("split_top"), self.case("split_cell")),
                      (self.case("split_cell"), self.case("split_top"))]:
            with self.subTest(paths[0].name):
                line = self.assertPasses("top", *paths)
                self.assertIn(f"segments 3 {NFET}, 0 {PFET}, least L 0.4 um (XM2 in cell, "
                              f"{self.case('split_cell')}:3)", line)

    def test_undefined_subckt(self):
        self.assertFails(self.case("undefined_subckt"), 4, "not defined")

    def test_second_file_missing(self):
        self.assertFails(self.case("split_top"), 3, "not defined")

    def test_duplicated_subckt(self):
        self.assertFails(self.case("duplicated"), 10, "already defined")

    def test_no_ends(self):
        self.assertFails(self.case("no_ends"), 2, "no .ends")

    def test_recursive(self):
        self.assertFails(self.case("recursive"), 12, "recursive")

    def test_parameters_on_subckt_call(self):
        self.assertFails(self.case("subckt_parameters"), 3, "not supported")

    def test_top_not_defined(self):
        self.assertFails(self.case("l_at_limit"), None, "defined in none", "opamp")

    def test_no_transistor(self):
        self.assertFails(self.case("no_transistor"), 2, "no transistor")


# FILES AND USAGE
class Usage(Checked):
    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = Path(folder) / "opamp.spice"
            self.assertFails(missing, None, "not found", "opamp", OPAMP_BIAS)

    def test_arguments_missing(self):
        for arguments in [[], ["opamp"]]:
            with self.subTest(arguments):
                result = subprocess.run([sys.executable, str(CHECK), *arguments], stdin=subprocess.DEVNULL,
                                        capture_output=True, text=True, timeout=TIMEOUT_S)
                self.assertEqual(result.returncode, 2)
                self.assertIn("usage", result.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
