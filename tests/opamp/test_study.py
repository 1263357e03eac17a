#!/usr/bin/env python3
import importlib.util
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# The study is named run.py, as is the generator's study that it loads as bias_study
_spec = importlib.util.spec_from_file_location("opamp_study", ROOT / "study/opamp/run.py")
study = importlib.util.module_from_spec(_spec)
sys.modules["opamp_study"] = study
_spec.loader.exec_module(study)

COUNTS = {"M1": 16, "M2": 16, "M3": 16, "M4": 16, "M5": 8, "M6": 40, "M7": 8, "M8": 4}


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def write(self, name, text):
        path = self.folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path


# LIMITS

class Margin(unittest.TestCase):
    def test_min(self):
        self.assertGreater(study.margin(60.01, 60, None), 0)
        self.assertLess(study.margin(59.99, 60, None), 0)
        self.assertAlmostEqual(study.margin(61.5, 60, None), 1.5)

    def test_max(self):
        self.assertGreater(study.margin(59.99, None, 60), 0)
        self.assertLess(study.margin(60.01, None, 60), 0)
        self.assertAlmostEqual(study.margin(-1.0, None, 10), 11.0)

    def test_band_takes_the_nearer_limit(self):
        self.assertGreater(study.margin(2.43, 2.42, 3.93), 0)
        self.assertLess(study.margin(2.41, 2.42, 3.93), 0)
        self.assertGreater(study.margin(3.92, 2.42, 3.93), 0)
        self.assertLess(study.margin(3.94, 2.42, 3.93), 0)
        self.assertAlmostEqual(study.margin(3.5, 2.42, 3.93), 0.43)

    def test_no_limit_fails(self):
        with self.assertRaisesRegex(study.Failure, "without limits"):
            study.margin(1.0, None, None)


class Worst(unittest.TestCase):
    def test_min_row_both_orders(self):
        self.assertEqual(study.worst({"tt": 67.4, "ss_cold": 61.2}, 60, None), "ss_cold")
        self.assertEqual(study.worst({"ss_cold": 61.2, "tt": 67.4}, 60, None), "ss_cold")

    def test_max_row_both_orders(self):
        self.assertEqual(study.worst({"tt": 41.0, "ff_hot": 52.5}, None, 60), "ff_hot")
        self.assertEqual(study.worst({"ff_hot": 52.5, "tt": 41.0}, None, 60), "ff_hot")

    def test_outside_is_worst(self):
        self.assertEqual(study.worst({"tt": 58.0, "ss_hot": 54.0, "ff_cold": 70.0}, 55, None), "ss_hot")


class Rows(Folder):
    def test_real_rows(self):
        self.assertEqual(study.rows(), {
            "dc_gain": ("ac.gain_db", 60, None),
            "unity_gain_freq": ("ac.ugf_mhz", 5, None),
            "phase_margin": ("ac.pm_deg", 55, None),
            "supply_current": ("dc.idd_ua", None, 60),
            "startup": ("startup.settle_error_mv", None, 10),
            "startup_slow_ramp": ("slow_ramp.out_error_mv", None, 10),
            "startup_brownout": ("brownout.out_error_mv", None, 10),
            "startup_slow_ramp_supply": ("slow_ramp.idd_error_pct", None, 5),
            "startup_brownout_supply": ("brownout.idd_error_pct", None, 5),
        })

    def test_no_generator_rows(self):
        found = study.rows()
        for name in ("bias_current", "bias_slow_ramp", "bias_brownout", "offset_sigma"):
            self.assertNotIn(name, found)
        for figure, _, _ in found.values():
            self.assertNotIn("bias", figure.split(".")[0])

    # Even a row on one of the op amp's own benches is left out once it names a cell
    def test_cell_rows_left_out(self):
        config = self.write("opamp.toml", '[[spec]]\nname = "tail_current"\nfigure = "dc.idd_ua"\n'
                            'cell = "opamp_bias"\nmax = 7\n\n'
                            '[[spec]]\nname = "out_level"\nfigure = "dc.out_v"\nmin = 0.5\nmax = 0.7\n')
        found = study.rows(config)
        self.assertNotIn("tail_current", found)
        self.assertEqual(found["out_level"], ("dc.out_v", 0.5, 0.7))
        self.assertEqual(found["dc_gain"], ("ac.gain_db", 60, None))

    def test_missing_config_fails(self):
        with self.assertRaises(study.Failure):
            study.rows(self.folder / "absent.toml")

    def test_garbled_config_fails(self):
        with self.assertRaises(study.Failure):
            study.rows(self.write("opamp.toml", '[[spec]]\nname = "out_level\n'))

    def test_row_without_figure_fails(self):
        with self.assertRaisesRegex(study.Failure, "without a name or a figure"):
            study.rows(self.write("opamp.toml", '[[spec]]\nname = "out_level"\nmax = 0.7\n'))

    # A row of the locked limits named again in our file must not replace it quietly
    def test_row_named_twice_fails(self):
        with self.assertRaisesRegex(study.Failure, "row dc_gain twice"):
            study.rows(self.write("opamp.toml", '[[spec]]\nname = "dc_gain"\nfigure = "ac.gain_db"\nmin = 50\n'))


