* second integrator: input, reference and integrating capacitors with their switches
.subckt int2_sc VDDA VSS v1 vcm vrefp vrefn x2 v2 p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb rst rstb

* capacitors; cs2 and cr2 share their top-plate node and switches
XCs2a top2 bots cap_cmim w=12.91u l=12.91u ; 0.25 pf unit on the 5 nm grid, every capacitor built from it so the ratios track
XCs2b top2 bots cap_cmim w=12.91u l=12.91u ; two units, a2 = cs2/ci2 = 1/2
XCr2 top2 botr cap_cmim w=12.91u l=12.91u ; one unit, a2 b2 = cr2/ci2 = 1/4
XCi2a x2 v2 cap_cmim w=12.91u l=12.91u ; four units, 1 pf
XCi2b x2 v2 cap_cmim w=12.91u l=12.91u
XCi2c x2 v2 cap_cmim w=12.91u l=12.91u
XCi2d x2 v2 cap_cmim w=12.91u l=12.91u

* cs2 samples v1 on p1d, returns to vcm on p2d
Mv1n bots p1d v1 VSS sg13_hv_nmos w=1u l=0.45u ; 0.5 pf needs half the conductance of the first stage
Mv1p bots p1db v1 VDDA sg13_hv_pmos w=2u l=0.45u
Mscmn bots p2d vcm VSS sg13_hv_nmos w=1u l=0.45u
Mscmp bots p2db vcm VDDA sg13_hv_pmos w=2u l=0.45u

* cr2 sits at vcm on p1d, takes the reference on p2d and d
Mrcmn botr p1d vcm VSS sg13_hv_nmos w=1u l=0.45u
Mrcmp botr p1db vcm VDDA sg13_hv_pmos w=2u l=0.45u
Mrefpn botr selp vrefp VSS sg13_hv_nmos w=1u l=0.45u
Mrefpp botr selpb vrefp VDDA sg13_hv_pmos w=2u l=0.45u
Mrefnn botr seln vrefn VSS sg13_hv_nmos w=1u l=0.45u
Mrefnp botr selnb vrefn VDDA sg13_hv_pmos w=2u l=0.45u

* top plates to vcm on p1, opens first
Mcmn top2 p1 vcm VSS sg13_hv_nmos w=2u l=0.45u ; carries the charge of both capacitors
Mcmp top2 p1b vcm VDDA sg13_hv_pmos w=4u l=0.45u

* top plates to the summing node on p2
Msumn top2 p2 x2 VSS sg13_hv_nmos w=2u l=0.45u
Msump top2 p2b x2 VDDA sg13_hv_pmos w=4u l=0.45u

* integrator reset across ci2
Mrstn x2 rst v2 VSS sg13_hv_nmos w=1u l=0.45u
Mrstp x2 rstb v2 VDDA sg13_hv_pmos w=2u l=0.45u

.ends int2_sc
