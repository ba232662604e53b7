* second integrator amplifier, ota1 at half width and current, in half the fingers
.subckt ota2 VDDA VSS inp inn out ib pda pdab

* bias mirror
Mpb ib ib VDDA VDDA sg13_hv_pmos w=14u l=2u ng=2 ; takes the 5 ua sunk by the bias cell
Mpm nb ib VDDA VDDA sg13_hv_pmos w=7u l=2u
Mnb nb nb VSS VSS sg13_hv_nmos w=2u l=2u ; 2.5 ua reference for the sinks

* first stage
M5 tail nb VSS VSS sg13_hv_nmos w=12u l=2u ng=2 ; i5 = 15 ua
M1 mir inn tail VSS sg13_hv_nmos w=25u l=1u ng=4
M2 o1 inp tail VSS sg13_hv_nmos w=25u l=1u ng=4
M3 mir mir VDDA VDDA sg13_hv_pmos w=15u l=1u ng=2
M4 o1 mir VDDA VDDA sg13_hv_pmos w=15u l=1u ng=2

* second stage
M6 out o1 VDDA VDDA sg13_hv_pmos w=200u l=0.5u ng=20
M7 out nb VSS VSS sg13_hv_nmos w=64u l=2u ng=8 ; i6 near 85 ua
XRz o1 cz VSS rppd w=1u l=5.9u ; twice the ota1 value, since gm6 and cc are halved
XCc cz out cap_cmim w=22.36u l=22.36u ; 0.75 pf

* power-down clamps, small since they only hold nodes
Mpdib ib pdab VDDA VDDA sg13_hv_pmos w=1u l=0.45u
Mpdnb nb pda VSS VSS sg13_hv_nmos w=1u l=0.45u
Mpdo1 o1 pdab VDDA VDDA sg13_hv_pmos w=1u l=0.45u
Mpdout out pdab VDDA VDDA sg13_hv_pmos w=1u l=0.45u

.ends ota2
