* leaf as the extraction writes it: three fingers of one pmos, one of them turned round, shorted dummies, a
* shorted capacitor, a finger with drain and source on one net, devices that differ in width, length or gate, and
* devices on two signal nets (a mim capacitor, a wiring capacitance and a diode-connected nmos)
.subckt leaf VDDA VSS in out
X0 out in VDDA VDDA sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=0.5u pre_layout=0
X1 VDDA in out VDDA sg13_hv_pmos ad=3p pd=8u as=4p ps=10u w=10u l=0.5u pre_layout=0
X2 out in VDDA VDDA sg13_hv_pmos ad=5p pd=12u as=6p ps=14u w=10u l=0.5u pre_layout=0
X3 VSS VSS VSS VSS sg13_hv_nmos ad=2p pd=13u as=0.2n ps=0.5m w=6u l=1u pre_layout=0
X4 VSS VSS cap_cmim l=12.91u w=12.91u
X5 out in out VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X6 out in out VSS sg13_hv_nmos ad=3p pd=8u as=3p ps=8u w=2u l=1u pre_layout=0
X7 out in VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X8 out VDDA VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X9 in out VSS rppd l=5.9u w=1u b=0
X10 in out cap_cmim l=12.91u w=12.91u
X11 out out VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X12 out in VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1.5u pre_layout=0
X14 out in VSS VSS sg13_hv_nmos ad=2p pd=6u as=2p ps=6u w=4u l=2u pre_layout=0
X13 VDDA VDDA VDDA VDDA sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
C0 out VSS 1.5f
C1 in out 0.8f
.ends leaf
