#!/usr/bin/env python3
"""Tests of study/opamp_bias/run.py's own functions, without ngspice."""

import importlib.util
import math
import os
import re
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "study/opamp_bias"))

import run  # noqa: E402

TT = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
SS_COLD = '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.08\ntemp = -40\nres = "high"\ncap = "high"\n'
SS_HIGH = {"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -40.0, "res": "high", "cap": "high"}
TT_NOMINAL = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27.0, "res": "nom", "cap": "nom"}


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path


# CORNERS AND KIT

class Corners(Folder):
    def test_real_limits(self):
        found = run.corners()
        self.assertEqual(len(found), 7)
        self.assertEqual(found[0], TT_NOMINAL)
        self.assertEqual(found[1], SS_HIGH)

    def test_missing_file_fails(self):
        with self.assertRaises(run.Failure):
            run.corners(self.folder / "absent.toml")

    def test_garbled_toml_fails(self):
        with self.assertRaises(run.Failure):
            run.corners(self.write("limits.toml", TT.replace('name = "tt"', 'name = "tt')))

    def test_corner_without_vdd_fails(self):
        with self.assertRaisesRegex(run.Failure, "lacks or garbles 'vdd'"):
            run.corners(self.write("limits.toml", TT + SS_COLD.replace("vdd = 1.08\n", "")))

    def test_garbled_vdd_fails(self):
        with self.assertRaisesRegex(run.Failure, "lacks or garbles"):
            run.corners(self.write("limits.toml", TT.replace("vdd = 1.2", 'vdd = "1.2 V"')))

    def test_tt_not_first_fails(self):
        with self.assertRaisesRegex(run.Failure, "tt is not the first"):
            run.corners(self.write("limits.toml", SS_COLD + TT))

    def test_no_corners_fails(self):
        with self.assertRaisesRegex(run.Failure, "no corners"):
            run.corners(self.write("limits.toml", 'kind = "analog"\n'))


