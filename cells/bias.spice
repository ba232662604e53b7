.subckt bias VDDA VSS pda pdab ib1 ib2

* beta multiplier
M1 n1 n1 VSS VSS sg13_hv_nmos w=5u l=4u ; 2.5 ua unit, long for matching and low output-drain sensitivity
M2 p n1 rs VSS sg13_hv_nmos w=20u l=4u ng=4 ; four units, k = 4
X1 rs VSS VSS rppd w=0.5u l=12.725u b=5 ; about 42 kohm, sets gm of the unit to 1/r; six stripes, 80 um with the bends
M3 n1 p VDDA VDDA sg13_hv_pmos w=4u l=4u ; 1:1 mirror, vsg about 1.1 v
M4 p p VDDA VDDA sg13_hv_pmos w=4u l=4u

* outputs
M5 ib1 n1 VSS VSS sg13_hv_nmos w=20u l=4u ng=4 ; four units, 10 ua
M6 ib2 n1 VSS VSS sg13_hv_nmos w=10u l=4u ng=2 ; two units, 5 ua

* start-up
* s rises through the weak m9 while the core is off and turns on the injector m7. once the core runs,
* m10 holds s near ground and only the 0.2 to 0.8 ua of the m9 stack flows.
M7 p s x VSS sg13_hv_nmos w=0.45u l=4u ; injector, long to hold its pull on p to 5 to 20 ua
M8 x pdab VSS VSS sg13_hv_nmos w=0.45u l=1u ; opens the injector path in power-down
* weak pull-up, switched off in power-down at its supply end
* Nine always-on 10 um devices carry the rest of the length, so that no node of the stack floats in power-down
* and no long gate moves when pda does. A single long device stopped the transient with "timestep too small"
* when pda rose, and a stack switched by pda on every gate stopped it when pda fell.
M9a s VSS s1 VDDA sg13_hv_pmos w=0.45u l=10u ; 0.45/100 um in all, 0.2 to 0.8 ua, in the longest lengths the model covers
M9b s1 VSS s2 VDDA sg13_hv_pmos w=0.45u l=10u
M9c s2 VSS s3 VDDA sg13_hv_pmos w=0.45u l=10u
M9d s3 VSS s4 VDDA sg13_hv_pmos w=0.45u l=10u
M9e s4 VSS s5 VDDA sg13_hv_pmos w=0.45u l=10u
M9f s5 VSS s6 VDDA sg13_hv_pmos w=0.45u l=10u
M9g s6 VSS s7 VDDA sg13_hv_pmos w=0.45u l=10u
M9h s7 VSS s8 VDDA sg13_hv_pmos w=0.45u l=10u
M9i s8 VSS s9 VDDA sg13_hv_pmos w=0.45u l=10u
M9j s9 pda VDDA VDDA sg13_hv_pmos w=0.45u l=10u ; the switch
M10 s n1 VSS VSS sg13_hv_nmos w=5u l=4u ; one unit, outruns the m9 stack about five times

* power-down clamps
M11 s pda VSS VSS sg13_hv_nmos w=0.45u l=1u ; holds s at its started level
M12 p pdab VDDA VDDA sg13_hv_pmos w=0.45u l=1u
M13 n1 pda VSS VSS sg13_hv_nmos w=0.45u l=1u

.ends bias
