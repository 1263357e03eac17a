#!/usr/bin/env python3
import importlib.util
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("write_patches", ROOT / "tests" / "faults" / "write_patches.py")
write_patches = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write_patches)


def copy_sources(target):
    for name in {path for _, paths in write_patches.FAULT_EDITS.values() for path in paths}:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target / name)


class Patches(unittest.TestCase):
    def test_committed_patches_are_current(self):
        self.assertEqual(write_patches.main(["--check"]), 0)

    def test_every_patch_applies_and_says_it_is_a_test_bug(self):
        for name in write_patches.FAULT_EDITS:
            with self.subTest(name=name), tempfile.TemporaryDirectory() as folder:
                copy_sources(Path(folder))
                text = write_patches.patch_text(name)
                self.assertTrue(text.startswith("Deliberate test bug:"))
                result = subprocess.run(["patch", "-p1", "--dry-run"], input=text, text=True, cwd=folder,
                                        capture_output=True)
                self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_moved_source_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            copy_sources(root)
            cells = root / "cells" / "opamp.toml"
            cells.write_text(cells.read_text().replace("columns = 2\n", "columns = 3\n"))
            with self.assertRaisesRegex(write_patches.Failure, "cell cc"):
                write_patches.patch_text("cc_halved", root)

    def test_missing_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            copy_sources(root)
            cells = root / "cells" / "opamp.toml"
            cells.write_text(cells.read_text().replace('name = "input_pair"', 'name = "pair"'))
            with self.assertRaisesRegex(write_patches.Failure, "no cell input_pair"):
                write_patches.patch_text("input_pair_lmin", root)

    def test_stale_and_missing_patches_are_found(self):
        original = write_patches.FAULTS
        with tempfile.TemporaryDirectory() as folder:
            faults = Path(folder)
            for name in write_patches.FAULT_EDITS:
                (faults / name).parent.mkdir(exist_ok=True)
                shutil.copy(original / f"{name}.patch", faults / f"{name}.patch")
            write_patches.FAULTS = faults
            try:
                self.assertEqual(write_patches.main(["--check"]), 0)
                stale = faults / "cc_halved.patch"
                stale.write_text(stale.read_text() + "\n")
                self.assertEqual(write_patches.main(["--check"]), 1)
                stale.unlink()
                self.assertEqual(write_patches.main(["--check"]), 1)
                (faults / "cc_halved.patch").write_text((original / "cc_halved.patch").read_text())
                self.assertEqual(write_patches.main(["--check"]), 0)
                cd_stale = faults / "opamp_cd/input_pair_lmin.patch"
                cd_stale.write_text(cd_stale.read_text().replace("L=0.15", "L=0.18", 1))
                self.assertEqual(write_patches.main(["--check"]), 1)
            finally:
                write_patches.FAULTS = original


if __name__ == "__main__":
    unittest.main()