# HISTOGRAM

class Histogram(unittest.TestCase):
    def test_centred_bins_with_gaps(self):
        found = study.histogram([0.1, -0.2, 0.4, 1.1, 0.6], 0.5)
        self.assertEqual(found, [(0.0, 2), (0.5, 2), (1.0, 1)])
        self.assertEqual(study.histogram([0.0, 2.1], 0.5), [(0.0, 1), (0.5, 0), (1.0, 0), (1.5, 0), (2.0, 1)])

    def test_negative_values(self):
        self.assertEqual(study.histogram([-2.4, -1.6, -1.4, 0.2], 0.5),
                         [(-2.5, 1), (-2.0, 0), (-1.5, 2), (-1.0, 0), (-0.5, 0), (0.0, 1)])

    # floor(x / width + 0.5) rounds half up, so a value on an edge lands in the bin above it,
    # on either side of zero: 0.25 / 0.5 + 0.5 = 1 and -0.25 / 0.5 + 0.5 = 0 exactly
    def test_edge_goes_to_the_upper_bin(self):
        self.assertEqual(study.histogram([0.25], 0.5), [(0.5, 1)])
        self.assertEqual(study.histogram([-0.25], 0.5), [(0.0, 1)])
        self.assertEqual(study.histogram([-0.75, 0.75], 0.5), [(-0.5, 1), (0.0, 0), (0.5, 0), (1.0, 1)])

    def test_counts_sum_to_samples(self):
        samples = [0.37 * index - 3.0 for index in range(40)]
        self.assertEqual(sum(count for _, count in study.histogram(samples, 0.5)), 40)

    def test_empty_fails(self):
        with self.assertRaisesRegex(study.Failure, "no samples"):
            study.histogram([], 0.5)


# NGSPICE OUTPUT

def device_lines(names=study.DEVICES):
    return "".join(f"device {name} {COUNTS[name]} 0.5 0.07 1.8E-07 4.5E-06 4.6E-08\n" for name in names)


class Devices(unittest.TestCase):
    def test_whole_device(self):
        found = study.devices("Doing analysis\n" + device_lines() + "vtail = 1.757891e-01\n")
        self.assertEqual(sorted(found), study.DEVICES)
        for name, count in COUNTS.items():
            self.assertEqual(found[name]["vds"], 0.5)
            self.assertEqual(found[name]["vdsat"], 0.07)
            self.assertAlmostEqual(found[name]["id"], count * 1.8e-7, delta=1e-18)
            self.assertAlmostEqual(found[name]["gm"], count * 4.5e-6, delta=1e-18)
            self.assertAlmostEqual(found[name]["gds"], count * 4.6e-8, delta=1e-20)

    def test_count_from_the_line(self):
        text = device_lines().replace("device M6 40 ", "device M6 2 ")
        self.assertAlmostEqual(study.devices(text)["M6"]["id"], 3.6e-7, delta=1e-18)

    def test_missing_cell_fails(self):
        with self.assertRaisesRegex(study.Failure, "unparsed line: device M3"):
            study.devices(device_lines().replace("device M3 16 0.5 0.07 1.8E-07 4.5E-06 4.6E-08",
                                                 "device M3 16 0.5 0.07 1.8E-07 4.5E-06"))

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(study.Failure, "unparsed line: device M1"):
            study.devices(device_lines().replace(" 0.07 ", " 0.07x ", 1))

    def test_garbled_count_fails(self):
        with self.assertRaisesRegex(study.Failure, "unparsed line: device M1"):
            study.devices(device_lines().replace("device M1 16 ", "device M1 16.5 ", 1))

    def test_missing_device_fails(self):
        with self.assertRaisesRegex(study.Failure, "M1, M2, M3, M4, M5, M6, M7, not M1 to M8"):
            study.devices(device_lines(study.DEVICES[:-1]))

    def test_unknown_device_fails(self):
        with self.assertRaisesRegex(study.Failure, "M1, .*M8, M9, not M1 to M8"):
            study.devices(device_lines() + "device M9 4 0.5 0.07 1.8E-07 4.5E-06 4.6E-08\n")

    def test_nan_fails(self):
        with self.assertRaisesRegex(study.Failure, "not a number: device M1"):
            study.devices(device_lines().replace("device M1 16 0.5 ", "device M1 16 nan ", 1))

    def test_device_printed_twice_fails(self):
        with self.assertRaisesRegex(study.Failure, "M2 printed twice"):
            study.devices(device_lines() + "device M2 16 0.5 0.07 1.8E-07 4.5E-06 4.6E-08\n")


