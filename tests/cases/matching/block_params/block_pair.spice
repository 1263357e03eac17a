* the small n-channel pair placed in a block as two halves, sized by parameters
.param wseg=3 lseg='wseg / 3'

.subckt block_pair INP INN N1 N2 TAIL VSS
XA N1 INN TAIL VSS half w={wseg}
XB N2 INP TAIL VSS half
+ w = 'wseg'
.ends
