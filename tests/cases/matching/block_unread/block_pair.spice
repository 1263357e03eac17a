* the small n-channel pair placed in a block, with a global net that the check does not read
.global VSS
.subckt block_pair INP INN N1 N2 TAIL VSS
XP N1 INN N2 INP TAIL VSS ccpair_nlvt_w3000_l1000_nf1_2x4
.ends