def sample_lines(values):
    return "".join(f"sample {index} {value}\n" for index, value in enumerate(values))


class Offsets(unittest.TestCase):
    def test_volts_to_millivolts(self):
        text = "Doing analysis\n" + sample_lines(["-0.00242861", "1.5e-03", "0"]) + "vos = 1\n"
        found = study.offsets(text, 3)
        self.assertEqual(len(found), 3)
        for value, expected in zip(found, [-2.42861, 1.5, 0.0]):
            self.assertAlmostEqual(value, expected, delta=1e-12)

    def test_in_sample_order(self):
        text = "sample 1 0.002\nsample 0 0.001\n"
        self.assertEqual(study.offsets(text, 2), [1.0, 2.0])

    def test_missing_sample_fails(self):
        text = sample_lines(["0.001"] * 20).replace("sample 7 0.001\n", "")
        with self.assertRaisesRegex(study.Failure, "printed 19 offsets, not 20"):
            study.offsets(text, 20)

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(study.Failure, "unparsed line: sample 1 0.002x"):
            study.offsets(sample_lines(["0.001", "0.002x", "0.003"]), 3)

    def test_too_many_samples_fail(self):
        with self.assertRaisesRegex(study.Failure, "printed 21 offsets, not 20"):
            study.offsets(sample_lines(["0.001"] * 21), 20)

    # A sample echoed twice would hide a deck that lost its own index
    def test_sample_printed_twice_fails(self):
        with self.assertRaises(study.Failure):
            study.offsets(sample_lines(["0.001", "0.002"]) + "sample 1 0.003\n", 2)

    # histogram() would stop on math.floor(nan) with a ValueError, not a Failure
    def test_nan_fails(self):
        with self.assertRaises(study.Failure):
            study.offsets(sample_lines(["0.001", "nan"]), 2)


class SignoffOffsets(Folder):
    def log(self, sample, text):
        return self.write(f"spec/offset/tt_vdd_1.08_sample_{sample}/run.log", text)

    def test_one_per_sample(self):
        self.log(1, "Doing analysis at TEMP = 27.000000\nvos_mv = -2.428613905e+00\n")
        self.log(2, "vos_mv = 1.5\n")
        self.write("spec/offset/tt_vdd_1.08_sample_2/run.log.cmd", "vos_mv = 99\n")
        self.write("spec/dc_gain/tt/run.log", "vos_mv = 99\n")
        self.assertEqual(sorted(study.signoff_offsets(self.folder)), [-2.428613905, 1.5])

    def test_no_logs_fails(self):
        self.write("spec/offset/tt_vdd_1.08/run.log", "vos_mv = 1.5\n")
        with self.assertRaisesRegex(study.Failure, "holds no spec/offset"):
            study.signoff_offsets(self.folder)

    def test_two_lines_fail(self):
        self.log(1, "vos_mv = 1.5\n")
        self.log(2, "vos_mv = 1.5\nvos_mv = 1.6\n")
        with self.assertRaisesRegex(study.Failure, "sample_2/run.log: 2 vos_mv lines, not one"):
            study.signoff_offsets(self.folder)

    def test_no_line_fails(self):
        self.log(1, "vos_mv = 1.5\n")
        self.log(2, "Error: no convergence\n")
        with self.assertRaisesRegex(study.Failure, "sample_2/run.log: 0 vos_mv lines, not one"):
            study.signoff_offsets(self.folder)

    def test_not_a_number_fails(self):
        self.log(1, "vos_mv = 1.5x\n")
        with self.assertRaisesRegex(study.Failure, "vos_mv = 1.5x is not a number"):
            study.signoff_offsets(self.folder)

    # As in offsets(), a NaN would reach histogram()
    def test_nan_fails(self):
        self.log(1, "vos_mv = nan\n")
        with self.assertRaises(study.Failure):
            study.signoff_offsets(self.folder)


