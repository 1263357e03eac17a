#!/usr/bin/env python3
import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
_spec = importlib.util.spec_from_file_location("opamp_cd_benches", ROOT / "benches/opamp_cd/write.py")
write = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(write)

DECK = "* op amp dc bench: one line\n\n* AMPLIFIER AND LOAD\nX1 vdd 0 inp inn out opamp\nCload out 0 {cload}\n\n.end\n"


class Bench(unittest.TestCase):
    def test_instance_title_and_wiring(self):
        text = write.bench(DECK, "dc")
        self.assertTrue(text.startswith("* opamp_cd dc bench: one line\n* written by benches/opamp_cd/write.py"))
        self.assertIn("X1 vdd 0 inp inn out opamp_cd\nCload out 0 {cload}\n" + write.WIRING, text)
        self.assertEqual(text.count("wiring.sp"), 1)

    def test_follower_tie_kept(self):
        text = write.bench(DECK.replace("inp inn out opamp", "inp out out opamp"), "startup")
        self.assertIn("X1 vdd 0 inp out out opamp_cd\n", text)

    def test_no_instance_fails(self):
        with self.assertRaisesRegex(write.Failure, "0 amplifier instances"):
            write.bench(DECK.replace(" opamp\n", " other\n"), "dc")

    def test_two_instances_fail(self):
        with self.assertRaisesRegex(write.Failure, "2 amplifier instances"):
            write.bench(DECK.replace("Cload", "X1 vdd 0 inp inn out opamp\nCload"), "dc")

    def test_opamp_named_elsewhere_fails(self):
        with self.assertRaisesRegex(write.Failure, "names opamp outside its instance line"):
            write.bench(DECK.replace("\n.end", "\n.include opamp.spice\n.end"), "dc")

    def test_load_missing_fails(self):
        with self.assertRaisesRegex(write.Failure, "no single 'Cload out 0 {cload}' line"):
            write.bench(DECK.replace("Cload out 0 {cload}\n", ""), "dc")

    def test_title_of_another_block_fails(self):
        with self.assertRaisesRegex(write.Failure, "title line"):
            write.bench(DECK.replace("* op amp", "* mux"), "dc")


class Folder(unittest.TestCase):
    def test_committed_benches_are_the_output(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(write.main([folder]), 0)
            for name in write.BENCHES:
                self.assertEqual((Path(folder) / f"{name}.sp").read_text(),
                                 (ROOT / f"benches/opamp_cd/{name}.sp").read_text(), name)

    def test_missing_source_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            original = write.SOURCE
            write.SOURCE = Path(folder) / "absent"
            try:
                self.assertEqual(write.main([str(Path(folder) / "out")]), 2)
            finally:
                write.SOURCE = original
            self.assertFalse((Path(folder) / "out").exists())


if __name__ == "__main__":
    unittest.main(verbosity=2)
