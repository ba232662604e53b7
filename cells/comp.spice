.subckt comp VDDA VSS inp inn clk d db

* strongarm latch
M1 tail clk VSS VSS sg13_hv_nmos w=0.45u l=4u ; weak tail slows the decision to several ns, which keeps kickback into a 1 kohm source near 2 mv
M2 ap inp tail VSS sg13_hv_nmos w=4u l=2u ng=2 ; 8 um2 keeps the pair near 3.5 mv of offset sigma
M3 an inn tail VSS sg13_hv_nmos w=4u l=2u ng=2
M4 on op ap VSS sg13_hv_nmos w=2u l=1u ; latch offset is divided by the pair's gain
M5 op on an VSS sg13_hv_nmos w=2u l=1u
M6 on op VDDA VDDA sg13_hv_pmos w=2u l=1u
M7 op on VDDA VDDA sg13_hv_pmos w=2u l=1u

* reset while clk is low
M8 on clk VDDA VDDA sg13_hv_pmos w=1u l=0.45u ; small, reset has about 200 ns
M9 op clk VDDA VDDA sg13_hv_pmos w=1u l=0.45u
M10 ap clk VDDA VDDA sg13_hv_pmos w=1u l=0.45u
M11 an clk VDDA VDDA sg13_hv_pmos w=1u l=0.45u

* buffers keep the strongarm load the same whatever the latch holds
M12 onb on VDDA VDDA sg13_hv_pmos w=0.45u l=0.45u ; weak pull-up puts the threshold near 1.2 v, below the common-mode dip
M13 onb on VSS VSS sg13_hv_nmos w=1u l=0.45u
M14 opb op VDDA VDDA sg13_hv_pmos w=0.45u l=0.45u
M15 opb op VSS VSS sg13_hv_nmos w=1u l=0.45u

* nor sr latch, holds through phase 2
M16 d opb nd VDDA sg13_hv_pmos w=2u l=0.45u ; drives 20 ff in a few ns
M17 nd db VDDA VDDA sg13_hv_pmos w=2u l=0.45u
M18 d opb VSS VSS sg13_hv_nmos w=1u l=0.45u
M19 d db VSS VSS sg13_hv_nmos w=1u l=0.45u
M20 db onb ndb VDDA sg13_hv_pmos w=2u l=0.45u
M21 ndb d VDDA VDDA sg13_hv_pmos w=2u l=0.45u
M22 db onb VSS VSS sg13_hv_nmos w=1u l=0.45u
M23 db d VSS VSS sg13_hv_nmos w=1u l=0.45u

.ends comp
