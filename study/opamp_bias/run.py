#!/usr/bin/env python3
"""Runs the bias generator at the corners and crossings: IBIAS, saturation, start-up, loop gain and mismatch.

python3 study/opamp_bias/run.py [--run DIR] [--seed N] [--extracted NETLIST] [--dips]
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "schematic"))

import opamp_bias  # noqa: E402

SEGMENTS = opamp_bias.segments()
SCHEMATIC = ROOT / "schematic/opamp_bias.spice"
STARTUP_REMOVED = ROOT / "tests/faults/startup_removed.patch"
BENCHES = ROOT / "benches/opamp_bias"
LIMITS = ROOT / "signoff/opamp.limits.toml"

# The crossings that the corner ranges allow, run with the corner's VDD, temperature and process
CROSSINGS = [
    {"name": "ss_cold_low_r", "process": "ss", "vdd": 1.08, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_hot_1v08", "process": "ff", "vdd": 1.08, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ff_hot_high_r", "process": "ff", "vdd": 1.32, "temp": 125, "res": "high", "cap": "high"},
]
BAND = (0.8, 1.3)            # IBIAS over its tt value
SUPPLY_BUDGET_UA = 6.0
STARTUP_SHIFT_PCT = 2.0      # what the start-up branch may move IBIAS by, once running
SETTLED = 0.99               # of the DC value, for the start-up times
RAMP_END_S = 10e-3
DIP_RETURN_START_S = 210e-6
SIMULATION_TIMEOUT_S = 900   # a time-out is a failure, never a result
CONFIG = ROOT / "signoff/opamp.toml"

# Dips tried on the generator without its start-up branch: VDD during the dip (V), its length (s)
DIPS = [(0.2, 1e-3), (0.0, 100e-6), (0.0, 10e-3)]
DIP_START_S = 100e-6
DIP_FALL_S = 10e-6
DIP_RETURN_S = 1e-3
READ_AFTER_S = 1e-3          # after VDD settles, the block's power-up time

KIT_FILES = [
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_{res}.spice",
    "continuous/parameters_cap_{cap}.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_{res_file}__cap_{cap_file}.spice",
    "rescap/res_{res_file}__cap_{cap_file}__lin.spice",
]


class Failure(Exception):
    pass


# CORNERS

def corners(path=LIMITS):
    """The specification's corners, each with res and cap set ("nom" where it gives none)."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{path}: {error}")
    found = []
    for corner in table.get("corner", []):
        try:
            found.append({
                "name": corner["name"], "process": corner["process"], "vdd": float(corner["vdd"]),
                "temp": float(corner["temp"]), "res": corner.get("res", "nom"), "cap": corner.get("cap", "nom"),
            })
        except (KeyError, TypeError, ValueError) as error:
            raise Failure(f"{path}: a corner lacks or garbles {error}")
    if not found or found[0]["name"] != "tt":
        raise Failure(f"{path}: no corners, or tt is not the first")
    return found


