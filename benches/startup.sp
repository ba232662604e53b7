bias start-up on a vdda ramp
.param vdd=3.3 vddd=1.2
.param ramp_us=1
.param tstop={(ramp_us+20)*1u}

.include ../cells/bias.spice

vdda vdda 0 pwl(0 0 {ramp_us*1u} {vdd})
vramp ramp_us 0 {ramp_us}
vpda pda_src 0 0
rpda pda_src pda 100
vpdab pdab_src 0 pwl(0 0 {ramp_us*1u} {vdd})
rpdab pdab_src pdab 100

x1 vdda 0 pda pdab ib1 ib2 bias

* ib1 and ib2 into the mirror diodes of ota1 and ota2
xl1 d1 d1 vdda vdda sg13_hv_pmos w=28u l=2u ng=2
vm1 d1 ib1 0
xl2 d2 d2 vdda vdda sg13_hv_pmos w=14u l=2u ng=2
vm2 d2 ib2 0

.tran 5n {tstop} 0 20n
.save v(ramp_us) v(ib1) i(vm1) i(vm2) i(vdda)

.control
run
let ramp = v(ramp_us)[0]*1e-6
let last = length(time) - 1
let final = v(ib1)[last]
let ib1_ua = abs(i(vm1)[last])*1e6
echo "ib1_ua = $&ib1_ua"
let ib2_ua = abs(i(vm2)[last])*1e6
echo "ib2_ua = $&ib2_ua"
let ivdda_ua = abs(i(vdda)[last])*1e6
echo "ivdda_ua = $&ivdda_ua"
if ib1_ua >= 5 and ib1_ua <= 20
  let dev = abs(v(ib1) - final)
  meas tran t_enter when dev=0.01 cross=last
  let settle_us = (t_enter - ramp)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
else
  echo "settle_us = failed"
end
.endc
.end
