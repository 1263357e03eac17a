* ratio bench: drain current shares of the gallery's matched groups

* MATCHED GROUPS
* Each group's gates and drains sit at one voltage, fed with 1 uA per segment. Each 0 V
* source is turned so that its device's drain current reads positive.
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

X5 da5 db5 dc5 g5 0 mirror_nlvt_w4000_l3000_nf1_r2_4_20_2x13
Vma5 g5 da5 0
Vmb5 g5 db5 0
Vmc5 g5 dc5 0
Ibias5 0 g5 26u

X6 da6 g6 db6 g6 vdd vdd idpair_plvt_w4000_l2000_nf1_2x8
Vma6 da6 g6 0
Vmb6 db6 g6 0
Ibias6 g6 0 16u

X7 da7 db7 g7 vdd mirror_plvt_w2000_l1000_nf1_r2_4_2x3
Vma7 da7 g7 0
Vmb7 db7 g7 0
Ibias7 g7 0 6u

X8 da8 g8 db8 g8 0 0 idpair_nlvt_w3000_l1000_nf1_2x4
Vma8 g8 da8 0
Vmb8 g8 db8 0
Ibias8 0 g8 8u

X9 da9 g9 db9 g9 vdd vdd ccpair_plvt_w5240_l3550_nf3_2x6
Vma9 da9 g9 0
Vmb9 db9 g9 0
Ibias9 g9 0 12u

X10 da10 g10 db10 g10 vdd vdd ccpair_plvt_w6420_l3400_nf1_2x6
Vma10 da10 g10 0
Vmb10 db10 g10 0
Ibias10 g10 0 12u

X11 da11 g11 db11 g11 0 0 ccpair_nlvt_w8000_l2000_nf3_4x4
Vma11 g11 da11 0
Vmb11 g11 db11 0
Ibias11 0 g11 16u

X12 da12 g12 db12 g12 0 0 ccpair_nlvt_w6050_l3660_nf2_2x8
Vma12 g12 da12 0
Vmb12 g12 db12 0
Ibias12 0 g12 16u

X13 da13 g13 db13 g13 vdd vdd ccpair_plvt_w2450_l1960_nf2_2x8
Vma13 da13 g13 0
Vmb13 db13 g13 0
Ibias13 g13 0 16u

X14 da14 g14 db14 g14 vdd vdd ccpair_plvt_w3040_l1910_nf2_2x8
Vma14 da14 g14 0
Vmb14 db14 g14 0
Ibias14 g14 0 16u

X15 da15 g15 db15 g15 vdd vdd idpair_plvt_w7130_l1500_nf1_4x4
Vma15 da15 g15 0
Vmb15 db15 g15 0
Ibias15 g15 0 16u

X16 da16 g16 db16 g16 0 0 ccpair_nlvt_w5000_l1200_nf1_4x8
Vma16 g16 da16 0
Vmb16 g16 db16 0
Ibias16 0 g16 32u

X17 da17 g17 db17 g17 vdd vdd ccpair_plvt_w4000_l2000_nf1_4x8
Vma17 da17 g17 0
Vmb17 db17 g17 0
Ibias17 g17 0 32u

X18 da18 db18 dc18 g18 0 mirror_nlvt_w4000_l3000_nf1_r4_8_40_4x13
Vma18 g18 da18 0
Vmb18 g18 db18 0
Vmc18 g18 dc18 0
Ibias18 0 g18 52u

* An array is a group of one device, so its drawn share is the whole group and its error
* reads zero by construction. It only shows that the extracted array conducts its 1 uA per
* segment from DA to S at a solvable operating point, so an open drain, gate or source
* voids the run. A short to the rail or a lost segment does not show here.
X19 da19 g19 vdd vdd array_plvt_w8000_l1000_nf1_2x4
Vma19 da19 g19 0
Ibias19 g19 0 8u

X20 da20 g20 0 0 array_nlvt_w20000_l20000_nf1_1x3
Vma20 g20 da20 0
Ibias20 0 g20 3u

* The source pairs' sources are tied to the rail here, outside the cells
X21 da21 g21 0 db21 g21 0 0 sourcepair_nlvt_w8000_l4000_nf1_r1_8_3x3
Vma21 g21 da21 0
Vmb21 g21 db21 0
Ibias21 0 g21 9u

X22 da22 g22 vdd db22 g22 vdd vdd sourcepair_plvt_w2000_l1000_nf1_r4_4_2x4
Vma22 da22 g22 0
Vmb22 db22 g22 0
Ibias22 g22 0 8u