def included(text):
    """The kit files of a header, relative to the kit."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    return [str(Path(line.split(" ", 1)[1]).relative_to(kit)) for line in text.splitlines()
            if line.startswith(".include ")]


class ExtractedCrossings(Folder):
    def test_missing_netlist_fails(self):
        with self.assertRaisesRegex(run.Failure, "missing.spice"):
            run.extracted_crossings(self.folder, self.folder / "missing.spice")

    def test_netlist_without_the_block_fails(self):
        netlist = self.folder / "other.spice"
        netlist.write_text(".subckt opamp VDD VSS INP INN OUT\n.ends\n")
        with self.assertRaisesRegex(run.Failure, "holds no '.subckt opamp_bias VDD VSS NBIAS'"):
            run.extracted_crossings(self.folder, netlist)


class Header(unittest.TestCase):
    def test_slow_corner_with_high_passives(self):
        files = included(run.header(SS_HIGH))
        self.assertIn("continuous/parameters_fet_ss.spice", files)
        self.assertIn("continuous/parameters_res_high.spice", files)
        self.assertIn("continuous/parameters_cap_high.spice", files)
        self.assertIn("corners/ss.spice", files)
        self.assertIn("rescap/res_high__cap_high.spice", files)
        self.assertIn("rescap/res_high__cap_high__lin.spice", files)
        self.assertEqual([name for name in files if "tt" in name or "typical" in name], [])

    def test_nominal_passives(self):
        files = included(run.header(TT_NOMINAL))
        self.assertIn("continuous/parameters_fet_tt.spice", files)
        self.assertIn("continuous/parameters_res_nom.spice", files)
        self.assertIn("rescap/res_typical__cap_typical.spice", files)
        self.assertIn("rescap/res_typical__cap_typical__lin.spice", files)

    def test_mismatch_only_with_a_seed(self):
        plain = run.header(TT_NOMINAL).splitlines()
        self.assertIn(".param MC_MM_SWITCH=0", plain)
        self.assertEqual([line for line in plain if "seed" in line], [])
        seeded = run.header(TT_NOMINAL, seed=7).splitlines()
        self.assertIn(".param MC_MM_SWITCH=1", seeded)
        self.assertIn(".options seed=7", seeded)

    def test_corner_conditions(self):
        lines = run.header(SS_HIGH).splitlines()
        self.assertIn(".temp -40", lines)
        self.assertIn(".param vdd=1.08", lines)

    def test_empty_kit_fails(self):
        with tempfile.TemporaryDirectory() as empty, mock.patch.dict(os.environ, {"PDK_ROOT": empty}):
            with self.assertRaisesRegex(run.Failure, "the kit has no"):
                run.header(TT_NOMINAL)


# NGSPICE OUTPUT

class Figures(unittest.TestCase):
    def test_reads_named_lines(self):
        text = "Doing analysis\nibias_ua = 3.0\nnoise\nidd_ua = 5.5\nr2_ohm = garbled\n"
        self.assertEqual(run.figures(text, ["ibias_ua", "idd_ua"]), {"ibias_ua": 3.0, "idd_ua": 5.5})

    def test_missing_fails(self):
        with self.assertRaisesRegex(run.Failure, "printed no idd_ua"):
            run.figures("ibias_ua = 3.0\n", ["ibias_ua", "idd_ua"])

    def test_garbled_fails(self):
        with self.assertRaisesRegex(run.Failure, "ibias_ua = 3.0x is not a number"):
            run.figures("ibias_ua = 3.0x\n", ["ibias_ua"])

    # Python reads "nan" as a float, and a NaN makes extremes() pick by order
    def test_nan_fails(self):
        with self.assertRaises(run.Failure):
            run.figures("ibias_ua = nan\n", ["ibias_ua"])


class Waveform(Folder):
    def test_two_columns(self):
        path = self.write("ramp.txt", " 0.000000e+00  1.5e-06\n\n 1.000000e-03  2.5e-06\n")
        self.assertEqual(run.waveform(path), [(0.0, 1.5e-6), (1e-3, 2.5e-6)])

    def test_empty_fails(self):
        with self.assertRaisesRegex(run.Failure, "is empty"):
            run.waveform(self.write("ramp.txt", "\n"))

    def test_missing_fails(self):
        with self.assertRaises(run.Failure):
            run.waveform(self.folder / "absent.txt")

    def test_garbled_cell_fails(self):
        with self.assertRaises(run.Failure):
            run.waveform(self.write("ramp.txt", "0 1.5e-06\n1e-03 2.5e-06x\n"))

    # A cut-off last row
    def test_missing_cell_fails(self):
        with self.assertRaises(run.Failure):
            run.waveform(self.write("ramp.txt", "0 1.5e-06\n1e-03\n"))


def device_lines(count):
    """One line per device as op.sp prints it, the first segment of a device of several."""
    def instance(number):
        return f"xmb{number}" if run.SEGMENTS.get(f"MB{number}", 1) == 1 else f"xmb{number}_1"
    return "".join(f"device {instance(number)}.msky130_fd_pr__nfet_01v8_lvt 0.5 0.1 1e-06 2e-05 3e-07 4e-14\n"
                   for number in range(1, count + 1))


class Devices(unittest.TestCase):
    def test_sixteen(self):
        found = run.devices("Doing analysis\n" + device_lines(16) + "ibias_ua = 3.0\n")
        self.assertEqual(sorted(found), sorted(f"MB{number}" for number in range(1, 17)))
        self.assertEqual(found["MB16"], {"vds": 0.5, "vdsat": 0.1, "id": 1e-6, "gm": 2e-5, "gds": 3e-7, "cgg": 4e-14})

    # MB11 is twenty segments: its current, gm, gds and cgg are twenty times its first segment's
    def test_device_of_several_segments(self):
        found = run.devices(device_lines(16))
        self.assertEqual(run.SEGMENTS["MB11"], 20)
        self.assertEqual((found["MB11"]["vds"], found["MB11"]["vdsat"]), (0.5, 0.1))
        for quantity, value in (("id", 2e-5), ("gm", 4e-4), ("gds", 6e-6), ("cgg", 8e-13)):
            self.assertAlmostEqual(found["MB11"][quantity], value, delta=value * 1e-12)

    def test_segment_other_than_the_first_fails(self):
        with self.assertRaisesRegex(run.Failure, "MB2_2, which is no device or no first segment"):
            run.devices(device_lines(16).replace("device xmb2_1.", "device xmb2_2."))

    def test_single_device_written_as_a_segment_fails(self):
        with self.assertRaisesRegex(run.Failure, "MB1_1, which is no device"):
            run.devices(device_lines(16).replace("device xmb1.", "device xmb1_1."))

    def test_missing_cell_fails(self):
        with self.assertRaisesRegex(run.Failure, "unparsed line"):
            run.devices(device_lines(16).replace(" 4e-14\n", "\n", 1))

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(run.Failure, "unparsed line"):
            run.devices(device_lines(16).replace(" 0.1 ", " 0.1x ", 1))

    def test_fifteen_fails(self):
        with self.assertRaisesRegex(run.Failure, "not MB1 to MB16"):
            run.devices(device_lines(15))

    def test_seventeen_fails(self):
        with self.assertRaisesRegex(run.Failure, "MB17, which is no device"):
            run.devices(device_lines(17))

    def test_misnamed_fails(self):
        lines = device_lines(16).replace("device xmb16.", "device xmb17.")
        with self.assertRaisesRegex(run.Failure, "MB17, which is no device"):
            run.devices(lines)

    def test_device_printed_twice_fails(self):
        with self.assertRaisesRegex(run.Failure, "MB5 printed twice"):
            run.devices(device_lines(16) + "device xmb5.msky130_fd_pr__nfet_01v8_lvt 0.5 0.1 1e-06 2e-05 3e-07 4e-14\n")


def fake_ngspice(folder, body):
    """A folder holding only an ngspice that runs `body`, for PATH."""
    program = Path(folder) / "ngspice"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return str(folder)


class Simulate(Folder):
    def simulate(self):
        return run.simulate(self.folder / "deck", "* deck\n.end\n", "* corner\n", "* generator\n")

    def test_not_on_path(self):
        with tempfile.TemporaryDirectory() as empty, mock.patch.dict(os.environ, {"PATH": empty}):
            with self.assertRaisesRegex(run.Failure, "ngspice is not on PATH"):
                self.simulate()

    def test_nonzero_exit(self):
        with tempfile.TemporaryDirectory() as tools, mock.patch.dict(os.environ,
                                                                      {"PATH": fake_ngspice(tools, "exit 1")}):
            with self.assertRaisesRegex(run.Failure, "ngspice failed: exit 1"):
                self.simulate()

    def test_error_line_with_zero_exit(self):
        body = "echo 'Error: unknown subckt: x1 vdd 0 nbias opamp_bias'\nexit 0"
        with tempfile.TemporaryDirectory() as tools, mock.patch.dict(os.environ, {"PATH": fake_ngspice(tools, body)}):
            with self.assertRaisesRegex(run.Failure, "ngspice failed: Error: unknown subckt"):
                self.simulate()


# SCHEMATIC VARIANTS

def expected_break(text):
    """The schematic with MB6's gate on G and the sources at the end of opamp_bias, line by line."""
    lines = text.splitlines(keepends=True)
    start = lines.index(".subckt opamp_bias VDD VSS NBIAS\n")
    end = lines.index(".ends\n", start)
    body = [re.sub(r"^(XMB6(_\d+)?) H R ", r"\1 H G ", line) for line in lines[start:end]]
    return "".join(lines[:start] + body + ["Vinject G R dc 0 ac 0\n", "Iinject 0 G dc 0 ac 0\n"] + lines[end:])


