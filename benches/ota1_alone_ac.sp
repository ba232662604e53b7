ota1 alone, open-loop response by the rc loop-closing method
.param vdd=3.3 vddd=1.2
* highest ib1 of the bias cell at tt, ss_hot and ff_cold (startup bench: 10.2, 11.0 and 10.5 ua)
.param ib_ua=11
.include ../cells/ota1.spice

vdda vdda 0 {vdd}
vcm cm 0 dc 1.5 ac 1
rcm cm inp 100
vpda pdadrv 0 0
rpda pdadrv pda 100
vpdab pdabdrv 0 {vdd}
rpdab pdabdrv pdab 100

* the bias cell stays out, so that every kit device of the deck is drawn
iib ib 0 {ib_ua*1u}

x1 vdda 0 inp inn out ib pda pdab ota1
rloop out inn 10meg
cloop inn 0 10u
cload out 0 3p

.control
save v(out)
ac dec 20 1 1g
wrdata loop.txt v(out)
.endc
.end
