comparator decision time for 1 mV beyond its threshold
.param vdd=3.3 vddd=1.2
.param period=390.625n tclk=20n
.param vcm=1.5 vstart=1.47 vfirst=1.5 vsecond=1.5
.include ../cells/comp.spice

vdda vdda 0 {vdd}

* inp holds vstart for the first two decisions, so d starts low, then takes vfirst and vsecond for the
* third and fourth, each set in the middle of the clock-low half before its edge
vinp inp_src 0 pwl(0 {vstart} {tclk+1.75*period} {vstart} {tclk+1.75*period+1n} {vfirst}
+ {tclk+2.75*period} {vfirst} {tclk+2.75*period+1n} {vsecond})
rinp inp_src inp 1k
vinn inn_src 0 {vcm}
rinn inn_src inn 100

* phase 1 drive with the edges of the clock generator
vclk clk_src 0 pulse(0 {vdd} {tclk} 1n 1n {period/2-1n} {period})
rclk clk_src clk 100

x1 vdda 0 inp inn clk d db comp
* clock generator's latch input, ls_dn and their route
cd d 0 20f
cdb db 0 20f

.control
save clk d db

* threshold by bisection on the third decision, to 0.04 mV
* The source impedances differ (1 kohm on inp as in comp_offset), so the kickback alone moves the threshold
* by a few mV and a fixed 1 mV step about vcm would not cross it.
* the bounds are shell variables, because each tran starts a plot of its own
set lo = -20e-3
set hi = 20e-3
repeat 10
  let middle = 1.5 + ($lo + $hi)/2
  alterparam vfirst = $&middle
  reset
  tran 0.1n 0.96u 0 0.5n
  meas tran vtop max v(clk)
  meas tran dthird find v(d) at=0.95u
  let half = ($lo + $hi)/2
  if dthird > vtop/2
    set hi = "$&half"
  else
    set lo = "$&half"
  end
end
let threshold_mv = ($lo + $hi)/2*1e3
print threshold_mv

* 1 mV above the threshold (d rises), then 1 mV below it (d falls); a decision of the wrong sign finds
* no crossing and voids the run
let above = 1.5 + threshold_mv*1e-3 + 1e-3
let below = 1.5 + threshold_mv*1e-3 - 1e-3
alterparam vfirst = $&above
alterparam vsecond = $&below
reset
tran 0.1n 1.3u 0 0.5n
meas tran vtop max v(clk)
let vhalf = vtop/2
let tedge = 20e-9 + 2*390.625e-9 + 0.5e-9
meas tran tup when v(d)=$&vhalf rise=1 td=$&tedge
meas tran tdown when v(db)=$&vhalf fall=1 td=$&tedge
let third = tup - tedge
if tdown < tup
  let third = tdown - tedge
end
let tedge = tedge + 390.625e-9
meas tran tup when v(db)=$&vhalf rise=1 td=$&tedge
meas tran tdown when v(d)=$&vhalf fall=1 td=$&tedge
let fourth = tup - tedge
if tdown < tup
  let fourth = tdown - tedge
end
let decision_ns = third*1e9
if fourth > third
  let decision_ns = fourth*1e9
end
print decision_ns
.endc
.end
