* analog core: bias, two integrators, comparator, clock generator and level shifters
.subckt dsm_core VDDA VDDD VSS vin vcm vrefp vrefn clka_lv pda_lv rsta_lv d_lv

* level shifters
xlsclk VDDD VDDA VSS clka_lv clka clkab ls_up_clk
xlspd VDDD VDDA VSS pda_lv pda pdab ls_up
xlsrst VDDD VDDA VSS rsta_lv rst rstb ls_up
xlsd VDDD VSS d d_lv ls_dn

* bias and amplifiers
xbias VDDA VSS pda pdab ib1 ib2 bias
xota1 VDDA VSS vcm x1 v1 ib1 pda pdab ota1
xota2 VDDA VSS vcm x2 v2 ib2 pda pdab ota2

* integrators
xint1 VDDA VSS vin vcm vrefp vrefn x1 v1 p1 p1b p1d p1db p2 p2b selp selpb seln selnb rst rstb int1_sc
xint2 VDDA VSS v1 vcm vrefp vrefn x2 v2 p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb rst rstb int2_sc

* quantizer and phases
xcomp VDDA VSS v2 vcm_comp p1 d db comp
xclk VDDA VSS clka d db p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb clkgen

* quiet copy of vcm for the comparator
* The top plates kick vcm through its source by up to 40 mV for a few ns at the edge that fires the comparator.
* 0.5 us is long against that kick and short against the 12.5 us of the reset clocks.
XRcomp vcm vcm_comp VSS rppd w=0.5u l=20u b=11 ; 127 kohm, twelve stripes, 248 um with the bends
XCcomp vcm_comp VSS cap_cmim w=51.6u l=51.6u ; 4 pf, the comparator's 30 fc of kickback is 8 mv, 3 mv at the next edge

* estimated wire loads, 0.1 ff per um of route
cw_p1 p1 VSS 30f
cw_p1b p1b VSS 30f
cw_p1d p1d VSS 30f
cw_p1db p1db VSS 30f
cw_p2 p2 VSS 30f
cw_p2b p2b VSS 30f
cw_p2d p2d VSS 20f
cw_p2db p2db VSS 20f
cw_selp selp VSS 25f
cw_selpb selpb VSS 25f
cw_seln seln VSS 25f
cw_selnb selnb VSS 25f
cw_x1 x1 VSS 5f
cw_v1 v1 VSS 15f
cw_x2 x2 VSS 5f
cw_v2 v2 VSS 10f
cw_vin vin VSS 20f
cw_vcm vcm VSS 40f
cw_vcm_comp vcm_comp VSS 5f
cw_vrefp vrefp VSS 30f
cw_vrefn vrefn VSS 30f
cw_ib1 ib1 VSS 10f
cw_ib2 ib2 VSS 15f
cw_pda pda VSS 30f
cw_pdab pdab VSS 30f
cw_rst rst VSS 30f
cw_rstb rstb VSS 30f
cw_d d VSS 10f
cw_db db VSS 10f
cw_clka clka VSS 10f

.ends dsm_core
