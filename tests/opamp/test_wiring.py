#!/usr/bin/env python3
import importlib.util
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

_spec = importlib.util.spec_from_file_location("opamp_wiring", ROOT / "study/opamp/wiring.py")
wiring = importlib.util.module_from_spec(_spec)
sys.modules["opamp_wiring"] = wiring
_spec.loader.exec_module(wiring)

PAIR = {"DA": "N1", "GA": "INN", "DB": "N2", "GB": "INP", "S": "TAIL", "VSS": "VSS"}


class Route(unittest.TestCase):
    # By hand: 0.26 um x 17.5 aF/um2 + 2 x 37.76 aF/um = 80.07 aF/um, so 250 um give 20.02 fF
    def test_per_length_by_hand(self):
        self.assertAlmostEqual(wiring.route_ff(250), 20.0175, places=4)


class Capacitors(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def write(self, text):
        path = self.folder / "cell.spice"
        path.write_text(text)
        return path

    def test_ports_from_pieces(self):
        path = self.write("* cell\nCw0 DA__label4xn10 DB__label6xn10 2.99575e-15\nCw1 S__label8 VSS 1e-15\n")
        self.assertEqual(wiring.capacitors(path, PAIR), [("DA", "DB", 2.99575e-15), ("S", "VSS", 1e-15)])

    def test_missing_file_fails(self):
        with self.assertRaises(wiring.Failure):
            wiring.capacitors(self.folder / "absent.spice", PAIR)

    def test_garbled_line_fails(self):
        for line in ("Cw0 DA__x DB__y", "Cw0 DA__x DB__y two"):
            with self.assertRaisesRegex(wiring.Failure, "unparsed capacitor line"):
                wiring.capacitors(self.write(line + "\n"), PAIR)

    def test_net_outside_the_ports_fails(self):
        with self.assertRaisesRegex(wiring.Failure, "no port of the cell"):
            wiring.capacitors(self.write("Cw0 DA__x X7__y 1e-15\n"), PAIR)

    def test_no_capacitor_fails(self):
        with self.assertRaisesRegex(wiring.Failure, "no wiring capacitor"):
            wiring.capacitors(self.write("* nothing\n.ends\n"), PAIR)


class Loads(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.cells = wiring.CELLS
        wiring.CELLS = {"opamp": {"pair": PAIR, "mim": {"TOP": "Z", "BOT": "OUT"}}}

    def tearDown(self):
        wiring.CELLS = self.cells

    def test_inner_nodes_couple_and_ports_take_bench_names(self):
        (self.folder / "pair.spice").write_text(
            "Cw0 DA__a DB__b 3e-15\nCw1 DB__b DA__c 1e-15\nCw2 DA__a VSS 2e-15\nCw3 GB__a S__b 4e-15\n"
            "Cw4 GA__a GB__b 5e-15\nCw5 DA__a untied_substrate 6e-15\n")
        (self.folder / "mim.spice").write_text("Cw0 BOT__a TOP__b 55e-15\n")
        found = wiring.loads(self.folder)
        self.assertAlmostEqual(found[("x1.n1", "x1.n2")], 4.0, places=9)
        self.assertAlmostEqual(found[("x1.n1", "0")], 8.0, places=9)
        self.assertAlmostEqual(found[("x1.tail", "inp")], 4.0, places=9)
        self.assertAlmostEqual(found[("x1.z", "out")], 55.0, places=9)
        # INN and INP, both ports, never reach the benches
        self.assertEqual(len(found), 4)
        totals = wiring.totals(found)
        self.assertAlmostEqual(totals["N1"], 12.0 + wiring.route_ff(wiring.ROUTE_UM["opamp"]["N1"]), places=9)

    def test_opamp_cd_takes_n3_as_inner(self):
        wiring.CELLS = {"opamp_cd": {"m5": {"DA": "N3", "GA": "N2", "S": "VDD", "VDD": "VDD"}}}
        (self.folder / "m5.spice").write_text("Cw0 DA__a S__b 2e-15\nCw1 GA__a DA__b 1e-15\n")
        found = wiring.loads(self.folder, "opamp_cd")
        self.assertEqual(found, {("x1.n3", "vdd"): 2.0, ("x1.n2", "x1.n3"): 1.0})

    def test_missing_cell_fails(self):
        (self.folder / "pair.spice").write_text("Cw0 DA__a DB__b 3e-15\n")
        with self.assertRaises(wiring.Failure):
            wiring.loads(self.folder)


class Deck(unittest.TestCase):
    def test_lines_for_the_benches(self):
        text = wiring.deck({("x1.n1", "x1.n2"): 33.09, ("x1.z", "out"): 55.2})
        self.assertIn("Croute_n2 x1.n2 0 20.02f\n", text)
        self.assertIn("Cwire_n1_n2 x1.n1 x1.n2 33.09f\n", text)
        self.assertIn("Cwire_z_out x1.z out 55.20f\n", text)
        self.assertTrue(text.startswith("* op amp wiring for the benches, written by study/opamp/wiring.py"))

    def test_committed_deck_is_the_generator_output(self):
        text = (ROOT / "benches/opamp/wiring.sp").read_text()
        self.assertTrue(text.startswith("* op amp wiring for the benches, written by study/opamp/wiring.py"))
        for node, length in wiring.ROUTE_UM["opamp"].items():
            self.assertIn(f"Croute_{node.lower()} x1.{node.lower()} 0 {wiring.route_ff(length):.2f}f", text)

    def test_committed_opamp_cd_deck_is_the_generator_output(self):
        text = (ROOT / "benches/opamp_cd/wiring.sp").read_text()
        self.assertTrue(text.startswith("* opamp_cd wiring for the benches, written by study/opamp/wiring.py"))
        for node, length in wiring.ROUTE_UM["opamp_cd"].items():
            self.assertIn(f"Croute_{node.lower()} x1.{node.lower()} 0 {wiring.route_ff(length):.2f}f", text)
        self.assertIn("x1.n3", text.split("* CELLS", 1)[1])


if __name__ == "__main__":
    unittest.main(verbosity=2)