* THE BIAS GENERATOR'S GROUPS
X23 da23 db23 dc23 g23 vdd mirror_plvt_w2000_l8000_nf1_r2_2_20_2x12
Vma23 da23 g23 0
Vmb23 db23 g23 0
Vmc23 dc23 g23 0
Ibias23 g23 0 24u

X24 da24 db24 g24 vdd mirror_plvt_w2000_l8000_nf1_r2_6_2x4
Vma24 da24 g24 0
Vmb24 db24 g24 0
Ibias24 g24 0 8u

X25 da25 db25 g25 0 mirror_nlvt_w1000_l2000_nf1_r2_4_2x3
Vma25 g25 da25 0
Vmb25 g25 db25 0
Ibias25 0 g25 6u

X26 da26 g26 0 0 array_nlvt_w8000_l4000_nf1_1x1
Vma26 g26 da26 0
Ibias26 0 g26 1u

X27 da27 g27 vdd vdd array_plvt_w2000_l4000_nf1_1x2
Vma27 da27 g27 0
Ibias27 g27 0 2u

X28 da28 g28 vdd vdd array_plvt_w420_l20000_nf1_1x1
Vma28 da28 g28 0
Ibias28 g28 0 1u

X29 da29 g29 0 0 array_nlvt_w420_l1000_nf1_1x1
Vma29 g29 da29 0
Ibias29 0 g29 1u

X30 da30 g30 0 0 array_nlvt_w10000_l10000_nf1_3x4
Vma30 g30 da30 0
Ibias30 0 g30 12u

* OPAMP_CD'S GROUPS
X31 da31 g31 db31 g31 0 0 ccpair_nlvt_w6000_l2000_nf1_2x12
Vma31 g31 da31 0
Vmb31 g31 db31 0
Ibias31 0 g31 24u

X32 da32 db32 dc32 de32 g32 0 mirror_nlvt_w4000_l3000_nf1_r4_12_12_24_4x13
Vma32 g32 da32 0
Vmb32 g32 db32 0
Vmc32 g32 dc32 0
Vme32 g32 de32 0
Ibias32 0 g32 52u

X33 da33 g33 vdd vdd array_plvt_w8000_l1000_nf1_1x2
Vma33 da33 g33 0
Ibias33 g33 0 2u

* OPAMP_CD'S NATIVE FOLLOWER, AND THE NATIVE DEVICE AT A SECOND BIN
X34 da34 g34 0 0 array_nvt_w4000_l500_nf1_2x2
Vma34 g34 da34 0
Ibias34 0 g34 4u

X35 da35 g35 0 0 array_nvt_w420_l800_nf1_1x1
Vma35 g35 da35 0
Ibias35 0 g35 1u

* SUPPLY
Vsupply vdd 0 {vdd}

.control
set num_threads=1
op

