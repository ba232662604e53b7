* dsm_seq as its gate netlist co-simulated in icarus, in place of build/dsm_seq.spice
* The deck supplies the models seq_logic (d_cosim), seq_in (adc_bridge), seq_out_low and seq_out_high
* (dac_bridge, resting low or high while undefined), the parameters r_clka, r_pda, r_rsta, r_ready and r_dout
* (drive resistance of each output's kit cell) and c_clk, c_pd and c_d (pin capacitance of each input).
.subckt dsm_seq VDDD VSS clk pd d_lv clka_lv pda_lv rsta_lv ready dout

* logic
ain [d_lv pd clk] [dig_d dig_pd dig_clk] seq_in
aseq [dig_d dig_pd dig_clk] [dig_dout dig_ready dig_rsta dig_pda dig_clka] seq_logic
alow [dig_clka dig_ready dig_dout] [drv_clka drv_ready drv_dout] seq_out_low
ahigh [dig_pda dig_rsta] [drv_pda drv_rsta] seq_out_high

* output drive of the kit cells
rclka drv_clka clka_lv {r_clka}
rpda drv_pda pda_lv {r_pda}
rrsta drv_rsta rsta_lv {r_rsta}
rready drv_ready ready {r_ready}
rdout drv_dout dout {r_dout}

* input pins of the kit cells
cpin_clk clk VSS {c_clk}
cpin_pd pd VSS {c_pd}
cpin_d d_lv VSS {c_d}
.ends dsm_seq
