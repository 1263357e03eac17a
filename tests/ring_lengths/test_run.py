#!/usr/bin/env python3
import importlib.util
import json
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# The study is named run.py, as other studies are
_spec = importlib.util.spec_from_file_location("ring_study", ROOT / "study/ring_lengths/run.py")
study = importlib.util.module_from_spec(_spec)
sys.modules["ring_study"] = study
_spec.loader.exec_module(study)


def report(items):
    return json.dumps({"checks": {"drc": {"items": items}}})


class DrcItems(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def read(self, text):
        path = self.folder / "report.json"
        path.write_text(text)
        return study.drc_items(path)

    def test_clean_and_failing_cells(self):
        found = self.read(report([
            {"name": "cell_a", "status": "pass"},
            {"name": "cell_b/li.5", "status": "fail"},
        ]))
        self.assertEqual(found, {"cell_a": True, "cell_b": False})

    # One failing rule fails the cell whichever item comes first
    def test_one_fail_among_passes_in_both_orders(self):
        for items in ([{"name": "cell_a/li.1", "status": "pass"}, {"name": "cell_a/li.5", "status": "fail"}],
                      [{"name": "cell_a/li.5", "status": "fail"}, {"name": "cell_a/li.1", "status": "pass"}]):
            self.assertEqual(self.read(report(items)), {"cell_a": False})

    def test_missing_report_fails(self):
        with self.assertRaisesRegex(study.Failure, "no drc items"):
            study.drc_items(self.folder / "absent.json")

    def test_garbled_report_fails(self):
        with self.assertRaisesRegex(study.Failure, "no drc items"):
            self.read("{not json")

    def test_report_without_drc_fails(self):
        with self.assertRaisesRegex(study.Failure, "no drc items"):
            self.read(json.dumps({"checks": {"lvs": {"items": []}}}))

    def test_item_without_status_fails(self):
        with self.assertRaisesRegex(study.Failure, "without a name or status"):
            self.read(report([{"name": "cell_a"}]))

    # A check that did not run is never a clean cell
    def test_unknown_status_fails(self):
        with self.assertRaisesRegex(study.Failure, "cell_a is error"):
            self.read(report([{"name": "cell_a", "status": "error"}]))


class Sweep(unittest.TestCase):
    def test_lengths_span_more_than_a_licon_pitch(self):
        lengths = [study.L_START_NM + step * study.L_STEP_NM for step in range(study.LENGTHS)]
        self.assertGreaterEqual(len(lengths), 20)
        # four gates across, so the ring grows by four times the step of L
        self.assertGreater(4 * (lengths[-1] - lengths[0]), 340)

    def test_description_names_every_cell(self):
        text = study.description([1960, 1965])
        self.assertEqual(text.count("[[cell]]"), 2)
        self.assertIn("l = 1.965\n", text)
        self.assertEqual(study.cell_name(1965), "ccpair_plvt_w2450_l1965_nf1_2x2")

    def test_config_lists_the_cells_under_the_run_folder(self):
        text = study.config(ROOT / "build/ring_lengths", ["a", "b"])
        self.assertIn('layout = "build/ring_lengths/gds/{cell}.gds"', text)
        self.assertIn('  "a",\n  "b",\n', text)


if __name__ == "__main__":
    unittest.main(verbosity=2)
