* int1_sc whose .ends is missing

.subckt int1_sc VDDA VSS vin vcm vrefp vrefn x1 v1 p1 p1b p1d p1db p2 p2b selp selpb seln selnb rst rstb
X0 x1 v1 cap_cmim l=18.26u w=18.26u
X1 top1 bot1 cap_cmim l=18.26u w=18.26u

.subckt int2_sc VDDA VSS v1 vcm vrefp vrefn x2 v2 p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb rst rstb
XCs2 top2 bots cap_cmim w=18.257u l=18.257u
XCr2 top2 botr cap_cmim w=12.91u l=12.91u
XCi2a x2 v2 cap_cmim w=18.257u l=18.257u
.ends int2_sc