* DEVICES: drain current and segment count, grouped as X1 to X35
let current = vector(65)
let segments = vector(65)
let current[0] = i(vma1)
let current[1] = i(vmb1)
let current[2] = i(vma2)
let current[3] = i(vmb2)
let current[4] = i(vma3)
let current[5] = i(vmb3)
let current[6] = i(vma4)
let current[7] = i(vmb4)
let current[8] = i(vma5)
let current[9] = i(vmb5)
let current[10] = i(vmc5)
let current[11] = i(vma6)
let current[12] = i(vmb6)
let current[13] = i(vma7)
let current[14] = i(vmb7)
let current[15] = i(vma8)
let current[16] = i(vmb8)
let current[17] = i(vma9)
let current[18] = i(vmb9)
let current[19] = i(vma10)
let current[20] = i(vmb10)
let current[21] = i(vma11)
let current[22] = i(vmb11)
let current[23] = i(vma12)
let current[24] = i(vmb12)
let current[25] = i(vma13)
let current[26] = i(vmb13)
let current[27] = i(vma14)
let current[28] = i(vmb14)
let current[29] = i(vma15)
let current[30] = i(vmb15)
let current[31] = i(vma16)
let current[32] = i(vmb16)
let current[33] = i(vma17)
let current[34] = i(vmb17)
let current[35] = i(vma18)
let current[36] = i(vmb18)
let current[37] = i(vmc18)
let current[38] = i(vma19)
let current[39] = i(vma20)
let current[40] = i(vma21)
let current[41] = i(vmb21)
let current[42] = i(vma22)
let current[43] = i(vmb22)
let current[44] = i(vma23)
let current[45] = i(vmb23)
let current[46] = i(vmc23)
let current[47] = i(vma24)
let current[48] = i(vmb24)
let current[49] = i(vma25)
let current[50] = i(vmb25)
let current[51] = i(vma26)
let current[52] = i(vma27)
let current[53] = i(vma28)
let current[54] = i(vma29)
let current[55] = i(vma30)
let current[56] = i(vma31)
let current[57] = i(vmb31)
let current[58] = i(vma32)
let current[59] = i(vmb32)
let current[60] = i(vmc32)
let current[61] = i(vme32)
let current[62] = i(vma33)
let current[63] = i(vma34)
let current[64] = i(vma35)
let segments[0] = 8
let segments[1] = 8
let segments[2] = 8
let segments[3] = 8
let segments[4] = 4
let segments[5] = 4
let segments[6] = 4
let segments[7] = 4
let segments[8] = 2
let segments[9] = 4
let segments[10] = 20
let segments[11] = 8
let segments[12] = 8
let segments[13] = 2
let segments[14] = 4
let segments[15] = 4
let segments[16] = 4
let segments[17] = 6
let segments[18] = 6
let segments[19] = 6
let segments[20] = 6
let segments[21] = 8
let segments[22] = 8
let segments[23] = 8
let segments[24] = 8
let segments[25] = 8
let segments[26] = 8
let segments[27] = 8
let segments[28] = 8
let segments[29] = 8
let segments[30] = 8
let segments[31] = 16
let segments[32] = 16
let segments[33] = 16
let segments[34] = 16
let segments[35] = 4
let segments[36] = 8
let segments[37] = 40
let segments[38] = 8
let segments[39] = 3
let segments[40] = 1
let segments[41] = 8
let segments[42] = 4
let segments[43] = 4
let segments[44] = 2
let segments[45] = 2
let segments[46] = 20
let segments[47] = 2
let segments[48] = 6
let segments[49] = 2
let segments[50] = 4
let segments[51] = 1
let segments[52] = 2
let segments[53] = 1
let segments[54] = 1
let segments[55] = 12
let segments[56] = 12
let segments[57] = 12
let segments[58] = 4
let segments[59] = 12
let segments[60] = 12
let segments[61] = 24
let segments[62] = 2
let segments[63] = 4
let segments[64] = 1

* GROUP TOTALS, per device
let group_current = vector(65)
let group_segments = vector(65)
let group_current[0] = current[0] + current[1]
let group_current[1] = group_current[0]
let group_current[2] = current[2] + current[3]
let group_current[3] = group_current[2]
let group_current[4] = current[4] + current[5]
let group_current[5] = group_current[4]
let group_current[6] = current[6] + current[7]
let group_current[7] = group_current[6]
let group_current[8] = current[8] + current[9] + current[10]
let group_current[9] = group_current[8]
let group_current[10] = group_current[8]
let group_current[11] = current[11] + current[12]
let group_current[12] = group_current[11]
let group_current[13] = current[13] + current[14]
let group_current[14] = group_current[13]
let group_current[15] = current[15] + current[16]
let group_current[16] = group_current[15]
let group_current[17] = current[17] + current[18]
let group_current[18] = group_current[17]
let group_current[19] = current[19] + current[20]
let group_current[20] = group_current[19]
let group_current[21] = current[21] + current[22]
let group_current[22] = group_current[21]
let group_current[23] = current[23] + current[24]
let group_current[24] = group_current[23]
let group_current[25] = current[25] + current[26]
let group_current[26] = group_current[25]
let group_current[27] = current[27] + current[28]
let group_current[28] = group_current[27]
let group_current[29] = current[29] + current[30]
let group_current[30] = group_current[29]
let group_current[31] = current[31] + current[32]
let group_current[32] = group_current[31]
let group_current[33] = current[33] + current[34]
let group_current[34] = group_current[33]
let group_current[35] = current[35] + current[36] + current[37]
let group_current[36] = group_current[35]
let group_current[37] = group_current[35]
let group_current[38] = current[38]
let group_current[39] = current[39]
let group_current[40] = current[40] + current[41]
let group_current[41] = group_current[40]
let group_current[42] = current[42] + current[43]
let group_current[43] = group_current[42]
let group_current[44] = current[44] + current[45] + current[46]
let group_current[45] = group_current[44]
let group_current[46] = group_current[44]
let group_current[47] = current[47] + current[48]
let group_current[48] = group_current[47]
let group_current[49] = current[49] + current[50]
let group_current[50] = group_current[49]
let group_current[51] = current[51]
let group_current[52] = current[52]
let group_current[53] = current[53]
let group_current[54] = current[54]
let group_current[55] = current[55]
let group_current[56] = current[56] + current[57]
let group_current[57] = group_current[56]
let group_current[58] = current[58] + current[59] + current[60] + current[61]
let group_current[59] = group_current[58]
let group_current[60] = group_current[58]
let group_current[61] = group_current[58]
let group_current[62] = current[62]
let group_current[63] = current[63]
let group_current[64] = current[64]
let group_segments[0] = 16
let group_segments[1] = 16
let group_segments[2] = 16
let group_segments[3] = 16
let group_segments[4] = 8
let group_segments[5] = 8
let group_segments[6] = 8
let group_segments[7] = 8
let group_segments[8] = 26
let group_segments[9] = 26
let group_segments[10] = 26
let group_segments[11] = 16
let group_segments[12] = 16
let group_segments[13] = 6
let group_segments[14] = 6
let group_segments[15] = 8
let group_segments[16] = 8
let group_segments[17] = 12
let group_segments[18] = 12
let group_segments[19] = 12
let group_segments[20] = 12
let group_segments[21] = 16
let group_segments[22] = 16
let group_segments[23] = 16
let group_segments[24] = 16
let group_segments[25] = 16
let group_segments[26] = 16
let group_segments[27] = 16
let group_segments[28] = 16
let group_segments[29] = 16
let group_segments[30] = 16
let group_segments[31] = 32
let group_segments[32] = 32
let group_segments[33] = 32
let group_segments[34] = 32
let group_segments[35] = 52
let group_segments[36] = 52
let group_segments[37] = 52
let group_segments[38] = 8
let group_segments[39] = 3
let group_segments[40] = 9
let group_segments[41] = 9
let group_segments[42] = 8
let group_segments[43] = 8
let group_segments[44] = 24
let group_segments[45] = 24
let group_segments[46] = 24
let group_segments[47] = 8
let group_segments[48] = 8
let group_segments[49] = 6
let group_segments[50] = 6
let group_segments[51] = 1
let group_segments[52] = 2
let group_segments[53] = 1
let group_segments[54] = 1
let group_segments[55] = 12
let group_segments[56] = 24
let group_segments[57] = 24
let group_segments[58] = 52
let group_segments[59] = 52
let group_segments[60] = 52
let group_segments[61] = 52
let group_segments[62] = 2
let group_segments[63] = 4
let group_segments[64] = 1

