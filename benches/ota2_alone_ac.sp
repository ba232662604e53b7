ota2 alone, open-loop response by the rc loop-closing method
.param vdd=3.3 vddd=1.2
.include ../cells/ota2.spice
* the bias cell stays schematic
.include ota1_alone_cells.spice

vdda vdda 0 {vdd}
vcm cm 0 dc 1.5 ac 1
rcm cm inp 100
vpda pdadrv 0 0
rpda pdadrv pda 100
vpdab pdabdrv 0 {vdd}
rpdab pdabdrv pdab 100

* bias cell, its other output into a copy of the other amplifier's mirror diode
xbias vdda 0 pda pdab ibspare ib bias
xspare ibspare ibspare vdda vdda sg13_hv_pmos w=28u l=2u ng=2

x1 vdda 0 inp inn out ib pda pdab ota2
rloop out inn 10meg
cloop inn 0 10u
cload out 0 1p

.control
save v(out)
ac dec 20 1 1g
wrdata loop.txt v(out)
.endc
.end