def header(corner, seed=None):
    """The kit's sections for one corner, loaded as signoff loads them."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    names = dict(corner, res_file="typical" if corner["res"] == "nom" else corner["res"],
                 cap_file="typical" if corner["cap"] == "nom" else corner["cap"])
    lines = [
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in KIT_FILES:
        path = kit / name.format(**names)
        if not path.exists():
            raise Failure(f"the kit has no {path}")
        lines.append(f".include {path}")
    if seed is not None:
        lines.append(f".options seed={seed}")
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


# SIMULATION

def figures(text, names):
    """The named 'name = value' lines of ngspice output, as floats, each printed once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise Failure(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise Failure(f"{match.group(1)} = {match.group(2)} is not a number")
            if not math.isfinite(found[match.group(1)]):
                raise Failure(f"{match.group(1)} = {match.group(2)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise Failure(f"ngspice printed no {', '.join(missing)}")
    return found


def simulate(folder, deck, corner_text, generator_text, timeout=SIMULATION_TIMEOUT_S):
    """Runs one deck in its own folder beside corner.spice and generator.spice, and returns its output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "corner.spice").write_text(corner_text)
    (folder / "generator.spice").write_text(generator_text)
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise Failure("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise Failure(f"{folder}: ngspice ran past {timeout:g} s")
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        raise Failure(f"{folder}: ngspice failed: {(errors or ['exit ' + str(result.returncode)])[0]}")
    return output


def bench(name):
    """A bench deck of benches/opamp_bias with the corner and the generator included after its title."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines(keepends=True)
    return lines[0] + ".include corner.spice\n.include generator.spice\n" + "".join(lines[1:])


def without_startup(folder):
    """The schematic with tests/faults/startup_removed.patch applied to a copy. The patch takes the
    branch out of the blocks' descriptions too, so they are copied beside it."""
    copy = folder / "schematic"
    copy.mkdir(parents=True, exist_ok=True)
    shutil.copy(SCHEMATIC, copy / "opamp_bias.spice")
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    for name in ("opamp.toml", "opamp_bias.toml"):
        shutil.copy(ROOT / "cells" / name, folder / "cells" / name)
    try:
        result = subprocess.run(["patch", "-p1", "-s", "-i", str(STARTUP_REMOVED)], cwd=folder,
                                capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise Failure("patch is not on PATH")
    if result.returncode != 0:
        raise Failure(f"{STARTUP_REMOVED.name} does not apply: {result.stdout}{result.stderr}")
    return (copy / "opamp_bias.spice").read_text()


def with_break(text):
    """The schematic with RB2's end parted from MB6's gate, an injection source in between."""
    body = re.search(r"^\.subckt opamp_bias\b.*?^\.ends\b", text, re.M | re.S)
    if not body:
        raise Failure("the schematic has no subcircuit opamp_bias closed by .ends")
    inside, count = re.subn(r"^(XMB6(?:_\d+)?) H R VDD VDD ", r"\1 H G VDD VDD ", body.group(0), flags=re.M)
    if not count:
        raise Failure("opamp_bias has no 'XMB6 H R VDD VDD' segment line to break the loop at")
    end = inside.rindex(".ends")
    inside = inside[:end] + "Vinject G R dc 0 ac 0\nIinject 0 G dc 0 ac 0\n" + inside[end:]
    return text[:body.start()] + inside + text[body.end():]


def dip_deck(level, hold_s):
    """A brown-out bench of the generator with VDD at `level` for `hold_s`, timed as the
    brown-out benches are, which also prints VN at the end of the dip."""
    if not (0 <= level < 1 and 0 < hold_s <= 1):
        raise Failure(f"a dip to {level:g} V for {hold_s:g} s is outside 0 to 1 V and 0 to 1 s")
    low = DIP_START_S + DIP_FALL_S
    back = low + hold_s
    settled = back + DIP_RETURN_S
    read = settled + READ_AFTER_S
    return "\n".join([
        f"* bias generator dip to {level:g} V for {1e6 * hold_s:g} us",
        ".include corner.spice",
        ".include generator.spice",
        "",
        "X1 vdd 0 nbias opamp_bias",
        "Vibias nbias d8 0",
        "XM8 d8 nbias 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=4",
        f"Vdd vdd 0 dc {{vdd}} pwl(0 {{vdd}} {DIP_START_S:.9g} {{vdd}} {low:.9g} {level:g} {back:.9g} {level:g} "
        f"{settled:.9g} {{vdd}})",
        "",
        ".control",
        "set num_threads=1",
        "save vibias#branch x1.vn",
        f"tran 1u {read:.9g} 0 50u",
        "let ibias_dc = vibias#branch[0]",
        'set ibias_dc = "$&ibias_dc"',
        f"meas tran vn_dip find v(x1.vn) at={back:.9g}",
        f"meas tran ibias_end find i(vibias) at={read:.9g}",
        "let ibias_dc_ua = 1e6 * $ibias_dc",
        "let ibias_end_ua = 1e6 * ibias_end",
        "let ibias_error_pct = 100 * abs(ibias_end - $ibias_dc) / $ibias_dc",
        "print ibias_dc_ua",
        "print ibias_end_ua",
        "print ibias_error_pct",
        ".endc",
        "",
        ".end",
        "",
    ])


def row_limit(name, path=CONFIG):
    """The max of a row of signoff/opamp.toml."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{path}: {error}")
    found = [spec for spec in table.get("spec", []) if spec.get("name") == name]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise Failure(f"{path} has no single row {name} with a max")
    return float(found[0]["max"])


# FIGURES

def first_settled(rows, target, after):
    """The first time past `after` at which the value reaches `target`, or None."""
    for time, value in rows:
        if time >= after and value >= target:
            return time
    return None


def floor(rows, until):
    """The least value up to a time."""
    values = [value for time, value in rows if time <= until]
    if not values:
        raise Failure(f"no sample up to {until:g} s")
    return min(values)


def waveform(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        if any(len(cells) != 2 for cells in lines):
            raise Failure(f"{path}: a row without two cells")
        rows = [(float(time), float(value)) for time, value in lines]
    except (OSError, ValueError) as error:
        raise Failure(f"{path}: {error}")
    if not rows:
        raise Failure(f"{path} is empty")
    return rows


def devices(text, counts=None):
    """Per device: vds, vdsat, id, gm, gds, cgg, from op.sp's 'device' lines, which give the first
    segment of a device of several (xmb2_1); its current, gm, gds and cgg are scaled to the device."""
    counts = SEGMENTS if counts is None else counts
    found = {}
    for line in text.splitlines():
        if line.startswith("device "):
            cells = line.split()
            if len(cells) != 8:
                raise Failure(f"unparsed line: {line}")
            instance = cells[1].split(".")[0][1:].upper()
            name = instance.removesuffix("_1")
            if name not in counts or (instance != name) != (counts[name] > 1):
                raise Failure(f"op.sp printed {instance}, which is no device or no first segment of one")
            try:
                values = dict(zip(("vds", "vdsat", "id", "gm", "gds", "cgg"), (float(cell) for cell in cells[2:])))
            except ValueError:
                raise Failure(f"unparsed line: {line}")
            for quantity in ("id", "gm", "gds", "cgg"):
                values[quantity] *= counts[name]
            if name in found:
                raise Failure(f"{name} printed twice")
            found[name] = values
    expected = {f"MB{number}" for number in range(1, 17)}
    if set(found) != expected:
        raise Failure(f"op.sp printed devices {', '.join(sorted(found))}, not MB1 to MB16")
    return found


def loop_by_hand(device, r2_ohm):
    """DC loop gain and unity-gain frequency of the VSG/R loop from its operating point.

    T0 = gm6 / (gds5 + gds6) * gm7 * (gm9 / gm8) * (R2 || 1/gds9); the dominant pole sits on H,
    which carries the gates of MB10, MB7 and MB12.
    """
    r_h = 1 / (device["MB5"]["gds"] + device["MB6"]["gds"])
    z_r = 1 / (1 / r2_ohm + device["MB9"]["gds"])
    mirror = device["MB9"]["gm"] / device["MB8"]["gm"]
    t0 = device["MB6"]["gm"] * r_h * device["MB7"]["gm"] * mirror * z_r
    c_h = device["MB10"]["cgg"] + device["MB7"]["cgg"] + device["MB12"]["cgg"]
    return t0, t0 / (2 * math.pi * r_h * c_h)


def extremes(values):
    """The names of the least and the greatest value of a dict."""
    if not values:
        raise Failure("nothing to compare")
    return min(values, key=values.get), max(values, key=values.get)


def spread(values):
    if len(values) < 2:
        raise Failure("a spread needs two samples or more")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# STUDY

def run(folder, seed):
    table = corners()
    conditions = table + CROSSINGS
    plain = SCHEMATIC.read_text()
    bare = without_startup(folder / "without_startup")
    broken = with_break(plain)
    report = []

    # DC, START-UP AND LOOP GAIN AT EACH CORNER AND CROSSING
    results = {}
    for corner in conditions:
        name = corner["name"]
        place = folder / name
        text = header(corner)
        row = {"corner": corner}
        row |= figures(simulate(place / "dc", bench("dc"), text, plain), ["ibias_ua", "idd_ua"])
        row["bare_ibias_ua"] = figures(simulate(place / "dc_bare", bench("dc"), text, bare), ["ibias_ua"])["ibias_ua"]
        for deck in ("slow_ramp", "brownout"):
            row[deck] = figures(simulate(place / deck, bench(deck), text, plain), ["ibias_error_pct"])["ibias_error_pct"]
            row[deck + "_bare"] = figures(simulate(place / (deck + "_bare"), bench(deck), text, bare),
                                          ["ibias_error_pct"])["ibias_error_pct"]
        for label, generator in (("with", plain), ("bare", bare)):
            output = simulate(place / f"startup_{label}", (HERE / "startup.sp").read_text(), text, generator)
            dc = figures(output, ["ibias_dc_ua"])["ibias_dc_ua"]
            ramp = waveform(place / f"startup_{label}" / "ramp.txt")
            dip = waveform(place / f"startup_{label}" / "dip.txt")
            row[f"ramp_start_{label}"] = first_settled(ramp, SETTLED * dc, 0.0)
            row[f"dip_start_{label}"] = first_settled(dip, SETTLED * dc, DIP_RETURN_START_S)
            row[f"dip_floor_{label}"] = floor(dip, DIP_RETURN_START_S)
        row |= figures(simulate(place / "loop_gain", (HERE / "loop_gain.sp").read_text(), text, broken),
                       ["t0_db", "ugf_hz", "pm_deg"])
        output = simulate(place / "op", (HERE / "op.sp").read_text(), text, plain)
        row["devices"] = devices(output)
        row |= figures(output, ["r2_ohm"])
        results[name] = row

    tt = results["tt"]["ibias_ua"]
    report.append("## IBIAS and supply current\n")
    report.append("| corner | process | VDD (V) | temp (C) | R and C | IBIAS (uA) | over tt | supply (uA) |")
    report.append("|---|---|---|---|---|---|---|---|")
    for name, row in results.items():
        corner = row["corner"]
        report.append(f"| {name} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']:g} | {corner['res']} "
                      f"| {row['ibias_ua']:.3f} | {row['ibias_ua'] / tt:.3f} | {row['idd_ua']:.3f} |")
    ratios = {name: row["ibias_ua"] / tt for name, row in results.items()}
    low, high = extremes(ratios)
    supply = extremes({name: row["idd_ua"] for name, row in results.items()})[1]
    report.append(f"\nLowest {ratios[low]:.3f} at {low}, highest {ratios[high]:.3f} at {high} (band {BAND[0]} to "
                  f"{BAND[1]}); largest supply current {results[supply]['idd_ua']:.3f} uA at {supply} "
                  f"(budget {SUPPLY_BUDGET_UA} uA).\n")

    report.append("## Start-up\n")
    report.append("| corner | IBIAS moved by the branch (%) | ramp: settled (ms), with / without | ramp end error (%), "
                  "with / without | dip floor (nA) | dip: settled (ms), with / without | dip end error (%), "
                  "with / without |")
    report.append("|---|---|---|---|---|---|---|")

    def moment(seconds):
        return "never" if seconds is None else f"{1e3 * seconds:.2f}"

    for name, row in results.items():
        shift = 100 * (row["ibias_ua"] - row["bare_ibias_ua"]) / row["bare_ibias_ua"]
        report.append(
            f"| {name} | {shift:.4f} | {moment(row['ramp_start_with'])} / {moment(row['ramp_start_bare'])} "
            f"| {row['slow_ramp']:.2g} / {row['slow_ramp_bare']:.3g} | {1e3 * row['dip_floor_with']:.3g} "
            f"| {moment(row['dip_start_with'])} / {moment(row['dip_start_bare'])} "
            f"| {row['brownout']:.2g} / {row['brownout_bare']:.3g} |")
    largest = extremes({name: abs(row["ibias_ua"] - row["bare_ibias_ua"]) / row["bare_ibias_ua"]
                        for name, row in results.items()})[1]
    report.append(f"\nThe branch moves IBIAS most at {largest} (budget {STARTUP_SHIFT_PCT} %). Settled means "
                  f"{SETTLED:.0%} of the DC value; the ramp ends at {1e3 * RAMP_END_S:g} ms and the dip's return "
                  f"starts at {1e3 * DIP_RETURN_START_S:g} ms.\n")

    report.append("## Saturation at ss_cold\n")
    report.append("| device | VDS (V) | VDSAT (V) | margin (V) | ID (uA) | smallest margin over the corners |")
    report.append("|---|---|---|---|---|---|")
    for device, values in results["ss_cold"]["devices"].items():
        margins = {name: row["devices"][device]["vds"] - row["devices"][device]["vdsat"]
                   for name, row in results.items()}
        worst = extremes(margins)[0]
        report.append(f"| {device} | {values['vds']:.3f} | {values['vdsat']:.3f} | {values['vds'] - values['vdsat']:.3f} "
                      f"| {1e6 * values['id']:.3f} | {margins[worst]:.3f} at {worst} |")

    report.append("\n## Loop gain of the VSG/R loop\n")
    report.append("| corner | DC loop gain (dB) | unity-gain frequency (kHz) | phase margin (deg) |")
    report.append("|---|---|---|---|")
    for name, row in results.items():
        report.append(f"| {name} | {row['t0_db']:.1f} | {1e-3 * row['ugf_hz']:.0f} | {row['pm_deg']:.1f} |")
    t0, ugf = loop_by_hand(results["tt"]["devices"], results["tt"]["r2_ohm"])
    report.append(f"\nBy hand at tt from the operating point: {20 * math.log10(t0):.1f} dB and {1e-3 * ugf:.0f} kHz, "
                  f"against {results['tt']['t0_db']:.1f} dB and {1e-3 * results['tt']['ugf_hz']:.0f} kHz simulated.\n")

    # MISMATCH AT TT
    output = simulate(folder / "mismatch", (HERE / "mismatch.sp").read_text(), header(table[0], seed), plain)
    samples = [float(line.split()[2]) for line in output.splitlines() if line.startswith("sample ")]
    if len(samples) != 100:
        raise Failure(f"mismatch.sp printed {len(samples)} samples, not 100")
    mean, sigma = spread(samples)
    report.append("## Mismatch at tt\n")
    report.append(f"100 samples (seed {seed}): IBIAS mean {mean:.3f} uA, sigma {sigma:.3f} uA "
                  f"({100 * sigma / mean:.2f} %), from {min(samples):.3f} to {max(samples):.3f} uA.")
    return "\n".join(report) + "\n"


def dips(folder):
    """The dips of DIPS at every corner, with and without the start-up branch, as a table."""
    table = corners()
    generators = {"with": SCHEMATIC.read_text(), "without": without_startup(folder / "without_startup")}
    limit = row_limit("bias_brownout")
    names = ["ibias_dc_ua", "ibias_end_ua", "ibias_error_pct", "vn_dip"]
    found = {}
    for level, hold_s in DIPS:
        for corner in table:
            for label, generator in generators.items():
                place = folder / "dips" / f"{level:g}v_{1e6 * hold_s:g}us" / corner["name"] / label
                output = simulate(place, dip_deck(level, hold_s), header(corner), generator)
                found[level, hold_s, corner["name"], label] = figures(output, names)
    return dip_table(found, table, limit)


def dip_table(found, table, limit):
    def dip_name(level, hold_s):
        length = f"{1e3 * hold_s:g} ms" if hold_s >= 1e-3 else f"{1e6 * hold_s:g} us"
        return f"{length} at {level:g} V"

    missing = [key for key in ((*dip, corner["name"], label) for dip in DIPS for corner in table
                               for label in ("with", "without")) if key not in found]
    if missing:
        raise Failure(f"no result for {len(missing)} runs, the first {missing[0]}")
    lines = ["## Dips\n", "IBIAS (uA) 1 ms after VDD settles, with / without the start-up branch, and VN at the "
             "end of the dip without it (mV).\n",
             "| corner | DC | " + " | ".join(f"{dip_name(*dip)} | VN" for dip in DIPS) + " |",
             "|---|---|" + "---|---|" * len(DIPS)]
    for corner in table:
        name = corner["name"]
        cells = [f"{found[DIPS[0] + (name, 'with')]['ibias_dc_ua']:.3f}"]
        for dip in DIPS:
            with_branch, without = found[dip + (name, "with")], found[dip + (name, "without")]
            cells += [f"{with_branch['ibias_end_ua']:.3f} / {without['ibias_end_ua']:.3f}",
                      f"{round(1e3 * without['vn_dip'])}"]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines.append("")
    for dip in DIPS:
        errors = {corner["name"]: found[dip + (corner["name"], "with")]["ibias_error_pct"] for corner in table}
        worst = extremes(errors)[1]
        off = [corner["name"] for corner in table
               if found[dip + (corner["name"], "without")]["ibias_error_pct"] > limit]
        lines.append(f"- {dip_name(*dip)}: with the branch at most {errors[worst]:.3g} % from DC ({worst}); without "
                     f"it over {limit:g} % at {', '.join(off) if off else 'no corner'}.")
    return "\n".join(lines) + "\n"


def extracted_netlist(path, subckt="opamp_bias VDD VSS NBIAS"):
    """The text of an extracted netlist of a block, which must define the block itself."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Failure(f"{path}: {error}")
    if not re.search(rf"^\.subckt {re.escape(subckt)}\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise Failure(f"{path} holds no '.subckt {subckt}'")
    return text


def extracted_crossings(folder, netlist):
    """IBIAS, supply, slow ramp and brown-out of an extracted netlist of the generator's block at
    tt and at the crossings, as a table."""
    text = extracted_netlist(netlist)
    rows = {}
    for corner in [corners()[0]] + CROSSINGS:
        place = folder / "extracted" / corner["name"]
        row = figures(simulate(place / "dc", bench("dc"), header(corner), text), ["ibias_ua", "idd_ua"])
        for deck in ("slow_ramp", "brownout"):
            row[deck] = figures(simulate(place / deck, bench(deck), header(corner), text), ["ibias_error_pct"])["ibias_error_pct"]
        rows[corner["name"]] = row
    tt = rows[corners()[0]["name"]]["ibias_ua"]
    lines = ["## Crossings, extracted\n", f"The dc, slow-ramp and brown-out benches on {netlist}.\n",
             "| condition | IBIAS (uA) | over tt | supply (uA) | ramp end error (%) | brown-out end error (%) |",
             "|---|---|---|---|---|---|"]
    for name, row in rows.items():
        lines.append(f"| {name} | {row['ibias_ua']:.3f} | {row['ibias_ua'] / tt:.3f} | {row['idd_ua']:.3f} "
                     f"| {row['slow_ramp']:.3g} | {row['brownout']:.3g} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build/opamp_bias_study"))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--extracted", help="an extracted netlist of the generator's block, such as "
                        "build/signoff/opamp/netlists/opamp_bias.spice: run only tt and the crossings on it")
    parser.add_argument("--dips", action="store_true", help="run only the longer and deeper dips on the "
                        "schematic, with and without the start-up branch")
    args = parser.parse_args()
    folder = Path(args.run).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if args.dips:
            text = dips(folder)
        elif args.extracted:
            text = extracted_crossings(folder, args.extracted)
        else:
            text = run(folder, args.seed)
    except Failure as error:
        print(f"study/opamp_bias: {error}", file=sys.stderr)
        return 2
    (folder / "tables.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