class WithBreak(unittest.TestCase):
    def setUp(self):
        self.schematic = run.SCHEMATIC.read_text()

    # Both of MB6's segments move to G
    def test_real_schematic(self):
        broken = run.with_break(self.schematic)
        self.assertIn("\nXMB6_1 H G VDD VDD ", broken)
        self.assertIn("\nXMB6_2 H G VDD VDD ", broken)
        self.assertNotIn(" H R VDD VDD ", broken)
        self.assertEqual(broken, expected_break(self.schematic))

    def test_no_break_line_fails(self):
        text = self.schematic.replace(" H R VDD VDD", " H R2 VDD VDD")
        with self.assertRaisesRegex(run.Failure, "no 'XMB6 H R VDD VDD' segment line"):
            run.with_break(text)

    # The resistor subcircuits first, so the first .ends of the file is not opamp_bias's
    def test_opamp_bias_not_first(self):
        start = self.schematic.index(".subckt opamp_bias")
        end = self.schematic.index(".ends\n", start) + len(".ends\n")
        reordered = self.schematic[:start] + self.schematic[end:] + "\n" + self.schematic[start:end]
        self.assertEqual(run.with_break(reordered), expected_break(reordered))

    def test_no_ends_fails(self):
        with self.assertRaises(run.Failure):
            run.with_break("XMB6 H R VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 m=2\n")


