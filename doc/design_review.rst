Design review
=============

The op amp is the two-stage Miller amplifier of Fig. 1 in Two-stage
externally compensated op amp, with its own bias generator, and opamp_cd adds
the n-channel follower M9 of that document's Output Stage (Fig. 6). The mux is four transmission gates driven by a
static decoder. Both are built from the matched-device primitives of the layout
library and signed off at the seven corners of the locked table.

The design review of the plan was made before any design work. We track its ten
findings, the two points it noted without counting them, and three cases from a
second review of the plan, which was made by reading the plan without
simulation. A row is covered where a run of this project already shows the fix.
Every other row is open and names the part that will cover it.

The layout library is built in parts:

- Part 1 contains the Cargo package with the MOS segment, the common-centroid
  pair with its dummy ring, the guard ring, the compiler with its centroid
  guard, four gallery cells (input pair and load pair at two sizes), the ratio
  bench, and ``signoff run signoff/primitives.toml`` in CI.
- Part 2 adds the ratioed mirror array (the 2:4:20 bias mirror with its full
  dummy ring included), interdigitated segments, the MIM capacitor, the poly
  resistor, the passives bench, and the matching check with its tests, and
  runs the check on every matched gallery cell in CI.
- Part 3 adds the excess-bias sizing module and the two designs of the
  reference spreadsheet.
- The op amp, opamp_cd and mux blocks, with their benches and faults, come in
  later parts.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 27 18 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The start-up bench never closes its loop. With the 1 GH and 1 F loop,
       INN stays near 0 V for 20 us after a 1 us VDD ramp and OUT rails
       (450 to 590 mV of error at tt). A generator stuck at zero current gives
       the same result, so the row cannot catch it.
     - high
     - The start-up bench ties OUT straight to INN. The LC loop is used in the
       ac, dc and offset benches only.
     - startup bench, and a run with the start-up branch removed that must
       fail the row
     - open, a later part (op amp)
   * - 2
     - A plain constant-gm bias is PTAT. From tt to ff_hot its current rises
       1.47 times (res_high_po) to 1.96 times (res_xhigh_po), so 45 uA at tt
       becomes 66 to 89 uA against the 60 uA supply_current limit.
     - high
     - The generator sums a PTAT and a CTAT current from one poly resistor
       family and stays within 0.8 and 1.3 times its tt value at every corner.
       The supply budget is 55 uA at the worst corner.
     - bias bench at the seven corners, and the supply_current row
     - open, a later part (op amp)
   * - 3
     - UGF goes as 1/(R·Cc), and both are high at ss_cold, so UGF falls to 5.2
       to 5.4 MHz. Raising a constant-gm bias 1.10 times to recover it puts
       fs_hot at 78 uA.
     - high
     - The PTAT plus CTAT generator of finding 2. With a flat 3 uA bias the
       first cut draws 38 to 40 uA and keeps at least 6.5 MHz at every corner.
     - unity_gain_freq row at ss_cold and sf_cold
     - open, a later part (op amp)
   * - 4
     - With the kit's MIM capacitor and resistor at their low corners and
       Rz = 6 kohm, PM at fs_hot is 55.0 deg before extraction and falls by
       about 2.3 deg per 100 fF on the first-stage output.
     - high
     - Rz is sized at fs_hot with the kit's devices. About 8 kohm gives 58 to
       61 deg with 40 fF of routing.
     - phase_margin row at fs_hot, and the cc_halved fault
     - open, a later part (op amp). The MIM capacitor and res_high_po
       resistor exist since part 2 (cells mim_m3_w12100_l12100_2x2 and
       res_hpo_w350_l3050_s2, signed off with their own cc_capacitance and
       rz_resistance rows), but Rz has not been sized at fs_hot yet.
   * - 5
     - With M9's body on the substrate, holding OUT at 0.6 V at tt needs 1.04
       to 1.19 V on its gate, which leaves M5 0.01 to 0.16 V and in triode.
     - high
     - M9 sits in its own p-well on deep n-well with its body tied to OUT
       (gate 1.00 to 1.10 V). opamp_cd is its own configuration, and rows
       still out of reach at 1.08 V go through three recorded attempts.
     - opamp_cd configuration at every corner
     - open, a later part (opamp_cd). Case 2 below finds this fix short at
       the 1.08 V corners.
   * - 6
     - An off pfet_01v8_lvt at L = 0.35 um leaks 9.6 uA at fs_hot (threshold
       about -0.03 V), which puts OUT 21 mV off the selected input (8.7 mV at
       ff_hot). Longer p-channel devices reach about 1 mV, not below.
     - high
     - The switch is sized for channel_select first, with a longer p-channel
       L and then a T-switch whose middle node is held when off. Ron is a
       stretch row and takes what is left.
     - select bench at the seven corners
     - open, a later part (mux)
   * - 7
     - The dummy rule of the matching check asks for a dummy at every row and
       column end, and a one-row mirror (``D C B A B C D``) has device
       segments at its column ends.
     - medium
     - Every matched group, mirrors included, is drawn with a full dummy ring.
       The rule is kept.
     - matching check on the 2:4:20 bias mirror with its full dummy ring
     - covered. ``make check-matching`` in CI passes every rule on
       mirror_nlvt_w4000_l3000_nf1_r2_4_20_2x13 (4 rows and 15 columns, every
       end a dummy on VSS), and tests/matching holds a case with one end
       dummy left out, which fails the rule.
   * - 8
     - Moving one segment of the segment_off_centroid fault onto an occupied
       column changes the pattern, so the centroid guard refuses it and the
       compiler writes nothing. A build that stops is not a catch.
     - medium
     - The patch swaps one M1 segment with the M2 segment beside it and
       disables the guard, and its build reruns ``lattice build``. Its
       ``says`` is the check's centroid message.
     - the segment_off_centroid fault entry in signoff/opamp.toml
     - open, a later part (op amp). The guard is built in part 1 and the
       matching check in part 2. tests/matching already builds swapped
       patterns with the guard disabled by a patch, and the check fails their
       centroid rule (920 nm on the pairs, 1380 nm and 1152 nm on the
       mirrors), but the fault entry itself needs signoff/opamp.toml.
   * - 9
     - While ``opamp:*`` is in the locked envelope, a later 59 dB at fs_hot
       can be listed as pending, signoff ends OPEN and CI passes.
     - medium
     - opamp and opamp_cd are separate configurations. Once a block has a
       layout its pending rows name the check and item, and the locked
       envelope is narrowed to those rows at each review.
     - the lock check of every signoff run, which compares the project's copy
       of the locked files and pending list with the lock
     - covered for the primitives by the lock check of
       ``signoff run signoff/primitives.toml`` in CI. Open for the blocks, a
       later part (op amp, opamp_cd, mux).
   * - 10
     - The first-cut switch (n 10/0.15, p 20/0.35) reaches 2.29 kohm at tt and
       2.97 kohm at ss_hot, above the 2000 ohm stretch limit.
     - medium (stretch)
     - Wider devices where finding 6 allows. At the cold corners both devices
       are near threshold at 1.08 V, and those misses stay listed with that
       reason.
     - ron bench at the seven corners
     - open, a later part (mux)

