ota1 operating point and slew rate, unity-gain follower into 3 pf
.param vdd=3.3 vddd=1.2
.include ../cells/bias.spice
.include ../cells/ota1.spice

vdda vdda 0 {vdd}
vin ins 0 pwl(0 1.5 2u 1.5 2.001u 1.0 4u 1.0 4.001u 2.0)
rin ins inp 100
vpda pdadrv 0 0
rpda pdadrv pda 100
vpdab pdabdrv 0 {vdd}
rpdab pdabdrv pdab 100
* bias cell, its other output into a copy of the other amplifier's mirror diode
xbias vdda 0 pda pdab ib ibspare bias
xspare ibspare ibspare vdda vdda sg13_hv_pmos w=14u l=2u ng=2

x1 vdda 0 inp out out ib pda pdab ota1
cload out 0 3p

.control
save v(out) @n.x1.xm1.nsg13_hv_nmos[gm] @n.x1.xm6.nsg13_hv_pmos[gm] @n.x1.xm5.nsg13_hv_nmos[ids]
+ @n.x1.xm6.nsg13_hv_pmos[ids] @n.x1.xm6.nsg13_hv_pmos[cgg]
tran 1n 5u 0 2n
meas tran gm1 find @n.x1.xm1.nsg13_hv_nmos[gm] at=1.9u
meas tran gm6 find @n.x1.xm6.nsg13_hv_pmos[gm] at=1.9u
meas tran i5 find @n.x1.xm5.nsg13_hv_nmos[ids] at=1.9u
meas tran i6 find @n.x1.xm6.nsg13_hv_pmos[ids] at=1.9u
meas tran cgg6 find @n.x1.xm6.nsg13_hv_pmos[cgg] at=1.9u
let gm1_us = gm1*1e6
let gm6_ms = gm6*1e3
let i5_ua = abs(i5)*1e6
let i6_ua = abs(i6)*1e6
let cgg6_pf = abs(cgg6)*1e12
let gm6_per_gm1 = gm6/gm1
meas tran t20 when v(out)=1.2 rise=1 td=4u
meas tran t80 when v(out)=1.8 rise=1 td=4u
let slew_v_per_us = 0.6/(t80 - t20)*1e-6
print gm1_us gm6_ms i5_ua i6_ua cgg6_pf gm6_per_gm1 slew_v_per_us
.endc
.end
