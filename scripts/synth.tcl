yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT)

read_liberty -lib $liberty
read_slang rtl/dsm_seq.sv --top dsm_seq
hierarchy -check -top dsm_seq
synth -top dsm_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_merge -share_all
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
insbuf -buf sg13g2_buf_2 A X
check -assert
stat -liberty $liberty
write_verilog -noattr $out/dsm_seq.v
write_json $out/dsm_seq.json
