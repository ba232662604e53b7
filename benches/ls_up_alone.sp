ls_up alone, propagation delay and the state with VDDD missing
.param vdd=3.3 vddd=1.2
.param tper=390.625n tclk=10n
.include ../cells/ls_up.spice

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* logic square wave through the sequencer's output resistance
vsq sqv 0 pulse(0 {vddd} {tclk} 1n 1n {tper/2-1n} {tper})
rsq sqv in 100
xdut vddd vdda 0 in out outb ls_up
* bias, amplifier clamps and the reset switches of both integrators with their route
cout out 0 100f
coutb outb 0 100f

* VDDD missing while VDDA ramps up in 1 us
vramp vdda_r 0 pwl(0 0 1u {vdd})
vzero vdd0 0 0
rnin vdd0 nin 100
xnsu vdd0 vdda_r 0 nin nsu nsub ls_up
cnsu nsu 0 100f
cnsub nsub 0 100f

* inputs-low state as the starting guess
.nodeset v(xdut.na)={vdd} v(xdut.nb)=0

.control
save in out nsu
tran 0.1n 1.2u 0 0.5n
meas tran vtop max v(out)
meas tran vlogic max v(in)
let vhalf = vtop/2
let vlow = vlogic/2
let tr = 390.625e-9
let tf = tr + 390.625e-9/2
meas tran tin when v(in)=$&vlow rise=1 td=$&tr
meas tran tout when v(out)=$&vhalf rise=1 td=$&tr
let rise = tout - tin
meas tran tin when v(in)=$&vlow fall=1 td=$&tf
meas tran tout when v(out)=$&vhalf fall=1 td=$&tf
let fall = tout - tin
let delay_ns = rise*1e9
if fall > rise
  let delay_ns = fall*1e9
end
meas tran nosupply_v find v(nsu) at=1.15u
print delay_ns nosupply_v
.endc
.end
