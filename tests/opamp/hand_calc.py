#!/usr/bin/env python3
import dataclasses
import importlib.util
import math
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
BENCH = ROOT / "benches/opamp/ac.sp"
WIRING = ROOT / "benches/opamp/wiring.sp"
LOAD = "Cload out 0 {cload}\n"
SCHEMATICS = [ROOT / "schematic/opamp.spice", ROOT / "schematic/opamp_bias.spice"]
CD_BENCH = ROOT / "benches/opamp_cd/ac.sp"
CD_WIRING = ROOT / "benches/opamp_cd/wiring.sp"
CD_SCHEMATICS = [ROOT / "schematic/opamp_cd.spice", ROOT / "schematic/opamp_bias.spice"]
sys.path.insert(0, str(ROOT / "study/opamp_bias"))
sys.path.insert(0, str(ROOT / "schematic"))

import opamp  # noqa: E402
import opamp_cd  # noqa: E402
import run  # noqa: E402
from run import Failure  # noqa: E402


def load(name, path):
    # The bias generator's script is also called hand_calc, so it is loaded under a name of its own
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bias_hand_calc = load("opamp_bias_hand_calc", ROOT / "tests/opamp_bias/hand_calc.py")

GAIN_TOLERANCE_DB = 2.0
UGF_TOLERANCE_PCT = 25.0
PM_TOLERANCE_DEG = 10.0
TIMEOUT_S = 120

CLOAD_F = 2e-12
PARAMETERS = f".param cload={CLOAD_F:g} vcm={{vdd/2}}\n"

# MIM CAPACITOR MODEL
# libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice draws a plate as
# carea = camimc * wc * lc and cperim = cpmimc * 2 * (wc + lc), with wc = w + m3_dw + tol_m3.
# The combined set that run.header() loads (continuous/models_capacitors.spice) has no perimeter
# term, sw_cap_mim_ca * (w + sw_cap_mim_dw)^2, which is 0.2 % less at 12.1 um.
CAMIMC = 2.00e-15      # F/um2, libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice
CPMIMC = 0.19e-15      # F/um, same file
M3_DW_UM = -0.025      # libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice
TOL_M3_UM = 0.0        # libs.tech/ngspice/r+c/res_typical__cap_typical.spice

# The short at OUT is read this far above Rz Cc's corner (8 MHz), where Cc passes as a short too
SHORT_TEST_HZ = 1e9

QUANTITIES = ["gm", "gds", "cgg", "cgso", "cgdo", "cdd", "capbd"]
FOLLOWER_QUANTITIES = ["gmbs", "cgs", "capbs"]   # M9's alone
AC_FIGURES = ["gain_db", "ugf_mhz", "pm_deg"]


# DEVICES

def transistors(devices=opamp.DEVICES):
    """Model and segment count per device name."""
    return {row[0]: (row[1], row[-1]) for rows in devices.values() for row in rows}


@dataclasses.dataclass(frozen=True)
class Amplifier:
    name: str
    schematic: object              # the module that writes its netlist
    bench: Path
    wiring: Path
    schematics: list
    cc_node: str                   # Cc's end away from Z
    short: str                     # the figure that gives the zero's half plane
    bench_has_wiring: bool         # the bench includes its wiring from $ROOT itself
    extra: tuple = ()              # (device, quantities) probed beyond QUANTITIES

    @property
    def transistors(self):
        return transistors(self.schematic.DEVICES)

    def probed(self):
        """Every device's quantities, in the order the decks print them."""
        extra = dict(self.extra)
        return [(name, model, quantity) for name, (model, _) in self.transistors.items()
                for quantity in QUANTITIES + extra.get(name, [])]

    @property
    def op_figures(self):
        return [f"{quantity}_{name.lower()}" for name, _, quantity in self.probed()] + [self.short]


OPAMP = Amplifier("opamp", opamp, BENCH, WIRING, SCHEMATICS, "out", "out_short_gm", False)
OPAMP_CD = Amplifier("opamp_cd", opamp_cd, CD_BENCH, CD_WIRING, CD_SCHEMATICS, "n3", "n3_short_gm", True,
                     (("M9", FOLLOWER_QUANTITIES),))
AMPLIFIERS = {amplifier.name: amplifier for amplifier in (OPAMP, OPAMP_CD)}

TRANSISTORS = OPAMP.transistors
OP_FIGURES = OPAMP.op_figures


