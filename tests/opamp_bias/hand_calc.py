#!/usr/bin/env python3
"""IBIAS of the op amp's bias generator and its PTAT and CTAT parts at tt, by hand and by ngspice."""

import math
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
DECK = HERE / "hand_calc.sp"
sys.path.insert(0, str(HERE.parent.parent / "study/opamp_bias"))

import run  # noqa: E402
from run import Failure  # noqa: E402

# Four times the largest error at tt (5 %, MB8 and MB9), far inside a factor of 2 (+100 %, -50 %)
TOLERANCE_PCT = 20.0
TIMEOUT_S = 120

# RESISTOR MODEL
BODY_OHM_SQ = 325.0
HEAD_OHM_SQ = 345.8312
TC1 = 0.514e-3
TC2 = 0.122e-5
TNOM_C = 30.0
TEMP_C = 27.0
WIDTH_UM = 0.35
LENGTH_UM = 47.0
R1_SEGMENTS = 6
R2_SEGMENTS = 22

# MIRRORS
PTAT_COPIES = 10       # MB11 over MB4
CTAT_COPIES = 3 / 2    # MB12 over MB7, times MB8 over MB9

FIGURES = ["ibias", "id_mb2", "id_mb7", "id_mb11", "id_mb12", "i_rb1", "i_rb2", "vgs_mb1", "vgs_mb2", "vsg_mb6"]


# HAND CALCULATION

def segment_ohm(width_um=WIDTH_UM, length_um=LENGTH_UM, temp_c=TEMP_C):
    """One res_high_po strip at tt: body with its temperature terms, one head without."""
    weff = width_um - 0.001 - 0.0672 * max(0.69 - width_um, 0)
    delta = temp_c - TNOM_C
    body = BODY_OHM_SQ * (length_um + 0.247) / weff * (1 + TC1 * delta + TC2 * delta**2)
    head = HEAD_OHM_SQ / (weff + 0.1558)
    return body + head


def resistance(voltage, current):
    return voltage / current if current else math.inf


def comparison(values):
    """Rows of (quantity, hand, simulated), in kohm and uA."""
    r1 = R1_SEGMENTS * segment_ohm()
    r2 = R2_SEGMENTS * segment_ohm()
    dvgs = values["vgs_mb1"] - values["vgs_mb2"]
    vsg6 = values["vsg_mb6"]
    i_ptat = dvgs / r1
    i_r2 = vsg6 / r2
    ibias_ptat = PTAT_COPIES * i_ptat
    ibias_ctat = CTAT_COPIES * i_r2
    return [
        ("r1_kohm", r1 / 1e3, resistance(dvgs, values["i_rb1"]) / 1e3),
        ("r2_kohm", r2 / 1e3, resistance(vsg6, values["i_rb2"]) / 1e3),
        ("i_ptat_ua", i_ptat * 1e6, values["id_mb2"] * 1e6),
        ("i_r2_ua", i_r2 * 1e6, values["i_rb2"] * 1e6),
        ("ibias_ptat_ua", ibias_ptat * 1e6, values["id_mb11"] * 1e6),
        ("ibias_ctat_ua", ibias_ctat * 1e6, values["id_mb12"] * 1e6),
        ("ibias_ua", (ibias_ptat + ibias_ctat) * 1e6, values["ibias"] * 1e6),
    ]


# COMPARISON

def error_pct(hand, simulated):
    # A generator that carries no current never agrees, not even with a hand value of 0
    if simulated == 0 or math.isinf(simulated):
        return math.inf
    return 100 * (hand - simulated) / abs(simulated)


def agrees(hand, simulated):
    return abs(error_pct(hand, simulated)) <= TOLERANCE_PCT


def worst(rows):
    """The row whose hand value lies furthest from the simulation."""
    return max(rows, key=lambda row: abs(error_pct(row[1], row[2])))


# NGSPICE OUTPUT

def figures(text):
    return run.figures(text, FIGURES)


def outcome(text):
    """Prints the table of one run's output and gives the exit status."""
    try:
        rows = comparison(figures(text))
    except Failure as failure:
        print(f"hand_calc: {failure}", file=sys.stderr)
        return 2
    print(f"{'quantity':16}{'hand':>12}{'simulated':>12}{'error %':>11}")
    for name, hand, simulated in rows:
        mark = "" if agrees(hand, simulated) else "  outside"
        print(f"{name:16}{hand:12.4f}{simulated:12.4f}{error_pct(hand, simulated):11.4f}{mark}")
    name, hand, simulated = worst(rows)
    print(f"worst {name} {error_pct(hand, simulated):+.3f} %, tolerance {TOLERANCE_PCT:g} %")
    return 0 if all(agrees(hand, simulated) for _, hand, simulated in rows) else 1


# RUN

def simulate(timeout=TIMEOUT_S):
    """ngspice's output for the deck, run in a folder of its own."""
    with tempfile.TemporaryDirectory(prefix="hand_calc_") as folder:
        return run.simulate(Path(folder), DECK.read_text(), run.header(run.corners()[0]),
                            run.SCHEMATIC.read_text(), timeout)


def main():
    try:
        text = simulate()
    except Failure as failure:
        print(f"hand_calc: {failure}", file=sys.stderr)
        return 2
    return outcome(text)


if __name__ == "__main__":
    sys.exit(main())
