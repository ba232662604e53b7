clkgen alone, clock through ls_up_clk, phases loaded as in the analog core
* the clock level shifter and the leaves on the phases stay schematic, so clka keeps its real edges and
* duty-cycle error
.include clkgen_alone_cells.spice
.include ../cells/clkgen.spice
.param vdd=3.3 vddd=1.2
.param tper=390.625n tclk=10n tshift=1n
.param vcm=1.5

* supplies
* reversed, so the current drawn from VDDA reads positive
vvdda 0 vdda {-vdd}
vvddd vddd 0 {vddd}

* logic clock, 50 % duty at the half-swing points
vclk clkv 0 pulse(0 {vddd} {tclk} 1n 1n {tper/2-1n} {tper})
rclk clkv clk_lv 100

* decision, alternating, 5 ns after each rising clka edge (tshift covers ls_up_clk)
vd dv 0 pulse(0 {vdd} {tclk+tshift+5n} 1n 1n {tper-1n} {2*tper})
vdb dbv 0 pulse({vdd} 0 {tclk+tshift+5n} 1n 1n {tper-1n} {2*tper})
rd dv d 100
rdb dbv db 100

xls vddd vdda 0 clk_lv clka clkab ls_up_clk
xdut vdda 0 clka d db p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb clkgen

* common mode and references as the macro gets them
vcms cmv 0 {vcm}
rcm cmv vcm 100
vrps rpv 0 {vcm+0.75}
rrp rpv vrefp 100
vrns rnv 0 {vcm-0.75}
rrn rnv vrefn 100
rin cmv vin 1k

* amplifiers replaced by their nodes held at vcm, integrators out of reset
vx1 x1 0 {vcm}
vv1 v1 0 {vcm}
vx2 x2 0 {vcm}
vv2 v2 0 {vcm+10m}
vrst rst 0 0
vrstb rstb 0 {vdd}

* the switch gates and the comparator clock that hang on the phases
* The comparator's outputs stay apart from d, so the decision keeps its fixed pattern.
xint1 vdda 0 vin vcm vrefp vrefn x1 v1 p1 p1b p1d p1db p2 p2b selp selpb seln selnb rst rstb int1_sc
xint2 vdda 0 v1 vcm vrefp vrefn x2 v2 p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb rst rstb int2_sc
xcomp vdda 0 v2 vcm p1 dq dqb comp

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
cw_d d 0 10f
cw_db db 0 10f

* clock-low state as the starting guess
* Stacked gates leave nodes whose only path is fA of leakage at -40 C, and the operating point
* fails at ff_cold without it.
.nodeset v(clka)=0 v(xls.na)={vdd} v(xls.nb)=0 v(xdut.ckb)={vdd} v(xdut.n1)=0 v(xdut.n2)={vdd}
.nodeset v(p1)=0 v(p1d)=0 v(p2)={vdd} v(p2d)={vdd}

.control
save vdda p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb i(vvdda)
tran 0.1n 3.8u 0 0.5n
let vth = 0.5*mean(v(vdda))
let vlo = 0.1*mean(v(vdda))
let vhi = 0.9*mean(v(vdda))
let tper = 390.625e-9
let t0 = 10.5e-9