# WIRING
def wiring(text, cc_node="out"):
    """Farads of the benches' wiring on N1, N2, N3 and OUT, whatever the other end, from Z to Cc's far
    end (z_out or z_n3), and from N3 to OUT, which the follower bootstraps."""
    far = "out" if cc_node == "out" else f"x1.{cc_node}"
    found = {"n1": 0.0, "n2": 0.0, "n3": 0.0, "out": 0.0, f"z_{cc_node}": 0.0, "n3_out": 0.0}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        cells = line.split()
        if len(cells) != 4 or not cells[0].upper().startswith("C") or not cells[3].endswith("f"):
            raise Failure(f"{WIRING.name}: unparsed line: {line}")
        try:
            farad = float(cells[3][:-1]) * 1e-15
        except ValueError:
            raise Failure(f"{WIRING.name}: unparsed line: {line}")
        ends = {cells[1].lower(), cells[2].lower()}
        if ends == {"x1.z", far}:
            found[f"z_{cc_node}"] += farad
            continue
        if ends == {"x1.n3", "out"}:
            found["n3_out"] += farad
            continue
        for node in ("n1", "n2", "n3"):
            if f"x1.{node}" in ends:
                found[node] += farad
        if "out" in ends:
            found["out"] += farad
    return found


# HAND CALCULATION

def plate_farad(side_um=opamp.CC_PLATE_UM):
    side = side_um + M3_DW_UM + TOL_M3_UM
    return CAMIMC * side * side + CPMIMC * 2 * (side + side)


def compensation_farad(schematic=opamp):
    return schematic.CC_PLATES * plate_farad(schematic.CC_PLATE_UM)


def compensation_ohm(temp_c, schematic=opamp):
    return schematic.RZ_STRIPS * bias_hand_calc.segment_ohm(length_um=schematic.RZ_STRIP_UM, temp_c=temp_c)


def zero_hz(gm5, rz, cc):
    """The compensation zero as a signed root, negative in the left half plane."""
    return 1 / (2 * math.pi * cc * (1 / gm5 - rz))


def half_plane(zero):
    return "left" if zero < 0 else "right"


def phase_margin(ugf, p2, zero, p3=math.inf, mirror=math.inf, output=math.inf):
    """Degrees, all frequencies in the same unit. The mirror pole brings its zero at twice it."""
    def lag(pole):
        return math.degrees(math.atan(ugf / pole))

    lead = lag(abs(zero)) if zero < 0 else -lag(abs(zero))
    return 90 - lag(p2) - lag(p3) - lag(mirror) + lag(2 * mirror) - lag(output) + lead


def by_hand(values, temp_c, wired=None):
    """The figures and what they are built from, out of one segment's small-signal values.

    Every device capacitance on a node is taken to ground, the gate-drain overlaps of M4 and M5
    included. The estimate leaves out the tail node and M1's gate on OUT, both of which the
    follower's loop gain sees, M5's gate-drain overlap as a path beside Rz, the
    transcapacitances and Rz's spread capacitance to the substrate. The benches' wiring is
    taken to ground on N1 and N2 and in parallel with Cc from Z to OUT; Z's wiring to ground is
    left out. It treats p2 and p3 as
    separate poles although they lie within a factor of 2 at tt, and it takes the UGF as
    gm1 / (2 pi Cc) alone, without the poles and the zero near it.
    """
    def total(device, *quantities):
        return TRANSISTORS[device][1] * sum(values[f"{quantity}_{device.lower()}"] for quantity in quantities)

    gm1, gm2, gm3, gm5 = (total(device, "gm") for device in ("M1", "M2", "M3", "M5"))
    first = gm2 / (total("M2", "gds") + total("M4", "gds"))
    second = gm5 / (total("M5", "gds") + total("M6", "gds"))
    wired = wired or wiring("")
    cc = compensation_farad() + wired["z_out"]
    rz = compensation_ohm(temp_c)

    # NODE CAPACITANCES
    gate = ("cgg", "cgso", "cgdo")
    drain = ("cdd", "cgdo", "capbd")
    c_n1 = total("M3", "cgg", "cgso", "capbd") + total("M4", *gate) + total("M1", *drain) + wired["n1"]
    c_n2 = total("M2", *drain) + total("M4", *drain) + total("M5", *gate) + wired["n2"]
    c_out = CLOAD_F + total("M5", *drain) + total("M6", *drain)

    # POLES AND ZERO
    ugf = gm1 / (2 * math.pi * cc)
    p2 = gm5 * cc / (c_n2 * c_out + cc * (c_n2 + c_out)) / (2 * math.pi)
    p3 = 1 / (2 * math.pi * rz * c_n2)
    mirror = gm3 / (2 * math.pi * c_n1)
    zero = zero_hz(gm5, rz, cc)

    return {
        "gain_db": 20 * math.log10(first * second), "ugf_hz": ugf, "p2_hz": p2, "p3_hz": p3, "mirror_hz": mirror,
        "zero_hz": zero, "pm_deg": phase_margin(ugf, p2, zero, p3, mirror), "cc_f": cc, "rz_ohm": rz,
        "c_n1_f": c_n1, "c_n2_f": c_n2, "c_out_f": c_out, "gm5_s": gm5,
    }