BAD_PATCH = """--- a/schematic/opamp_bias.spice
+++ b/schematic/opamp_bias.spice
@@ -1,3 +1,2 @@
 * a title that the schematic does not have
-XMB99 A B C D sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 m=1
 .ends
"""


class WithoutStartup(Folder):
    def test_branch_removed(self):
        lines = run.SCHEMATIC.read_text().splitlines(keepends=True)
        start = lines.index("* START-UP\n")
        end = next(index for index, line in enumerate(lines) if line.startswith("XMB16 "))
        bare = run.without_startup(self.folder)
        self.assertEqual(bare, "".join(lines[:start] + lines[end + 1:]))
        for number in range(1, 13):
            self.assertRegex(bare, f"\nXMB{number}(_1)? ")
        for number in range(13, 17):
            self.assertNotIn(f"XMB{number} ", bare)

    def test_patch_that_does_not_apply_fails(self):
        with mock.patch.object(run, "STARTUP_REMOVED", self.write("bad.patch", BAD_PATCH)):
            with self.assertRaisesRegex(run.Failure, "bad.patch does not apply"):
                run.without_startup(self.folder / "run")
        self.assertEqual(run.STARTUP_REMOVED, ROOT / "tests/faults/startup_removed.patch")


# DIPS

_spec = importlib.util.spec_from_file_location("extracted", ROOT / "study/opamp/extracted.py")
extracted = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(extracted)


def supply_and_read(text):
    """The VDD source's pwl corners and the time of the IBIAS reading of a deck, in seconds and volts."""
    sources = re.findall(r"^Vdd vdd 0 dc \{vdd\} pwl\((.*)\)$", text, re.M)
    reads = re.findall(r"^meas tran ibias_end find i\(vibias\) at=(\S+)$", text, re.M)
    if len(sources) != 1 or len(reads) != 1:
        raise AssertionError("no single VDD source or IBIAS reading")
    cells = sources[0].split()
    corners = [(extracted.number(time), "vdd" if value == "{vdd}" else extracted.number(value))
               for time, value in zip(cells[::2], cells[1::2])]
    return corners, extracted.number(reads[0])


class DipDeck(unittest.TestCase):
    def assert_same_timing(self, deck, bench):
        found, expected = supply_and_read(deck), supply_and_read((run.BENCHES / bench).read_text())
        self.assertEqual(len(found[0]), len(expected[0]))
        for (time, value), (bench_time, bench_value) in zip(found[0], expected[0]):
            self.assertAlmostEqual(time, bench_time, delta=1e-12)
            self.assertEqual(value, bench_value)
        self.assertAlmostEqual(found[1], expected[1], delta=1e-12)

    def test_brownout_bench_timing(self):
        self.assert_same_timing(run.dip_deck(0.2, 100e-6), "brownout.sp")

    def test_long_brownout_bench_timing(self):
        self.assert_same_timing(run.dip_deck(0.0, 10e-3), "long_brownout.sp")

    def test_tried_dips(self):
        self.assertEqual(run.DIPS, [(0.2, 1e-3), (0.0, 100e-6), (0.0, 10e-3)])
        corners, read = supply_and_read(run.dip_deck(0.2, 1e-3))
        self.assertEqual([round(time * 1e6, 6) for time, _ in corners], [0, 100, 110, 1110, 2110])
        self.assertAlmostEqual(read, 3.11e-3, delta=1e-12)

    def test_deck_lines(self):
        lines = run.dip_deck(0.0, 10e-3).splitlines()
        self.assertTrue(lines[0].startswith("* "))
        self.assertEqual(lines[1:3], [".include corner.spice", ".include generator.spice"])
        self.assertNotIn("op", lines)
        for line in ("set num_threads=1", "tran 1u 0.01211 0 50u", "let ibias_dc = vibias#branch[0]", "meas tran vn_dip find v(x1.vn) at=0.01011",
                     "print ibias_error_pct"):
            self.assertEqual(lines.count(line), 1, line)
        self.assertEqual(lines[-1], ".end")

    def test_dip_outside_its_range_fails(self):
        for level, hold_s in ((-0.1, 1e-3), (1.0, 1e-3), (0.2, 0.0), (0.2, -1e-3), (0.2, 2.0)):
            with self.subTest(level=level, hold_s=hold_s), self.assertRaisesRegex(run.Failure, "is outside"):
                run.dip_deck(level, hold_s)


