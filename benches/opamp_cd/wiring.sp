* opamp_cd wiring for the benches, written by study/opamp/wiring.py from the extracted gallery cells at the
* opamp_cd's sizes and a block route estimate. The benches name the opamp_cd's OUT out, INP inp and VDD vdd.

* ROUTE
Croute_n1 x1.n1 0 12.01f
Croute_n2 x1.n2 0 20.02f
Croute_n3 x1.n3 0 16.01f
Croute_tail x1.tail 0 8.01f
Croute_nbias x1.nbias 0 12.01f
Croute_z x1.z 0 4.00f

* CELLS
Cwire_n1_0 x1.n1 0 12.20f
Cwire_n1_inp x1.n1 inp 0.77f
Cwire_n1_vdd x1.n1 vdd 64.97f
Cwire_n1_n2 x1.n1 x1.n2 30.04f
Cwire_n1_tail x1.n1 x1.tail 12.64f
Cwire_n2_0 x1.n2 0 4.02f
Cwire_n2_inp x1.n2 inp 5.50f
Cwire_n2_vdd x1.n2 vdd 31.94f
Cwire_n2_n3 x1.n2 x1.n3 0.94f
Cwire_n2_tail x1.n2 x1.tail 21.48f
Cwire_n3_0 x1.n3 0 31.98f
Cwire_n3_out x1.n3 out 27.01f
Cwire_n3_vdd x1.n3 vdd 5.66f
Cwire_n3_nbias x1.n3 x1.nbias 5.10f
Cwire_n3_tail x1.n3 x1.tail 23.80f
Cwire_n3_z x1.n3 x1.z 67.87f
Cwire_nbias_0 x1.nbias 0 94.08f
Cwire_nbias_out x1.nbias out 11.27f
Cwire_nbias_tail x1.nbias x1.tail 23.60f
Cwire_tail_0 x1.tail 0 34.17f
Cwire_tail_inp x1.tail inp 5.44f
Cwire_tail_out x1.tail out 1.45f
Cwire_z_0 x1.z 0 4.00f