class Figures(unittest.TestCase):
    def test_max_measure_with_time(self):
        text = ("Doing analysis at TEMP = 27.000000\n"
                "settle_error_mv     =  1.234000e+00 at=  1.600000e-05\n"
                "gain_db             =  6.744455e+01\n")
        self.assertEqual(study.figures(text, ["settle_error_mv", "gain_db"]),
                         {"settle_error_mv": 1.234, "gain_db": 67.44455})

    def test_printed_twice_fails(self):
        text = "settle_error_mv = 1.2 at= 1.6e-05\nsettle_error_mv = 1.3 at= 1.7e-05\n"
        with self.assertRaisesRegex(study.Failure, "settle_error_mv printed twice"):
            study.figures(text, ["settle_error_mv"])

    def test_printed_with_and_without_time_fails(self):
        with self.assertRaisesRegex(study.Failure, "printed twice"):
            study.figures("gain_db = 67.4\ngain_db = 67.4 at= 1\n", ["gain_db"])

    def test_missing_fails(self):
        with self.assertRaisesRegex(study.Failure, "printed no pm_deg"):
            study.figures("gain_db = 67.4\nugf_mhz = 5.9\n", ["gain_db", "ugf_mhz", "pm_deg"])

    def test_garbled_time_line_fails(self):
        with self.assertRaises(study.Failure):
            study.figures("settle_error_mv = 1.2x at= 1.6e-05\n", ["settle_error_mv"])


# NETLISTS

def added_lines(before, after):
    """The lines of `after` that `before` lacks, blank lines aside, and the reverse."""
    old = [line for line in before.splitlines() if line.strip()]
    new = [line for line in after.splitlines() if line.strip()]
    return [line for line in new if line not in old], [line for line in old if line not in new]


def assertBenchRefused(case, text, message):
    """study.bench() on an ac deck of `text` in a folder of its own must fail with `message`."""
    folder = Path(case.enterContext(tempfile.TemporaryDirectory()))
    (folder / "ac.sp").write_text(text)
    original = study.BENCHES
    study.BENCHES = folder
    try:
        with case.assertRaisesRegex(study.Failure, message):
            study.bench("ac")
    finally:
        study.BENCHES = original


class Bench(unittest.TestCase):
    def test_wiring_after_the_load(self):
        text = study.bench("ac")
        self.assertIn("Cload out 0 {cload}\n" + f".include {study.ROOT}/benches/opamp/wiring.sp\n", text)
        self.assertNotIn("$ROOT", text)
        self.assertTrue(text.startswith("* op amp ac bench"))
        self.assertIn(".include corner.spice\n.include generator.spice\n", text)

    def test_wiring_left_out(self):
        text = study.bench("ac", wiring=False)
        self.assertNotIn("wiring.sp", text)
        self.assertEqual(added_lines(study.bench("ac"), text), ([], [f".include {study.ROOT}/benches/opamp/wiring.sp"]))

    def test_every_bench_has_its_wiring(self):
        for name in study.BENCH_FIGURES:
            self.assertEqual(study.bench(name).count("wiring.sp"), 1)
            self.assertNotIn("wiring.sp", (study.BENCHES / f"{name}.sp").read_text())

    def test_bench_without_the_load_fails(self):
        assertBenchRefused(self, "* ac\nX1 vdd 0 inp inn out opamp\n.end\n", "no single 'Cload out 0 {cload}' line")


# OPAMP_CD

