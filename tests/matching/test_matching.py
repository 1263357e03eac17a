#!/usr/bin/env python3
import concurrent.futures
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "check" / "matching.py"
SCHEMATIC = ROOT / "schematic"
CASES = ROOT / "tests" / "cases" / "matching"
PATCHES = Path(__file__).resolve().parent / "patches"
TARGET = ROOT / "build" / "matching" / "cargo"  # shared by the patched copies, so reruns are quick

WORKERS = 2
TIMEOUT_S = 600

spec = importlib.util.spec_from_file_location("matching", CHECK)
matching = importlib.util.module_from_spec(spec)
spec.loader.exec_module(matching)

# Patches and the case descriptions built with each
PATCHED = {
    "centroid_guard_off": ["centroid_swap_ab", "centroid_swap_ba"],
    "end_dummy_missing": ["small_pairs"],
    "ring_tap_gap": ["small_pairs"],
    "ring_device_implant": ["small_pairs"],
}
NFET = "ccpair_nlvt_w3000_l1000_nf1_2x4"
PFET = "ccpair_plvt_w2000_l1000_nf1_2x4"
INPUT_PAIR = "ccpair_nlvt_w6000_l2000_nf1_2x8"
MIRROR = "mirror_plvt_w2000_l1000_nf1_r2_4_2x3"
BIAS_MIRROR = "mirror_nlvt_w4000_l3000_nf1_r2_4_20_2x13"
PTAT_PAIR = "sourcepair_nlvt_w8000_l4000_nf1_r1_8_3x3"
# Blocks have match files too; make check-matching runs the check on them
BLOCKS = {"opamp", "opamp_bias", "opamp_cd"}

# Blocks: the cell placed in a top cell, with block labels on the cell's own port labels
BLOCK_LABELS = {"DA": "N1", "DB": "N2", "GA": "INN", "GB": "INP", "S": "TAIL", "VSS": "VSS"}
PAIR_PLACEMENT = db.Trans(db.Trans.R90, db.Vector(40000, 25000))
INPUT_PLACEMENT = db.Trans(db.Vector(40000, 25000))

# Routed blocks: the small pair's DA reaches its N1 label through via2, a met3 riser and via2
# to a met2 pad, and its ring reaches the VSS label of a met4 strap through a via stack. Boxes
# are in the pair cell's coordinates (nm) and are placed with PAIR_PLACEMENT.
ROUTE = {
    "da_via2": (matching.VIA2, db.Box(1650, 13945, 1850, 14145)),  # on the upper DA track
    "riser": (matching.MET3, db.Box(1595, 13880, 1905, 27865)),
    "pad_via2": (matching.VIA2, db.Box(1650, 27600, 1850, 27800)),
    "pad": (matching.MET2, db.Box(1400, 27400, 2100, 28000)),
    "ring_via1": (matching.VIA1, db.Box(7980, 195, 8130, 345)),  # on the bottom side of the ring
    "ring_met2": (matching.MET2, db.Box(7900, 125, 8210, 415)),
    "ring_via2": (matching.VIA2, db.Box(7955, 170, 8155, 370)),
    "ring_met3": (matching.MET3, db.Box(7890, 105, 8220, 435)),
    "ring_via3": (matching.VIA3, db.Box(7955, 170, 8155, 370)),
    "strap": (matching.MET4, db.Box(-1000, -400, 15000, 1000)),
}
ROUTE_LABELS = [("N1", matching.MET2_TEXT, db.Point(1750, 27700)),
                ("VSS", matching.MET4_TEXT, db.Point(14000, 300))]
ROUTED_LABELS = {key: net for key, net in BLOCK_LABELS.items() if key not in ("DA", "VSS")}

# The op amp's CC sits below the strap, its top plate joined to the strap's VSS by a met4
# drop and its bottom plate labelled CAP on met3.
CC = "mim_m3_w12100_l12100_2x2"
CC_PLACEMENT = db.Vector(-6000, -28000)
CC_DROP = db.Box(500, -3000, 2500, -400)
VIA3_SIDE = 200


class BuildFailed(Exception):
    pass


# BUILDS
def run(command, cwd, env=None):
    try:
        result = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BuildFailed(f"{' '.join(map(str, command))}: {error}")
    if result.returncode != 0:
        raise BuildFailed(f"{' '.join(map(str, command))} exit {result.returncode}: {result.stderr[-2000:]}")


def cargo_env(target=None):
    env = dict(os.environ)
    env.setdefault("CARGO_BUILD_JOBS", "2")
    env.pop("CARGO_TARGET_DIR", None)
    if target:
        env["CARGO_TARGET_DIR"] = str(target)
    return env


def gallery(out):
    run(["cargo", "build", "--locked", "--release"], ROOT, cargo_env())
    run([ROOT / "target" / "release" / "lattice", "build", "--cells", ROOT / "cells" / "gallery.toml", "--out", out], ROOT)
    return out


# The copies get fresh file times, so that cargo rebuilds the crate for every patch. With
# the times kept, the shared target folder can take one patched copy for another.
def patched(patch, scratch):
    copy = scratch / "source"
    copy.mkdir(parents=True)
    for name in ["Cargo.toml", "Cargo.lock"]:
        shutil.copyfile(ROOT / name, copy / name)
    shutil.copytree(ROOT / "src", copy / "src", copy_function=shutil.copyfile)
    (copy / "fit").mkdir()
    shutil.copyfile(ROOT / "fit/sky130.toml", copy / "fit/sky130.toml")
    run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-i", PATCHES / f"{patch}.patch"], copy)
    run(["cargo", "build", "--locked", "--release"], copy, cargo_env(TARGET))
    outs = {}
    for case in PATCHED[patch]:
        outs[case] = scratch / case
        run([TARGET / "release" / "lattice", "build", "--cells", CASES / f"{case}.toml", "--out", outs[case]], ROOT)
    return outs


