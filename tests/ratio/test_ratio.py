#!/usr/bin/env python3
import concurrent.futures
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "ratio.sp"
SCHEMATIC = ROOT / "schematic"
CASES = ROOT / "tests" / "cases" / "ratio"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# Every gallery cell whose schematic holds a transistor is a matched group, and the bench
# must print its error; the capacitor and the resistor hold none.
LIBRARY = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
MOS_LINE = re.compile(r"^X\S*\s.*\bsky130_fd_pr__[np]fet_", re.MULTILINE)
CELLS = [cell for cell in LIBRARY if MOS_LINE.search((SCHEMATIC / f"{cell}.spice").read_text())]
GROUP_FIGURES = {cell: f"error_{cell}_pct" for cell in CELLS}
FIRST_PAIR = "ccpair_nlvt_w6000_l2000_nf1_2x8"
LAST_PAIR = "ccpair_plvt_w2000_l1000_nf1_2x4"
MIRROR = "mirror_nlvt_w4000_l3000_nf1_r2_4_20_2x13"
MIRROR_SEGMENTS = (2, 4, 20)
LARGE_PAIRS = {  # m scale of each stand-in
    "ccpair_plvt_w5240_l3550_nf3_2x6": 1.004,
    "ccpair_plvt_w6420_l3400_nf1_2x6": 1.008,
    "ccpair_nlvt_w8000_l2000_nf3_4x4": 1.012,
}
LAST_GROUP = "ccpair_nlvt_w8000_l2000_nf3_4x4"
CURRENT_FIGURES = ["segment_current_min_ua", "segment_current_max_ua"]
FIGURES = list(GROUP_FIGURES.values()) + ["worst_error_pct"] + CURRENT_FIGURES

VDD = 1.2  # tt corner
TEMP = 27
TIMEOUT_S = 60
WORKERS = 2

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

FIGURE_LINE = re.compile(r"(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|\binterrupted\b|\baborted\b", re.IGNORECASE)

# Error of a two-device group whose current ratio is k, both shares 1/2:
# I_A / (I_total / 2) - 1 = 2k / (k + 1) - 1 = (k - 1) / (k + 1).
# The stand-ins scale m, which scales a device's current exactly, so k is the
# m ratio (1.0102 gives 0.0102 / 2.0102 = 0.5074 %).
def hand_error_pct(ratio):
    return 100 * abs(ratio - 1) / (ratio + 1)


# In a group of several devices, device x with n_x segments whose current is scaled by k_x
# reads k_x * N / sum(k_i * n_i) - 1, N being the group's segment count.
def hand_errors_pct(segments, scales):
    weighted = sum(n * k for n, k in zip(segments, scales))
    return [100 * abs(k * sum(segments) / weighted - 1) for k in scales]


HAND_TOLERANCE = 0.01  # relative
CLEAN_MAX_PCT = 0.05
LIMIT_PCT = 0.5


class RunFailed(Exception):
    pass


# CELL NETLISTS
def cell_files(case=None, drop=()):
    files = {cell: SCHEMATIC / f"{cell}.spice" for cell in CELLS}
    if case:
        stand_ins = sorted((CASES / case).glob("*.spice"))
        if not stand_ins:
            raise RunFailed(f"case {case} holds no stand-in netlist")
        for path in stand_ins:
            if path.stem not in files:
                raise RunFailed(f"stand-in {path} names no cell of the bench")
            files[path.stem] = path
    for cell in drop:
        del files[cell]
    return files


# WRAPPER DECK
# The bench keeps no models or cells of its own, as signoff supplies them, so
# the wrapper puts the kit's models, the corner and the netlists under its title.
def wrapper_deck(files):
    title, body = BENCH.read_text().split("\n", 1)
    lines = [title, f".lib {MODELS} tt", f".param vdd={VDD}", f".temp {TEMP}"]
    lines += [f".include {path}" for path in files.values()]
    return "\n".join(lines) + "\n" + body


# OUTPUT
def parse(output):
    figures = {}
    problems = []
    for line in output.splitlines():
        text = line.strip()
        named = next((name for name in FIGURES if text.startswith(name)), None)
        if named:
            match = FIGURE_LINE.fullmatch(text)
            if not match or match[1] != named:
                problems.append(f"unparsed figure line: {text}")
            elif named in figures:
                problems.append(f"figure printed twice: {named}")
            else:
                figures[named] = float(match[2])
        elif ERROR_LINE.search(text):
            problems.append(text)
    problems += [f"no figure {name}" for name in FIGURES if name not in figures]
    return figures, problems