def by_hand_cd(values, temp_c, wired=None):
    """opamp_cd's figures, built as by_hand builds the op amp's, with Cc and Rz from N2 to N3.

    The follower M9 scales the loop gain and the UGF by its gain A9, and sets a pole of its own on
    OUT. Its gate-source capacitance and the wiring from N3 to OUT are bootstrapped, so only
    (1 - A9) of them is taken on N3, and neither is counted on OUT. M1's gate hangs on OUT through
    the probe and is taken to ground whole, although the tail follows INN by about half. The other
    approximations of by_hand hold here too, with N3 in place of OUT for the Miller-split pole.
    """
    devices = OPAMP_CD.transistors

    def total(device, *quantities):
        return devices[device][1] * sum(values[f"{quantity}_{device.lower()}"] for quantity in quantities)

    gm1, gm2, gm3, gm5, gm9 = (total(device, "gm") for device in ("M1", "M2", "M3", "M5", "M9"))
    first = gm2 / (total("M2", "gds") + total("M4", "gds"))
    second = gm5 / (total("M5", "gds") + total("M6", "gds"))
    g_out = gm9 + total("M9", "gmbs", "gds") + total("M10", "gds")
    follower = gm9 / g_out
    wired = wired or wiring("", "n3")
    cc = compensation_farad(opamp_cd) + wired["z_n3"]
    rz = compensation_ohm(temp_c, opamp_cd)

    # NODE CAPACITANCES
    gate = ("cgg", "cgso", "cgdo")
    drain = ("cdd", "cgdo", "capbd")
    # cgs is the kit model's transcapacitance, negative for a positive capacitance
    bootstrapped = total("M9", "cgso") - total("M9", "cgs") + wired["n3_out"]
    c_n1 = total("M3", "cgg", "cgso", "capbd") + total("M4", *gate) + total("M1", *drain) + wired["n1"]
    c_n2 = total("M2", *drain) + total("M4", *drain) + total("M5", *gate) + wired["n2"]
    c_n3 = (total("M5", *drain) + total("M6", *drain) + total("M9", *gate) + wired["n3"] + wired["n3_out"]
            - follower * bootstrapped)
    c_out = CLOAD_F + total("M9", "capbs") + total("M10", *drain) + total("M1", *gate) + wired["out"]

    # POLES AND ZERO
    ugf = follower * gm1 / (2 * math.pi * cc)
    p2 = gm5 * cc / (c_n2 * c_n3 + cc * (c_n2 + c_n3)) / (2 * math.pi)
    p3 = 1 / (2 * math.pi * rz * c_n2)
    mirror = gm3 / (2 * math.pi * c_n1)
    output = g_out / (2 * math.pi * c_out)
    zero = zero_hz(gm5, rz, cc)

    return {
        "gain_db": 20 * math.log10(first * second * follower), "follower_db": 20 * math.log10(follower),
        "ugf_hz": ugf, "p2_hz": p2, "p3_hz": p3, "mirror_hz": mirror, "output_hz": output, "zero_hz": zero,
        "pm_deg": phase_margin(ugf, p2, zero, p3, mirror, output), "cc_f": cc, "rz_ohm": rz,
        "c_n1_f": c_n1, "c_n2_f": c_n2, "c_n3_f": c_n3, "c_out_f": c_out, "gm5_s": gm5,
    }


# COMPARISON

def gain_error(hand, simulated):
    return hand - simulated


def ugf_error(hand, simulated):
    # A bench that never crosses 0 dB never agrees
    if simulated <= 0:
        return math.inf
    return 100 * (hand - simulated) / simulated


def pm_error(hand, simulated):
    return hand - simulated


