.subckt clkgen VDDA VSS clka d db p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
* clock inverse
Mc1 ckb clka VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; one nor input
Mc2 ckb clka VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ; twice the nmos

* phase 1 enable, nor of ckb, p2d and both selects
* Phase 1 waits for the selects as well as p2d, since the selects carry more switch gates than p2d and fall later.
Ma1 n1 ckb VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; parallel pull-down, single width
Ma2 n1 p2d VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; as Ma1
Ma5 n1 seln VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; as Ma1
Ma6 n1 selp VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; as Ma1
Ma3 xa ckb VDDA VDDA sg13_hv_pmos w=3u l=0.45u ; four in series, at the width of the driver pmos
Ma4 ya p2d xa VDDA sg13_hv_pmos w=3u l=0.45u ; as Ma3
Ma7 za seln ya VDDA sg13_hv_pmos w=3u l=0.45u ; as Ma3
Ma8 n1 selp za VDDA sg13_hv_pmos w=3u l=0.45u ; as Ma3

* phase 2 enable, nor of clka and p1d
Mb1 n2 clka VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; as Ma1
Mb2 n2 p1d VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; as Ma1
Mb3 xb clka VDDA VDDA sg13_hv_pmos w=2.4u l=0.45u ; two in series, so four times the nmos
Mb4 n2 p1d xb VDDA sg13_hv_pmos w=2.4u l=0.45u ; as Mb3

* phase 1 delay to the top-plate phase
Md1 e1b n1 VSS VSS sg13_hv_nmos w=0.3u l=3u ; long, sets the non-overlap gap
Md2 e1b n1 VDDA VDDA sg13_hv_pmos w=0.6u l=3u ; twice the nmos for equal edges
Md3 e1 e1b VSS VSS sg13_hv_nmos w=0.3u l=3u ; as Md1
Md4 e1 e1b VDDA VDDA sg13_hv_pmos w=0.6u l=3u ; as Md2

* phase 1 top-plate drivers
Mp1 e1x e1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; drives one driver gate
Mp2 e1x e1 VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ; twice the nmos
Mp3 p1b e1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ; 150 fF of switch gates in about 1 ns
Mp4 p1b e1 VDDA VDDA sg13_hv_pmos w=3u l=0.45u ; twice the nmos for equal edges
Mp5 p1 e1x VSS VSS sg13_hv_nmos w=1.5u l=0.45u ; as Mp3
Mp6 p1 e1x VDDA VDDA sg13_hv_pmos w=3u l=0.45u ; as Mp4

* phase 1 delay to the bottom-plate phase
Md5 f1b e1 VSS VSS sg13_hv_nmos w=0.3u l=2u ; top switch off over 1 ns before the bottom one starts at ff_cold, no longer since all of it is dead time
Md6 f1b e1 VDDA VDDA sg13_hv_pmos w=0.6u l=2u ; twice the nmos for equal edges
Md7 f1 f1b VSS VSS sg13_hv_nmos w=0.3u l=2u ; as Md5
Md8 f1 f1b VDDA VDDA sg13_hv_pmos w=0.6u l=2u ; as Md6

* phase 1 bottom-plate drivers
Mq1 f1x f1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; as Mp1
Mq2 f1x f1 VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ; as Mp2
Mq3 p1db f1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ; as Mp3
Mq4 p1db f1 VDDA VDDA sg13_hv_pmos w=3u l=0.45u ; as Mp4
Mq5 p1d f1x VSS VSS sg13_hv_nmos w=1.5u l=0.45u ; as Mp3
Mq6 p1d f1x VDDA VDDA sg13_hv_pmos w=3u l=0.45u ; as Mp4

* phase 2 delay to the top-plate phase
Md9 e2b n2 VSS VSS sg13_hv_nmos w=0.3u l=3u ; as Md1
Md10 e2b n2 VDDA VDDA sg13_hv_pmos w=0.6u l=3u ; as Md2
Md11 e2 e2b VSS VSS sg13_hv_nmos w=0.3u l=3u ; as Md1
Md12 e2 e2b VDDA VDDA sg13_hv_pmos w=0.6u l=3u ; as Md2