class Block(unittest.TestCase):
    def setUp(self):
        study.use("opamp_cd")
        self.addCleanup(study.use, "opamp")

    def test_benches_keep_their_own_wiring(self):
        text = study.bench("ac")
        self.assertEqual(text.count("wiring.sp"), 1)
        self.assertIn(f"Cload out 0 {{cload}}\n\n* WIRING\n", text)
        self.assertIn(f".include {study.ROOT}/benches/opamp_cd/wiring.sp\n", text)
        self.assertIn("X1 vdd 0 inp inn out opamp_cd\n", text)
        self.assertNotIn("$ROOT", text)

    def test_wiring_left_out(self):
        for name in study.BENCH_FIGURES:
            with self.subTest(name):
                self.assertNotIn("wiring.sp", study.bench(name, wiring=False))
                self.assertEqual(study.bench(name).count("wiring.sp"), 1)

    def test_bench_without_its_wiring_fails(self):
        assertBenchRefused(self, "* ac\nX1 vdd 0 inp inn out opamp_cd\nCload out 0 {cload}\n.end\n",
                           "no single wiring include after the load")

    def test_rows_of_its_own_limits(self):
        table = study.rows()
        self.assertEqual(table["startup_slow_ramp_supply"], ("slow_ramp.idd_error_pct", None, 5))
        self.assertEqual(table["dc_gain"], ("ac.gain_db", 60, None))
        self.assertNotIn("bias_current", table)

    def test_follower_devices_are_required(self):
        counts = dict(COUNTS, M9=4, M10=24)
        line = "device {} {} 0.5 0.07 1.8E-07 4.5E-06 4.6E-08\n"
        text = "".join(line.format(name, counts[name]) for name in study.DEVICES)
        self.assertAlmostEqual(study.devices(text)["M10"]["id"], 24 * 1.8e-7, delta=1e-18)
        with self.assertRaisesRegex(study.Failure, "not M1 to M10"):
            study.devices(text.replace(line.format("M9", 4), ""))

    def test_op_deck_reads_the_native_follower(self):
        deck = study.op_deck()
        self.assertIn("@m.x1.xm9_1.msky130_fd_pr__nfet_03v3_nvt[vds]", deck)
        self.assertIn("echo device M10 24 ", deck)

    def test_headroom_reads_vgs9_from_m6(self):
        def device(vds, vdsat, amps):
            return {"vds": vds, "vdsat": vdsat, "id": amps, "gm": 0.0, "gds": 0.0}
        found = {"M5": device(0.7, 0.14, 9e-6), "M6": device(0.35, 0.1, 9e-6), "M10": device(0.6, 0.07, 18e-6)}
        results = {"ff_hot": {"plain": {"devices": found, "dc.out_v": 0.657}}}
        lines = study.headroom([{"name": "ff_hot"}], results)
        self.assertIn("| ff_hot | 0.657 | -307 | 700 / 140 | 350 / 100 | 600 / 70 | 9.00 | 18.00 |", lines)


class Extracted(unittest.TestCase):
    def test_missing_netlist_fails(self):
        folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        with self.assertRaisesRegex(study.Failure, "missing.spice"):
            study.extracted_runs(folder, folder / "missing.spice", 1)

    def test_netlist_without_the_block_fails(self):
        folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        netlist = folder / "other.spice"
        netlist.write_text(".subckt opamp_bias VDD VSS NBIAS\n.ends\n")
        with self.assertRaisesRegex(study.Failure, "holds no '.subckt opamp VDD VSS INP INN OUT'"):
            study.extracted_runs(folder, netlist, 1)

    def test_crossings_take_the_benches_without_the_estimate(self):
        self.assertNotIn("wiring.sp", study.bench("ac", False))
        self.assertNotIn("wiring.sp", study.bench("dc", False))


class WithIdealBias(unittest.TestCase):
    def setUp(self):
        self.schematic = study.OPAMP.read_text()

    def test_real_schematic(self):
        ideal = study.with_ideal_bias(self.schematic, 3.9e-6)
        self.assertEqual(added_lines(self.schematic, ideal),
                         (["Istudy VDD NBIAS 3.9e-06"], ["XB VDD VSS NBIAS opamp_bias"]))
        self.assertEqual(ideal, self.schematic.replace("XB VDD VSS NBIAS opamp_bias\n", "Istudy VDD NBIAS 3.9e-06\n"))
        self.assertNotIn("opamp_bias", ideal)

    def test_no_anchor_fails(self):
        with self.assertRaisesRegex(study.Failure, "no single 'XB VDD VSS NBIAS opamp_bias' line"):
            study.with_ideal_bias(self.schematic.replace("XB VDD VSS NBIAS", "XB VDD VSS N3"), 3.9e-6)

    def test_two_anchors_fail(self):
        text = self.schematic.replace("XB VDD VSS NBIAS opamp_bias\n", "XB VDD VSS NBIAS opamp_bias\n" * 2)
        with self.assertRaises(study.Failure):
            study.with_ideal_bias(text, 3.9e-6)


