#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent

# DEVICES AND SWEEP
WIDTH = 4.0  # um
LENGTHS = (0.35, 0.5, 1.0, 2.0, 3.0)  # um
DEVICES = {
    "n": {"name": "sky130_fd_pr__nfet_01v8_lvt", "file": "nfet", "scale": "vgs"},
    "p": {"name": "sky130_fd_pr__pfet_01v8_lvt", "file": "pfet", "scale": "vsg"},
}
VDS_LOW, VDS, VDS_HIGH = "0.45", "0.5", "0.55"
CORNER = "tt"
TEMP = 27

# FIT
VEB_WINDOW = (0.1, 0.3)
LAMBDA_VEB = 0.15
ITERATIONS = 20
SETTLE = 1e-4  # V
MIN_POINTS = 10
EDGE = 1e-9  # V, keeps grid points that sit on a window edge

# MISMATCH
MIN_SAMPLES = 100

# CROSS-CHECK at LAMBDA_VEB and VDS, on L = 2 um of both types
CHECK_LENGTH = 2.0
CHECK_ID_LIMIT = 0.10  # relative
CHECK_GM_LIMIT = 0.20  # relative

ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|\baborted\b|\binterrupted\b|\bsegmentation\b", re.IGNORECASE)
VERSION_LINE = re.compile(r"^ngspice-(\d+) done\s*$")
MARKERS = {"sweep": "sweep done", "mismatch": "mismatch done"}


class FitError(Exception):
    pass


def column(length):
    return f"l{round(length * 1000)}"


