.subckt ls_up VDDD VDDA VSS in out outb
* input inverter
M1 inb in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; drives one 4 um gate
M2 inb in VDDD VDDD sg13_lv_pmos w=1u l=0.13u ; twice the nmos for equal edges

* cross-coupled core
M3 na in VSS VSS sg13_hv_nmos w=4u l=0.45u ; only VDDD on the gate, so wide against the pmos load
M4 nb inb VSS VSS sg13_hv_nmos w=4u l=0.45u ; as M3
M5 na nb VDDA VDDA sg13_hv_pmos w=0.6u l=2u ; long, so 1.08 V on M3 still wins at 3.6 V
M6 nb na VDDA VDDA sg13_hv_pmos w=0.6u l=2u ; as M5

* default state with VDDD missing
* The pull-up acts on nb, the node that nothing holds when both inputs are low, so it never
* fights a conducting device and also restores a core left the wrong way when VDDD drops.
* It conducts only while in is low with VDDD up.
M7 nb VSS nw VDDA sg13_hv_pmos w=0.3u l=10u ; weak, about 2 uA while in is low
M8 nw VSS VDDA VDDA sg13_hv_pmos w=0.3u l=10u ; second half of the long pull-up
XC1 VDDA nb cap_cmim w=2.6u l=2.6u ; 10 fF lifts nb with a fast VDDA ramp against the output load

* outputs, read from nb only
M9 outb nb VSS VSS sg13_hv_nmos w=1u l=0.45u ; 100 fF load in about 1 ns
M10 outb nb VDDA VDDA sg13_hv_pmos w=2u l=0.45u ; twice the nmos for equal edges
M11 out outb VSS VSS sg13_hv_nmos w=1u l=0.45u ; as M9
M12 out outb VDDA VDDA sg13_hv_pmos w=2u l=0.45u ; as M10
.ends ls_up