* phase 2 top-plate drivers
Mr1 e2x e2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; as Mp1
Mr2 e2x e2 VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ; as Mp2
Mr3 p2b e2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ; as Mp3
Mr4 p2b e2 VDDA VDDA sg13_hv_pmos w=3u l=0.45u ; as Mp4
Mr5 p2 e2x VSS VSS sg13_hv_nmos w=1.5u l=0.45u ; as Mp3
Mr6 p2 e2x VDDA VDDA sg13_hv_pmos w=3u l=0.45u ; as Mp4

* phase 2 delay to the bottom-plate phase
Md13 f2b e2 VSS VSS sg13_hv_nmos w=0.3u l=2u ; as Md5
Md14 f2b e2 VDDA VDDA sg13_hv_pmos w=0.6u l=2u ; as Md6
Md15 f2 f2b VSS VSS sg13_hv_nmos w=0.3u l=2u ; as Md5
Md16 f2 f2b VDDA VDDA sg13_hv_pmos w=0.6u l=2u ; as Md6

* phase 2 bottom-plate drivers
Ms1 f2x f2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; as Mp1
Ms2 f2x f2 VDDA VDDA sg13_hv_pmos w=1.2u l=0.45u ; as Mp2
Ms3 p2db f2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ; as Mp3
Ms4 p2db f2 VDDA VDDA sg13_hv_pmos w=3u l=0.45u ; as Mp4
Ms5 p2d f2x VSS VSS sg13_hv_nmos w=1.5u l=0.45u ; as Mp3
Ms6 p2d f2x VDDA VDDA sg13_hv_pmos w=3u l=0.45u ; as Mp4

* decision latch
* The latch is transparent while the delayed phase 1 is high and holds through phase 2.
* A decision that arrives before p2d has fallen then cannot move a reference select.
Ml1 dx f1 d VSS sg13_hv_nmos w=0.6u l=0.45u ; input gate, overrides the feedback
Ml2 dx f1b d VDDA sg13_hv_pmos w=0.6u l=0.45u ; as Ml1
Ml3 dlb dx VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; small, loads only dl
Ml4 dlb dx VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u ; twice the nmos
Ml5 dl dlb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; as Ml3
Ml6 dl dlb VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u ; as Ml4
Ml7 dx f1b dl VSS sg13_hv_nmos w=0.3u l=0.45u ; feedback gate, weaker than the input gate
Ml8 dx f1 dl VDDA sg13_hv_pmos w=0.3u l=0.45u ; as Ml7

* reference select to VREFP, p2d and d
Mt1 selpb f2 wt1 VSS sg13_hv_nmos w=1.2u l=0.45u ; two in series, so twice the inverter width
Mt2 wt1 dl VSS VSS sg13_hv_nmos w=1.2u l=0.45u ; as Mt1
Mt3 selpb f2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ; sized for the edge alone, since phase 1 waits for the select
Mt4 selpb dl VDDA VDDA sg13_hv_pmos w=2u l=0.45u ; as Mt3
Mt5 selp selpb VSS VSS sg13_hv_nmos w=1u l=0.45u ; 3 um of switch gates and 25 fF of route
Mt6 selp selpb VDDA VDDA sg13_hv_pmos w=2u l=0.45u ; twice the nmos

* reference select to VREFN, p2d and not d
Mu1 selnb f2 wu1 VSS sg13_hv_nmos w=1.2u l=0.45u ; as Mt1
Mu2 wu1 dlb VSS VSS sg13_hv_nmos w=1.2u l=0.45u ; as Mt1
Mu3 selnb f2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u ; as Mt3
Mu4 selnb dlb VDDA VDDA sg13_hv_pmos w=2u l=0.45u ; as Mt3
Mu5 seln selnb VSS VSS sg13_hv_nmos w=1u l=0.45u ; as Mt5
Mu6 seln selnb VDDA VDDA sg13_hv_pmos w=2u l=0.45u ; as Mt6
.ends clkgen
