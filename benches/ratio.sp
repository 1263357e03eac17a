* ratio bench: drain current shares of the gallery's matched pairs

* MATCHED PAIRS
* Each 0 V source is turned so that its device's drain current reads positive.
X1 da1 g1 db1 g1 0 0 ccpair_nlvt_w6000_l2000_nf1_2x8
Vma1 g1 da1 0
Vmb1 g1 db1 0
Ibias1 0 g1 16u

X2 da2 g2 db2 g2 vdd vdd ccpair_plvt_w4000_l2000_nf1_2x8
Vma2 da2 g2 0
Vmb2 db2 g2 0
Ibias2 g2 0 16u

X3 da3 g3 db3 g3 0 0 ccpair_nlvt_w3000_l1000_nf1_2x4
Vma3 g3 da3 0
Vmb3 g3 db3 0
Ibias3 0 g3 8u

X4 da4 g4 db4 g4 vdd vdd ccpair_plvt_w2000_l1000_nf1_2x4
Vma4 da4 g4 0
Vmb4 db4 g4 0
Ibias4 g4 0 8u

* SUPPLY
Vsupply vdd 0 {vdd}

.control
set num_threads=1
op

* SEGMENTS OF X1 TO X4
let seg_a = vector(4)
let seg_b = vector(4)
let seg_a[0] = 8
let seg_b[0] = 8
let seg_a[1] = 8
let seg_b[1] = 8
let seg_a[2] = 4
let seg_b[2] = 4
let seg_a[3] = 4
let seg_b[3] = 4

* DRAIN CURRENTS
let current_a = vector(4)
let current_b = vector(4)
let current_a[0] = i(vma1)
let current_b[0] = i(vmb1)
let current_a[1] = i(vma2)
let current_b[1] = i(vmb2)
let current_a[2] = i(vma3)
let current_b[2] = i(vmb3)
let current_a[3] = i(vma4)
let current_b[3] = i(vmb4)

* ERROR PER GROUP
let total = current_a + current_b
let error_a = 100 * abs(current_a / (total * seg_a / (seg_a + seg_b)) - 1)
let error_b = 100 * abs(current_b / (total * seg_b / (seg_a + seg_b)) - 1)
* larger of A and B
let error = (error_a + error_b + abs(error_a - error_b)) / 2

* FIGURES
let error_ccpair_nlvt_w6000_l2000_nf1_2x8_pct = error[0]
let error_ccpair_plvt_w4000_l2000_nf1_2x8_pct = error[1]
let error_ccpair_nlvt_w3000_l1000_nf1_2x4_pct = error[2]
let error_ccpair_plvt_w2000_l1000_nf1_2x4_pct = error[3]
let worst_error_pct = vecmax(error)
let segment_current = 1e6 * total / (seg_a + seg_b)
let segment_current_min_ua = vecmin(segment_current)
let segment_current_max_ua = vecmax(segment_current)

print error_ccpair_nlvt_w6000_l2000_nf1_2x8_pct
print error_ccpair_plvt_w4000_l2000_nf1_2x8_pct
print error_ccpair_nlvt_w3000_l1000_nf1_2x4_pct
print error_ccpair_plvt_w2000_l1000_nf1_2x4_pct
print worst_error_pct
print segment_current_min_ua
print segment_current_max_ua
.endc

.end
