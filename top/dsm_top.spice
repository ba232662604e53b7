* vineyard-sigma macro: sequencer gate netlist and analog core
.subckt dsm_top VDDA VDDD VSS VIN VCM VREFP VREFN CLK PD DOUT READY
xseq VDDD VSS CLK PD d_lv clka_lv pda_lv rsta_lv READY DOUT dsm_seq
xcore VDDA VDDD VSS VIN VCM VREFP VREFN clka_lv pda_lv rsta_lv d_lv dsm_core

* estimated wire loads, 0.1 ff per um of route from the pins and between the domains
cw_clk CLK VSS 20f
cw_pd PD VSS 20f
cw_clkalv clka_lv VSS 20f
cw_pdalv pda_lv VSS 20f
cw_rstalv rsta_lv VSS 20f
cw_dlv d_lv VSS 20f
.ends dsm_top
