* just inside and just outside the valid ranges; names ending in _out must be flagged, _in must not
.subckt range_cases VDD VSS a b
Mnl_in a b VSS VSS sg13_hv_nmos w=1u l=0.45u
Mnl_out a b VSS VSS sg13_hv_nmos w=1u l=0.44u
Mpl_in a b VDD VDD sg13_hv_pmos w=1u l=0.40u
Mpl_out a b VDD VDD sg13_hv_pmos w=1u l=0.39u
Mlong_in a b VSS VSS sg13_hv_nmos w=1u l=10u
Mlong_out a b VSS VSS sg13_hv_nmos w=1u l=10.01u
Mwide_in a b VDD VDD sg13_hv_pmos w=10u l=1u
Mwide_out a b VDD VDD sg13_hv_pmos w=10.01u l=1u
Mfingers_in a b VSS VSS sg13_hv_nmos w=40u l=1u ng=4
Mfingers_out a b VSS VSS sg13_hv_nmos w=40.1u l=1u ng=4
Mnarrow_in a b VSS VSS sg13_hv_nmos w=0.3u l=1u
Mnarrow_out a b VSS VSS sg13_hv_nmos w=0.29u l=1u
Mlv_in a b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Mlv_out a b VSS VSS sg13_lv_nmos w=0.15u l=0.12u
Mlvwide_out a b VDD VDD sg13_lv_pmos
+ w=20.2u l=0.13u ng=2
X0_in a b VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=9.99u l=2u ng=1
X1_out a b VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2e-05 l=2u
XR a b VSS rppd w=0.5u l=20u
.ends range_cases
