* int1_sc alone, int2_sc missing

.subckt int1_sc VDDA VSS vin vcm vrefp vrefn x1 v1 p1 p1b p1d p1db p2 p2b selp selpb seln selnb rst rstb
X0 x1 v1 cap_cmim l=18.26u w=18.26u
X1 top1 bot1 cap_cmim l=18.26u w=18.26u
X2 VSS VSS cap_cmim l=18.26u w=18.26u
.ends int1_sc
