#!/usr/bin/env python3
"""Runs an op amp's benches at the corners and crossings, with the first-stage load, the bias at 1.3 times and mismatch.

python3 study/opamp/run.py [--block opamp|opamp_cd] [--run DIR] [--seed N] [--workers N] [--signoff DIR] [--extracted NETLIST]
"""

import argparse
import concurrent.futures
import importlib.util
import math
import re
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "schematic"))

import opamp  # noqa: E402
import opamp_cd  # noqa: E402

# The generator's study is also named run.py, so it is loaded under a name of its own
_spec = importlib.util.spec_from_file_location("bias_study", ROOT / "study/opamp_bias/run.py")
bias = importlib.util.module_from_spec(_spec)
sys.modules["bias_study"] = bias
_spec.loader.exec_module(bias)
Failure, corners, extremes, header, simulate, spread = (
    bias.Failure, bias.corners, bias.extremes, bias.header, bias.simulate, bias.spread)

OPAMP = ROOT / "schematic/opamp.spice"
GENERATOR = ROOT / "schematic/opamp_bias.spice"
BENCHES = ROOT / "benches/opamp"
CONFIG = ROOT / "signoff/opamp.toml"

WIRING = f".include {ROOT}/benches/opamp/wiring.sp"
LOAD = "Cload out 0 {cload}\n"
BIAS_SCALE = 1.3
MARGINS = {"dc_gain": 2.0, "unity_gain_freq": 1.0, "phase_margin": 3.0}
SUPPLY_BUDGET_UA = 55.0
SAMPLES = 200
SAMPLES_PER_RUN = 20         # each op amp with mismatch holds about 55 MB in ngspice
OFFSET_VDD = 1.08
HISTOGRAM_BIN_MV = 0.5
DEVICES = ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8"]
CELL = "opamp"
SCHEMATIC = opamp

# BLOCKS
# opamp_cd's benches carry their own wiring estimate, since signoff holds its schematic to them.
BLOCKS = {
    "opamp": {"CELL": "opamp", "SCHEMATIC": opamp, "OPAMP": OPAMP, "BENCHES": BENCHES, "CONFIG": CONFIG,
              "DEVICES": DEVICES},
    "opamp_cd": {"CELL": "opamp_cd", "SCHEMATIC": opamp_cd, "OPAMP": ROOT / "schematic/opamp_cd.spice",
                 "BENCHES": ROOT / "benches/opamp_cd", "CONFIG": ROOT / "signoff/opamp_cd.toml",
                 "DEVICES": DEVICES + ["M9", "M10"]},
}
_spec = importlib.util.spec_from_file_location("opamp_cd_benches", ROOT / "benches/opamp_cd/write.py")
cd_benches = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cd_benches)
BENCH_WIRING = cd_benches.WIRING


def use(block):
    """Points the study at one block's schematic, benches and rows."""
    globals().update(BLOCKS[block])


BENCH_FIGURES = {
    "ac": ["gain_db", "ugf_mhz", "pm_deg", "lc_gain_db", "lc_ugf_mhz", "lc_pm_deg"],
    "dc": ["idd_ua", "out_v"],
    "startup": ["settle_error_mv"],
    "slow_ramp": ["out_error_mv", "idd_dc_ua", "idd_end_ua", "idd_error_pct"],
    "brownout": ["out_error_mv", "idd_dc_ua", "idd_end_ua", "idd_error_pct"],
}


# NETLISTS

def with_ideal_bias(text, amps):
    """The op amp with its generator replaced by a current source into NBIAS."""
    line = "XB VDD VSS NBIAS opamp_bias"
    if text.count(line) != 1:
        raise Failure(f"schematic/{CELL}.spice has no single '{line}' line")
    return text.replace(line, f"Istudy VDD NBIAS {amps:g}", 1)