# TABLES
def read_table(path, scale, prefix):
    names = [scale] + [f"{prefix}_{column(length)}" for length in LENGTHS]
    if not path.is_file():
        raise FitError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != names:
        raise FitError(f"{path}: header is not {' '.join(names)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise FitError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        for name, value in zip(names, values):
            if not math.isfinite(value):
                raise FitError(f"{path}:{number}: {name} is {value}")
            if name != scale and value <= 0:
                raise FitError(f"{path}:{number}: {name} is {value}, not positive")
            columns[name].append(value)
    if not columns[scale]:
        raise FitError(f"{path}: no data")
    steps = [b - a for a, b in zip(columns[scale], columns[scale][1:])]
    if any(step <= 0 for step in steps):
        raise FitError(f"{path}: {scale} does not rise on every line")
    return columns


def read_sweep(run, kind):
    device = DEVICES[kind]
    tables = {}
    for vds in (VDS_LOW, VDS, VDS_HIGH):
        path = run / f"{device['file']}_vds{vds}.txt"
        tables[vds] = read_table(path, device["scale"], "id")
    gate = tables[VDS][device["scale"]]
    for vds in (VDS_LOW, VDS_HIGH):
        if tables[vds][device["scale"]] != gate:
            raise FitError(f"{device['file']}_vds{vds}.txt and {device['file']}_vds{VDS}.txt differ in {device['scale']}")
    return gate, tables


def read_mismatch(run, kind):
    device = DEVICES[kind]
    path = run / f"{device['file']}_mismatch.txt"
    columns = read_table(path, "sample", device["scale"])
    if columns["sample"] != [float(index) for index in range(len(columns["sample"]))]:
        raise FitError(f"{path}: samples are not numbered 0, 1, 2 and on")
    if len(columns["sample"]) < MIN_SAMPLES:
        raise FitError(f"{path}: {len(columns['sample'])} samples, at least {MIN_SAMPLES} needed")
    return {length: columns[f"{device['scale']}_{column(length)}"] for length in LENGTHS}


def read_log(path, deck):
    if not path.is_file():
        raise FitError(f"{path}: missing")
    version = None
    marker = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if ERROR_LINE.search(line):
            raise FitError(f"{path}:{number}: {line.strip()}")
        found = VERSION_LINE.match(line.strip())
        if found:
            version = found.group(1)
        if line.strip() == MARKERS[deck]:
            marker = True
    if not marker:
        raise FitError(f"{path}: no line '{MARKERS[deck]}', the {deck} deck did not finish")
    if version is None:
        raise FitError(f"{path}: no ngspice version line")
    return version


# SQUARE LAW
def least_squares(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def steepest_tangent(gate, root):
    best = None
    for index in range(1, len(gate) - 1):
        slope = (root[index + 1] - root[index - 1]) / (gate[index + 1] - gate[index - 1])
        if best is None or slope > best[0]:
            best = (slope, index)
    if best is None or best[0] <= 0:
        raise FitError("sqrt(ID) never rises")
    slope, index = best
    return gate[index] - root[index] / slope


def window(gate, values, vt, low, high):
    return [(v, y) for v, y in zip(gate, values) if low - EDGE <= v - vt <= high + EDGE]


def fit_square_law(gate, current, width, length, iterations=ITERATIONS):
    root = [math.sqrt(value) for value in current]
    vt = steepest_tangent(gate, root)
    step = None
    for _ in range(iterations):
        points = window(gate, root, vt, *VEB_WINDOW)
        if len(points) < MIN_POINTS:
            raise FitError(f"{len(points)} points in the window at VT = {vt:.4f} V, at least {MIN_POINTS} needed")
        slope, intercept = least_squares(points)
        if slope <= 0:
            raise FitError(f"sqrt(ID) falls over the window at VT = {vt:.4f} V")
        step = -intercept / slope - vt
        vt += step
    if step is None or abs(step) > SETTLE:
        raise FitError(f"VT moved {step * 1e3:.3f} mV on pass {iterations}, more than {SETTLE * 1e3:.1f} mV")
    beta = slope * slope
    errors = [(beta * (v - vt) ** 2 - i) / i for v, i in window(gate, current, vt, *VEB_WINDOW)]
    return {
        "u_cox": 2 * beta * length / width,
        "vt": vt,
        "rms_error": math.sqrt(sum(e * e for e in errors) / len(errors)),
    }


def interpolate(xs, ys, x):
    for index in range(len(xs) - 1):
        if xs[index] <= x <= xs[index + 1]:
            share = (x - xs[index]) / (xs[index + 1] - xs[index])
            return ys[index] + share * (ys[index + 1] - ys[index])
    raise FitError(f"{x:.4f} V lies outside the sweep")


def output_lambda(gate, tables, name, vt):
    step = float(VDS_HIGH) - float(VDS_LOW)
    ratio = [(high - low) / step / mid for low, mid, high in zip(tables[VDS_LOW][name], tables[VDS][name], tables[VDS_HIGH][name])]
    value = interpolate(gate, ratio, vt + LAMBDA_VEB)
    if value <= 0:
        raise FitError(f"lambda is {value:.4g} 1/V, not positive")
    return value


def offset_coefficient(sample, width, length):
    if any(value <= 0 for value in sample):
        raise FitError("a gate voltage is not positive, so a gate was not read")
    sigma = statistics.stdev(sample)
    if sigma <= 0:
        raise FitError("the sample has no spread, so no mismatch was drawn")
    return sigma * math.sqrt(width * length)


# CROSS-CHECK
def slope_at(xs, ys, x):
    slopes = [(ys[i + 1] - ys[i - 1]) / (xs[i + 1] - xs[i - 1]) for i in range(1, len(xs) - 1)]
    return interpolate(xs[1:-1], slopes, x)


def crosscheck(entry, gate, current):
    veb = LAMBDA_VEB
    beta = entry["u_cox"] / 2 * entry["w"] / entry["l"]
    point = abs(entry["vt"]) + veb
    result = {
        "type": entry["type"],
        "l": entry["l"],
        "gate": point,
        "id_fit": beta * veb * veb,
        "id_sim": interpolate(gate, current, point),
        "gm_fit": 2 * beta * veb,
        "gm_sim": slope_at(gate, current, point),
    }
    for figure, label, limit in (("id", "ID", CHECK_ID_LIMIT), ("gm", "gm", CHECK_GM_LIMIT)):
        ratio = result[f"{figure}_fit"] / result[f"{figure}_sim"]
        result[f"{figure}_ratio"] = ratio
        if abs(ratio - 1) > limit:
            raise FitError(f"{entry['type']} L = {entry['l']} um: fitted {label} is {ratio:.3f} times the simulated one, beyond {limit:.0%}")
    return result


# OUTPUT
def render_toml(entries, version):
    lines = [
        f"# Generated by fit/fit.py from ngspice-{version} runs of fit/sweep.sp and fit/mismatch.sp; do not edit.",
        'process = "sky130"',
        f'corner = "{CORNER}"',
        f"temp = {TEMP}",
        f"vds = {VDS}",
        f"veb_window = [{VEB_WINDOW[0]}, {VEB_WINDOW[1]}]",
        f"lambda_veb = {LAMBDA_VEB}",
    ]
    for entry in entries:
        fields = [
            ("type", f'"{entry["type"]}"', '"n" or "p"'),
            ("device", f'"{entry["device"]}"', None),
            ("l", f"{entry['l']}", "um"),
            ("w", f"{entry['w']}", "um"),
            ("u_cox", f"{entry['u_cox']:.4e}", "A/V^2"),
            ("vt", f"{entry['vt']:.4f}", "V, negative for p-channel as in the reference's model region"),
            ("lambda", f"{entry['lambda']:.4f}", "1/V"),
            ("avt", f"{entry['avt']:.4e}", "V*um, one device"),
            ("rms_error", f"{entry['rms_error']:.4f}", "relative rms error of ID over the window"),
        ]
        lines += ["", "[[fit]]"]
        for key, value, note in fields:
            text = f"{key} = {value}"
            lines.append(f"{text:<40} # {note}" if note else text)
    return "\n".join(lines) + "\n"


def render_markdown(entries, checks, version):
    lines = [
        "# SKY130 square-law fit",
        "",
        f"Generated by fit/fit.py from ngspice-{version} runs of fit/sweep.sp and fit/mismatch.sp; do not edit.",
        f"The fit is taken at {CORNER}, {TEMP} C, |VDS| = {VDS} V and W = {WIDTH} um over |VEB| from {VEB_WINDOW[0]} to {VEB_WINDOW[1]} V.",
        f"lambda is gds/ID at |VEB| = {LAMBDA_VEB} V, and AVT is sigma(VGS) times sqrt(WL) of one device at 2 uA.",
        "",
        "| device | L (um) | u_cox (uA/V^2) | VT (V) | lambda (1/V) | AVT (mV um) | rms error (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        lines.append(
            f"| {entry['device'].removeprefix('sky130_fd_pr__')} | {entry['l']} | {entry['u_cox'] * 1e6:.1f} | {entry['vt']:.4f} "
            f"| {entry['lambda']:.4f} | {entry['avt'] * 1e3:.2f} | {entry['rms_error'] * 100:.2f} |"
        )
    lines += [
        "",
        f"Square law against the sweep at |VEB| = {LAMBDA_VEB} V and |VDS| = {VDS} V (limits {CHECK_ID_LIMIT:.0%} on ID and {CHECK_GM_LIMIT:.0%} on gm):",
        "",
        "| type | L (um) | abs(VGS) (V) | ID fit (uA) | ID sim (uA) | fit/sim | gm fit (uS) | gm sim (uS) | fit/sim |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for check in checks:
        lines.append(
            f"| {check['type']} | {check['l']} | {check['gate']:.4f} | {check['id_fit'] * 1e6:.3f} | {check['id_sim'] * 1e6:.3f} "
            f"| {check['id_ratio']:.3f} | {check['gm_fit'] * 1e6:.2f} | {check['gm_sim'] * 1e6:.2f} | {check['gm_ratio']:.3f} |"
        )
    return "\n".join(lines) + "\n"


# RUN
def fit_run(run):
    versions = {read_log(run / f"{deck}.log", deck) for deck in MARKERS}
    if len(versions) != 1:
        raise FitError(f"the logs name ngspice versions {', '.join(sorted(versions))}")
    version = versions.pop()

    entries = []
    sweeps = {}
    for kind, device in DEVICES.items():
        gate, tables = read_sweep(run, kind)
        samples = read_mismatch(run, kind)
        sweeps[kind] = (gate, tables)
        for length in LENGTHS:
            name = f"id_{column(length)}"
            label = f"{device['file']} L = {length} um"
            try:
                entry = fit_square_law(gate, tables[VDS][name], WIDTH, length)
                entry["lambda"] = output_lambda(gate, tables, name, entry["vt"])
                entry["avt"] = offset_coefficient(samples[length], WIDTH, length)
            except FitError as error:
                raise FitError(f"{label}: {error}") from None
            if kind == "p":
                entry["vt"] = -entry["vt"]
            entry.update(type=kind, device=device["name"], l=length, w=WIDTH)
            entries.append(entry)

    text = render_toml(entries, version)
    written = tomllib.loads(text)["fit"]
    checks = []
    for entry in written:
        if entry["l"] == CHECK_LENGTH:
            gate, tables = sweeps[entry["type"]]
            checks.append(crosscheck(entry, gate, tables[VDS][f"id_{column(entry['l'])}"]))
    return text, render_markdown(entries, checks, version)


def main():
    parser = argparse.ArgumentParser(description="Square-law fit of the sky130 sweep and mismatch tables")
    parser.add_argument("run", type=Path, help="run folder holding the tables and logs")
    parser.add_argument("--toml", type=Path, default=HERE / "sky130.toml")
    parser.add_argument("--markdown", type=Path, default=HERE / "sky130.md")
    arguments = parser.parse_args()
    try:
        text, markdown = fit_run(arguments.run)
    except FitError as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1
    arguments.toml.write_text(text)
    arguments.markdown.write_text(markdown)
    print(markdown, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
