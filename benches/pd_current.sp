pd_current: whole macro held in power-down with the clock running
.include ../build/dsm_seq.spice
.include ../top/dsm_core.spice
.include ../top/dsm_top.spice
.param vdd=3.3 vddd=1.2
.param parked=0
.param period=390.625n
.param tfall={2.5*period + 1.5n}
.param tpark={7.5*period + 1.5n}

* supplies and references ramp up together from 0 V with pd high
* The operating point of the powered-down macro at 3.6 V and 125 C rests on nodes that only leakage defines,
* and ngspice failed to find it once comp was redrawn, so the run starts from the unpowered state instead.
.param tramp=200n
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddd})

* references and input
vcms vcms 0 pwl(0 0 {tramp} 1.5)
rcm vcms vcm 100
vrps vrps 0 pwl(0 0 {tramp} 2.25)
rrp vrps vrefp 100
vrns vrns 0 pwl(0 0 {tramp} 0.75)
rrn vrns vrefn 100
vins vins 0 pwl(0 0 {tramp} 1.5)
rin vins vin 1k

* clock running, pd high
* With parked set, pd falls 1 ns after a rising clock edge, the sequencer runs five clocks, and pd rises a
* quarter period after the next rising edge, from which CLK is held high.
vclkr clkr 0 pulse(0 {vddd} {period/2} 1n 1n {period/2 - 1n} {period})
bclks clks 0 v = ({parked} > 0.5 && time > {tpark}) ? {vddd} : v(clkr)
rclk clks clk 100
vpds pds 0 pwl(0 {vddd} {tfall} {vddd} {tfall + 1n} {vddd*(1 - parked)} {tpark + period/4} {vddd*(1 - parked)} {tpark + period/4 + 1n} {vddd})
rpd pds pd 100

xdut vdda vddd 0 vin vcm vrefp vrefn clk pd dout ready dsm_top
cdout dout 0 20f
cready ready 0 20f


.control
save i(vdda) i(vddd)
tran 1n 20u 0 10n
meas tran idda avg i(vdda) from=10u to=20u
meas tran iddd avg i(vddd) from=10u to=20u
let ivdda_ua = abs(idda)*1e6
let ivddd_ua = abs(iddd)*1e6
echo "ivdda_ua = $&ivdda_ua"
echo "ivddd_ua = $&ivddd_ua"
.endc
.end