# EDITED GDS COPIES
def met1_texts(layout, net):
    layer = layout.find_layer(*matching.MET1_TEXT)
    return [(cell.shapes(layer), shape) for cell in layout.each_cell() for shape in cell.shapes(layer).each()
            if shape.is_text() and shape.text_string == net]


def without_label(source, target, net):
    """Copy of a GDS with every met1 text of one net removed; returns how many went."""
    layout = db.Layout()
    layout.read(str(source))
    found = met1_texts(layout, net)
    for shapes, shape in found:
        shapes.erase(shape)
    layout.write(str(target))
    return len(found)


def with_second_label(source, target, net, other):
    """Copy of a GDS with a text of `other` placed on the first text of `net`."""
    layout = db.Layout()
    layout.read(str(source))
    shapes, shape = met1_texts(layout, net)[0]
    shapes.insert(db.Text(other, shape.text_trans))
    layout.write(str(target))


def placed(source, name, trans, labels):
    """Layout with a top cell `name` that places the cell of `source` with `trans` and puts a
    block label on each of the cell's labels that `labels` renames, with the top cell and
    the cell's labels that were renamed."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    renamed = set()
    for pair in matching.TEXTS.values():
        layer = layout.find_layer(*pair)
        for shape in cell.shapes(layer).each(db.Shapes.STexts) if layer is not None else []:
            if shape.text_string in labels:
                renamed.add(shape.text_string)
                top.shapes(layer).insert(db.Text(labels[shape.text_string], trans * shape.text_trans))
    return layout, top, renamed


def write(layout, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


def block(source, target, trans, labels=BLOCK_LABELS):
    """GDS of a top cell, named after the target, as placed() draws it. Returns the cell's
    labels that were renamed."""
    layout, _, renamed = placed(source, target.stem, trans, labels)
    write(layout, target)
    return renamed


def region(layout, cell, pair):
    layer = layout.find_layer(*pair)
    return db.Region(cell.begin_shapes_rec(layer)) if layer is not None else db.Region()


def routed_block(source, target, left_out=(), cc=None, via3=None):
    """GDS of the pair of `source` placed as in block() and routed by ROUTE less the boxes
    named in `left_out`. With `cc`, the CC capacitor of that GDS is placed too. `via3` adds
    one via3 under a met4 bridge between two of CC's plates, "off capm" in the middle of the
    gap or "across capm" centred on a plate's edge. Returns the pair's labels that were renamed."""
    layout, top, renamed = placed(source, target.stem, PAIR_PLACEMENT, ROUTED_LABELS)

    def draw(pair, shape):
        top.shapes(layout.layer(*pair)).insert(PAIR_PLACEMENT * shape)

    for name, (pair, box) in ROUTE.items():
        if name not in left_out:
            draw(pair, box)
    for net, pair, point in ROUTE_LABELS:
        draw(pair, db.Text(net, db.Trans(point - db.Point())))

    if cc is not None:
        layout.read(str(cc))
        capacitor = layout.cell(CC)
        top.insert(db.CellInstArray(capacitor.cell_index(), PAIR_PLACEMENT * db.Trans(CC_PLACEMENT)))
        draw(matching.MET4, CC_DROP)
        draw(matching.MET3_TEXT, db.Text("CAP", db.Trans(capacitor.bbox().center() + CC_PLACEMENT - db.Point())))
        if via3:
            capm = region(layout, capacitor, matching.CAPM)
            bridges = (region(layout, capacitor, matching.MET4) & region(layout, capacitor, matching.MET3)) - capm
            gap = sorted(polygon.bbox() for polygon in bridges.each())[0]
            x = gap.left if via3 == "across capm" else gap.center().x
            hole = db.Box(VIA3_SIDE, VIA3_SIDE).moved(db.Vector(x, gap.center().y)).moved(CC_PLACEMENT)
            draw(matching.VIA3, hole)
    write(layout, target)
    return renamed


# CHECK RUNS
def check(gds, match, schematics=()):
    options = [word for schematic in schematics for word in ["--schematic", schematic]]
    try:
        result = subprocess.run([sys.executable, CHECK, gds, match, *options], stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return (None, "", f"check ran past {TIMEOUT_S} s")
    return (result.returncode, result.stdout, result.stderr)


def setUpModule():
    global SCRATCH, BUILT, RESULTS
    SCRATCH = tempfile.TemporaryDirectory(prefix="matching_")
    scratch = Path(SCRATCH.name)
    BUILT = {}
    for name, build in [("gallery", lambda: gallery(scratch / "gallery"))] + [
            (patch, lambda patch=patch: patched(patch, scratch / patch)) for patch in PATCHED]:
        try:
            BUILT[name] = build()
        except BuildFailed as failure:
            BUILT[name] = failure

    # Check runs, each (GDS, match file)
    runs = {}
    if isinstance(BUILT["gallery"], Path):
        gds = BUILT["gallery"] / "gds"
        for match in sorted(match for match in SCHEMATIC.glob("*.match") if match.stem not in BLOCKS):
            runs[("gallery", match.stem)] = (gds / f"{match.stem}.gds", match)

        unlabelled = scratch / "unlabelled"
        unlabelled.mkdir()
        BUILT["labels_removed"] = without_label(gds / f"{NFET}.gds", unlabelled / f"{NFET}.gds", "GA")
        runs[("unlabelled", NFET)] = (unlabelled / f"{NFET}.gds", SCHEMATIC / f"{NFET}.match")
        shorted = scratch / "shorted"
        shorted.mkdir()
        with_second_label(gds / f"{NFET}.gds", shorted / f"{NFET}.gds", "GA", "GB")
        runs[("shorted", NFET)] = (shorted / f"{NFET}.gds", SCHEMATIC / f"{NFET}.match")

        absent = scratch / "absent_in_schematic"
        shutil.copytree(CASES / "absent_in_schematic", absent)
        shutil.copyfile(SCHEMATIC / f"{NFET}.spice", absent / f"{NFET}.spice")
        for name, folder in [("absent_in_schematic", absent), ("absent_in_layout", CASES / "absent_in_layout"),
                             ("garbled_match", CASES / "garbled"), ("unparsed_schematic", CASES / "unparsed_schematic"),
                             ("segment_count", CASES / "segment_count"), ("missing_match", scratch / "nowhere")]:
            runs[(name, NFET)] = (gds / f"{NFET}.gds", folder / f"{NFET}.match")

        runs[("missing_gds", NFET)] = (scratch / "nowhere" / f"{NFET}.gds", SCHEMATIC / f"{NFET}.match")
        garbled = scratch / "garbled.gds"
        garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
        runs[("garbled_gds", NFET)] = (garbled, SCHEMATIC / f"{NFET}.match")

        # Blocks
        pair_schematic = [SCHEMATIC / f"{NFET}.spice"]
        blocks = scratch / "blocks"
        BUILT["block_labels"] = block(gds / f"{NFET}.gds", blocks / "block_pair.gds", PAIR_PLACEMENT)
        block(gds / f"{INPUT_PAIR}.gds", blocks / "block_input.gds", INPUT_PLACEMENT)
        block(gds / f"{NFET}.gds", blocks / "no_inn" / "block_pair.gds", PAIR_PLACEMENT,
              {key: net for key, net in BLOCK_LABELS.items() if net != "INN"})
        block_pair = blocks / "block_pair.gds"
        runs[("block", "block_pair")] = (block_pair, CASES / "block" / "block_pair.match", pair_schematic)
        runs[("block_segments", "block_input")] = (blocks / "block_input.gds",
                                                   CASES / "block_segments" / "block_input.match")
        runs[("block_params", "block_pair")] = (block_pair, CASES / "block_params" / "block_pair.match",
                                                [CASES / "block_params" / "half.spice"])
        runs[("block_no_inn", "block_pair")] = (blocks / "no_inn" / "block_pair.gds",
                                                CASES / "block" / "block_pair.match", pair_schematic)
        runs[("block_unread", "block_pair")] = (block_pair, CASES / "block_unread" / "block_pair.match",
                                                pair_schematic)
        runs[("block_no_subckt", "block_pair")] = (block_pair, CASES / "block" / "block_pair.match")
        runs[("block_no_file", "block_pair")] = (block_pair, CASES / "block" / "block_pair.match",
                                                 pair_schematic + [scratch / "nowhere" / "pair.spice"])

        # Blocks routed above met2
        routed = scratch / "routed"
        capacitor = gds / f"{CC}.gds"
        for name, options in [("routed", {}), ("routed_no_da_via2", {"left_out": ["da_via2"]}),
                              ("routed_no_ring_via2", {"left_out": ["ring_via2"]}),
                              ("routed_no_ring_via3", {"left_out": ["ring_via3"]}),
                              ("routed_cc", {"cc": capacitor}),
                              ("routed_cc_via3_off_capm", {"cc": capacitor, "via3": "off capm"}),
                              ("routed_cc_via3_across_capm", {"cc": capacitor, "via3": "across capm"})]:
            target = routed / name / "block_pair.gds"
            BUILT[name] = routed_block(gds / f"{NFET}.gds", target, **options)
            runs[(name, "block_pair")] = (target, CASES / "block" / "block_pair.match", pair_schematic)
    for patch in PATCHED:
        if isinstance(BUILT[patch], dict):
            for case, out in BUILT[patch].items():
                for gds in sorted((out / "gds").glob("*.gds")):
                    runs[(f"{patch}/{case}", gds.stem)] = (gds, SCHEMATIC / f"{gds.stem}.match")
                if patch == "centroid_guard_off":
                    swapped = scratch / "blocks" / case / "block_pair.gds"
                    block(out / "gds" / f"{NFET}.gds", swapped, PAIR_PLACEMENT)
                    runs[(f"block/{case}", "block_pair")] = (swapped, CASES / "block" / "block_pair.match",
                                                             [SCHEMATIC / f"{NFET}.spice"])

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {key: pool.submit(check, *paths) for key, paths in runs.items()}
    RESULTS = {key: future.result() for key, future in futures.items()}


def tearDownModule():
    SCRATCH.cleanup()


class Matching(unittest.TestCase):
    def result(self, case, cell, build):
        if isinstance(BUILT[build], BuildFailed):
            self.fail(f"{build}: {BUILT[build]}")
        return RESULTS[(case, cell)]

    def rule(self, stdout, cell, group, rule):
        lines = [line for line in stdout.splitlines() if line.startswith(f"{cell} {group} {rule} ")]
        self.assertEqual(len(lines), 1, stdout)
        return lines[0]

    def assertRule(self, stdout, cell, group, rule, verdict):
        line = self.rule(stdout, cell, group, rule)
        self.assertTrue(line.startswith(f"{cell} {group} {rule} {verdict}: "), line)
        return line

    def assertFailsOnly(self, case, build, cell, rule, others=("centroid", "dummies", "ring"), group="pair"):
        code, stdout, stderr = self.result(case, cell, build)
        self.assertEqual(code, 1, stdout + stderr)
        line = self.assertRule(stdout, cell, group, rule, "FAIL")
        for other in others:
            if other != rule:
                self.assertRule(stdout, cell, group, other, "PASS")
        return line

    def assertRefused(self, case, message, cell=NFET, build="gallery"):
        code, stdout, stderr = self.result(case, cell, build)
        self.assertEqual(code, 2, stdout + stderr)
        self.assertIn(message, stderr)
        self.assertNotIn("PASS", stdout)

    # GALLERY
    def test_every_match_file_passes(self):
        matches = sorted(match for match in SCHEMATIC.glob("*.match") if match.stem not in BLOCKS)
        self.assertGreaterEqual(len(matches), 4)
        for match in matches:
            code, stdout, stderr = self.result("gallery", match.stem, "gallery")
            self.assertEqual(code, 0, stdout + stderr)
            for group in tomllib.loads(match.read_text())["group"]:
                for rule in ["centroid", "dummies", "ring"]:
                    self.assertRule(stdout, match.stem, group["name"], rule, "PASS")

    # By hand, in nm, for the input pair (DABBAABBAD over DBAABBAABD inside the dummy ring):
    # - A sits in columns 1 4 5 8 of the upper device row and 2 3 6 7 of the lower one, B in
    #   the others, so both devices average column 4.5 and row 1.5 (rows from 0 at the bottom)
    # - a gate spans x 285 to 2285 and y 0 to 6000 of its segment, centre (1285, 3000)
    # - a segment's diffusion starts 1760 above its row (four trunks of 400 less a met2
    #   space, then 300), the column pitch is 2840 and the row pitch 9560
    # - before the move to the origin the centroid is (4.5 * 2840 + 1285, 1.5 * 9560 + 1760
    #   + 3000) = (14065, 19100), and the cell's lower left corner is (-2670, 405)
    # - so both centroids lie at (14065 + 2670, 19100 - 405) = (16735, 18695)
    def test_input_pair_centroid_by_hand(self):
        code, stdout, stderr = self.result("gallery", INPUT_PAIR, "gallery")
        self.assertEqual(code, 0, stdout + stderr)
        line = self.rule(stdout, INPUT_PAIR, "input_pair", "centroid")
        for device in ["XMA", "XMB"]:
            found = re.search(rf"{device} 8/8 segments at \(([-\d.]+), ([-\d.]+)\) um", line)
            self.assertIsNotNone(found, line)
            self.assertAlmostEqual(float(found[1]) * 1000, 16735, delta=1)
            self.assertAlmostEqual(float(found[2]) * 1000, 18695, delta=1)

    # CENTROID
    # One A and one B trade places in the upper device row, so A's mean column moves by a
    # half from the B's, which is 920 nm at the 3/1 and 2/1 column pitch of 1840 nm.
    def centroid_swap(self, case, a_right):
        for cell in [NFET, PFET]:
            line = self.assertFailsOnly(f"centroid_guard_off/{case}", "centroid_guard_off", cell, "centroid")
            self.assertIn("largest distance 920.000 nm", line)
            xs = {device: float(x) for device, x in re.findall(r"(XM[AB]) 4/4 segments at \(([-\d.]+),", line)}
            self.assertEqual(len(xs), 2, line)
            self.assertEqual(xs["XMA"] > xs["XMB"], a_right, line)

    def test_a_swapped_with_b_fails(self):
        self.centroid_swap("centroid_swap_ab", a_right=True)

    def test_b_swapped_with_a_fails(self):
        self.centroid_swap("centroid_swap_ba", a_right=False)

    # In the 1:2 mirror one of A's two segments moves a 1840 nm pitch and one of B's four
    # moves back by it, so the centroids part by 1840 / 2 + 1840 / 4 = 1380 nm.
    def test_mirror_swaps_fail(self):
        for case, a_right in [("centroid_swap_ab", True), ("centroid_swap_ba", False)]:
            line = self.assertFailsOnly(f"centroid_guard_off/{case}", "centroid_guard_off", MIRROR, "centroid",
                                        group="mirror")
            self.assertIn("largest distance 1380.000 nm (XMA to XMB", line)
            xs = {device: float(x) for device, x in re.findall(r"(XM[AB]) \d/\d segments at \(([-\d.]+),", line)}
            self.assertEqual(xs["XMA"] > xs["XMB"], a_right, line)

    # In the bias mirror one of M7's four segments moves right by the 3840 nm pitch and one of
    # M6's twenty moves left by it: 960 + 192 = 1152 nm between them, 960 nm from M8 to M7.
    def test_bias_mirror_swap_fails(self):
        line = self.assertFailsOnly("centroid_guard_off/centroid_swap_ab", "centroid_guard_off", BIAS_MIRROR,
                                    "centroid", group="bias_mirror")
        self.assertIn("largest distance 1152.000 nm (XM7 to XM6", line)

    # In the 1:8 pair MB1 leaves the centre for the column right or left of it, 4840 nm at the
    # 8/4 pitch, and MB2's eight segments move back by an eighth of that: 5445 nm between them.
    def test_ptat_pair_swaps_fail(self):
        for case, a_right in [("centroid_swap_ab", True), ("centroid_swap_ba", False)]:
            line = self.assertFailsOnly(f"centroid_guard_off/{case}", "centroid_guard_off", PTAT_PAIR, "centroid",
                                        group="ptat_pair")
            self.assertIn("largest distance 5445.000 nm (XMB1 to XMB2", line)
            xs = {device: float(x) for device, x in re.findall(r"(XMB[12]) \d/\d segments at \(([-\d.]+),", line)}
            self.assertEqual(len(xs), 2, line)
            self.assertEqual(xs["XMB1"] > xs["XMB2"], a_right, line)

    def test_centroid_limit(self):
        self.assertEqual(matching.centroids_coincide([(100.0, 200.0), (103.0, 204.0)]), (True, 5.0))
        ok, distance = matching.centroids_coincide([(100.0, 200.0), (105.001, 200.0)])
        self.assertFalse(ok)
        self.assertAlmostEqual(distance, 5.001, places=6)

    # The widest pair is compared first in one order and last in the other.
    def test_centroid_limit_picks_widest_pair(self):
        a, b, c = (0.0, 0.0), (5.001, 0.0), (2.5, 0.0)
        for points in [[a, b, c], [c, a, b]]:
            ok, distance = matching.centroids_coincide(points)
            self.assertFalse(ok, points)
            self.assertAlmostEqual(distance, 5.001, places=6)
        a, b, c = (0.0, 0.0), (5.0, 0.0), (2.5, 0.0)
        for points in [[a, b, c], [c, a, b]]:
            self.assertEqual(matching.centroids_coincide(points), (True, 5.0))

    # The schematic asks for one segment more of XMA and one fewer of XMB than are drawn.
    def test_segment_count_against_m_fails(self):
        code, stdout, stderr = self.result("segment_count", NFET, "gallery")
        self.assertEqual(code, 1, stdout + stderr)
        line = self.assertRule(stdout, NFET, "pair", "centroid", "FAIL")
        self.assertIn("XMA has 4 segments, m=5", line)
        self.assertIn("XMB has 4 segments, m=3", line)
        self.assertIn("largest distance 0.000 nm", line)

    # DUMMIES
    def test_missing_end_dummy_fails(self):
        for cell in [NFET, PFET]:
            line = self.assertFailsOnly("end_dummy_missing/small_pairs", "end_dummy_missing", cell, "dummies")
            self.assertIn("at the left end of row 3: a segment of XMA", line)

    # RING
    def test_ring_gap_fails(self):
        for cell in [NFET, PFET]:
            line = self.assertFailsOnly("ring_tap_gap/small_pairs", "ring_tap_gap", cell, "ring")
            self.assertIn("no closed tap ring encloses the group", line)

    # The bodies lose their tap too, so the dummies fail alongside.
    def test_ring_of_wrong_tap_fails(self):
        for cell, found, wanted in [(NFET, "n+ tap outside the n-well", "p+ tap"),
                                    (PFET, "p+ tap in the n-well", "n+ tap in the n-well")]:
            line = self.assertFailsOnly("ring_device_implant/small_pairs", "ring_device_implant", cell, "ring",
                                        others=("centroid",))
            self.assertIn(f"closed ring of {found} on", line)
            self.assertIn(f"a closed ring of {wanted} is needed", line)

    # BAD INPUTS
    def test_missing_gds_fails(self):
        self.assertRefused("missing_gds", "GDS file not found")

    def test_garbled_gds_fails(self):
        self.assertRefused("garbled_gds", "not a readable GDS file")

    def test_missing_match_file_fails(self):
        self.assertRefused("missing_match", "match file not found")

    def test_garbled_match_file_fails(self):
        self.assertRefused("garbled_match", "not a readable match file")

    def test_device_absent_from_schematic_fails(self):
        self.assertRefused("absent_in_schematic", "XMC is not an instance of")

    def test_device_absent_from_layout_fails(self):
        self.assertRefused("absent_in_layout", "XMC (gate GA, drain and source DB S) has no segment in the layout")

    def test_unlabelled_net_fails(self):
        self.assertRefused("unlabelled", "net GA (gate of XMA) is not labelled in the layout")
        self.assertGreater(BUILT["labels_removed"], 0)

    def test_shorted_labels_fail(self):
        self.assertRefused("shorted", "labels GA,GB are on one net (gate of XMA)")

    def test_unparsed_schematic_line_fails(self):
        self.assertRefused("unparsed_schematic", ":4: unparsed schematic line: XMB")

    # BLOCKS
    def test_resistor_body_is_not_a_wire(self):
        # A resistor placed in a block with its two ends labelled apart; before the body was
        # taken out of the poly wiring both labels landed on one net.
        gds = BUILT["gallery"] / "gds" / "res_hpo_w350_l9000_s2.gds"
        layout, top, renamed = placed(gds, "resistor_block", db.Trans(db.Vector(10000, 10000)), {"A": "RA", "B": "RB"})
        self.assertEqual(renamed, {"A", "B"})
        target = Path(SCRATCH.name) / "resistor" / "resistor_block.gds"
        write(layout, target)
        extracted = matching.extract(target)
        self.assertEqual(extracted.labels["RA"], ["RA"])
        self.assertEqual(extracted.labels["RB"], ["RB"])

    def test_block_passes(self):
        code, stdout, stderr = self.result("block", "block_pair", "gallery")
        self.assertEqual(BUILT["block_labels"], set(BLOCK_LABELS))
        self.assertEqual(code, 0, stdout + stderr)
        for rule in ["centroid", "dummies", "ring"]:
            self.assertRule(stdout, "block_pair", "pair", rule, "PASS")
        self.assertIn("XP/XMA 4/4 segments", stdout)

    # The cell is moved by (40, 25) um, so the centroids move from the hand figure by as much.
    def test_block_of_segment_instances_passes(self):
        code, stdout, stderr = self.result("block_segments", "block_input", "gallery")
        self.assertEqual(code, 0, stdout + stderr)
        for rule in ["dummies", "ring"]:
            self.assertRule(stdout, "block_input", "input_pair", rule, "PASS")
        line = self.assertRule(stdout, "block_input", "input_pair", "centroid", "PASS")
        for device in ["XM1", "XM2"]:
            found = re.search(rf"{device} 8/8 segments at \(([-\d.]+), ([-\d.]+)\) um", line)
            self.assertIsNotNone(found, line)
            self.assertAlmostEqual(float(found[1]) * 1000, 16735 + 40000, delta=1)
            self.assertAlmostEqual(float(found[2]) * 1000, 18695 + 25000, delta=1)

    # The cell is turned by 90 degrees, so the swap parts the centroids in y.
    def test_block_with_swapped_segment_fails(self):
        for case, a_above in [("centroid_swap_ab", True), ("centroid_swap_ba", False)]:
            line = self.assertFailsOnly(f"block/{case}", "centroid_guard_off", "block_pair", "centroid")
            self.assertIn("largest distance 920.000 nm", line)
            ys = {device: float(y) for device, y in re.findall(r"(XP/XM[AB]) 4/4 segments at \([-\d.]+, ([-\d.]+)\)",
                                                                 line)}
            self.assertEqual(len(ys), 2, line)
            self.assertEqual(ys["XP/XMA"] > ys["XP/XMB"], a_above, line)

    def test_hierarchical_schematic_with_params_passes(self):
        code, stdout, stderr = self.result("block_params", "block_pair", "gallery")
        self.assertEqual(code, 0, stdout + stderr)
        for rule in ["centroid", "dummies", "ring"]:
            self.assertRule(stdout, "block_pair", "pair", rule, "PASS")
        self.assertIn("XA/XM 4/4 segments", stdout)

    # The cell's own GA label lies under the missing INN label and must not name the net.
    def test_block_ignores_labels_of_placed_cells(self):
        self.assertRefused("block_no_inn", "net INN (gate of XP/XMA) is not labelled in the layout", "block_pair")

    def test_block_schematic_with_unread_line_fails(self):
        self.assertRefused("block_unread", "block_unread/block_pair.spice:2: control line not read: .global VSS",
                           "block_pair")

    def test_block_without_subckt_file_fails(self):
        self.assertRefused("block_no_subckt", f"block/block_pair.spice:3: no .subckt {NFET} in", "block_pair")

    def test_block_with_missing_schematic_file_fails(self):
        self.assertRefused("block_no_file", "nowhere/pair.spice: schematic not found", "block_pair")

    # ROUTING ABOVE MET2
    # The CC's own TOP and BOT texts lie on the VSS and CAP nets and must not name them.
    def test_block_routed_through_met3_and_met4_passes(self):
        for case in ["routed", "routed_cc"]:
            with self.subTest(case):
                code, stdout, stderr = self.result(case, "block_pair", "gallery")
                self.assertEqual(BUILT[case], set(ROUTED_LABELS))
                self.assertEqual(code, 0, stdout + stderr)
                self.assertNotIn("on one net", stderr)
                for rule in ["centroid", "dummies"]:
                    self.assertRule(stdout, "block_pair", "pair", rule, "PASS")
                line = self.assertRule(stdout, "block_pair", "pair", "ring", "PASS")
                self.assertIn("closed ring of p+ tap on VSS (rail VSS)", line)

    def test_block_route_without_da_via2_fails(self):
        self.assertRefused("routed_no_da_via2", "XP/XMA (gate INN, drain and source N1 TAIL) has no segment",
                           "block_pair")

    def test_block_rail_without_via2_or_via3_fails(self):
        for case in ["routed_no_ring_via2", "routed_no_ring_via3"]:
            with self.subTest(case):
                line = self.assertFailsOnly(case, "gallery", "block_pair", "ring", others=("centroid",))
                self.assertIn("the ring is not on VSS", line)
                self.assertRule(self.result(case, "block_pair", "gallery")[1], "block_pair", "pair", "dummies",
                                "FAIL")

    # The strap's VSS and the bottom plate's CAP are one net once a via3 reaches met3 off capm.
    def test_via3_off_capm_joins_the_plates(self):
        for case in ["routed_cc_via3_off_capm", "routed_cc_via3_across_capm"]:
            with self.subTest(case):
                self.assertRefused(case, "labels CAP,VSS are on one net (body of XP/XMA)", "block_pair")


# Small decks for the schematic reader, each with the line that must be named
DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
SEGMENT = f"{DEVICE} W=1 L=1 nf=1"
UNREAD = {
    "control line": (f".subckt top D G S B\n.include other.spice\nXM_1 D G S B {SEGMENT}\n.ends\n",
                     2, "control line not read: .include other.spice"),
    "unknown parameter": (f".subckt top D G S B\nXM_1 D G S B {DEVICE} W={{wsg}} L=1\n.ends\n",
                          2, "cannot evaluate {wsg}: no parameter wsg"),
    "scale suffix": (f".subckt top D G S B\nXM_1 D G S B {DEVICE} W={{3u}} L=1\n.ends\n", 2, "scale suffix after 3"),
    "plain suffix": (f".subckt top D G S B\nXM_1 D G S B {DEVICE} W=3u L=1\n.ends\n", 2, "unparsed schematic line"),
    "function": (f".subckt top D G S B\nXM_1 D G S B {DEVICE} W={{max(3, 1)}} L=1\n.ends\n", 2, "function max"),
    "power": (f".subckt top D G S B\nXM_1 D G S B {DEVICE} W={{2^3}} L=1\n.ends\n", 2, "at '^3'"),
    "open bracket": (f".subckt top D G S B\nXM_1 D G S B {DEVICE} W={{(1+2}} L=1\n.ends\n", 2, "ends early"),
    "unbalanced brace": (f".subckt top D G S B\nXM_1 D G S B {DEVICE} W={{1 L=1\n.ends\n", 2, "unbalanced braces"),
    "division by zero": (f".subckt top D G S B\nXM_1 D G S B {DEVICE} W={{1/(1-1)}} L=1\n.ends\n",
                         2, "division by zero"),
    "missing subckt": (".subckt top D G S B\nXP D G S B pair\n.ends\n", 2, "no .subckt pair in"),
    "missing top": (f".subckt other D G S B\nXM_1 D G S B {SEGMENT}\n.ends\n", None, "no .subckt top"),
    "inline comment": (f".subckt top D G S B\nXM_1 D G S B {SEGMENT} $ input pair\n.ends\n",
                       2, "inline comments are not read"),
    "continuation after comment": (f".subckt top D G S B\nXM_1 D G S B {DEVICE} W=1\n* length\n+ L=1\n.ends\n",
                                   4, "continuation without a statement line"),
    "no ends": (f".subckt top D G S B\nXM_1 D G S B {SEGMENT}\n", 1, ".subckt top has no .ends"),
    "end inside": (f".subckt top D G S B\nXM_1 D G S B {SEGMENT}\n.end\n", 3, ".end inside .subckt top"),
    "nested subckt": (f".subckt top D G S B\n.subckt half D G S B\n.ends\n.ends\n", 2, ".subckt inside .subckt"),
    "subckt twice": (f".subckt top D G S B\nXM_1 D G S B {SEGMENT}\n.ends\n.subckt top D G S B\n.ends\n",
                     4, "defined again"),
    "element outside": (f"XM_1 D G S B {SEGMENT}\n.subckt top D G S B\n.ends\n", 1, "element outside a .subckt"),
    "loop": (".subckt top D G S B\nXL D G S B loop\n.ends\n.subckt loop D G S B\nXL D G S B loop\n.ends\n",
             5, "XL/XL: loop contains itself (top > loop > loop)"),
    "port count": (".subckt top D G S B\nXL D G S loop\n.ends\n.subckt loop D G S B\n.ends\n",
                   2, "3 nets for the 4 ports of loop"),
    "unknown subckt parameter": (".subckt top D G S B\nXL D G S B loop w=2\n.ends\n.subckt loop D G S B\n.ends\n",
                                 2, "loop has no parameter w"),
    "fractional m": (".subckt top D G S B\nXL D G S B loop m=1.5\n.ends\n.subckt loop D G S B\n.ends\n",
                     2, "m must be a whole number"),
    "parameter twice": (f".param a=1\n.param a=2\n.subckt top D G S B\nXM_1 D G S B {SEGMENT}\n.ends\n",
                        2, "parameter a is set twice"),
    # A parameter of the caller is not seen inside the subckt it places.
    "caller parameter": (".subckt top D G S B\n.param w=2\nXL D G S B loop\n.ends\n"
                         f".subckt loop D G S B\nXM_1 D G S B {DEVICE} W={{w}} L=1\n.ends\n",
                         6, "cannot evaluate {w} in XL: no parameter w"),
}
SEGMENTS_UNREAD = {
    "gap": (f".subckt top D G S B\nXM_1 D G S B {SEGMENT}\nXM_3 D G S B {SEGMENT}\n.ends\n",
            3, "XM_2 is missing from the segments XM_1 to XM_3"),
    "nets": (f".subckt top D G S B\nXM_1 D G S B {SEGMENT}\nXM_2 D G D B {SEGMENT}\n.ends\n",
             3, "segment XM_2 differs from XM_1 in nets"),
    "size": (f".subckt top D G S B\nXM_1 D G S B {SEGMENT}\nXM_2 D G S B {DEVICE} W=1 L=1.001 nf=1\n.ends\n",
             3, "segment XM_2 differs from XM_1 in size"),
    "leading zero": (f".subckt top D G S B\nXM_1 D G S B {SEGMENT}\nXM_02 D G S B {SEGMENT}\n.ends\n",
                     3, "segment XM_02 of XM is numbered with a leading zero"),
    "no width": (f".subckt top D G S B\nXM_1 D G S B {DEVICE} L=1\n.ends\n", 2, "needs drain, gate, source"),
}
SCALED = f""".param wseg=2
.subckt top A B VSS
XH A mid VSS half m=2
XG mid B VSS half w={{wseg * 2}}
.ends
.subckt half D G B w=1
.param length={{w + 1}}
XM_1 D G T B {DEVICE} W={{w}} L={{length}}
XM_2 D G T B {DEVICE} W={{w}} L={{length}}
XR T B B sky130_fd_pr__res_high_po_0p35 L=1
.ends
"""

# The op amp's groups: kind, rail, and the source and segment count of each device
OPAMP_GROUPS = {
    "input_pair": ("n", "VSS", {"XM1": ("TAIL", 16), "XM2": ("TAIL", 16)}),
    "load_mirror": ("p", "VDD", {"XM3": ("VDD", 16), "XM4": ("VDD", 16)}),
    "bias_mirror": ("n", "VSS", {"XM8": ("VSS", 4), "XM7": ("VSS", 8), "XM6": ("VSS", 40)}),
    "ptat_pair": ("n", "VSS", {"XB/XMB1": ("VSS", 1), "XB/XMB2": ("XB/SR", 8)}),
    "generator_mirror": ("p", "VDD", {"XB/XMB4": ("VDD", 2), "XB/XMB3": ("VDD", 2), "XB/XMB11": ("VDD", 20)}),
    "ctat_mirror": ("p", "VDD", {"XB/XMB7": ("VDD", 2), "XB/XMB12": ("VDD", 6)}),
    "ctat_loop_mirror": ("n", "VSS", {"XB/XMB8": ("VSS", 2), "XB/XMB9": ("VSS", 4)}),
}
OPAMP_CD_GROUPS = dict(
    OPAMP_GROUPS,
    input_pair=("n", "VSS", {"XM1": ("TAIL", 12), "XM2": ("TAIL", 12)}),
    bias_mirror=("n", "VSS", {"XM8": ("VSS", 4), "XM7": ("VSS", 12), "XM6": ("VSS", 12), "XM10": ("VSS", 24)}),
)


class SchematicReader(unittest.TestCase):
    def read(self, text, device=None):
        with tempfile.TemporaryDirectory(prefix="matching_schematic_") as folder:
            path = Path(folder) / "top.spice"
            path.write_text(text)
            schematic = matching.Schematic([path], "top")
            return schematic.instance(device) if device else schematic

    def assertUnread(self, cases, device=None):
        for name, (text, line, message) in cases.items():
            with self.subTest(name):
                with self.assertRaises(matching.CheckError) as raised:
                    self.read(text, device)
                self.assertIn(message, str(raised.exception))
                if line:
                    self.assertIn(f"top.spice:{line}: ", str(raised.exception))

    def test_unread_constructs_fail(self):
        self.assertUnread(UNREAD)

    def test_unread_segments_fail(self):
        self.assertUnread(SEGMENTS_UNREAD, "XM")

    def test_missing_and_garbled_files_fail(self):
        with tempfile.TemporaryDirectory(prefix="matching_schematic_") as folder:
            garbled = Path(folder) / "garbled.spice"
            garbled.write_bytes(b"\xff\xfe" + bytes(range(256)))
            for path, message in [(Path(folder) / "nowhere.spice", "schematic not found"),
                                  (garbled, "not a readable schematic")]:
                with self.assertRaises(matching.CheckError) as raised:
                    matching.Schematic([path], "top")
                self.assertIn(f"{path}: {message}", str(raised.exception))

    # XH has m=2 over its two segments, and XG takes its W from a global parameter.
    def test_parameters_and_subckts_are_read(self):
        schematic = self.read(SCALED)
        first, second = schematic.instance("XH/XM"), schematic.instance("XG/XM")
        self.assertEqual((first.drain, first.gate, first.source, first.body), ("A", "mid", "XH/T", "VSS"))
        self.assertEqual((first.w, first.l, first.segments, first.m), (1.0, 2.0, 2, 4))
        self.assertEqual((second.drain, second.gate, second.source, second.body), ("mid", "B", "XG/T", "VSS"))
        self.assertEqual((second.w, second.l, second.segments, second.m), (4.0, 5.0, 2, 2))
        self.assertEqual(schematic.leaves["XG/XR"].nodes, ["XG/T", "VSS", "VSS"])

        schematic = matching.Schematic([CASES / "block_params" / "block_pair.spice",
                                        CASES / "block_params" / "half.spice"], "block_pair")
        for device, drain, gate in [("XA/XM", "N1", "INN"), ("XB/XM", "N2", "INP")]:
            found = schematic.instance(device)
            self.assertEqual((found.drain, found.gate, found.source, found.body), (drain, gate, "TAIL", "VSS"))
            self.assertEqual((found.model, found.w, found.l, found.nf, found.m), (DEVICE, 3.0, 1.0, 1, 4))
        self.assertAlmostEqual(schematic.leaves["XB/XM_4"].values["ad"], 0.855)
        self.assertAlmostEqual(schematic.leaves["XB/XM_4"].values["pd"], 6.57)

    # Only the schematics are read here. Every group is resolved as the check resolves it, and
    # the first group of the generator keeps two sources.
    def test_opamp_schematic_is_read(self):
        for cell, groups in [("opamp", OPAMP_GROUPS), ("opamp_cd", OPAMP_CD_GROUPS)]:
            schematic = matching.Schematic([SCHEMATIC / f"{cell}.spice", SCHEMATIC / "opamp_bias.spice"], cell)
            found = {name: matching.group_instances(schematic, name, devices)
                     for name, devices in matching.read_match(SCHEMATIC / f"{cell}.match")}
            self.assertEqual(set(found), set(groups))
            for name, (kind, rail, devices) in groups.items():
                with self.subTest(cell=cell, group=name):
                    instances, found_rail, found_kind = found[name]
                    self.assertEqual((found_kind, found_rail), (kind, rail))
                    self.assertEqual({instance.name: (instance.source, instance.segments, instance.m)
                                      for instance in instances},
                                     {device: (source, count, count) for device, (source, count) in devices.items()})

    def test_group_of_mixed_devices_fails(self):
        schematic = matching.Schematic([SCHEMATIC / "opamp.spice", SCHEMATIC / "opamp_bias.spice"], "opamp")
        twins = self.read(f".subckt top D G S B\nXMA_1 D G S B {SEGMENT}\nXMB_1 S G D B {SEGMENT}\n.ends\n")
        for found, devices, message in [
                (schematic, ["XB/XMB8", "XB/XMB7"], "devices must be MOS of one type on one body net"),
                (schematic, ["XB/XMB7", "XB/XMB8"], "devices must be MOS of one type on one body net"),
                (twins, ["XMA", "XMB"], "two devices have the same gate, drain and source nets")]:
            with self.subTest(devices):
                with self.assertRaises(matching.CheckError) as raised:
                    matching.group_instances(found, "mixed", devices)
                self.assertIn(f"group mixed: {message}", str(raised.exception))


if __name__ == "__main__":
    unittest.main()
