.subckt ota inp inn out ibias vdda vssa
r1 inp inn 1k
.ends
