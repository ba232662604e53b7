kit square-law parameters of the hv devices
.param vdd=3.3 vddd=1.2

* nmos w 10 um, l 1 um
vdn10 dn10 0 1.5
vgn10 gn10 0 1.0
xmn10 dn10 gn10 0 0 sg13_hv_nmos w=10u l=1u
vdn11 dn11 0 1.5
vgn11 gn11 0 1.2
xmn11 dn11 gn11 0 0 sg13_hv_nmos w=10u l=1u
vdn12 dn12 0 2.5
vgn12 gn12 0 1.2
xmn12 dn12 gn12 0 0 sg13_hv_nmos w=10u l=1u

* nmos w 10 um, l 2 um
vdn20 dn20 0 1.5
vgn20 gn20 0 1.0
xmn20 dn20 gn20 0 0 sg13_hv_nmos w=10u l=2u
vdn21 dn21 0 1.5
vgn21 gn21 0 1.2
xmn21 dn21 gn21 0 0 sg13_hv_nmos w=10u l=2u
vdn22 dn22 0 2.5
vgn22 gn22 0 1.2
xmn22 dn22 gn22 0 0 sg13_hv_nmos w=10u l=2u

* pmos w 10 um, l 0.5 um
vdp0p50 dp0p50 0 {vdd-1.5}
vgp0p50 gp0p50 0 {vdd-1.1}
xmp0p50 dp0p50 gp0p50 vdda vdda sg13_hv_pmos w=10u l=0.5u
vdp0p51 dp0p51 0 {vdd-1.5}
vgp0p51 gp0p51 0 {vdd-1.3}
xmp0p51 dp0p51 gp0p51 vdda vdda sg13_hv_pmos w=10u l=0.5u
vdp0p52 dp0p52 0 {vdd-2.5}
vgp0p52 gp0p52 0 {vdd-1.3}
xmp0p52 dp0p52 gp0p52 vdda vdda sg13_hv_pmos w=10u l=0.5u

* pmos w 10 um, l 1 um
vdp10 dp10 0 {vdd-1.5}
vgp10 gp10 0 {vdd-1.1}
xmp10 dp10 gp10 vdda vdda sg13_hv_pmos w=10u l=1u
vdp11 dp11 0 {vdd-1.5}
vgp11 gp11 0 {vdd-1.3}
xmp11 dp11 gp11 vdda vdda sg13_hv_pmos w=10u l=1u
vdp12 dp12 0 {vdd-2.5}
vgp12 gp12 0 {vdd-1.3}
xmp12 dp12 gp12 vdda vdda sg13_hv_pmos w=10u l=1u

* pmos w 10 um, l 2 um
vdp20 dp20 0 {vdd-1.5}
vgp20 gp20 0 {vdd-1.1}
xmp20 dp20 gp20 vdda vdda sg13_hv_pmos w=10u l=2u
vdp21 dp21 0 {vdd-1.5}
vgp21 gp21 0 {vdd-1.3}
xmp21 dp21 gp21 vdda vdda sg13_hv_pmos w=10u l=2u
vdp22 dp22 0 {vdd-2.5}
vgp22 gp22 0 {vdd-1.3}
xmp22 dp22 gp22 vdda vdda sg13_hv_pmos w=10u l=2u

vdda vdda 0 {vdd}

* square law through two gate voltages at |vds| 1.5 v, lambda from |vds| 1.5 v to 2.5 v
.control
op
let i1 = abs(i(vdn10))
let i2 = abs(i(vdn11))
let i3 = abs(i(vdn12))
let lambda = (i3 - i2)/(i2*2.5 - i3*1.5)
let slope = (sqrt(i2) - sqrt(i1))/0.2
let vth_n1 = 1.0 - sqrt(i1)/slope
let kp_n1_ua = 1e6*2*slope*slope*1/10/(1 + lambda*1.5)
let lambda_n1 = lambda
print vth_n1 kp_n1_ua lambda_n1

let i1 = abs(i(vdn20))
let i2 = abs(i(vdn21))
let i3 = abs(i(vdn22))
let lambda = (i3 - i2)/(i2*2.5 - i3*1.5)
let slope = (sqrt(i2) - sqrt(i1))/0.2
let vth_n2 = 1.0 - sqrt(i1)/slope
let kp_n2_ua = 1e6*2*slope*slope*2/10/(1 + lambda*1.5)
let lambda_n2 = lambda
print vth_n2 kp_n2_ua lambda_n2

let i1 = abs(i(vdp0p50))
let i2 = abs(i(vdp0p51))
let i3 = abs(i(vdp0p52))
let lambda = (i3 - i2)/(i2*2.5 - i3*1.5)
let slope = (sqrt(i2) - sqrt(i1))/0.2
let vth_p0p5 = 1.1 - sqrt(i1)/slope
let kp_p0p5_ua = 1e6*2*slope*slope*0.5/10/(1 + lambda*1.5)
let lambda_p0p5 = lambda
print vth_p0p5 kp_p0p5_ua lambda_p0p5

let i1 = abs(i(vdp10))
let i2 = abs(i(vdp11))
let i3 = abs(i(vdp12))
let lambda = (i3 - i2)/(i2*2.5 - i3*1.5)
let slope = (sqrt(i2) - sqrt(i1))/0.2
let vth_p1 = 1.1 - sqrt(i1)/slope
let kp_p1_ua = 1e6*2*slope*slope*1/10/(1 + lambda*1.5)
let lambda_p1 = lambda
print vth_p1 kp_p1_ua lambda_p1

let i1 = abs(i(vdp20))
let i2 = abs(i(vdp21))
let i3 = abs(i(vdp22))
let lambda = (i3 - i2)/(i2*2.5 - i3*1.5)
let slope = (sqrt(i2) - sqrt(i1))/0.2
let vth_p2 = 1.1 - sqrt(i1)/slope
let kp_p2_ua = 1e6*2*slope*slope*2/10/(1 + lambda*1.5)
let lambda_p2 = lambda
print vth_p2 kp_p2_ua lambda_p2

.endc
.end