* ERROR PER DEVICE
let error = 100 * abs(current / (group_current * segments / group_segments) - 1)
let segment_current = 1e6 * group_current / group_segments

* WORST OF EACH GROUP
let error_ccpair_nlvt_w6000_l2000_nf1_2x8_pct = vecmax(error[0,1])
let error_ccpair_plvt_w4000_l2000_nf1_2x8_pct = vecmax(error[2,3])
let error_ccpair_nlvt_w3000_l1000_nf1_2x4_pct = vecmax(error[4,5])
let error_ccpair_plvt_w2000_l1000_nf1_2x4_pct = vecmax(error[6,7])
let error_mirror_nlvt_w4000_l3000_nf1_r2_4_20_2x13_pct = vecmax(error[8,10])
let error_idpair_plvt_w4000_l2000_nf1_2x8_pct = vecmax(error[11,12])
let error_mirror_plvt_w2000_l1000_nf1_r2_4_2x3_pct = vecmax(error[13,14])
let error_idpair_nlvt_w3000_l1000_nf1_2x4_pct = vecmax(error[15,16])
let error_ccpair_plvt_w5240_l3550_nf3_2x6_pct = vecmax(error[17,18])
let error_ccpair_plvt_w6420_l3400_nf1_2x6_pct = vecmax(error[19,20])
let error_ccpair_nlvt_w8000_l2000_nf3_4x4_pct = vecmax(error[21,22])
let error_ccpair_nlvt_w6050_l3660_nf2_2x8_pct = vecmax(error[23,24])
let error_ccpair_plvt_w2450_l1960_nf2_2x8_pct = vecmax(error[25,26])
let error_ccpair_plvt_w3040_l1910_nf2_2x8_pct = vecmax(error[27,28])
let error_idpair_plvt_w7130_l1500_nf1_4x4_pct = vecmax(error[29,30])
let error_ccpair_nlvt_w5000_l1200_nf1_4x8_pct = vecmax(error[31,32])
let error_ccpair_plvt_w4000_l2000_nf1_4x8_pct = vecmax(error[33,34])
let error_mirror_nlvt_w4000_l3000_nf1_r4_8_40_4x13_pct = vecmax(error[35,37])
let error_array_plvt_w8000_l1000_nf1_2x4_pct = vecmax(error[38,38])
let error_array_nlvt_w20000_l20000_nf1_1x3_pct = vecmax(error[39,39])
let error_sourcepair_nlvt_w8000_l4000_nf1_r1_8_3x3_pct = vecmax(error[40,41])
let error_sourcepair_plvt_w2000_l1000_nf1_r4_4_2x4_pct = vecmax(error[42,43])
let error_mirror_plvt_w2000_l8000_nf1_r2_2_20_2x12_pct = vecmax(error[44,46])
let error_mirror_plvt_w2000_l8000_nf1_r2_6_2x4_pct = vecmax(error[47,48])
let error_mirror_nlvt_w1000_l2000_nf1_r2_4_2x3_pct = vecmax(error[49,50])
let error_array_nlvt_w8000_l4000_nf1_1x1_pct = vecmax(error[51,51])
let error_array_plvt_w2000_l4000_nf1_1x2_pct = vecmax(error[52,52])
let error_array_plvt_w420_l20000_nf1_1x1_pct = vecmax(error[53,53])
let error_array_nlvt_w420_l1000_nf1_1x1_pct = vecmax(error[54,54])
let error_array_nlvt_w10000_l10000_nf1_3x4_pct = vecmax(error[55,55])
let error_ccpair_nlvt_w6000_l2000_nf1_2x12_pct = vecmax(error[56,57])
let error_mirror_nlvt_w4000_l3000_nf1_r4_12_12_24_4x13_pct = vecmax(error[58,61])
let error_array_plvt_w8000_l1000_nf1_1x2_pct = vecmax(error[62,62])
let error_array_nvt_w4000_l500_nf1_2x2_pct = vecmax(error[63,63])
let error_array_nvt_w420_l800_nf1_1x1_pct = vecmax(error[64,64])
let worst_error_pct = vecmax(error)
let segment_current_min_ua = vecmin(segment_current)
let segment_current_max_ua = vecmax(segment_current)