def run_deck(files, timeout=TIMEOUT_S, ngspice=None):
    ngspice = ngspice or shutil.which("ngspice")
    if not ngspice:
        raise RunFailed("ngspice not found")
    if not MODELS.is_file():
        raise RunFailed(f"no models at {MODELS}")

    with tempfile.TemporaryDirectory(prefix="ratio_") as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        Path(folder, "deck.sp").write_text(wrapper_deck(files))
        try:
            run = subprocess.run(
                [ngspice, "-b", "deck.sp"],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                capture_output=True,
                text=True,
                errors="replace",
                timeout=timeout,
            )
        except subprocess.TimeoutExpired:
            raise RunFailed(f"ngspice ran past {timeout} s")
        except OSError as error:
            raise RunFailed(f"ngspice did not start: {error}")

    output = run.stdout + run.stderr
    figures, problems = parse(output)
    if run.returncode != 0:
        problems.insert(0, f"ngspice exit {run.returncode}")
    if problems:
        raise RunFailed("; ".join(problems))
    return figures


# SIMULATED CASES
SIMULATED = {
    "plain": lambda: cell_files(),
    "past_limit": lambda: cell_files("past_limit"),
    "width_past_limit": lambda: cell_files("width_past_limit"),
    "last_worse": lambda: cell_files("last_worse"),
    "first_worse": lambda: cell_files("first_worse"),
    "mirror_a_worse": lambda: cell_files("mirror_a_worse"),
    "mirror_b_worse": lambda: cell_files("mirror_b_worse"),
    "large_pairs": lambda: cell_files("large_pairs"),
    "missing": lambda: cell_files(drop=["ccpair_nlvt_w3000_l1000_nf1_2x4"]),
    "garbled": lambda: cell_files("garbled"),
}


def outcome(files):
    try:
        return run_deck(files())
    except RunFailed as failure:
        return failure


class RatioBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            futures = {name: pool.submit(outcome, files) for name, files in SIMULATED.items()}
        cls.results = {name: future.result() for name, future in futures.items()}

    def figures(self, case):
        result = self.results[case]
        if isinstance(result, RunFailed):
            self.fail(f"{case}: {result}")
        return result

    def assertNear(self, value, expected):
        self.assertLess(abs(value - expected), HAND_TOLERANCE * expected, f"{value} against hand value {expected}")

    def assertClean(self, figures, cells):
        for cell in cells:
            self.assertLess(figures[GROUP_FIGURES[cell]], CLEAN_MAX_PCT, cell)

    def test_plain_schematics(self):
        figures = self.figures("plain")
        self.assertClean(figures, CELLS)
        self.assertLess(figures["worst_error_pct"], CLEAN_MAX_PCT)

    # Each group is fed 1 uA per segment; a wrong source value shows here.
    def test_one_microamp_per_segment(self):
        figures = self.figures("plain")
        for name in CURRENT_FIGURES:
            self.assertNear(figures[name], 1.0)

    def test_just_past_limit(self):
        figures = self.figures("past_limit")
        worst = figures["worst_error_pct"]
        self.assertGreater(worst, LIMIT_PCT)
        self.assertNear(worst, hand_error_pct(1.0102))  # 0.5074 %
        self.assertEqual(worst, figures[GROUP_FIGURES[FIRST_PAIR]])
        self.assertClean(figures, [cell for cell in CELLS if cell != FIRST_PAIR])

    # The kit's lvt model moves the current by about 1.3 times a change of W at
    # this bias, so a W of 1.0102 times reads near 0.66 % and not 0.51 %.
    def test_width_just_past_limit(self):
        figures = self.figures("width_past_limit")
        worst = figures["worst_error_pct"]
        self.assertGreater(worst, LIMIT_PCT)
        self.assertLess(worst, 2 * hand_error_pct(1.0102))
        self.assertEqual(worst, figures[GROUP_FIGURES[FIRST_PAIR]])
        self.assertClean(figures, [cell for cell in CELLS if cell != FIRST_PAIR])

    # The two groups carry unequal errors, the larger one first in one case and last in the other.
    def assertWorstPicked(self, case, first_ratio, last_ratio):
        figures = self.figures(case)
        first = figures[GROUP_FIGURES[FIRST_PAIR]]
        last = figures[GROUP_FIGURES[LAST_PAIR]]
        self.assertNear(first, hand_error_pct(first_ratio))  # B of the first pair
        self.assertNear(last, hand_error_pct(last_ratio))  # A of the last pair
        self.assertEqual(figures["worst_error_pct"], max(first, last))
        self.assertClean(figures, [cell for cell in CELLS if cell not in (FIRST_PAIR, LAST_PAIR)])

    def test_worst_in_last_group(self):
        self.assertWorstPicked("last_worse", 1.005, 1.015)  # 0.2494 % and 0.7444 %

    def test_worst_in_first_group(self):
        self.assertWorstPicked("first_worse", 1.015, 1.005)

    # Within the mirror the worst device is picked, A (M8) in one case and B (M7) in the other.
    # C carries 20 of 26 segments, so its error is at most 0.3 times the others' and it can't
    # be the worst.
    def assertMirrorWorst(self, case, scales):
        figures = self.figures(case)
        expected = max(hand_errors_pct(MIRROR_SEGMENTS, scales))
        self.assertNear(figures[GROUP_FIGURES[MIRROR]], expected)
        self.assertEqual(figures["worst_error_pct"], figures[GROUP_FIGURES[MIRROR]])
        self.assertClean(figures, [cell for cell in CELLS if cell != MIRROR])

    def test_worst_in_mirror_a(self):
        self.assertMirrorWorst("mirror_a_worse", (1.01, 1, 1))  # 0.9224 % against 0.0769 %

    def test_worst_in_mirror_b(self):
        self.assertMirrorWorst("mirror_b_worse", (1, 1.01, 1))  # 0.8449 % against 0.1536 %

    # The large pairs carry three unequal errors (0.1996, 0.3984 and 0.5964 %), so a figure
    # read from the wrong slice of the bench's vectors shows here. The last group of the bench
    # carries the worst.
    def test_large_pairs(self):
        figures = self.figures("large_pairs")
        for cell, scale in LARGE_PAIRS.items():
            self.assertNear(figures[GROUP_FIGURES[cell]], hand_error_pct(scale))
        self.assertGreater(figures["worst_error_pct"], LIMIT_PCT)
        self.assertEqual(figures["worst_error_pct"], figures[GROUP_FIGURES[LAST_GROUP]])
        self.assertClean(figures, [cell for cell in CELLS if cell not in LARGE_PAIRS])

    def test_every_matched_cell_has_a_figure(self):
        self.assertIn(MIRROR, CELLS)
        printed = re.findall(r"^print (error_\w+_pct)$", BENCH.read_text(), re.MULTILINE)
        self.assertEqual(sorted(printed), sorted(GROUP_FIGURES.values()))

    def assertSimulationFailed(self, case):
        result = self.results[case]
        self.assertIsInstance(result, RunFailed)
        self.assertRegex(str(result), "ngspice exit|no figure worst_error_pct")

    def test_missing_cell_fails(self):
        self.assertSimulationFailed("missing")

    def test_garbled_cell_fails(self):
        self.assertSimulationFailed("garbled")

    # HARNESS
    def test_missing_ngspice_fails(self):
        with self.assertRaises(RunFailed):
            run_deck(cell_files(), ngspice="/nonexistent/ngspice")

    def test_timeout_fails(self):
        with self.assertRaises(RunFailed):
            run_deck(cell_files(), timeout=1)

    def test_bad_output_fails(self):
        good = "\n".join(f"{name} = 1.0e-10" for name in FIGURES)
        figures, problems = parse(good)
        self.assertEqual(problems, [])
        self.assertEqual(len(figures), len(FIGURES))

        for output in [
            good.replace("worst_error_pct = 1.0e-10", "worst_error_pct = nan"),
            good.replace("worst_error_pct = 1.0e-10", "worst_error_pct = 1.0e-10 %"),
            good.replace("worst_error_pct = 1.0e-10", ""),
            good + "\nworst_error_pct = 0",
            good + "\nError: unknown subckt",
        ]:
            self.assertNotEqual(parse(output)[1], [], output)


if __name__ == "__main__":
    unittest.main(verbosity=2)
