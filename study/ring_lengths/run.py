#!/usr/bin/env python3
"""Steps one pair's guard-ring length across a contact pitch and counts the cells that pass DRC.

python3 study/ring_lengths/run.py [--lattice PATH] [--name NAME]
"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LATTICE = ROOT / "target/release/lattice"

# A 2 x 2 core in its dummy ring is four gates across, so each 5 nm of L moves the ring's
# horizontal runs by 20 nm. 21 lengths span 400 nm, more than the 340 nm licon pitch.
W_NM = 2450
L_START_NM = 1960
L_STEP_NM = 5
LENGTHS = 21
PATTERN = ["DDDD", "DABD", "DBAD", "DDDD"]
TIMEOUT_S = 1800


class Failure(Exception):
    pass


def cell_name(l_nm):
    return f"ccpair_plvt_w{W_NM}_l{l_nm}_nf1_2x2"


def description(lengths):
    rows = ",\n".join(f'  "{row}"' for row in PATTERN)
    cells = [f'[[cell]]\nprimitive = "ccpair"\ndevice = "pfet_01v8_lvt"\nw = {W_NM / 1000:g}\n'
             f"l = {l_nm / 1000:g}\npattern = [\n{rows},\n]\n" for l_nm in lengths]
    return 'kit = "sky130A"\n\n' + "\n".join(cells)


def config(folder, names):
    relative = folder.relative_to(ROOT)
    listed = ",\n".join(f'  "{name}"' for name in names)
    return (f'include = "signoff/primitives.limits.toml"\n\n[library]\ncells = [\n{listed},\n]\n'
            f'layout = "{relative}/gds/{{cell}}.gds"\nschematic = "{relative}/spice/{{cell}}.spice"\n')


def drc_items(report):
    """Per cell: True where every drc item of the cell passed."""
    try:
        items = json.loads(Path(report).read_text())["checks"]["drc"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise Failure(f"{report}: no drc items ({error})")
    cells = {}
    for item in items:
        try:
            cell = item["name"].split("/")[0].split(":")[0]
            status = item["status"]
        except (KeyError, TypeError, AttributeError):
            raise Failure(f"{report}: a drc item without a name or status")
        if status not in ("pass", "fail"):
            raise Failure(f"{report}: drc item {item['name']} is {status}")
        cells[cell] = cells.get(cell, True) and status == "pass"
    return cells


def run(lattice, name):
    folder = ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    lengths = [L_START_NM + step * L_STEP_NM for step in range(LENGTHS)]
    names = [cell_name(l_nm) for l_nm in lengths]
    (folder / "cells.toml").write_text(description(lengths))
    built = subprocess.run([str(lattice), "build", "--cells", str(folder / "cells.toml"), "--out", str(folder)],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    if built.returncode != 0:
        raise Failure(f"lattice build failed: {built.stdout}{built.stderr}")
    (folder / f"{name}.toml").write_text(config(folder, names))
    signed = subprocess.run(["signoff", "run", str((folder / f"{name}.toml").relative_to(ROOT)), "--only", "drc"],
                            cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "signoff.log").write_text(signed.stdout + signed.stderr)
    cells = drc_items(ROOT / "build/signoff" / name / "report.json")
    missing = [cell for cell in names if cell not in cells]
    if missing:
        raise Failure(f"signoff judged no drc for {', '.join(missing)}")
    return dict(zip(names, lengths)), cells


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lattice", default=str(LATTICE))
    parser.add_argument("--name", default="ring_lengths")
    args = parser.parse_args()
    try:
        lengths, cells = run(Path(args.lattice).resolve(), args.name)
    except (Failure, subprocess.TimeoutExpired) as error:
        print(f"study/ring_lengths: {error}", file=sys.stderr)
        return 2
    print("| cell | L (um) | drc |")
    print("|---|---|---|")
    for name, l_nm in lengths.items():
        print(f"| {name} | {l_nm / 1000:.3f} | {'clean' if cells[name] else 'fails'} |")
    print(f"\n{sum(cells[name] for name in lengths)} of {len(lengths)} ring lengths clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
