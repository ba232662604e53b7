pd_current: whole macro held in power-down with the clock running
.include ../build/dsm_seq.spice
.include ../top/dsm_core.spice
.include ../top/dsm_top.spice
.param vdd=3.3 vddd=1.2

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references and input
vcms vcms 0 1.5
rcm vcms vcm 100
vrps vrps 0 2.25
rrp vrps vrefp 100
vrns vrns 0 0.75
rrn vrns vrefn 100
vins vins 0 1.5
rin vins vin 1k

* clock running, pd high
vclks clks 0 pulse(0 {vddd} 195.3125n 1n 1n 194.3125n 390.625n)
rclk clks clk 100
vpds pds 0 {vddd}
rpd pds pd 100

xdut vdda vddd 0 vin vcm vrefp vrefn clk pd dout ready dsm_top
cdout dout 0 20f
cready ready 0 20f


.control
save i(vdda) i(vddd) @n.xdut.xcore.xbias.xm7.nsg13_hv_nmos[ids]
tran 1n 20u 0 10n
meas tran idda avg i(vdda) from=10u to=20u
meas tran iddd avg i(vddd) from=10u to=20u
meas tran istart avg @n.xdut.xcore.xbias.xm7.nsg13_hv_nmos[ids] from=10u to=20u
let ivdda_ua = abs(idda)*1e6
let ivddd_ua = abs(iddd)*1e6
let startup_branch_ua = abs(istart)*1e6
echo "ivdda_ua = $&ivdda_ua"
echo "ivddd_ua = $&ivddd_ua"
echo "startup_branch_ua = $&startup_branch_ua"
.endc
.end
