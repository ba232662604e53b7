* first integrator: sampling and integrating capacitors with their switches
.subckt int1_sc VDDA VSS vin vcm vrefp vrefn x1 v1 p1 p1b p1d p1db p2 p2b selp selpb seln selnb rst rstb

* cs1, two 0.5 pf units; top plate faces the summing node
XCs1a top1 bot1 cap_cmim w=18.26u l=18.26u ; 0.5 pf unit on the 5 nm drawing grid, 1 pf sets kt/c near 86 db below -6 dbfs
XCs1b top1 bot1 cap_cmim w=18.26u l=18.26u

* ci1, eight units, a1 = 1/4
XCi1a x1 v1 cap_cmim w=18.26u l=18.26u ; same unit as cs1 so the ratio tracks
XCi1b x1 v1 cap_cmim w=18.26u l=18.26u
XCi1c x1 v1 cap_cmim w=18.26u l=18.26u
XCi1d x1 v1 cap_cmim w=18.26u l=18.26u
XCi1e x1 v1 cap_cmim w=18.26u l=18.26u
XCi1f x1 v1 cap_cmim w=18.26u l=18.26u
XCi1g x1 v1 cap_cmim w=18.26u l=18.26u
XCi1h x1 v1 cap_cmim w=18.26u l=18.26u

* input sampling, bottom plate, p1d
Mvinn bot1 p1d vin VSS sg13_hv_nmos w=2u l=0.45u ; 2 kohm with the pmos, tau 2 ns on 1 pf
Mvinp bot1 p1db vin VDDA sg13_hv_pmos w=4u l=0.45u ; pmos twice as wide for equal conductance near vrefp

* reference, bottom plate, p2d and d
Mrefpn bot1 selp vrefp VSS sg13_hv_nmos w=2u l=0.45u ; weak alone at 2.25 v, the pmos carries vrefp
Mrefpp bot1 selpb vrefp VDDA sg13_hv_pmos w=4u l=0.45u
Mrefnn bot1 seln vrefn VSS sg13_hv_nmos w=2u l=0.45u
Mrefnp bot1 selnb vrefn VDDA sg13_hv_pmos w=4u l=0.45u ; weak alone at 0.75 v, the nmos carries vrefn

* top plate to vcm on p1, opens first
Mcmn top1 p1 vcm VSS sg13_hv_nmos w=2u l=0.45u ; both devices at vgs 1.8 v at vcm
Mcmp top1 p1b vcm VDDA sg13_hv_pmos w=4u l=0.45u

* top plate to the summing node on p2
Msumn top1 p2 x1 VSS sg13_hv_nmos w=2u l=0.45u
Msump top1 p2b x1 VDDA sg13_hv_pmos w=4u l=0.45u

* integrator reset across ci1
Mrstn x1 rst v1 VSS sg13_hv_nmos w=1u l=0.45u ; only needs to pull v1 to x1 within the 32 reset clocks
Mrstp x1 rstb v1 VDDA sg13_hv_pmos w=2u l=0.45u

.ends int1_sc