def bench(name, wiring=True):
    """A deck of benches/opamp with the corner and both subcircuits included after its title, and
    the schematic's wiring estimate included after the load, or left out. signoff runs the same
    decks on the extracted block, which carries its own wiring."""
    text = (BENCHES / f"{name}.sp").read_text()
    if text.count(LOAD) != 1:
        raise Failure(f"benches/{CELL}/{name}.sp has no single '{LOAD.strip()}' line")
    if CELL == "opamp_cd":
        if text.count(BENCH_WIRING) != 1:
            raise Failure(f"benches/opamp_cd/{name}.sp has no single wiring include after the load")
        text = text.replace(BENCH_WIRING, BENCH_WIRING.replace("$ROOT", str(ROOT)) if wiring else "")
    elif wiring:
        text = text.replace(LOAD, f"{LOAD}{WIRING}\n")
    lines = text.splitlines(keepends=True)
    return lines[0] + ".include corner.spice\n.include generator.spice\n" + "".join(lines[1:])


def corner_text(corner, seed=None):
    return header(corner, seed) + ".param cload=2p vcm={vdd/2}\n"


def op_deck():
    """The dc bench with every device's VDS, VDSAT, ID, gm and gds printed, one segment times the count."""
    models = {row[0]: row[1] for rows in SCHEMATIC.DEVICES.values() for row in rows}
    counts = {row[0]: row[8] for rows in SCHEMATIC.DEVICES.values() for row in rows}
    lines = bench("dc").split(".control\n", 1)
    control = ["set num_threads=1", "op"]
    for name in DEVICES:
        device = f"@m.x1.x{name.lower()}_1.m{models[name]}"
        for quantity in ("vds", "vdsat", "id", "gm", "gds"):
            control.append(f"let {name.lower()}_{quantity} = abs({device}[{quantity}])")
        control.append(f"echo device {name} {counts[name]} " + " ".join(
            f"$&{name.lower()}_{quantity}" for quantity in ("vds", "vdsat", "id", "gm", "gds")))
    control += ["let vtail = v(x1.tail)", "print vtail", ".endc", "", ".end", ""]
    return lines[0] + ".control\n" + "\n".join(control)


def devices(text):
    """Per device: vds, vdsat, id (whole device), gm, gds, from op_deck's 'device' lines."""
    found = {}
    for line in text.splitlines():
        if line.startswith("device "):
            cells = line.split()
            if len(cells) != 8:
                raise Failure(f"unparsed line: {line}")
            try:
                count = int(cells[2])
                vds, vdsat, current, gm, gds = (float(cell) for cell in cells[3:])
            except ValueError:
                raise Failure(f"unparsed line: {line}")
            if not all(math.isfinite(value) for value in (vds, vdsat, current, gm, gds)):
                raise Failure(f"a value that is not a number: {line}")
            if cells[1] in found:
                raise Failure(f"{cells[1]} printed twice")
            found[cells[1]] = {"vds": vds, "vdsat": vdsat, "id": count * current, "gm": count * gm,
                               "gds": count * gds}
    if sorted(found) != sorted(DEVICES):
        raise Failure(f"the operating point printed devices {', '.join(sorted(found))}, not {DEVICES[0]} to {DEVICES[-1]}")
    return found


def figures(text, names):
    """As the generator's study reads them, with the 'at=' that a max or min measure adds dropped."""
    return bias.figures(re.sub(r"^(\w+\s*=\s*\S+)\s+at=\s*\S+\s*$", r"\1", text, flags=re.M), names)


# LIMITS

