ota1 input offset, unity-gain follower at vcm
.param vdd=3.3 vddd=1.2
.include ../cells/bias.spice
.include ../cells/ota1.spice

vdda vdda 0 {vdd}
vcm cm 0 1.5
rcm cm inp 100
vpda pdadrv 0 0
rpda pdadrv pda 100
vpdab pdabdrv 0 {vdd}
rpdab pdabdrv pdab 100
xbias vdda 0 pda pdab ib ibspare bias
xspare ibspare ibspare vdda vdda sg13_hv_pmos w=14u l=2u ng=2

x1 vdda 0 inp out out ib pda pdab ota1
cload out 0 3p

.control
save v(out) v(inp)
op
let offset_mv = 1000*(v(out) - v(inp))
print offset_mv
.endc
.end
