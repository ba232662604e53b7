clkgen alone, clock through ls_up_clk
* the clock level shifter stays schematic, so clka keeps its real edges and duty-cycle error
.include clkgen_alone_cells.spice
.include ../cells/clkgen.spice
.param vdd=3.3 vddd=1.2
.param tper=390.625n tclk=10n tshift=1n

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

* switch gates and route
cp1 p1 0 150f
cp1b p1b 0 150f
cp1d p1d 0 150f
cp1db p1db 0 150f
cp2 p2 0 150f
cp2b p2b 0 150f
cp2d p2d 0 150f
cp2db p2db 0 150f
csp selp 0 50f
cspb selpb 0 50f
csn seln 0 50f
csnb selnb 0 50f

* clock-low state as the starting guess
* Stacked gates leave nodes whose only path is fA of leakage at -40 C, and the operating point
* fails at ff_cold without it.
.nodeset v(clka)=0 v(xls.na)={vdd} v(xls.nb)=0 v(xdut.ckb)={vdd} v(xdut.n1)=0 v(xdut.n2)={vdd}
.nodeset v(p1)=0 v(p1d)=0 v(p2)={vdd} v(p2d)={vdd}

.control
save vdda clk_lv clka p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb i(vvdda)
tran 0.1n 3.8u 0 0.5n
let vth = 0.5*mean(v(vdda))
let tper = 390.625e-9
let t0 = 10.5e-9
* A phase counts as open once the later of a signal and its complement has crossed VDDA/2,
* and as closed until the earlier one has. The select that was high closes with phase 2.
let gap = 1
let dead = 0
let k = 2
while k < 9
  let tr = t0 + k*tper
  let tf = tr + tper/2

  * phase 1 opens, phase 2 closes
  meas tran a1 when v(p1)=$&vth fall=1 td=$&tf
  meas tran a2 when v(p1b)=$&vth rise=1 td=$&tf
  meas tran a3 when v(p1d)=$&vth fall=1 td=$&tf
  meas tran a4 when v(p1db)=$&vth rise=1 td=$&tf
  meas tran b1 when v(p2)=$&vth rise=1 td=$&tf
  meas tran b2 when v(p2b)=$&vth fall=1 td=$&tf
  meas tran b3 when v(p2d)=$&vth rise=1 td=$&tf
  meas tran b4 when v(p2db)=$&vth fall=1 td=$&tf
  let off = a3
  if a4 > off
    let off = a4
  end
  let on = b1
  if b2 < on
    let on = b2
  end
  if on - off < gap
    let gap = on - off
  end

  * phase 2 opens, phase 1 closes
  let tn = tr + tper
  meas tran c1 when v(p2)=$&vth fall=1 td=$&tn
  meas tran c2 when v(p2b)=$&vth rise=1 td=$&tn
  meas tran c3 when v(p2d)=$&vth fall=1 td=$&tn
  meas tran c4 when v(p2db)=$&vth rise=1 td=$&tn
  meas tran e1 when v(p1)=$&vth rise=1 td=$&tn
  meas tran e2 when v(p1b)=$&vth fall=1 td=$&tn
  let off = c3
  if c4 > off
    let off = c4
  end
  let on = e1
  if e2 < on
    let on = e2
  end
  if on - off < gap
    let gap = on - off
  end

  * the select that was high in this phase 2 closes with p2d
  if k % 2 = 0
    meas tran s1 when v(selp)=$&vth fall=1 td=$&tn
    meas tran s2 when v(selpb)=$&vth rise=1 td=$&tn
  else
    meas tran s1 when v(seln)=$&vth fall=1 td=$&tn
    meas tran s2 when v(selnb)=$&vth rise=1 td=$&tn
  end
  if on - s1 < gap
    let gap = on - s1
  end
  if on - s2 < gap
    let gap = on - s2
  end

  * dead time of each phase
  meas tran h1 when v(p1)=$&vth fall=1 td=$&tn
  if tper/2 - (h1 - e1) > dead
    let dead = tper/2 - (h1 - e1)
  end
  if tper/2 - (c1 - b1) > dead
    let dead = tper/2 - (c1 - b1)
  end
  let k = k + 1
end

let tavg0 = t0 + 2*tper
let tavg1 = t0 + 9*tper
meas tran iavg avg i(vvdda) from=$&tavg0 to=$&tavg1
let gap_ns = gap*1e9
let dead_ns = dead*1e9
let iavg_ua = iavg*1e6
print gap_ns dead_ns iavg_ua
.endc
.end