def rows(path=None):
    """The op amp's rows that the benches above print, as name: (figure, min, max)."""
    path = CONFIG if path is None else path
    table = {}
    for source in (ROOT / f"signoff/{CELL}.limits.toml", path):
        try:
            document = tomllib.loads(Path(source).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise Failure(f"{source}: {error}")
        for spec in document.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise Failure(f"{source}: a row without a name or a figure")
            if spec["name"] in table:
                raise Failure(f"{source}: row {spec['name']} twice")
            bench_name, _, figure = spec["figure"].partition(".")
            if bench_name in BENCH_FIGURES and "cell" not in spec:
                table[spec["name"]] = (spec["figure"], spec.get("min"), spec.get("max"))
    return table


def margin(value, low, high):
    """How far a value lies inside its limits, in the limit's unit; negative when outside."""
    if low is None and high is None:
        raise Failure("a row without limits")
    inside = []
    if low is not None:
        inside.append(value - low)
    if high is not None:
        inside.append(high - value)
    return min(inside)


def worst(values, low, high):
    """The corner whose value has the least margin."""
    return extremes({name: margin(value, low, high) for name, value in values.items()})[0]


def histogram(samples, width):
    """Counts per bin of `width`, bins centred on multiples of the width."""
    if not samples:
        raise Failure("no samples")
    bins = {}
    for value in samples:
        index = math.floor(value / width + 0.5)
        bins[index] = bins.get(index, 0) + 1
    return [(index * width, bins.get(index, 0)) for index in range(min(bins), max(bins) + 1)]


# RUNS

def corner_run(task):
    """Every bench at one corner, as signoff runs it and without the wiring."""
    corner, folder, variants = task
    text = corner_text(corner)
    result = {}
    for label, (netlist, wiring) in variants.items():
        values = {}
        for name, names in BENCH_FIGURES.items():
            if label == "ideal_bias" and name != "dc":
                continue
            output = simulate(folder / label / name, bench(name, wiring), text, netlist)
            values |= {f"{name}.{figure}": value for figure, value in figures(output, names).items()}
        if label == "plain":
            values["devices"] = devices(simulate(folder / label / "op", op_deck(), text, netlist))
        result[label] = values
    return corner["name"], result


def crossing_run(task):
    corner, folder, netlist, wiring = task
    text = corner_text(corner)
    values = {}
    for name in ("ac", "dc"):
        output = simulate(folder / name, bench(name, wiring), text, netlist)
        values |= {f"{name}.{figure}": value for figure, value in figures(output, BENCH_FIGURES[name]).items()}
    return corner["name"], values


def mismatch_deck(samples):
    lines = ["* op amp mismatch sample: the offset of many op amps, each in its own unity-gain loop",
             ".include corner.spice", ".include generator.spice", "",
             "* Every kit device draws its own mismatch while the netlist is read.",
             ".subckt sample vdd inp", f"X1 vdd 0 inp inn out {CELL}", "Cload out 0 {cload}",
             "Lloop out inn 1G", "Cloop inn 0 1", "Eout vos 0 out inp 1", "Rout vos 0 1G", ".ends", ""]
    lines += [f"XS{index} vdd inp sample" for index in range(samples)]
    lines += ["Vdd vdd 0 {vdd}", "Vinp inp 0 {vcm}", "", ".control", "set num_threads=1", "op"]
    for index in range(samples):
        lines += [f"let vos = v(xs{index}.vos)", f"echo sample {index} $&vos"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def offsets(text, samples):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^sample (\d+) (\S+)$", line)
        if match:
            if int(match.group(1)) in found:
                raise Failure(f"sample {match.group(1)} printed twice")
            try:
                found[int(match.group(1))] = 1e3 * float(match.group(2))
            except ValueError:
                raise Failure(f"unparsed line: {line}")
            if not math.isfinite(found[int(match.group(1))]):
                raise Failure(f"sample {match.group(1)} is {match.group(2)}")
    if sorted(found) != list(range(samples)):
        raise Failure(f"the mismatch run printed {len(found)} offsets, not {samples}")
    return [found[index] for index in range(samples)]


def signoff_offsets(folder):
    """The offsets of signoff's own mismatch samples, one run.log each under spec/offset/."""
    logs = sorted(Path(folder).glob("spec/offset/*sample_*/run.log"))
    if not logs:
        raise Failure(f"{folder} holds no spec/offset/*sample_*/run.log")
    found = []
    for log in logs:
        values = re.findall(r"^vos_mv\s*=\s*(\S+)\s*$", log.read_text(), re.M)
        if len(values) != 1:
            raise Failure(f"{log}: {len(values)} vos_mv lines, not one")
        try:
            found.append(float(values[0]))
        except ValueError:
            raise Failure(f"{log}: vos_mv = {values[0]} is not a number")
        if not math.isfinite(found[-1]):
            raise Failure(f"{log}: vos_mv = {values[0]}")
    return found


def mismatch_run(task):
    folder, text, netlist = task
    return offsets(simulate(folder, mismatch_deck(SAMPLES_PER_RUN), text, netlist), SAMPLES_PER_RUN)


def study(folder, seed, workers, signoff=None):
    table = corners()
    plain = OPAMP.read_text() + GENERATOR.read_text()

    # IBIAS AT TT, FOR THE IDEAL BIAS
    output = simulate(folder / "bias_dc", bias.bench("dc"), corner_text(table[0]), GENERATOR.read_text())
    generator = figures(output, ["ibias_ua", "idd_ua"])
    ideal = with_ideal_bias(OPAMP.read_text(), BIAS_SCALE * generator["ibias_ua"] * 1e-6)
    variants = {"plain": (plain, True), "no_wiring": (plain, False), "ideal_bias": (ideal, True)}

    # CORNERS AND CROSSINGS
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        results = dict(pool.map(corner_run, [(corner, folder / corner["name"], variants) for corner in table]))
        crossings = dict(pool.map(crossing_run, [(corner, folder / "crossings" / corner["name"], plain, True)
                                                 for corner in bias.CROSSINGS]))

    # GENERATOR'S OWN CURRENT AT EACH CORNER
    own = {}
    for corner in table:
        output = simulate(folder / corner["name"] / "bias_dc", bias.bench("dc"), corner_text(corner),
                          GENERATOR.read_text())
        values = figures(output, ["ibias_ua", "idd_ua"])
        own[corner["name"]] = values["idd_ua"] - values["ibias_ua"]

    # MISMATCH
    # One seed per run of SAMPLES_PER_RUN op amps, from `seed` on
    mismatch_corner = dict(table[0], vdd=OFFSET_VDD)
    runs = [(folder / "mismatch" / str(seed + index), corner_text(mismatch_corner, seed + index), plain)
            for index in range(SAMPLES // SAMPLES_PER_RUN)]
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        samples = [value for found in pool.map(mismatch_run, runs) for value in found]
    text = report(table, results, crossings, own, generator, samples, seed)
    if signoff:
        text += offset_section(signoff_offsets(signoff), f"signoff's samples in {signoff}")
    return text


# REPORT

def report(table, results, crossings, own, generator, samples, seed):
    limits = rows()
    lines = ["## Rows at the corners\n",
             "Each row's worst corner on the schematic with the benches' wiring, as signoff runs it, and without it.\n",
             "| row | limit | with wiring: worst (corner) | margin | without: worst (corner) | margin | budget |",
             "|---|---|---|---|---|---|---|"]
    for name, (figure, low, high) in limits.items():
        cells = []
        for label in ("plain", "no_wiring"):
            values = {corner: result[label][figure] for corner, result in results.items()}
            place = worst(values, low, high)
            cells += [f"{values[place]:.2f} ({place})", f"{margin(values[place], low, high):.2f}"]
        limit = " to ".join(f"{bound:g}" for bound in (low, high) if bound is not None)
        limit = f"at least {low:g}" if high is None else f"at most {high:g}" if low is None else limit
        budget = MARGINS.get(name)
        lines.append(f"| {name} | {limit} | {' | '.join(cells)} | {'' if budget is None else budget} |")

    lines += ["", "| corner | gain (dB) | UGF (MHz) | PM (deg) | 1 GH UGF (MHz) | 1 GH PM (deg) | supply (uA) "
              "| OUT - vcm (mV) | start-up (mV) | slow ramp (mV) | brown-out (mV) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in table:
        for label in ("plain", "no_wiring"):
            values = results[corner["name"]][label]
            offset = 1e3 * (values["dc.out_v"] - corner["vdd"] / 2)
            lines.append(
                f"| {corner['name']}{'' if label == 'plain' else ', no wiring'} | {values['ac.gain_db']:.2f} "
                f"| {values['ac.ugf_mhz']:.2f} | {values['ac.pm_deg']:.2f} | {values['ac.lc_ugf_mhz']:.2f} "
                f"| {values['ac.lc_pm_deg']:.2f} | {values['dc.idd_ua']:.2f} "
                f"| {offset:.2f} | {values['startup.settle_error_mv']:.2f} | {values['slow_ramp.out_error_mv']:.2f} "
                f"| {values['brownout.out_error_mv']:.2f} |")

    lines += ["", "## Supply current with the bias at 1.3 times\n",
              f"The generator is replaced by a source of {BIAS_SCALE} x {generator['ibias_ua']:.3f} uA into NBIAS, "
              "and the generator's own current beside IBIAS at the same corner is added.\n",
              "| corner | op amp with the source (uA) | generator's own (uA) | sum (uA) |", "|---|---|---|---|"]
    sums = {}
    for corner in table:
        name = corner["name"]
        amplifier = results[name]["ideal_bias"]["dc.idd_ua"]
        sums[name] = amplifier + own[name]
        lines.append(f"| {name} | {amplifier:.2f} | {own[name]:.2f} | {sums[name]:.2f} |")
    largest = extremes(sums)[1]
    lines.append(f"\nLargest {sums[largest]:.2f} uA at {largest} (budget {SUPPLY_BUDGET_UA:g} uA).\n")

    lines += ["## Saturation\n", "VDS less VDSAT of every device, in mV, on the schematic.\n",
              "| corner | " + " | ".join(DEVICES) + " |", "|---|" + "---|" * len(DEVICES)]
    for corner in table:
        found = results[corner["name"]]["plain"]["devices"]
        lines.append(f"| {corner['name']} | " + " | ".join(
            f"{1e3 * (found[device]['vds'] - found[device]['vdsat']):.0f}" for device in DEVICES) + " |")
    cold = results["ss_cold"]["plain"]["devices"]["M7"]
    lines.append(f"\nM7 at ss_cold: VDS {1e3 * cold['vds']:.0f} mV, VDSAT {1e3 * cold['vdsat']:.0f} mV, "
                 f"IT {1e6 * cold['id']:.2f} uA.\n")
    if CELL == "opamp_cd":
        lines += headroom(table, results)

    lines += ["## Crossings\n"] + ac_table("crossing", crossings)
    for name, (figure, low, high) in limits.items():
        if figure.split(".")[0] in ("ac", "dc"):
            values = {corner: result[figure] for corner, result in crossings.items()}
            place = worst(values, low, high)
            lines.append(f"\n{name}: worst {values[place]:.2f} at {place}, margin {margin(values[place], low, high):.2f}.")

    lines.append("")
    return "\n".join(lines) + "\n" + offset_section(
        samples, f"seeds {seed} to {seed + SAMPLES // SAMPLES_PER_RUN - 1}")


def headroom(table, results):
    """opamp_cd's second stage and follower: VDS and VDSAT of M5, M6 and M10 and M9's VGS, which
    sets M6's VDS (OUT plus VGS9), at every corner."""
    lines = ["## Headroom of the second stage and the follower\n",
             "| corner | OUT (V) | VGS9 (mV) | M5 VDS / VDSAT (mV) | M6 VDS / VDSAT (mV) | M10 VDS / VDSAT (mV) "
             "| I2 (uA) | I9 (uA) |", "|---|---|---|---|---|---|---|---|"]
    for corner in table:
        values = results[corner["name"]]["plain"]
        found = values["devices"]
        cells = [f"{1e3 * found[name]['vds']:.0f} / {1e3 * found[name]['vdsat']:.0f}" for name in ("M5", "M6", "M10")]
        lines.append(f"| {corner['name']} | {values['dc.out_v']:.3f} | {1e3 * (found['M6']['vds'] - values['dc.out_v']):.0f} "
                     f"| {' | '.join(cells)} | {1e6 * found['M6']['id']:.2f} | {1e6 * found['M10']['id']:.2f} |")
    return lines + [""]


def ac_table(heading, found):
    """The ac and dc figures per corner or crossing, the follower's loop beside the 1 GH loop."""
    lines = [f"| {heading} | gain (dB) | UGF (MHz) | PM (deg) | 1 GH gain (dB) | 1 GH UGF (MHz) | 1 GH PM (deg) "
             "| supply (uA) |", "|---|---|---|---|---|---|---|---|"]
    for name, values in found.items():
        lines.append(f"| {name} | {values['ac.gain_db']:.2f} | {values['ac.ugf_mhz']:.2f} | {values['ac.pm_deg']:.2f} "
                     f"| {values['ac.lc_gain_db']:.2f} | {values['ac.lc_ugf_mhz']:.2f} | {values['ac.lc_pm_deg']:.2f} "
                     f"| {values['dc.idd_ua']:.2f} |")
    return lines


def extracted_netlist(path):
    """The text of an extracted netlist of the block, which must define the op amp itself."""
    return bias.extracted_netlist(path, f"{CELL} VDD VSS INP INN OUT")


def extracted_runs(folder, netlist, workers):
    """The ac and dc benches at the corners and at the crossings on an extracted netlist of the
    block, which carries its own wiring, as two tables."""
    text = extracted_netlist(netlist)
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        found = dict(pool.map(crossing_run, [(corner, folder / "extracted" / corner["name"], text, False)
                                             for corner in corners()]))
        crossings = dict(pool.map(crossing_run, [(corner, folder / "extracted_crossings" / corner["name"], text, False)
                                                 for corner in bias.CROSSINGS]))
    lines = ["## Corners, extracted\n", f"The ac and dc benches on {netlist}.\n"] + ac_table("corner", found)
    lines += ["", "## Crossings, extracted\n"] + ac_table("crossing", crossings)
    return "\n".join(lines) + "\n"


def offset_section(samples, source):
    mean, sigma = spread(samples)
    lines = ["## Offset over mismatch\n",
             f"{len(samples)} op amps at tt and {OFFSET_VDD} V ({source}): mean {mean:.3f} mV, sigma {sigma:.3f} mV, "
             f"from {min(samples):.2f} to {max(samples):.2f} mV.\n", "| offset (mV) | samples |", "|---|---|"]
    for centre, count in histogram(samples, HISTOGRAM_BIN_MV):
        lines.append(f"| {centre:+.1f} | {count} |")
    return "\n".join(lines) + "\n\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--block", choices=sorted(BLOCKS), default="opamp")
    parser.add_argument("--run")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--signoff", help="a signoff run's folder, such as build/signoff/opamp, for its offsets")
    parser.add_argument("--extracted", help="an extracted netlist of the block, such as "
                        "build/signoff/opamp/netlists/opamp.spice: run only the ac and dc benches on it, at the corners and crossings")
    args = parser.parse_args()
    use(args.block)
    folder = Path(args.run or ROOT / f"build/{args.block}_study").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if args.extracted:
            text = extracted_runs(folder, args.extracted, args.workers)
        else:
            text = study(folder, args.seed, args.workers, args.signoff)
    except Failure as error:
        print(f"study/opamp ({args.block}): {error}", file=sys.stderr)
        return 2
    (folder / "tables.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