class RowLimit(Folder):
    def test_real_row(self):
        self.assertEqual(run.row_limit("bias_brownout"), 1.0)

    def test_missing_file_fails(self):
        with self.assertRaises(run.Failure):
            run.row_limit("bias_brownout", self.folder / "absent.toml")

    def test_garbled_file_fails(self):
        with self.assertRaises(run.Failure):
            run.row_limit("bias_brownout", self.write("opamp.toml", '[[spec]]\nname = "bias_brownout\n'))

    def test_missing_row_fails(self):
        with self.assertRaisesRegex(run.Failure, "no single row bias_brownout"):
            run.row_limit("bias_brownout", self.write("opamp.toml", '[[spec]]\nname = "other"\nmax = 1\n'))

    def test_row_without_max_fails(self):
        with self.assertRaisesRegex(run.Failure, "no single row bias_brownout with a max"):
            run.row_limit("bias_brownout", self.write("opamp.toml", '[[spec]]\nname = "bias_brownout"\nmin = 1\n'))

    def test_row_twice_fails(self):
        row = '[[spec]]\nname = "bias_brownout"\nmax = 1\n'
        with self.assertRaises(run.Failure):
            run.row_limit("bias_brownout", self.write("opamp.toml", row + row))


def dip_results(table, errors):
    """Figures for every dip, corner and variant; `errors` maps (dip, corner, label) to an error in %."""
    found = {}
    for dip in run.DIPS:
        for corner in table:
            for label in ("with", "without"):
                error = errors.get((dip, corner["name"], label), 0.01)
                found[dip + (corner["name"], label)] = {"ibias_dc_ua": 3.0, "ibias_end_ua": 3.0 * (1 - error / 100),
                                                        "ibias_error_pct": error, "vn_dip": -1e-5}
    return found


class DipTable(unittest.TestCase):
    def setUp(self):
        self.table = [TT_NOMINAL, SS_HIGH]

    def summary(self, errors):
        return run.dip_table(dip_results(self.table, errors), self.table, 1.0).splitlines()[-3:]

    def test_worst_in_both_orders(self):
        dip = run.DIPS[0]
        for table in (self.table, self.table[::-1]):
            text = run.dip_table(dip_results(table, {(dip, "tt", "with"): 0.2, (dip, "ss_cold", "with"): 0.5}),
                                 table, 1.0)
            self.assertIn("1 ms at 0.2 V: with the branch at most 0.5 % from DC (ss_cold)", text)

    # An error at the limit is met, just past it is not
    def test_off_just_past_the_limit(self):
        dip = run.DIPS[2]
        lines = self.summary({(dip, "tt", "without"): 1.0, (dip, "ss_cold", "without"): 1.001})
        self.assertTrue(lines[2].endswith("without it over 1 % at ss_cold."), lines[2])
        self.assertTrue(lines[0].endswith("at no corner."), lines[0])

    def test_vn_near_zero_reads_zero(self):
        text = run.dip_table(dip_results(self.table, {}), self.table, 1.0)
        self.assertNotIn("-0", text)

    def test_missing_result_fails(self):
        found = dip_results(self.table, {})
        del found[run.DIPS[1] + ("ss_cold", "without")]
        with self.assertRaisesRegex(run.Failure, r"no result for 1 runs, the first \(0.0, 0.0001, 'ss_cold', 'without'\)"):
            run.dip_table(found, self.table, 1.0)


# FIGURES

