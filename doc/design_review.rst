Design review
=============

We track the findings of "Design review of the plan" by its numbers, with the
two points that its first review noted without counting them as N1 and N2.
P1 and P2 are findings of this project's own runs.
The architecture was changed for every finding but 24, and no limit was
eased. Status is covered where a test or run of this repository shows the fix
in full. Extracted figures are from the op amp's sign-off run of 2026-12-25
22:45 and the studies run on its netlists, and schematic figures from the
studies of the op amp and the generator, all listed under Runs in "Two-stage
Miller op amp" and "Bias generator of the op amp". Any other run is named in
its row and listed under Runs in "dactyl-lattice".

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 20 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 1
     - The start-up bench never closed its loop. INN stays near 2e-14 V for
       20 us after a 1 us ramp and OUT goes to a rail (450 to 590 mV off at
       tt). A generator stuck at zero current reads the same.
     - high
     - The start-up bench ties OUT straight to INN. The LC loop is used in
       the ac, dc and offset benches only.
     - the startup bench of signoff/opamp.toml at every corner, and the
       startup_removed fault of finding 21, which must fail the row
     - built for both op amps. opamp at most 6.29 mV extracted and opamp_cd
       4.58 mV on the schematic (fs_hot), all systematic offset. OUT alone
       can't see a starved generator, so startup_removed is caught by the
       slow-ramp supply rows (finding 21).
   * - 2
     - A plain constant-gm bias is PTAT. From tt to ff_hot it rises 1.47
       times (res_high_po) or 1.96 times (res_xhigh_po), so 45 uA becomes 66
       to 89 uA against the 60 uA limit.
     - high
     - A PTAT plus CTAT generator from one poly resistor family, within 0.8
       and 1.3 times its tt value at every corner. The supply budget is
       55 uA at the worst corner.
     - a bias bench at the seven corners (bias_current), and the
       supply_current row of signoff/opamp.toml
     - built. IBIAS is 0.904 to 1.236 times tt at the corners and 0.885 to
       1.251 with the crossings (generator study, at most 5.26 uA drawn), and
       2.728 to 3.732 uA on the extracted block. Supply at most 50.63 uA on
       the schematic and 50.66 uA extracted (fs_hot), and 53.48 uA (ff_hot)
       with 1.3 times the bias in the op amp's study.
   * - 3
     - UGF goes as 1/(R·Cc), and both are high at ss_cold, so it falls to 5.2
       to 5.4 MHz. A constant-gm bias raised 1.10 times to recover it puts
       fs_hot at 78 uA.
     - high
     - The generator of finding 2. A flat 3 uA bias gave 38 to 40 uA and at
       least 6.5 MHz at every corner.
     - the unity_gain_freq row of signoff/opamp.toml at ss_cold and sf_cold
     - built. The follower's loop crosses at 10.11 MHz (ss_cold) and
       13.54 MHz (sf_cold) extracted, least 7.57 MHz (ss_hot). On the
       schematic 11.20, 14.95 and 7.94 MHz.
   * - 4
     - With the kit's MIM and resistor at their low corners and Rz = 6 kohm,
       PM at fs_hot is 55.0 deg before extraction and loses about 2.3 deg per
       100 fF on the first-stage output.
     - high
     - Rz is sized at fs_hot with the kit's devices (about 8 kohm gave 58 to
       61 deg with 40 fF of routing).
     - the phase_margin row of signoff/opamp.toml at fs_hot, and its
       cc_halved fault. The cc_capacitance and rz_resistance rows of
       signoff/primitives.toml hold mim_m3_w12100_l12100_2x2 and the 8 kohm
       res_hpo_w350_l3050_s2.
     - built. Rz is two 9 um res_high_po_0p35 strips (19.8 kohm at tt). At
       least 60.83 deg extracted (fs_hot). cc_halved is caught at all seven
       corners (31.21 deg at fs_hot).
   * - 5
     - With M9's body on the substrate, OUT at 0.6 V at tt needs 1.04 to
       1.19 V on M9's gate, which leaves M5 0.01 to 0.16 V and in triode.
     - high
     - opamp_cd is its own configuration, with three recorded attempts for
       rows still out of reach at 1.08 V. M9 in a p-well on deep n-well with
       its body on OUT fell short (finding 12), so M9 is now native.
     - the opamp_cd configuration at every corner
     - built on the schematic with a native M9 (finding 12). Every row of
       signoff/opamp_cd.toml holds on the schematic at every corner, dc_gain
       at least 63.75 dB (fs_hot). Not laid out yet.
   * - 6
     - An off pfet_01v8_lvt at L = 0.35 um leaks 9.6 uA at fs_hot (threshold
       about -0.03 V), which puts OUT 21 mV off the selected input (8.7 mV at
       ff_hot). Longer p-channel devices reach about 1 mV, not below.
     - high
     - The switch is sized for channel_select first (longer p-channel L, then
       a T-switch whose middle node is held when off). Ron is a stretch row
       and takes what is left.
     - the select bench of signoff/mux.toml at the seven corners
     - not built yet, the mux
   * - 7
     - The dummy rule asks for a dummy at every row and column end, and a
       one-row mirror (``D C B A B C D``) has device segments at its column
       ends.
     - medium
     - Every matched group, mirrors included, is drawn in a full dummy ring.
       The rule is kept.
     - ``make check-matching`` in CI and ``test_every_match_file_passes`` on
       both gallery mirrors, ``test_missing_end_dummy_fails`` (both in
       tests/matching/test_matching.py), and the refusals
       ``open_dummy_ring_fails`` and ``mirror_open_ring_fails``
       (tests/lattice_cli.rs) and ``refuses_open_ring`` (src/primitive.rs)
     - covered. ``one_row_mirror_in_its_ring_builds`` builds a one-row mirror
       in its ring, but the check is not run on it.
   * - 8
     - Moving one segment of segment_off_centroid onto an occupied column
       changes the pattern, so the centroid guard refuses it and nothing is
       written. A build that stops is not a catch.
     - medium
     - The patch swaps one M1 segment with the M2 segment beside it, disables
       the guard and reruns ``lattice build``. Its ``says`` is the check's
       centroid message.
     - the segment_off_centroid fault of signoff/opamp.toml
       (tests/faults/segment_off_centroid.patch), and on the gallery
       ``test_a_swapped_with_b_fails``, ``test_b_swapped_with_a_fails``,
       ``test_mirror_swaps_fail`` and ``test_bias_mirror_swap_fails``
     - built. Caught with "input_pair centroid FAIL". The gallery swaps fail
       the centroid rule alone (920 to 1380 nm off).
   * - 9
     - While ``opamp:*`` is in the locked envelope, a later 59 dB at fs_hot
       can be listed as pending, signoff ends OPEN and CI passes.
     - medium
     - opamp and opamp_cd are separate configurations. Once a block has a
       layout its pending rows name the check and item, and the envelope is
       narrowed to them at each review.
     - the lock check of ``signoff run`` on signoff/opamp.toml,
       signoff/opamp_cd.toml and signoff/mux.toml once each block has a
       layout
     - built for the op amp. signoff/pending names only its two uncaught
       faults (``opamp:faults:ROW``). Not built yet, opamp_cd and the mux
       (``opamp_cd:*`` and ``mux:*`` still listed).
   * - 10
     - The first-cut switch (n 10/0.15, p 20/0.35) reaches 2.29 kohm at tt
       and 2.97 kohm at ss_hot, above the 2000 ohm stretch limit.
     - medium (stretch)
     - Wider devices where finding 6 allows. The cold corners, with both
       devices near threshold at 1.08 V, stay listed with that reason.
     - the ron bench of signoff/mux.toml at the seven corners
     - not built yet, the mux
   * - 11
     - The only start-up case ramps VDD in 1 us, whose 120 nA into about
       100 fF of gates and wells can start a generator with a dead branch. A
       10 ms ramp gives about 12 pA and a brown-out no edge at all.
     - high
     - The start-up branch must act at DC. Rows of our own add a 10 ms ramp
       and a dip to 0.2 V with a slow return, each ending within 10 mV of vcm
       at every corner.
     - the startup_slow_ramp and startup_brownout rows of signoff/opamp.toml
       and signoff/opamp_cd.toml, and the startup_removed fault of finding 21
     - built for both op amps. opamp: at most 6.24 mV on the schematic and
       6.29 mV extracted (fs_hot). opamp_cd: 4.58 mV on the schematic
       (fs_hot). The generator's rows end within 0.146 % of DC extracted.
   * - 12
     - At ss_cold an nfet_01v8_lvt M9 with its body on OUT (0.54 V) needs
       1.134 V on its gate at 8 × (5/0.5) and 1.080 V at 8 × (20/0.35), which
       leaves M5 -54 to 0 mV where it needs 103 mV. ss_hot and sf_cold are
       short too, and dc_gain cannot be met at 1.08 V ("Native follower
       study", section Conclusions).
     - high
     - M9 is a native nfet_03v3_nvt with its body on the substrate. At L =
       0.5 to 0.9 um it leaves M5 at least 0.33 V and M6 at least 0.32 V
       (nfet_05v0_nvt leaves M5 0.196 V at ss_cold). Its gain of 0.82 to 0.89
       is made up in the first two stages.
     - study/native_follower/run.sh at the seven corners (schematic, the
       generator and copies of M10), then the rows of signoff/opamp_cd.toml
       at every corner
     - built on the schematic. The follower study, run again at opamp_cd's
       currents with the real generator, leaves M5 at least 548 mV (ss_cold)
       and M6 at least 351 mV of VDS (ss_hot), the lvt follower -70 mV.
   * - 13
     - The static decoder turns the new channel on one gate delay after a
       select edge and the old one off after three, so IN1 drives IN0 through
       OUT. With S0 and S1 skewed, channel 0 or 3 is selected for a moment.
     - high
     - A channel turns on only after every other is off. A transient row of
       our own covers every select change and EN edge, S0 and S1 skewed both
       ways.
     - the break_before_make row of signoff/mux.toml, listed in
       signoff/pending
     - not built yet, the mux
   * - 14
     - With I2 at 30 uA and M10 mirroring 30 uA into M9, opamp_cd draws
       68.7 uA at tt and 66.8 to 69.2 uA at the other corners, with an ideal
       3 uA bias and no generator.
     - high
     - M5 and M6 drive only M9's gate, so I2 is cut to about 6 uA and I9 to
       about 24 uA (37 to 39 uA, PM at least 85 deg). M5 is sized again, as a
       quick resize left 58.7 dB at fs_hot. The budget counts the follower.
     - the supply_current and dc_gain rows of signoff/opamp_cd.toml at every
       corner, and the follower study run again at the budgeted currents
     - built on the schematic. IT and I2 are 9 uA and I9 is 18 uA (mirror
       4:12:12:24). At most 50.22 uA (fs_hot) and 52.92 uA with the bias at
       1.3 times (ff_hot), 63.75 dB at worst.
   * - 15
     - With NAND3 and inverter decoding and 10/0.15 and 20/2 switches, two
       channels conduct together for 0.39 ns at tt and 0.76 ns at ss_cold.
       With S1 0.2 ns ahead of S0, channel 3 turns on and draws 4.1 uA.
     - high
     - Each channel's enable is gated by the NOR of the other channels'
       switch drives, so it rises only once they have fallen.
     - the break_before_make row of signoff/mux.toml at every corner, with
       the skewed cases
     - not built yet, the mux
   * - 16
     - The native M9 lies outside the op amp's device list (nfet_01v8_lvt,
       pfet_01v8_lvt, cap_mim_m3_1). It needs the thick-oxide and
       native-implant layers (LVID and LVTN in Magic's tech file) and the MV
       spacing rules.
     - high
     - None to the device, because finding 12 asks for a native follower. The
       architecture records it as the one exception, and its layers and
       rules come from the kit's files.
     - drc and lvs of signoff/opamp_cd.toml with the native segment, and
       ``layers_match_magic_tech_file`` in tests/kit_files.rs once the new
       layers are in the tech module
     - built. nfet_03v3_nvt is in the tech module with HVI, LVID and HVNTM
       and the thick-oxide rules, each tested against the kit's files, and its
       gallery cells pass drc and lvs in signoff/primitives.toml. opamp_cd's
       own drc and lvs wait for its layout.
   * - 17
     - A draw of eight pair sizes (seed 912251) breaks LU.3 on pfet_01v8_lvt
       5.24/3.55 with three fingers (44 markers) and 6.42/3.4 (4 markers),
       both 2 × 6 in a dummy ring. LVS and extraction passed on all eight.
     - high
     - Tap rows inside the guard ring between segment rows, symmetric about
       the centre, wherever a diffusion would lie more than 15 um from a tap.
     - ccpair_plvt_w5240_l3550_nf3_2x6, ccpair_plvt_w6420_l3400_nf1_2x6 and
       ccpair_nlvt_w8000_l2000_nf3_4x4 under drc and lvs of
       signoff/primitives.toml, the fault tap_rows_removed of
       signoff/primitives.toml (a patch in tests/faults that must fail drc),
       the compiler's tap-row tests and the refusals in tests/lattice_cli.rs
     - covered
   * - 18
     - The architecture did not say where Cc returns in opamp_cd. With Cc and
       Rz from the first-stage output to M9's gate, PM is -4.4 to 29.9 deg
       over the corners.
     - high
     - Cc and Rz run to OUT, after the follower. The probe then met every row
       at every corner (worst 67.2 dB, 8.6 MHz, 83.0 deg, 45.0 uA without the
       generator).
     - the phase_margin row of signoff/opamp_cd.toml at every corner
     - superseded by finding P1. Cc and Rz now run to M9's gate with Rz above
       1/gm5, which the probe's 8 kohm was not: 64.24 deg at fs_hot on the
       schematic.
   * - 19
     - The kit's model bins nfet_03v3_nvt only at L of 0.5 um (W of 0.42, 0.7,
       1, 4 and 10 um), 0.6 um (W up to 1 um) and 0.8 um (W of 0.42 um). Its
       .model lines read L of 0.5 to 0.908 um and W of 0.42 to 101 um, so the
       bins are read again when the segment is built.
     - medium
     - M9's segments take W and L from those bins (10 × 4/0.5 in the probe),
       and the generator refuses a native segment outside them.
     - a device test of the native segment's sizes, with one size just
       outside a bin
     - covered. The description refuses any other W and L, naming the file,
       the field and the bins, and writes nothing (tests in
       tests/lattice_cli.rs, a size 5 nm off each bin). The bins are tested
       against the kit's model file.
   * - 20
     - The VGS/R loop oscillates at ss_cold. Without a capacitor on its
       highest-impedance node, IBIAS swings between 1.3 and 50 uA. About
       0.8 pF in any placement did not help, two 20/20 MOS capacitors did.
     - high
     - A dominant-pole MOS capacitor on that node, and a loop-gain bench at
       every corner, because ramps alone do not show the margin.
     - the bias generator's loop-gain bench at every corner, and the
       bias_slow_ramp row
     - built on the schematic (MB10, 1,200 um² in twelve 10/10 segments). At
       least 69.9 deg (sf_cold) over corners and crossings, and a hand
       calculation at tt within 0.1 dB and 3 %. The loop gain runs in the
       study, not in CI.
   * - 21
     - Without its start-up branch the loop still starts from leakage, during
       the ramp at tt and ff_hot and 1.9 ms after it at ss_cold and 1.08 V.
       A row read long after the ramp cannot tell the two apart.
     - high
     - The start-up rows read IBIAS (and OUT) 1 ms after VDD settles, the
       block's power-up time. A fault that passes at every corner stays a
       listed miss.
     - the startup_removed faults against the slow-ramp supply rows of both
       op amps, and against the generator's bias_slow_ramp and
       bias_long_brownout rows
     - built. startup_removed_ramp fails bias_slow_ramp at three corners,
       startup_removed_brownout fails bias_long_brownout (10 ms at 0 V) at four
       (84.31 % at ss_cold), and both op amps' startup_removed fail the
       slow-ramp supply row (83.73 % extracted at ss_cold, 91.38 % for
       opamp_cd's schematic at ff_cold).
   * - 22
     - The kit's tt, ss, ff, sf and fs sections all load the typical resistor
       models, and the spread lives only in hh, ll, hl and lh (res_high_po
       var_mult of +5 and -5), so a corner run never moves R.
     - medium
     - The resistor crossings (ss_cold with high R, ff_hot with low R) are
       built from the kit's files and run outside CI. The probe gave 0.84 and
       1.25 times tt.
     - the crossings of the bias generator and of Rz, listed in
       signoff/pending under ``crossings:*``
     - built for the generator and Rz. signoff's corners load the kit's
       resistor files too. IBIAS 0.885 to 1.251 times tt on the schematic,
       0.886 to 1.251 extracted. ``crossings:*`` stays for the mux.
   * - 23
     - Of ten groups drawn (seed 251225), four broke li.5 at the guard ring's
       corners in KLayout and Magic (ccpair nfet 6.05/3.66, pfet 2.45/1.96
       and 3.04/1.91, 2 × 8, and idpair pfet 7.13/1.5, 4 × 4).
     - high
     - The ring's contact runs keep li 0.08 um past every licon on two
       adjacent sides at any ring length. The four sizes join the gallery.
     - the four sizes as gallery cells under drc and lvs of
       signoff/primitives.toml, and the ring-length sweep outside CI
     - built. Licons start 0.14 um inside the ring, the four cells pass with
       the ratio bench, and
       ``ring_contacts_keep_li5_at_the_drawn_ring_length_and_a_grid_step_either_side``
       holds li.5. The ring-length study of 19:51 gives 21 of 21 clean.
   * - 24
     - The tap-row planner tries every mirrored set of gaps.
       ``lattice build`` takes 0.007 s at 14 rows and 0.151 s at 30, and a
       34-row group is refused, so the 4096-segment benchmark cannot run.
     - medium
     - A planner whose time grows no faster than the square of the rows, with
       no cap. The architecture does not describe it.
     - the benchmark of study/benchmark up to 4096 segments, and a planner
       test at 64 rows
     - built. In its tests it agrees with every mirrored plan up to 20 rows
       and plans 64 rows, and the gallery's GDS is unchanged. The benchmark
       of 19:52 (not in CI) builds 4096 segments in 0.081 s (10 tap rows).
   * - 25
     - The matching check cannot read a hierarchical block. It exits 2 with
       the pair as an instance ("XM1 has no segment in the layout") and again
       when flattened ("labels DA,n1 are on one net").
     - high
     - The check flattens the block and takes net names from the top cell's
       labels only, as LVS does.
     - a block of two levels in the matching check's tests, once clean and
       once with one segment swapped, and the check on build/gds/opamp.gds
     - built. ``make check-matching`` passes build/gds/opamp.gds (all seven
       groups) and the generator's block, and catches segment_off_centroid.
       It follows met3 and met4 and reads the hierarchical schematic.
   * - 26
     - The first-stage output carries about three times the 40 fF assumed
       (27.2 fF of cell wiring on DB, 14.6 and 16.9 fF of drain junctions,
       about 15 fF of M5's gate trunks), 120 to 130 fF in all.
     - high
     - The schematic benches carry each segment's drawn junctions and the
       extracted cells' wiring. Rz or M3 and M4 are sized again at fs_hot.
     - the phase_margin row of signoff/opamp.toml at fs_hot on the extracted
       block, and the margins of "Two-stage Miller op amp", section Margins
     - built. Every segment carries what ``lattice junctions`` prints
       (tests/junctions against Magic), and the study adds 132.3 fF on N2
       (benches/opamp/wiring.sp). Extracted 60.83 deg (fs_hot), in budget.
   * - 27
     - No primitive draws the generator's 1:8 pair, which has its resistor in
       one source. As two arrays in separate rings it would be unmatched, at
       about 1.2 % of IBIAS per mV of threshold mismatch.
     - medium
     - A pair primitive with a source port per device and unequal counts, in
       one dummy ring and guard ring, listed in the block's match file.
     - the matching check on the block, and the generator's rows of
       signoff/opamp.toml at every corner
     - built. ``sourcepair`` cell sourcepair_nlvt_w8000_l4000_nf1_r1_8_3x3
       passes sign-off, the ratio bench (at most 0.075 %) and the check, which
       fails it with a segment swapped either way. Both blocks place it, and
       the generator's rows hold extracted.
   * - 28
     - A current threshold cannot judge break-before-make. Two channels on
       the same rail pass no DC current, so a planted 2 ns overlap reads 0 ns
       at 100 uA. At 10 uA or less a correct decoder reads 0.11 to 0.24 ns
       at fs_hot from gate coupling.
     - high
     - A channel conducts while its nfet's VGS exceeds VTn or its pfet's VSG
       exceeds \|VTp\|, at its own terminals and that corner's thresholds.
       The current between opposite rails stays as a cross-check.
     - the break_before_make row of signoff/mux.toml at every corner, and a
       planted make-before-break patch, a same-rail change included, which
       must fail it
     - not built yet, the mux
   * - 29
     - The select bench tested near the rails only, where the error is least.
       lvt switches with p L = 2 um read 0.50 and 0.04 mV there but 1.07 mV
       at 0.78 V and fs_hot. L of 3 and 4 um give 1.04 and 1.02 mV.
     - high
     - The selected input is swept from VSS to VDD in steps of at most 10 mV,
       the others at each rail in turn, and a channel counts only if every
       point is within 1 mV. The switch must cut leakage against conductance,
       not only by length.
     - the select row of signoff/mux.toml at every corner over the swept
       input
     - not built yet, the mux
   * - 30
     - Standard-threshold switches leave the mux open at mid-supply, because
       VTn with body effect plus \|VTp\| exceeds VDD (98.5 kohm at tt and
       0.6 V, 69 Gohm at ss_cold and 0.735 V, 126 ohm near the rails).
     - high
     - Every switch keeps lvt devices, so every input passes at 1.08 V and
       -40 C. Standard-threshold devices may stand in parallel, and the
       decoder may use them.
     - the ron row of signoff/mux.toml printed at every corner over the swept
       input, and the select row's sweep
     - not built yet, the mux
   * - 31
     - The ac bench drove INP with INN at AC ground, so INN never loaded OUT.
       The follower's own loop gave 51.4 deg and 8.27 MHz at fs_hot where the
       bench read 59.1 deg and 8.61 MHz. A larger Rz did not help.
     - high
     - The ac bench reads the follower's loop gain by Tian's method, with the
       1 GH figures printed unjudged. The op amp is compensated again for the
       3 deg budget at fs_hot.
     - the phase_margin and unity_gain_freq rows of signoff/opamp.toml on
       the loop gain, tests/opamp/test_ac_bench.py, and the step overshoot of
       study/opamp/step.py against the phase margin at tt and fs_hot
     - built and signed off. The bench agrees with an ideal loop within
       0.005 deg and 0.11 %. Pair 16 × 5/1.2, Rz two 9 um strips. Extracted
       60.83 deg (fs_hot), 7.57 MHz (ss_hot) and 63.23 dB (sf_cold), at a cost
       of 1.29 dB. The 1 mV step overshoots 4.58 % at fs_hot.
   * - P1
     - Found in this project's runs. With Cc and Rz on OUT (finding 18's fix)
       the follower and the 2 pF load sit inside opamp_cd's Miller loop, and
       with the gallery wiring on N3 the loop gain rises above 0 dB again at
       25 to 35 MHz (+15.96 dB at ss_cold). The ac bench's first crossing
       hid it. The sign-off run read -115.96 deg and 125 to 365 mV of
       start-up error.
     - high
     - Cc and Rz return to M9's gate with Rz above 1/gm5, so that the zero
       lies in the left half plane and its lead makes up for the follower's
       pole. Three attempts
       kept Cc on OUT (recorded in "Op amp with the common-drain output",
       section Compensation).
     - the phase_margin row of signoff/opamp_cd.toml at every corner, and its
       fault cc_to_out, which returns Cc to OUT and must fail that row
     - built on the schematic. 64.24 deg at fs_hot, cc_to_out caught at
       -100.71 deg. A loop that crosses 0 dB again after a healthy first
       crossing still passes the bench (tests:ac_bench.second_crossing,
       listed).
   * - P2
     - Rows were stated with no source condition, yet 20 kohm in series with
       INP fails the phase margin at fs_hot.
     - medium
     - The notes and README name the ideal source.
     - runs listed under Runs in "Two-stage Miller op amp"
     - documented
   * - N1
     - The pfet_01v8_lvt pair coefficient is about 15 mV·um, not 12, so the
       first cut's offset sigma is 1.43 to 1.52 mV (gm3/gm1 about 0.5).
     - not counted
     - M3 and M4 are doubled toward 1.3 mV. A 40-sample sigma has about 11 %
       standard error, so the 2 mV limit sits about 3.5 of them above 1.4 mV.
     - the offset_sigma row of signoff/opamp.toml (40 samples at tt and
       1.08 V)
     - built. 1.169 mV extracted (mean -2.680 mV), 1.124 mV on the schematic
       (200 samples), with the pair of finding 31.
   * - N2
     - On the reference spreadsheet's own entries the sizing method gives
       92.0 dB for design 2 where 80 dB is printed, half the equation's W/L
       for M8, and 400 um² gate areas for design 2 where 100 um² is printed.
     - not counted
     - None. The method follows "Two-stage externally compensated op amp",
       section Design Strategy, and each cell it does not reproduce is a
       listed miss with its reason.
     - ``sheet_designs_cell_by_cell`` in tests/sizing_sheet.rs (all 64 cells,
       in ``make test-sizing`` in CI), which fails on an unlisted miss or a
       listed cell that matches
     - covered. 22 cells are listed as ``tests:sizing:`` rows in
       signoff/pending. Passed in the CI run at commit 09acab6.