class MismatchDeck(unittest.TestCase):
    def subcircuit(self, lines):
        start = lines.index(".subckt sample vdd inp")
        return start, lines.index(".ends", start)

    def test_sample_count(self):
        for samples in (1, 3, 20):
            lines = study.mismatch_deck(samples).splitlines()
            self.assertEqual([line for line in lines if line.startswith("XS")],
                             [f"XS{index} vdd inp sample" for index in range(samples)])
            self.assertEqual([line for line in lines if line.startswith("echo ")],
                             [f"echo sample {index} $&vos" for index in range(samples)])
            self.assertEqual([line for line in lines if line.startswith("let vos")],
                             [f"let vos = v(xs{index}.vos)" for index in range(samples)])

    # Only vdd and inp are ports, so OUT, INN and the loop are each instance's own
    def test_loop_inside_each_sample(self):
        lines = study.mismatch_deck(3).splitlines()
        start, end = self.subcircuit(lines)
        inside = lines[start:end]
        for element in ("X1 vdd 0 inp inn out opamp", "Lloop out inn 1G", "Cloop inn 0 1", "Eout vos 0 out inp 1"):
            self.assertIn(element, inside)
            self.assertEqual(lines.count(element), 1)
        self.assertEqual([line for line in lines if line.startswith(".subckt")], [".subckt sample vdd inp"])
        outside = lines[:start] + lines[end:]
        self.assertEqual([line for line in outside if line[:1] in ("X", "L", "C", "E")],
                         [f"XS{index} vdd inp sample" for index in range(3)])

    def test_one_thread_and_includes(self):
        lines = study.mismatch_deck(2).splitlines()
        self.assertTrue(lines[0].startswith("* "))
        self.assertIn("set num_threads=1", lines)
        self.assertIn(".include corner.spice", lines)
        self.assertIn(".include generator.spice", lines)
        self.assertEqual(lines[-1], ".end")


class OpDeck(unittest.TestCase):
    def test_one_echo_per_device(self):
        lines = study.op_deck().splitlines()
        echoes = [line.split()[2:4] for line in lines if line.startswith("echo device ")]
        self.assertEqual(echoes, [[name, str(COUNTS[name])] for name in study.DEVICES])
        self.assertIn("set num_threads=1", lines)
        self.assertEqual(lines.count(".control"), 1)
        self.assertEqual(lines.count(".endc"), 1)


# NGSPICE RUNS

# Each run is under two seconds. A run that cannot start is a Failure, so the test errors.
class OperatingPoint(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        folder = Path(tempfile.mkdtemp())
        cls.addClassCleanup(shutil.rmtree, folder)
        tt = study.corners()[0]
        cls.output = study.simulate(folder / "op", study.op_deck(), study.corner_text(tt),
                                    study.OPAMP.read_text() + study.GENERATOR.read_text())
        cls.found = study.devices(cls.output)

    # Both halves of the pair sum to the tail only when each is scaled by its own count
    def test_tail_current(self):
        pair = self.found["M1"]["id"] + self.found["M2"]["id"]
        self.assertAlmostEqual(pair / self.found["M7"]["id"], 1.0, delta=1e-3)
        self.assertAlmostEqual(self.found["M1"]["id"] / self.found["M3"]["id"], 1.0, delta=1e-3)
        self.assertAlmostEqual(self.found["M2"]["id"] / self.found["M4"]["id"], 1.0, delta=1e-3)

    def test_second_stage_current(self):
        self.assertAlmostEqual(self.found["M5"]["id"] / self.found["M6"]["id"], 1.0, delta=1e-3)

    # The model's VDS is taken between its internal nodes, some 20 uV short of the net voltage
    def test_columns_in_order(self):
        vtail = study.figures(self.output, ["vtail"])["vtail"]
        self.assertAlmostEqual(self.found["M7"]["vds"], vtail, delta=1e-3)
        for name, values in self.found.items():
            self.assertLess(values["vdsat"], values["vds"], name)
            self.assertGreater(values["gm"], 10 * values["gds"], name)
            self.assertGreater(values["id"], 0, name)


class Mismatch(unittest.TestCase):
    # Equal offsets would mean the instances share one draw
    def test_two_samples_at_seed_one(self):
        with tempfile.TemporaryDirectory() as folder:
            corner = dict(study.corners()[0], vdd=study.OFFSET_VDD)
            output = study.simulate(Path(folder) / "mismatch", study.mismatch_deck(2), study.corner_text(corner, 1),
                                    study.OPAMP.read_text() + study.GENERATOR.read_text())
        found = study.offsets(output, 2)
        self.assertEqual(len(found), 2)
        self.assertNotEqual(found[0], found[1])
        for value in found:
            self.assertTrue(math.isfinite(value))
            self.assertLess(abs(value), 20.0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
