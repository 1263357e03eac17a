#!/usr/bin/env python3
"""Simulates one design of a sizing table at tt and sets the square-law prediction beside it.

python3 study/sizing/run.py [--designs FILE | --table FILE] [--design NAME] [--vcm V] [--ac-only]
                            [--run DIR] [--samples N] [--seed N]
"""

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

CC = 1.2e-12          # F, the gallery's MIM
RZ = 8e3              # ohm, the gallery's poly resistor
SEGMENT_MAX_UM = 5.0  # widest segment; the kit's lvt bins end at 7 um
OFFSET_VDD = 1.08     # the specification's offset supply

AC_FIGURES = ["gain_db", "ugf_mhz", "pm_deg", "vds7_v", "vout_v"] + [
    f"m{device}_{quantity}" for device in range(1, 9) for quantity in ("gm_us", "gds_us", "id_ua")]


class Failure(Exception):
    pass


# TABLE

def read_table(text, design):
    """The named row of `lattice size` output as a dict of strings."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0][:1] != ["design"]:
        raise Failure("sizing table: no header line")
    header = lines[0]
    for cells in lines[1:]:
        if len(cells) != len(header):
            raise Failure(f"sizing table: row '{' '.join(cells[:1])}' has {len(cells)} cells, header {len(header)}")
        if design is None or cells[0] == design:
            return dict(zip(header, cells))
    raise Failure(f"sizing table: no design {design}")


def number(row, key):
    try:
        value = float(row[key])
    except KeyError:
        raise Failure(f"sizing table: no column {key}")
    except ValueError:
        raise Failure(f"sizing table: {key} = {row[key]} is not a number")
    if not math.isfinite(value):
        raise Failure(f"sizing table: {key} = {row[key]}")
    return value


def segments(width):
    """Equal segments no wider than SEGMENT_MAX_UM."""
    count = max(1, math.ceil(width / SEGMENT_MAX_UM - 1e-9))
    return count, width / count


def sizes_include(row, vdd, vcm=None):
    vcm = vdd / 2 if vcm is None else vcm
    lines = [f".param vdd={vdd} vcm={vcm} ibias={number(row, 'ibias_ua')}u rz={RZ} cc={CC}"]
    for device in range(1, 9):
        count, width = segments(number(row, f"w{device}"))
        lines.append(f".param w{device}s={width:.4f} l{device}={number(row, f'l{device}'):.4f} m{device}={count}")
    return "\n".join(lines) + "\n"


def prediction(row):
    gm1 = number(row, "it_ua") * 1e-6 / number(row, "veb1")
    return {
        "gain_db": number(row, "av_db"),
        "ugf_mhz": gm1 / (2 * math.pi * CC) / 1e6,
        "vos_sigma_mv": number(row, "vos_3sigma_mv") / 3,
        "m1_gm_us": gm1 * 1e6,
    }


# NGSPICE OUTPUT

def figures(text, names):
    """Every 'name = number' line of a run; each of `names` must be there exactly once."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise Failure(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise Failure(f"{name} = {value.strip()} is not a number")
        if not math.isfinite(found[name]):
            raise Failure(f"{name} = {value.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise Failure(f"not printed: {', '.join(missing)}")
    return found


def sigma(values):
    if len(values) < 2:
        raise Failure("sigma needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def offset_deck(samples, seed):
    """One copy of the op amp per sample; the kit draws each instance's mismatch apart."""
    lines = ["* Input offset of many copies of the sized op amp, one .op",
             ".include models.inc", ".include sizes.inc", ".include opamp.sp",
             f".option seed={seed}", "VDD vdd 0 {vdd}", "VCM inp 0 {vdd/2}"]
    for sample in range(samples):
        lines.append(f"XA{sample} vdd 0 inp inn{sample} out{sample} opamp")
        lines.append(f"LFB{sample} out{sample} inn{sample} 1G")
        lines.append(f"CFB{sample} inn{sample} 0 1")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f'let vos{sample} = (v(out{sample}) - v(inp))*1e3\necho "vos{sample}_mv = $&vos{sample}"'
              for sample in range(samples)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def ngspice(folder, deck):
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise Failure("ngspice is not installed")
    (folder / (deck + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise Failure(f"ngspice {deck} exited {result.returncode}; see {folder / (deck + '.log')}")
    return result.stdout


def prepare(folder, row, vdd, section, vcm=None):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise Failure("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    if not library.is_file():
        raise Failure(f"{library}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.inc").write_text(f".lib {library} {section}\n")
    (folder / "sizes.inc").write_text(sizes_include(row, vdd, vcm))
    shutil.copy(HERE / "opamp.sp", folder / "opamp.sp")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--designs", type=Path, default=HERE / "opamp.toml", help="design file for lattice size")
    parser.add_argument("--table", type=Path, help="output of lattice size, in place of running it")
    parser.add_argument("--design", help="row of the table (default: the first)")
    parser.add_argument("--run", type=Path, default=ROOT / "build/study/sizing")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--vcm", type=float, help="input common mode of the ac bench (default: VDD/2)")
    parser.add_argument("--ac-only", action="store_true")
    arguments = parser.parse_args()

    try:
        if arguments.table:
            text = arguments.table.read_text()
        else:
            lattice = ROOT / "target/release/lattice"
            if not lattice.is_file():
                raise Failure(f"{lattice}: not built (make)")
            result = subprocess.run([str(lattice), "size", str(arguments.designs)], capture_output=True, text=True)
            if result.returncode != 0:
                raise Failure(f"lattice size failed: {result.stderr.strip()}")
            text = result.stdout
        row = read_table(text, arguments.design)
        predicted = prediction(row)

        ac_folder = arguments.run / "ac"
        prepare(ac_folder, row, 1.2, "tt", arguments.vcm)
        shutil.copy(HERE / "ac.sp", ac_folder / "ac.sp")
        simulated = figures(ngspice(ac_folder, "ac.sp"), AC_FIGURES)
        point = {device: (simulated[f"m{device}_gm_us"], simulated[f"m{device}_gds_us"]) for device in range(1, 9)}
        stage1 = point[2][0] / (point[2][1] + point[4][1])
        stage2 = point[5][0] / (point[5][1] + point[6][1])
        simulated["op_gain_db"] = 20 * math.log10(stage1 * stage2)

        if not arguments.ac_only:
            offset_folder = arguments.run / "offset"
            prepare(offset_folder, row, OFFSET_VDD, "tt_mm")
            (offset_folder / "offset.sp").write_text(offset_deck(arguments.samples, arguments.seed))
            names = [f"vos{sample}_mv" for sample in range(arguments.samples)]
            offsets = figures(ngspice(offset_folder, "offset.sp"), names)
            simulated["vos_sigma_mv"] = sigma([offsets[name] for name in names])
    except Failure as failure:
        sys.exit(f"run.py: {failure}")

    vcm = 0.6 if arguments.vcm is None else arguments.vcm
    print(f"design {row['design']} at tt, VDD 1.2 V, ac at vcm {vcm:g} V, offset at {OFFSET_VDD:g} V, "
          f"Cc {CC * 1e12:g} pF, Rz {RZ / 1e3:g} kohm")
    print(f"{'figure':16}{'square law':>12}{'ngspice':>12}")
    for name, value in predicted.items():
        if name in simulated:
            print(f"{name:16}{value:12.3f}{simulated[name]:12.3f}")
    for name in ["op_gain_db", "pm_deg", "vds7_v", "vout_v"]:
        print(f"{name:16}{'':12}{simulated[name]:12.3f}")
    for device in range(1, 9):
        gm, gds = point[device]
        print(f"m{device}: id {simulated[f'm{device}_id_ua']:.3f} uA, gm {gm:.2f} uS, gds {gds:.4f} uS, gm/id {gm / simulated[f'm{device}_id_ua']:.2f} /V")


if __name__ == "__main__":
    main()
