ls_dn alone, propagation delay
.param vdd=3.3 vddd=1.2
.param tper=390.625n tclk=10n
.include ../cells/ls_dn.spice

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* comparator output, full VDDA swing with the edges of its sr latch
vsq sqv 0 pulse(0 {vdd} {tclk} 1n 1n {tper/2-1n} {tper})
rsq sqv in 100
xdut vddd 0 in out ls_dn
* one flip-flop input of the sequencer and the route
cout out 0 20f

.control
save in out
tran 0.1n 0.8u 0 0.5n
meas tran vtop max v(out)
meas tran vanalog max v(in)
let vhalf = vtop/2
let vin_half = vanalog/2
let tr = 390.625e-9
let tf = tr + 390.625e-9/2
meas tran tin when v(in)=$&vin_half rise=1 td=$&tr
meas tran tout when v(out)=$&vhalf rise=1 td=$&tr
let rise = tout - tin
meas tran tin when v(in)=$&vin_half fall=1 td=$&tf
meas tran tout when v(out)=$&vhalf fall=1 td=$&tf
let fall = tout - tin
let delay_ns = rise*1e9
if fall > rise
  let delay_ns = fall*1e9
end
print delay_ns
.endc
.end