* A switch counts as on from the first of its gate and the complement crossing VDDA/2, and as off only once
* both have. The plate margin runs from the top switch's gates at the end of their edges (10 % and 90 %) to
* the first bottom switch gate leaving its rail by 10 %. In phase 2 the bottom switches are those of p2d and
* of the select that was high, which follows d, so selp in even clocks and seln in odd ones.
let gap = 1
let dead1 = 0
let dead2 = 0
let delay = 1
let margin1 = 1
let margin2 = 1
let lag = -1
let k = 2
while k < 9
  let tr = t0 + k*tper
  let tf = tr + tper/2
  let tn = tr + tper

  * end of phase 1
  meas tran a1 when v(p1)=$&vlo fall=1 td=$&tf
  meas tran a2 when v(p1b)=$&vhi rise=1 td=$&tf
  meas tran a3 when v(p1d)=$&vth fall=1 td=$&tf
  meas tran a4 when v(p1db)=$&vth rise=1 td=$&tf
  meas tran a5 when v(p1d)=$&vhi fall=1 td=$&tf
  meas tran a6 when v(p1db)=$&vlo rise=1 td=$&tf
  meas tran a0 when v(p1)=$&vth fall=1 td=$&tf
  meas tran b1 when v(p2)=$&vth rise=1 td=$&tf
  meas tran b2 when v(p2b)=$&vth fall=1 td=$&tf
  let off = max(a3, a4)
  let on = min(b1, b2)
  if on - off < gap
    let gap = on - off
  end
  if a3 - a0 < delay
    let delay = a3 - a0
  end
  let span = min(a5, a6) - max(a1, a2)
  if span < margin1
    let margin1 = span
  end

  * end of phase 2
  meas tran c1 when v(p2)=$&vth fall=1 td=$&tn
  meas tran c2 when v(p2)=$&vlo fall=1 td=$&tn
  meas tran c3 when v(p2b)=$&vhi rise=1 td=$&tn
  meas tran c4 when v(p2d)=$&vth fall=1 td=$&tn
  meas tran c5 when v(p2db)=$&vth rise=1 td=$&tn
  meas tran c6 when v(p2d)=$&vhi fall=1 td=$&tn
  meas tran c7 when v(p2db)=$&vlo rise=1 td=$&tn
  if k % 2 = 0
    meas tran s1 when v(selp)=$&vth fall=1 td=$&tn
    meas tran s2 when v(selpb)=$&vth rise=1 td=$&tn
    meas tran s3 when v(selp)=$&vhi fall=1 td=$&tn
    meas tran s4 when v(selpb)=$&vlo rise=1 td=$&tn
  else
    meas tran s1 when v(seln)=$&vth fall=1 td=$&tn
    meas tran s2 when v(selnb)=$&vth rise=1 td=$&tn
    meas tran s3 when v(seln)=$&vhi fall=1 td=$&tn
    meas tran s4 when v(selnb)=$&vlo rise=1 td=$&tn
  end
  meas tran e1 when v(p1)=$&vth rise=1 td=$&tn
  meas tran e2 when v(p1b)=$&vth fall=1 td=$&tn
  let off = max(max(c4, c5), max(s1, s2))
  let on = min(e1, e2)
  if on - off < gap
    let gap = on - off
  end
  let span = min(min(c6, c7), min(s3, s4)) - max(c2, c3)
  if span < margin2
    let margin2 = span
  end
  if s1 - c4 > lag
    let lag = s1 - c4
  end

  * dead time of each phase
  meas tran h1 when v(p1)=$&vth fall=1 td=$&tn
  if tper/2 - (h1 - e1) > dead1
    let dead1 = tper/2 - (h1 - e1)
  end
  if tper/2 - (c1 - b1) > dead2
    let dead2 = tper/2 - (c1 - b1)
  end
  let k = k + 1
end

let tavg0 = t0 + 2*tper
let tavg1 = t0 + 9*tper
meas tran iavg avg i(vvdda) from=$&tavg0 to=$&tavg1
let gap_ns = gap*1e9
let dead_ns = max(dead1, dead2)*1e9
let dead_p1_ns = dead1*1e9
let dead_p2_ns = dead2*1e9
let delay_p1d_ns = delay*1e9
let plate_margin_ns = min(margin1, margin2)*1e9
let margin_p1_ns = margin1*1e9
let margin_p2_ns = margin2*1e9
let select_lag_ns = lag*1e9
let iavg_ua = iavg*1e6
print gap_ns dead_ns dead_p1_ns dead_p2_ns plate_margin_ns margin_p1_ns margin_p2_ns delay_p1d_ns select_lag_ns iavg_ua
.endc
.end
