comparator offset from a slow input ramp
.param vdd=3.3 vddd=1.2
.param vcm=1.5 span=40m period=390.625n
.param lsb=0.5m
.param tramp={2*span/lsb*period}

.include ../cells/comp.spice

vdda vdda_src 0 {vdd}
vsupply vdda_src vdda 0

* inp climbs lsb per clock from vcm - span to vcm + span
vinp inp_src 0 pwl(0 {vcm-span} {tramp} {vcm+span})
rinp inp_src inp 1k
vinn inn_src 0 {vcm}
rinn inn_src inn 100
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 189n {period})
rclk clk_src clk 100

x1 vdda 0 inp inn clk d db comp
cd d 0 20f
cdb db 0 20f

* ramp constants for the control block
vspan span 0 {span}
vslope slope 0 {2*span/tramp}
vperiod period 0 {period*1e9}

* 0.1 fF on every node carries the latch through a decision with almost no overdrive, where one mismatch
* sample stopped with "timestep too small" once comp was redrawn
.option cshunt=1e-16
.tran 1n {tramp+period} 0 5n
.save v(span) v(slope) v(period) v(d) v(vdda) i(vsupply)

.control
run
let span = v(span)[0]
let slope = v(slope)[0]
let tclk = v(period)[0]*1e-9
let tedge = 100.5e-9

* decisions happen at the rising clk edges, tedge + k tclk. the latch powers up
* undecided, so the search starts after two decisions.
let dmid = v(d) - 0.5*v(vdda)
let t_first_one = 0
let tskip = tedge + 2*tclk
meas tran t_first_one when dmid=0 rise=1 td=$&tskip
let k = floor((t_first_one - tedge)/tclk)
if k >= 2
  let offset_mv = (slope*(tedge + k*tclk) - span)*1e3
  echo "offset_mv = $&offset_mv"
else
  echo "offset_mv = failed"
end

let tstop = time[length(time)-1]
meas tran isupply avg i(vsupply) from=1e-6 to=$&tstop
let ivdda_ua = abs(isupply)*1e6
echo "ivdda_ua = $&ivdda_ua"
.endc
.end
