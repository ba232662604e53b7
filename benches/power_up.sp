power_up: whole macro powering up with pd high, either supply first
.include ../build/dsm_seq.spice
.include ../top/dsm_core.spice
.include ../top/dsm_top.spice
.param vdd=3.3 vddd=1.2
.param vddd_first=1 ramp_us=1

* schedule
* the second supply starts once the first has been in range for 1 us, so both are in range at tin
* whichever comes first. ramp_us stretches the vdda ramp alone
.param period=390.625n
.param tramp_a={ramp_us*1u}
.param ta0={vddd_first*2u}
.param td0={(1 - vddd_first)*(tramp_a + 1u)}
.param tin={tramp_a + 2u}
.param tedge={period/2 + ceil((tin + 1u - period/2)/period)*period}
.param tstop={tedge + 36*period}

* supplies
vdda vdda 0 pwl(0 0 {tramp_a} {vdd}) td={ta0}
vddd vddd 0 pwl(0 0 1u {vddd}) td={td0}

* references and input follow vdda, as from sources on the analog supply
vcms vcms 0 pwl(0 0 {tramp_a} 1.5) td={ta0}
rcm vcms vcm 100
vrps vrps 0 pwl(0 0 {tramp_a} 2.25) td={ta0}
rrp vrps vrefp 100
vrns vrns 0 pwl(0 0 {tramp_a} 0.75) td={ta0}
rrn vrns vrefn 100
vins vins 0 pwl(0 0 {tramp_a} 1.5) td={ta0}
rin vins vin 1k

* clock from the start, pd high with vddd and falling 1 ns after a rising clock edge
vclks clks 0 pulse(0 {vddd} {period/2} 1n 1n {period/2 - 1n} {period})
rclk clks clk 100
vpds pds 0 pwl(0 0 1u {vddd} {tedge + 1n - td0} {vddd} {tedge + 2n - td0} 0) td={td0}
rpd pds pd 100

xdut vdda vddd 0 vin vcm vrefp vrefn clk pd dout ready dsm_top
cdout dout 0 20f
cready ready 0 20f

* schedule for the measures
vsched_edge sched_edge 0 {tedge}
vsched_alone sched_alone 0 {(1 - vddd_first)*td0}
vsched_vddd sched_vddd 0 {vddd}

* reltol stays at the global 1e-4, because at 1e-3 the ss corner loses the timestep as the bias wakes
.save v(clk) v(pd) v(ready) i(vdda) v(sched_edge) v(sched_alone) v(sched_vddd)
.save v(xdut.xcore.pda) v(xdut.xcore.rst) v(xdut.xcore.clka)
.tran 1n {tstop} 0 10n uic

.control
run
let period = 390.625e-9
let edge = v(sched_edge)[0]
let alone = v(sched_alone)[0]
let vhalf = v(sched_vddd)[0]/2
let before = edge - 1e-6
let after = edge - period/4

* power-down before pd falls
meas tran ready_early_v max v(ready) from=0 to=$&edge
meas tran idda_pd avg i(vdda) from=$&before to=$&edge
let ivdda_pd_ua = abs(idda_pd)*1e6
echo "ivdda_pd_ua = $&ivdda_pd_ua"

* vdda alone, when it comes first: power-down, reset and a low clock
if alone > 0
  let settled = alone - 0.5e-6
  meas tran idda_alone avg i(vdda) from=$&settled to=$&alone
  let ivdda_alone_ua = abs(idda_alone)*1e6
  echo "ivdda_alone_ua = $&ivdda_alone_ua"
  meas tran pda_alone_v min v(xdut.xcore.pda) from=$&settled to=$&alone
  meas tran rst_alone_v min v(xdut.xcore.rst) from=$&settled to=$&alone
  meas tran clka_alone_v max v(xdut.xcore.clka) from=$&settled to=$&alone
end

* wake-up
let tready = -1
meas tran tclk when v(clk)=$&vhalf rise=1 td=$&after
meas tran tpd when v(pd)=$&vhalf fall=1 td=$&after
meas tran tready when v(ready)=$&vhalf rise=1 td=$&edge
if tready > 0
  let ready_edge = floor((tready - tclk)/period)
  echo "ready_edge = $&ready_edge"
  let pd_to_ready_us = (tready - tpd)*1e6
  echo "pd_to_ready_us = $&pd_to_ready_us"
else
  echo "ready_edge = failed"
  echo "pd_to_ready_us = failed"
end
.endc
.end
