int2_sc charge per clock into the summing node, referred to v1
.include ../cells/int2_sc.spice
* the phase generator, its shifter and the first integrator stay schematic
.include int2_charge_cells.spice
.param vdd=3.3 vddd=1.2
.param tper=390.625n tclk=10n tshift=1n
.param vcm=1.5
* offset for a known-answer run, zero in sign-off
.param v1_offset=0

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* v1 and the references all at vcm, so the ideal signal charge is zero
vcmsrc cmv 0 {vcm}
rcm cmv vcm 100
rrefp cmv vrefp 100
rrefn cmv vrefn 100
vv1 v1 0 {vcm+v1_offset}

* summing node and output held by the bench
vx2 x2 0 {vcm}
vv2 v2 0 {vcm}

* integrators out of reset
vrst rst 0 0
vrstb rstb 0 {vdd}

* logic clock, 50 % duty at the half-swing points
vclk clkv 0 pulse(0 {vddd} {tclk} 1n 1n {tper/2-1n} {tper})
rclk clkv clk_lv 100

* decision alternating every clock, 5 ns after each rising clka edge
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
save i(vx2) p1 p2
tran 0.1n 4.8u 0 0.5n

* eight clocks from the middle of phase 1 once the phases have settled, an even count
* because d alternates
let tper = 390.625e-9
let tstart = 10.5e-9 + 4*tper + tper/4
let tstop = tstart + 8*tper
meas tran qx2 integ i(vx2) from=$&tstart to=$&tstop

* the source delivers what the switches take from x2; a positive figure acts like a positive v1
let charge_mv = -qx2/8/0.5e-12*1e3
print charge_mv
.endc
.end