def rows(hand, simulated):
    """Per figure: name, hand value, simulated value and error as text, and whether it is inside."""
    gain = gain_error(hand["gain_db"], simulated["gain_db"])
    ugf = ugf_error(hand["ugf_hz"] / 1e6, simulated["ugf_mhz"])
    pm = pm_error(hand["pm_deg"], simulated["pm_deg"])
    plane = half_plane(hand["zero_hz"])
    return [
        ("gain_db", f"{hand['gain_db']:.2f}", f"{simulated['gain_db']:.2f}", f"{gain:+.2f} dB",
         abs(gain) <= GAIN_TOLERANCE_DB),
        ("ugf_mhz", f"{hand['ugf_hz'] / 1e6:.3f}", f"{simulated['ugf_mhz']:.3f}", f"{ugf:+.1f} %",
         abs(ugf) <= UGF_TOLERANCE_PCT),
        ("pm_deg", f"{hand['pm_deg']:.1f}", f"{simulated['pm_deg']:.1f}", f"{pm:+.1f} deg",
         abs(pm) <= PM_TOLERANCE_DEG),
        ("zero", plane, simulated["zero"], "", plane == simulated["zero"]),
    ]


# NGSPICE OUTPUT

def simulated_figures(op_text, ac_text, short="out_short_gm"):
    """The bench's figures, and the zero's half plane from the short at Cc's far end."""
    found = run.figures(ac_text, AC_FIGURES)
    # With that node shorted the current is (gm5 - 1/Rz) v(N2) well above Rz Cc's corner, and that
    # difference is positive exactly when the zero lies in the left half plane.
    value = run.figures(op_text, [short])[short]
    if value == 0:
        raise Failure(f"{short} = 0 puts the zero at infinity")
    found["zero"] = "left" if value > 0 else "right"
    found["short_gm"] = value
    return found


def outcome(op_text, ac_text, temp_c, wiring_text=None, amplifier=OPAMP):
    """Prints the table of one run's output and gives the exit status."""
    calculation = by_hand_cd if amplifier is OPAMP_CD else by_hand
    try:
        values = run.figures(op_text, amplifier.op_figures)
        wired = wiring(wiring_text, amplifier.cc_node) if wiring_text is not None else None
        try:
            hand = calculation(values, temp_c, wired)
        except (ArithmeticError, ValueError) as error:
            raise Failure(f"the operating point gives no hand figures: {error}")
        simulated = simulated_figures(op_text, ac_text, amplifier.short)
    except Failure as failure:
        print(f"hand_calc: {failure}", file=sys.stderr)
        return 2

    node = amplifier.cc_node.upper()
    nodes = ["N1", "N2"] + (["N3"] if "c_n3_f" in hand else []) + ["OUT"]
    print(f"Cc {hand['cc_f'] * 1e12:.4f} pF, Rz {hand['rz_ohm'] / 1e3:.3f} kohm, "
          f"1/gm5 {1e-3 / hand['gm5_s']:.3f} kohm, "
          + ", ".join(f"C({name}) {hand[f'c_{name.lower()}_f'] * 1e12:.3f} pF" for name in nodes))
    if "follower_db" in hand:
        print(f"A9 {hand['follower_db']:+.2f} dB, p_out {hand['output_hz'] / 1e6:.2f} MHz")
    print(f"p2 {hand['p2_hz'] / 1e6:.2f} MHz, p3 {hand['p3_hz'] / 1e6:.2f} MHz, "
          f"mirror {hand['mirror_hz'] / 1e6:.2f} MHz, zero {hand['zero_hz'] / 1e6:+.2f} MHz, "
          f"short at {node} {simulated['short_gm'] * 1e6:+.1f} uS")
    table = rows(hand, simulated)
    print(f"{'figure':10}{'hand':>10}{'simulated':>12}{'error':>12}")
    for name, hand_value, simulated_value, error, inside in table:
        print(f"{name:10}{hand_value:>10}{simulated_value:>12}{error:>12}{'' if inside else '  outside'}")
    print(f"limits {GAIN_TOLERANCE_DB:g} dB, {UGF_TOLERANCE_PCT:g} %, {PM_TOLERANCE_DEG:g} deg, "
          "zero in the same half plane")
    return 0 if all(row[-1] for row in table) else 1


# DECKS

def bench(amplifier=OPAMP):
    """The ac bench's title, its circuit with the wiring estimate and its control block."""
    path = amplifier.bench
    try:
        text = path.read_text()
    except OSError as error:
        raise Failure(f"{path}: {error}")
    if text.count(LOAD) != 1:
        raise Failure(f"{path} has no single '{LOAD.strip()}' line")
    if amplifier.bench_has_wiring:
        # The bench names its wiring from $ROOT, the project root
        line = f".include $ROOT/{amplifier.wiring.relative_to(ROOT)}\n"
        if text.count(line) != 1:
            raise Failure(f"{path} has no single '{line.strip()}' line")
        text = text.replace(line, f".include {amplifier.wiring}\n")
    else:
        # The bench carries no wiring since signoff runs it on the extracted block; the schematic
        # gets the estimate that the study also includes after the load.
        text = text.replace(LOAD, f"{LOAD}.include {amplifier.wiring}\n")
    lines = text.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".control")]
    if not lines or not starts:
        raise Failure(f"{path} has no .control block")
    return lines[0], "".join(lines[1:starts[0]]), "".join(lines[starts[0]:])


