.subckt ls_dn VDDD VSS in out
* Both stages run from VDDD. The first gate takes the full VDDA swing, which the hv oxide allows,
* and its pmos is off while in is high because the gate then sits above VDDD.
M1 mid in VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; full VDDA drive on the gate
M2 mid in VDDD VDDD sg13_hv_pmos w=2u l=0.45u ; wide, only VDDD of gate drive
M3 out mid VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; one flip-flop input and route
M4 out mid VDDD VDDD sg13_hv_pmos w=2u l=0.45u ; wide, only VDDD of gate drive
.ends ls_dn
