* first integrator amplifier, two-stage miller
.subckt ota1 VDDA VSS inp inn out ib pda pdab

* bias mirror
Mpb ib ib VDDA VDDA sg13_hv_pmos w=28u l=2u ng=4 ; takes the 10 ua sunk by the bias cell
Mpm nb ib VDDA VDDA sg13_hv_pmos w=14u l=2u ng=2 ; half of ib, keeps the nmos reference branch small
Mnb nb nb VSS VSS sg13_hv_nmos w=4u l=2u ; 5 ua reference for the sinks

* first stage
M5 tail nb VSS VSS sg13_hv_nmos w=24u l=2u ng=4 ; 6 x reference, i5 = 30 ua
M1 mir inn tail VSS sg13_hv_nmos w=50u l=1u ng=8 ; 50 um2 for flicker, gm1 about 270 us in moderate inversion
M2 o1 inp tail VSS sg13_hv_nmos w=50u l=1u ng=8 ; matches m1
M3 mir mir VDDA VDDA sg13_hv_pmos w=30u l=1u ng=4 ; narrow enough to keep the mirror pole near 120 mhz
M4 o1 mir VDDA VDDA sg13_hv_pmos w=30u l=1u ng=4 ; matches m3

* second stage
M6 out o1 VDDA VDDA sg13_hv_pmos w=400u l=0.5u ng=40 ; gm6 about 2.2 ms, short to keep the o1 node light
M7 out nb VSS VSS sg13_hv_nmos w=128u l=2u ng=16 ; 32 x reference, i6 near 170 ua within the 220 ua budget
XRz o1 cz VSS rppd w=2u l=5.9u ; 800 ohm, about twice 1/gm6, moves the miller zero into the left half-plane
XCc cz out cap_cmim w=44.72u l=22.36u ; 1.5 pf, bottom plate on the low-impedance output, two squares to fit over the sink

* power-down clamps, small since they only hold nodes
Mpdib ib pdab VDDA VDDA sg13_hv_pmos w=2u l=0.45u
Mpdnb nb pda VSS VSS sg13_hv_nmos w=2u l=0.45u
Mpdo1 o1 pdab VDDA VDDA sg13_hv_pmos w=2u l=0.45u
Mpdout out pdab VDDA VDDA sg13_hv_pmos w=2u l=0.45u ; out rests at vdda, where the wide m6 leaks nothing

.ends ota1
