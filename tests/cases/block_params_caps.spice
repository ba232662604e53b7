* integrators for the capacitor reader: int1_sc as an extraction lists it, int2_sc as drawn in its schematic

.subckt int1_sc VDDA VSS vin vcm vrefp vrefn x1 v1 p1 p1b p1d p1db p2 p2b selp selpb seln selnb rst rstb
X0 x1 v1 cap_cmim l=18.26u w=18.26u
X1 VSS VSS cap_cmim l=18.26u w=18.26u
X2 x1 p2b top1 VDDA sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.45u
X3 v1 x1 cap_cmim l=18.26u w=18.26u
X4 top1 bot1 cap_cmim l=18.26u
+ w=18.26u
X5 VSS VSS cap_cmim l=18.26u w=18.26u
X6 x1 v1 cap_cmim l=18.26u w=18.26u
X7 bot1 top1 cap_cmim l=18.26u w=18.26u
X8 x1 v1 cap_cmim l=1.826e-05 w=1.826e-05
X9 vss vss cap_cmim l=18.26u w=18.26u
X10 top1 p2 x1 VSS sg13_hv_nmos w=2u l=0.45u
Cw0 VSS x1 2.0e-14
Cw1 v1 x1 15f
Cw2 top1 bot1 1e-15
Cw3 x1 top1 5e-15
.ends int1_sc

* other cells between them
.subckt bias VDDA VSS pda pdab ib1 ib2
X1 rs VSS VSS rppd w=0.5u l=80u
.ends bias

.subckt int2_sc VDDA VSS v1 vcm vrefp vrefn x2 v2 p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb rst rstb
XCs2 top2 bots cap_cmim w=18.257u l=18.257u ; 0.5 pf unit
XCr2 top2 botr cap_cmim w=12.91u l=12.91u
XCi2a x2 v2 cap_cmim w=18.257u l=18.257u
XCi2b x2 v2 cap_cmim w=18.257u l=18.257u
XMv1n bots p1d v1 VSS sg13_hv_nmos w=1u l=0.45u
.ends int2_sc
