#!/usr/bin/env python3
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LATTICE = ROOT / "target" / "release" / "lattice"
CHECK = ROOT / "check" / "matching.py"
SIDES = [4, 8, 16, 24, 32, 48, 64]  # 16 to 4096 segments, dummy ring included
REPEATS = 3


# ARRAYS
# A checkerboard of A and B inside the dummy ring keeps both centroids at the centre for any
# even core, so every size passes the centroid guard.
def pattern(side):
    rows = ["D" * side]
    for row in range(side - 2):
        core = "".join("AB"[(row + column) % 2] for column in range(side - 2))
        rows.append("D" + core + "D")
    rows.append("D" * side)
    return rows


def write_case(folder, side):
    core = side - 2
    name = f"idpair_nlvt_w1000_l500_nf1_{core}x{core}"
    rows = ",\n".join(f'  "{row}"' for row in pattern(side))
    (folder / "cells.toml").write_text(
        'kit = "sky130A"\n\n[[cell]]\nprimitive = "idpair"\ndevice = "nfet_01v8_lvt"\n'
        f"w = 1.0\nl = 0.5\npattern = [\n{rows},\n]\n"
    )
    per_device = core * core // 2
    schematic = folder / "schematic"
    schematic.mkdir(exist_ok=True)
    (schematic / f"{name}.spice").write_text(
        f".subckt {name} DA GA DB GB S VSS\n"
        f"XMA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 m={per_device}\n"
        f"XMB DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 m={per_device}\n"
        ".ends\n"
    )
    (schematic / f"{name}.match").write_text('[[group]]\nname = "pair"\ndevices = ["XMA", "XMB"]\n')
    return name


def timed(command, cwd):
    start = time.perf_counter()
    run = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    elapsed = time.perf_counter() - start
    if run.returncode != 0:
        sys.exit(f"{' '.join(map(str, command))} failed:\n{run.stdout}{run.stderr}")
    return elapsed


def main():
    runs = Path(sys.argv[1] if len(sys.argv) > 1 else "build/benchmark").resolve()
    print(f"cores: {len(os.sched_getaffinity(0))} of {os.cpu_count()}, best of {REPEATS} runs each")
    print("| segments | lattice build (s) | ratio | matching check (s) | ratio |")
    print("|---|---|---|---|---|")
    previous = None
    for side in SIDES:
        folder = runs / f"array_{side * side}"
        folder.mkdir(parents=True, exist_ok=True)
        name = write_case(folder, side)
        build = min(timed([LATTICE, "build", "--cells", "cells.toml", "--out", "out"], folder) for _ in range(REPEATS))
        gds = folder / "out" / "gds" / f"{name}.gds"
        match = folder / "schematic" / f"{name}.match"
        check = min(timed([sys.executable, CHECK, gds, match], folder) for _ in range(REPEATS))
        ratios = ("", "") if previous is None else (f"{build / previous[0]:.2f}", f"{check / previous[1]:.2f}")
        print(f"| {side * side} | {build:.3f} | {ratios[0]} | {check:.2f} | {ratios[1]} |")
        previous = (build, check)


if __name__ == "__main__":
    main()
