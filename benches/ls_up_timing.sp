level shifter timing and default state
.include ../cells/ls_up.spice
.include ../cells/ls_up_clk.spice
.include ../cells/clkgen.spice
.param vdd=3.3 vddd=1.2
.param tper=390.625n tclk=10n

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* logic square wave, 50 % duty at the half-swing points
vsq sqv 0 pulse(0 {vddd} {tclk} 1n 1n {tper/2-1n} {tper})
rpda sqv lv_pda 100
rrst sqv lv_rsta 100
rclk sqv lv_clka 100

* pda to bias and both amplifiers, rsta to the reset switches
xpda vddd vdda 0 lv_pda pda pdab ls_up
cpda pda 0 100f
cpdab pdab 0 100f
xrst vddd vdda 0 lv_rsta rsta rstab ls_up
crst rsta 0 100f
crstb rstab 0 100f

* clka into the clock generator
xclk vddd vdda 0 lv_clka clka clkab ls_up_clk
cclkb clkab 0 5f
rdh dh vdda 100
xgen vdda 0 clka dh 0 p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb clkgen
cph1 p1 0 150f
cph1b p1b 0 150f
cph1d p1d 0 150f
cph1db p1db 0 150f
cph2 p2 0 150f
cph2b p2b 0 150f
cph2d p2d 0 150f
cph2db p2db 0 150f
csp selp 0 50f
cspb selpb 0 50f
csn seln 0 50f
csnb selnb 0 50f

* VDDD missing while VDDA ramps up in 1 us
vramp vdda_r 0 pwl(0 0 1u {vdd})
vzero vdd0 0 0
rnin vdd0 nin 100
xnsu vdd0 vdda_r 0 nin nsu nsub ls_up
cnsu nsu 0 100f
cnsub nsub 0 100f
xnsc vdd0 vdda_r 0 nin nsc nscb ls_up_clk
cnsc nsc 0 20f
cnscb nscb 0 5f

* inputs-low state as the starting guess, since the operating point fails at -40 C without it
.nodeset v(xpda.na)={vdd} v(xpda.nb)=0 v(xrst.na)={vdd} v(xrst.nb)=0 v(xclk.na)={vdd} v(xclk.nb)=0
.nodeset v(clka)=0 v(xgen.ckb)={vdd} v(xgen.n1)=0 v(xgen.n2)={vdd} v(p1)=0 v(p1d)=0 v(p2)={vdd} v(p2d)={vdd}

.control
save vddd lv_pda pda lv_rsta rsta lv_clka clka vdda nsu nsc
tran 0.1n 1.2u 0 0.5n
let vhalf = 0.5*mean(v(vdda))
let vlow = 0.5*mean(v(vddd))
let tr = 390.625e-9
let tf = tr + 390.625e-9/2
let rise = 0
let fall = 0
foreach node pda rsta clka
  meas tran tin when v(lv_$node)=$&vlow rise=1 td=$&tr
  meas tran tout when v($node)=$&vhalf rise=1 td=$&tr
  if tout - tin > rise
    let rise = tout - tin
  end
  meas tran tin when v(lv_$node)=$&vlow fall=1 td=$&tf
  meas tran tout when v($node)=$&vhalf fall=1 td=$&tf
  if tout - tin > fall
    let fall = tout - tin
  end
end
meas tran cku when v(clka)=$&vhalf rise=1 td=$&tr
meas tran ckd when v(clka)=$&vhalf fall=1 td=$&tr
meas tran inu when v(lv_clka)=$&vlow rise=1 td=$&tr
meas tran ind when v(lv_clka)=$&vlow fall=1 td=$&tr
meas tran vnsu find v(nsu) at=1.15u
meas tran vnsc find v(nsc) at=1.15u
let delay_rise_ns = rise*1e9
let delay_fall_ns = fall*1e9
let duty_error_pct = abs((ckd - cku) - (ind - inu))/390.625e-9*100
let nosupply_ls_up_v = vnsu
let nosupply_ls_up_clk_v = abs(vnsc)
print delay_rise_ns delay_fall_ns duty_error_pct nosupply_ls_up_v nosupply_ls_up_clk_v
.endc
.end