class FirstSettled(unittest.TestCase):
    def test_reaches_target(self):
        rows = [(0.0, 5.0), (1.0, 0.2), (2.0, 0.99 - 1e-9), (3.0, 0.99), (4.0, 1.0)]
        self.assertEqual(run.first_settled(rows, 0.99, 1.0), 3.0)

    def test_at_after_counts(self):
        self.assertEqual(run.first_settled([(0.5, 1.0), (1.0, 1.0)], 0.99, 1.0), 1.0)

    def test_before_after_does_not_count(self):
        self.assertIsNone(run.first_settled([(0.0, 2.0), (1.0 - 1e-9, 2.0), (1.5, 0.5)], 0.99, 1.0))

    def test_never(self):
        self.assertIsNone(run.first_settled([(0.0, 0.1), (1.0, 0.98)], 0.99, 0.0))
        self.assertIsNone(run.first_settled([], 0.99, 0.0))


class Floor(unittest.TestCase):
    def test_least_in_both_orders(self):
        self.assertEqual(run.floor([(0.0, 1.0), (1.0, 2.0)], 1.0), 1.0)
        self.assertEqual(run.floor([(0.0, 2.0), (1.0, 1.0)], 1.0), 1.0)

    def test_up_to_the_time(self):
        rows = [(0.0, 3.0), (1.0, 2.0), (2.0, 0.5)]
        self.assertEqual(run.floor(rows, 2.0), 0.5)
        self.assertEqual(run.floor(rows, 2.0 - 1e-9), 2.0)

    def test_no_sample_fails(self):
        with self.assertRaisesRegex(run.Failure, "no sample up to"):
            run.floor([(1.0, 3.0)], 1.0 - 1e-9)


class LoopByHand(unittest.TestCase):
    def test_by_hand(self):
        # r_H = 1 / (0.05 + 0.05 uS) = 10 Mohm; z_R = 1 / (1 / 1 Mohm + 1 uS) = 500 kohm
        # T0 = 10 uS * 10 Mohm * 10 uS * (20 uS / 10 uS) * 500 kohm = 100 * 10 = 1000
        # C_H = 3 + 0.5 + 1.5 = 5 pF; pole 1 / (2 pi 10 Mohm 5 pF) = 3183.1 Hz; unity gain 1e7 / pi = 3.1831 MHz
        # unused devices far off
        device = {f"MB{number}": {"vds": 0.5, "vdsat": 0.1, "id": 1e-6, "gm": 1.0, "gds": 1.0, "cgg": 1.0}
                  for number in range(1, 17)}
        device["MB5"] |= {"gds": 0.05e-6}
        device["MB6"] |= {"gm": 10e-6, "gds": 0.05e-6}
        device["MB7"] |= {"gm": 10e-6, "cgg": 0.5e-12}
        device["MB8"] |= {"gm": 10e-6}
        device["MB9"] |= {"gm": 20e-6, "gds": 1e-6}
        device["MB10"] |= {"cgg": 3e-12}
        device["MB12"] |= {"cgg": 1.5e-12}
        t0, unity_hz = run.loop_by_hand(device, 1e6)
        self.assertAlmostEqual(t0, 1000.0, delta=1e-9)
        self.assertAlmostEqual(unity_hz, 1e7 / math.pi, delta=1e-3)


class Extremes(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(run.extremes({"ss_cold": 0.9, "ff_hot": 1.1}), ("ss_cold", "ff_hot"))
        self.assertEqual(run.extremes({"ff_hot": 1.1, "ss_cold": 0.9}), ("ss_cold", "ff_hot"))

    def test_negative_values(self):
        self.assertEqual(run.extremes({"a": -0.2, "b": -0.1}), ("a", "b"))
        self.assertEqual(run.extremes({"b": -0.1, "a": -0.2}), ("a", "b"))

    def test_empty_fails(self):
        with self.assertRaisesRegex(run.Failure, "nothing to compare"):
            run.extremes({})


class Spread(unittest.TestCase):
    def test_by_hand(self):
        # mean 4, squares 4 + 0 + 4, n - 1 = 2, sigma 2
        self.assertEqual(run.spread([2.0, 4.0, 6.0]), (4.0, 2.0))
        self.assertEqual(run.spread([6.0, 2.0, 4.0]), (4.0, 2.0))

    def test_fewer_than_two_fails(self):
        for values in ([3.0], []):
            with self.assertRaisesRegex(run.Failure, "two samples"):
                run.spread(values)


if __name__ == "__main__":
    unittest.main(verbosity=2)
