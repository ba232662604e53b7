int2_sc coefficients a2 and a2 b2 from the charge into the summing node
.include ../cells/int2_sc.spice
* the phase generator, its shifter and the first integrator stay schematic
.include int2_charge_cells.spice
.param vdd=3.3 vddd=1.2
.param tper=390.625n tclk=10n tshift=1n
.param vcm=1.5 vspan=1.5 dv1=0.5 dv2=0.5
.csparam tper={tper} tclk={tclk} vspan={vspan} dv1={dv1} dv2={dv2}

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* references as the macro's, through their source impedance
vcmsrc cmv 0 {vcm}
rcm cmv vcm 100
vrpsrc rpv 0 {vcm+vspan/2}
rrefp rpv vrefp 100
vrnsrc rnv 0 {vcm-vspan/2}
rrefn rnv vrefn 100

* v1 at vcm, then vcm + dv1 from clock 9 and vcm - dv1 from clock 12, each step in phase 2 of the clock before
vv1 v1 0 pwl(0 {vcm}
+ {tclk+8.75*tper} {vcm} {tclk+8.75*tper+5n} {vcm+dv1}
+ {tclk+11.75*tper} {vcm+dv1} {tclk+11.75*tper+5n} {vcm-dv1})

* summing node held at vcm; v2 steps by dv2 in phase 2 of clock 7, while the top plates are on x2
vx2 x2 0 {vcm}
vv2 v2 0 pwl(0 {vcm} {tclk+7.62*tper} {vcm} {tclk+7.62*tper+5n} {vcm+dv2})

* integrators out of reset
vrst rst 0 0
vrstb rstb 0 {vdd}

* logic clock, 50 % duty at the half-swing points
vclk clkv 0 pulse(0 {vddd} {tclk} 1n 1n {tper/2-1n} {tper})
rclk clkv clk_lv 100

* decision alternating every clock, high in the even clocks, 5 ns after each rising clka edge
vd dv 0 pulse(0 {vdd} {tclk+tshift+5n} 1n 1n {tper-1n} {2*tper})
vdb dbv 0 pulse({vdd} 0 {tclk+tshift+5n} 1n 1n {tper-1n} {2*tper})
rd dv d 100
rdb dbv db 100

xls vddd vdda 0 clk_lv clka clkab ls_up_clk
xclk vdda 0 clka d db p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb clkgen
xdut vdda 0 v1 vcm vrefp vrefn x2 v2 p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb rst rstb int2_sc

* first integrator as the other load on the phases, its nodes held at vcm
rin cmv vin 1k
vx1 x1 0 {vcm}
xint1 vdda 0 vin vcm vrefp vrefn x1 v1 p1 p1b p1d p1db p2 p2b selp selpb seln selnb rst rstb int1_sc

* comparator clock input, two 1 um gates
ccomp p1 0 5f

* estimated phase routes of the analog core
cw_p1 p1 0 30f
cw_p1b p1b 0 30f
cw_p1d p1d 0 30f
cw_p1db p1db 0 30f
cw_p2 p2 0 30f
cw_p2b p2b 0 30f
cw_p2d p2d 0 20f
cw_p2db p2db 0 20f
cw_selp selp 0 25f
cw_selpb selpb 0 25f
cw_seln seln 0 25f
cw_selnb selnb 0 25f
cw_clka clka 0 10f
cw_vcm vcm 0 40f
cw_vrefp vrefp 0 30f
cw_vrefn vrefn 0 30f

* clock-low state as the starting guess
.nodeset v(clka)=0 v(xls.na)={vdd} v(xls.nb)=0 v(xclk.ckb)={vdd} v(xclk.n1)=0 v(xclk.n2)={vdd}
.nodeset v(p1)=0 v(p1d)=0 v(p2)={vdd} v(p2d)={vdd}

.control
save i(vx2)
tran 0.1n 5.7u 0 0.5n

* Each window runs from the middle of one phase 1 to the middle of another and holds v1 and the references
* steady, so charge comes only from the capacitors' bottom plates and from the v2 step. A pair of clocks has one
* decision of each sign, and the reference charge cancels over it.
let t4 = tclk + 0.5e-9 + 4.25*tper
let t5 = t4 + tper
let t6 = t4 + 2*tper
let t8 = t4 + 4*tper
let t9 = t4 + 5*tper
let t11 = t4 + 7*tper
let t12 = t4 + 8*tper
let t14 = t4 + 10*tper
meas tran q4 integ i(vx2) from=$&t4 to=$&t5
meas tran q5 integ i(vx2) from=$&t5 to=$&t6
meas tran qb integ i(vx2) from=$&t6 to=$&t8
meas tran qc integ i(vx2) from=$&t9 to=$&t11
meas tran qd integ i(vx2) from=$&t12 to=$&t14

* ci2 from the v2 step against the quiet pair, cs2 from v1 at +dv1 against -dv1 over two clocks each, cr2 from
* a clock on vrefp against one on vrefn
let qa = q4 + q5
let ci2_pf = (qb - qa)/dv2*1e12
let cs2_pf = (qd - qc)/(4*dv1)*1e12
let cr2_pf = (q4 - q5)/vspan*1e12
let a2 = cs2_pf/ci2_pf
let a2b2 = cr2_pf/ci2_pf
print ci2_pf
print cs2_pf
print cr2_pf
print a2
print a2b2
.endc
.end