def probes(amplifier=OPAMP):
    lines = []
    for name, model, quantity in amplifier.probed():
        vector = f"{quantity}_{name.lower()}"
        lines += [f"let {vector} = @m.x1.x{name.lower()}_1.m{model}[{quantity}]", f"print {vector}"]
    return "\n".join(lines) + "\n"


def op_deck(amplifier=OPAMP):
    # Cshort is open at DC, so the operating point is the bench's own
    _, circuit, _ = bench(amplifier)
    if amplifier is OPAMP:
        return (
            "* op amp at tt: operating point of the ac bench for the hand calculation\n"
            ".include corner.spice\n.include generator.spice\n"
            + circuit
            + "* OUTPUT SHORTED FOR THE ZERO\nVshort out short 0\nCshort short 0 1\n\n"
            + ".control\nset num_threads=1\nop\nset numdgt=10\n"
            + probes()
            + f"ac lin 1 {SHORT_TEST_HZ:g} {SHORT_TEST_HZ:g}\n"
            + "let out_short_gm = -real(i(vshort) / v(x1.n2))\nprint out_short_gm\n"
            + ".endc\n\n.end\n"
        )
    # N2 is driven by a current source of its own, with INP held still. Driven from INP, the tail
    # follows INP at 1 GHz while N2 lags it by 90 degrees, so the tail's wiring to N3 adds a current
    # in phase with the short's (48 against 56 uS at tt).
    return (
        "* opamp_cd at tt: operating point of the ac bench for the hand calculation\n"
        ".include corner.spice\n.include generator.spice\n"
        + circuit
        + "* N3 SHORTED FOR THE ZERO\nVshort x1.n3 short 0\nCshort short 0 1\nIdrive 0 x1.n2 dc 0 ac 0\n\n"
        + ".control\nset num_threads=1\nop\nset numdgt=10\n"
        + probes(amplifier)
        + "alter @vinp[acmag] = 0\nalter @idrive[acmag] = 1\n"
        + f"ac lin 1 {SHORT_TEST_HZ:g} {SHORT_TEST_HZ:g}\n"
        + "let n3_short_gm = -real(i(vshort) / v(x1.n2))\nprint n3_short_gm\n"
        + ".endc\n\n.end\n"
    )


def ac_deck(amplifier=OPAMP):
    title, circuit, control = bench(amplifier)
    return title + ".include corner.spice\n.include generator.spice\n" + circuit + control


# RUN

def simulate(timeout=TIMEOUT_S, amplifier=OPAMP):
    """The tt corner and ngspice's output for the operating point and for the bench.

    The bench is run from a copy here rather than through signoff sim, so that both runs share
    one header and one schematic text and signoff's output folder is left alone. signoff sim
    loads the same kit sections and printed the same three figures at tt.
    """
    corner = run.corners()[0]
    try:
        generator = "".join(path.read_text() for path in amplifier.schematics)
        wiring_text = amplifier.wiring.read_text()
    except OSError as error:
        raise Failure(str(error))
    header = run.header(corner) + PARAMETERS
    with tempfile.TemporaryDirectory(prefix=f"{amplifier.name}_hand_calc_") as folder:
        op_text = run.simulate(Path(folder) / "op", op_deck(amplifier), header, generator, timeout)
        ac_text = run.simulate(Path(folder) / "ac", ac_deck(amplifier), header, generator, timeout)
    return corner, op_text, ac_text, wiring_text


def main(arguments):
    if len(arguments) > 1 or (arguments and arguments[0] not in AMPLIFIERS):
        print(f"usage: hand_calc.py [{' | '.join(AMPLIFIERS)}]", file=sys.stderr)
        return 2
    amplifier = AMPLIFIERS[arguments[0] if arguments else "opamp"]
    try:
        corner, op_text, ac_text, wiring_text = simulate(amplifier=amplifier)
    except Failure as failure:
        print(f"hand_calc: {failure}", file=sys.stderr)
        return 2
    return outcome(op_text, ac_text, corner["temp"], wiring_text, amplifier)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