Noted points
------------

The design review of the plan noted two further points without counting them.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 27 18 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - N1
     - The pfet_01v8_lvt pair coefficient is about 15 mV·um, not 12, so the
       first cut gives an offset sigma of 1.43 to 1.52 mV (gm3/gm1 about 0.5).
     - not counted
     - M3 and M4 were doubled to bring the design near 1.3 mV. A 40-sample
       sigma has about 11 % standard error, so the 2 mV limit sits about 3.5
       standard errors above a 1.4 mV design.
     - offset_sigma row (40 samples at tt and 1.08 V)
     - open, a later part (op amp)
   * - N2
     - Applied to the reference spreadsheet's own entries, the sizing method
       gives 92.0 dB for design 2 where the sheet prints 80 dB, half the
       equation's W/L for M8 in both designs, and 400 um² gate areas for
       design 2 where 100 um² is printed.
     - not counted
     - None. The method follows the equations of Two-stage externally
       compensated op amp, Design Strategy, and the cells that it does not
       reproduce stay in the sizing tests as listed misses with this
       analysis.
     - sizing tests on the two spreadsheet designs
     - open, part 3

Second review
-------------

All three cases held for the plan, case 2 in simulation (Native follower
study) and cases 1 and 3 on reading. Cases 1 and 3 concern parts that are not
built yet (the bias generator and the decoder), so their rows give the rule
that the part must meet, and each case stays on the pending list until its
bench runs.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 27 18 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The only start-up case ramps VDD from 0 in 1 us. At 1.2 V/us about
       100 fF of mirror gate and well capacitance carries about 120 nA, which
       can start the generator from its zero-current state even with a dead
       start-up branch, so the row can pass without the branch. A 10 ms ramp
       gives about 12 pA and leakage is no help at -40 C, so the generator can
       stay at zero. A branch that fires once through a capacitor fails the
       same way, and again after a brown-out.
     - high
     - The start-up branch must act at DC, so that the generator leaves the
       zero-current state at any ramp rate and after a supply dip.
     - own start-up bench cases at every corner: a 10 ms VDD ramp, and a dip
       to about 0.2 V with slow recovery, each ending within 10 mV of vcm.
       With the branch removed, the slow ramp must fail.
     - open, a later part (op amp), and on the pending list for opamp and
       opamp_cd
   * - 2
     - At ss_cold OUT sits at 0.54 V, and an nfet_01v8_lvt M9 with its body on
       OUT needs 1.134 V on its gate at 8 × (5/0.5) and 1.080 V at
       8 × (20/0.35). M5 is left -54 to 0 mV where it needs 103 mV, ss_hot and
       sf_cold are short too, and the dc_gain row cannot be met at 1.08 V
       (Native follower study, Conclusions).
     - high
     - M9 may be a native nfet_03v3_nvt with its body on the substrate. At
       L = 0.5 to 0.9 um it leaves M5 at least 0.33 V and M6 at least 0.32 V
       at every corner, where nfet_05v0_nvt leaves M5 only 0.196 V at
       ss_cold. The device has thick oxide, so the tech module, the MOS
       segment, DRC and LVS must handle HVI, LVTN and LVID. Its follower gain
       of 0.82 to 0.89 (1.0 to 1.7 dB) must be made up in the first two
       stages.
     - the native follower study at the seven corners (schematic, ideal
       sink), then the opamp_cd configuration at every corner
     - open, a later part (opamp_cd)
   * - 3
     - The static decoder can connect two inputs at a channel change. A select
       bit reaches one NAND3 directly and another through an inverter, so the
       new channel turns on about one gate delay before the old one turns
       off. When S0 and S1 change together with some skew, channel 0 or 3 is
       selected for a moment. No locked row looks at transitions.
     - medium
     - The mux is break-before-make. At every select change and EN edge the
       old channel is off before the new one turns on.
     - a transient bench over every select change and both EN edges with S0
       and S1 skewed both ways, in which the current between any two inputs
       held at different levels never rises above the off leakage
     - open, a later part (mux), and on the pending list for mux