print error_ccpair_nlvt_w6000_l2000_nf1_2x8_pct
print error_ccpair_plvt_w4000_l2000_nf1_2x8_pct
print error_ccpair_nlvt_w3000_l1000_nf1_2x4_pct
print error_ccpair_plvt_w2000_l1000_nf1_2x4_pct
print error_mirror_nlvt_w4000_l3000_nf1_r2_4_20_2x13_pct
print error_idpair_plvt_w4000_l2000_nf1_2x8_pct
print error_mirror_plvt_w2000_l1000_nf1_r2_4_2x3_pct
print error_idpair_nlvt_w3000_l1000_nf1_2x4_pct
print error_ccpair_plvt_w5240_l3550_nf3_2x6_pct
print error_ccpair_plvt_w6420_l3400_nf1_2x6_pct
print error_ccpair_nlvt_w8000_l2000_nf3_4x4_pct
print error_ccpair_nlvt_w6050_l3660_nf2_2x8_pct
print error_ccpair_plvt_w2450_l1960_nf2_2x8_pct
print error_ccpair_plvt_w3040_l1910_nf2_2x8_pct
print error_idpair_plvt_w7130_l1500_nf1_4x4_pct
print error_ccpair_nlvt_w5000_l1200_nf1_4x8_pct
print error_ccpair_plvt_w4000_l2000_nf1_4x8_pct
print error_mirror_nlvt_w4000_l3000_nf1_r4_8_40_4x13_pct
print error_array_plvt_w8000_l1000_nf1_2x4_pct
print error_array_nlvt_w20000_l20000_nf1_1x3_pct
print error_sourcepair_nlvt_w8000_l4000_nf1_r1_8_3x3_pct
print error_sourcepair_plvt_w2000_l1000_nf1_r4_4_2x4_pct
print error_mirror_plvt_w2000_l8000_nf1_r2_2_20_2x12_pct
print error_mirror_plvt_w2000_l8000_nf1_r2_6_2x4_pct
print error_mirror_nlvt_w1000_l2000_nf1_r2_4_2x3_pct
print error_array_nlvt_w8000_l4000_nf1_1x1_pct
print error_array_plvt_w2000_l4000_nf1_1x2_pct
print error_array_plvt_w420_l20000_nf1_1x1_pct
print error_array_nlvt_w420_l1000_nf1_1x1_pct
print error_array_nlvt_w10000_l10000_nf1_3x4_pct
print error_ccpair_nlvt_w6000_l2000_nf1_2x12_pct
print error_mirror_nlvt_w4000_l3000_nf1_r4_12_12_24_4x13_pct
print error_array_plvt_w8000_l1000_nf1_1x2_pct
print error_array_nvt_w4000_l500_nf1_2x2_pct
print error_array_nvt_w420_l800_nf1_1x1_pct
print worst_error_pct
print segment_current_min_ua
print segment_current_max_ua
.endc

.end
