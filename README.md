# vineyard-sigma

vineyard-sigma is a second-order, single-bit switched-capacitor delta-sigma modulator for the sensor channel of an
industrial controller, built as a hard macro on IHP SG13G2. It is designed for 78 dB SNDR in a 10 kHz band at
2.56 MHz and an oversampling ratio of 128, with a power-down pin and a defined wake-up, from -40 C to 125 C. The
analog core runs from VDDA (3.0 V to 3.6 V) on sg13_hv devices, cap_cmim and rppd. A sequencer of sg13g2_stdcell
cells runs from VDDD (1.08 V to 1.32 V) and reaches the core through hv level shifters.

```
             VDDD domain                  |            VDDA domain
 CLK ---->+-----------+ clka_lv +-----------+ clka +--------+ p1 p1d p2 p2d, selp seln
 PD  ---->|  dsm_seq  |-------->| ls_up_clk |----->| clkgen |------------> int1_sc, int2_sc, comp
          |           | pda_lv  +-----------+      +--------+
 READY <--|           |-------->| ls_up     |-----> pda ----> bias --ib1--> ota1, --ib2--> ota2
 DOUT  <--|           | rsta_lv +-----------+
          |           |-------->| ls_up     |-----> rst ----> reset switches of int1_sc and int2_sc
          |           | d_lv    +-----------+
          |           |<--------| ls_dn     |<----- d <-- comp <-- v2 <-- int2_sc+ota2 <-- v1 <-- int1_sc+ota1 <-- VIN
          +-----------+         +-----------+
```

Two delaying integrators (a1 = 1/4 with Cs1 = 1 pF and Ci1 = 4 pF, a2 = 1/2 and a2 b2 = 1/4 with Cs2 = 0.5 pF,
Cr2 = 0.25 pF and Ci2 = 1 pF) give the noise transfer function (1 - z^-1)^2. The comparator takes its
reference from a copy of VCM behind a 127 kOhm rppd and a 4 pF cap_cmim in the core, so the top plates'
kick on VCM at the clock edge does not reach it. Each integrator samples on phase 1
(CLK high) and integrates on phase 2. Both amplifiers are two-stage Miller OTAs sized by the Allen-Holberg
procedure (doc/ota1_sizing.rst). Every analog leaf is drawn with the kit's own device cells, and every bench
of the macro simulates their extractions (doc/layout.rst).

## Results

Every figure below comes from the final CI run of commit f050c73: `bash .ci/run` in a fresh clone with an empty
HOME, whose `make check` runs `signoff run` on signoff/dsm.toml and on each leaf's own configuration
(signoff/NAME.toml) at the corners of each column. One figure at one corner is repeated by `signoff sim
signoff/CONFIG.toml BENCH --corner CORNER`. Every analog leaf is simulated from its extracted layout: the leaves'
own rows on the extraction as signoff writes it, the macro's rows on the same extraction with each group of
parallel fingers written as one finger with m = N (doc/simulation_time.rst). The routes between the leaves are
estimated wire loads, and the whole-macro runs co-simulate the sequencer's gate netlist.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| OTA1 DC gain | 60 dB min | 85.2 | 84.4 | 85.3 | 85.4 | ota1_ac |
| OTA1 unity-gain frequency, 3 pF | 15 MHz min | 26.2 | 20.2 | 22.4 | 34.2 | ota1_ac |
| OTA1 phase margin, 3 pF | 55 deg min | 66.9 | 69.5 | 69.8 | 63.7 | ota1_ac |
| OTA2 phase margin, 1 pF | 55 deg min | 70.7 | 72.9 | 73.3 | 68.0 | ota2_ac |
| OTA1 offset, mean +/- 3 sigma of 30 samples | +/- 10 mV | -4.73 to 6.46 | | | | ota1_offset |
| Comparator offset, mean +/- 3 sigma of 30 samples | +/- 30 mV | -11.99 to 11.98 | | | | comp_offset |
| Bias settling after a 1 us / 100 us VDDA ramp | 5 us max | 0.19 / 0 | 0.67 / 0 | 0.14 / 0 | 0 / 0 | startup |
| Bias current ib1 after the ramp | 5 to 20 uA | 10.19 | 10.96 | 7.79 | 10.50 | startup |
| Wake-up of the bias after PD falls | 5 us max, 2 us stretch | 0.63 | 0.84 | 0.63 | 0.51 | modulator |
| Wake-up of OTA1 after PD falls | 5 us max, 2 us stretch | 0.98 | 0.98 | 0.98 | 0.58 | modulator |
| Tone of a -6 dBFS 10 kHz sine | -6.3 to -5.7 dBFS | -6.02 | -6.02 | -6.02 | -6.02 | modulator |
| Active power, both supplies | 2.0 mW max | 1.15 | | | | modulator |
| Peak swing of v1 over 256 clocks | reported | 0.40 V | 0.50 V | 0.49 V | 0.44 V | modulator |
| DC error at -0.5 / +0.5 of full scale | 5 mV max | 0.96 / 1.01 | | | | dsm_dc |
| Power-down current on VDDA, 3.6 V, 125 C | 2 uA max | | | | 0.015 | pd_current |
| The same after PD rose with CLK held high | 2 uA max | | | | 0.016 | pd_current |
| Power-down current on VDDD, 1.32 V, 125 C | reported | | | | 1.88 | pd_current |
| Non-overlap gap of the phases, to the later of p2d and the selects | 2 ns min | 5.28 | 8.37 | 5.05 | 3.62 | clkgen_timing |
| Dead time of a phase | 20 ns max | 10.63 | 16.98 | 10.03 | 7.16 | clkgen_timing |
| SNDR at -6 dBFS, model with the corner's extracted block figures | 78 dB min, 84 dB stretch | 80.7 | 79.9 | 82.1 | 81.4 | model |
| Model against transistors, peak swing of v1 over 256 clocks | 10 % max | 0.40 | 0.24 | 0.16 | 0.27 | modulator |
| Sequencer testbench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | seq_bench |
| Sequencer setup / hold slack, slow corner of the flow, 5 % derate | 0 ns min | 95.38 / 0.29 | | | | seq_flow |
| Sequencer setup / hold slack, fast corner of the flow, 5 % derate | 0 ns min | 95.35 / 0.12 | | | | seq_flow |
| Sequencer routing violations | 0 | 0 | | | | seq_flow |

The leaves' own rows, each in its own configuration on the leaf's extraction alone (the project's limits, with
their reasons in signoff/NAME.limits.toml):

| Leaf row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| ota1: phase margin, 3 pF | 55 deg min | 66.9 | 69.5 | 69.8 | 63.7 | ota1_alone_ac |
| ota2: phase margin, 1 pF | 55 deg min | 70.7 | 72.9 | 73.3 | 68.0 | ota2_alone_ac |
| int1_sc: charge per clock into x1, input-referred | +/- 0.5 mV | 0.047 | -0.048 | 0.017 | 0.125 | int1_charge |
| int2_sc: charge per clock into x2, referred to v1 | +/- 2 mV | 0.030 | -0.170 | -0.046 | 0.209 | int2_charge |
| int2_sc: a2 = Cs2/Ci2 from charges into x2 | 0.49 to 0.51 | 0.4944 | 0.4973 | 0.4962 | 0.4942 | int2_gain |
| int2_sc: a2 b2 = Cr2/Ci2 from charges into x2 | 0.245 to 0.255 | 0.2477 | 0.2488 | 0.2482 | 0.2471 | int2_gain |
| comp: decision time, 1 mV of overdrive | 50 ns max | 17.1 | 24.6 | 14.3 | 12.4 | comp_decision |
| bias: settling after a 1 us / 100 us ramp | 5 us max | 0.20 / 0 | 0.67 / 0 | 0.13 / 0 | 0 / 0 | startup |
| bias: ib1 after the ramp | 5 to 20 uA | 10.19 | 10.96 | 7.79 | 10.50 | startup |
| clkgen: non-overlap gap / dead time | 2 ns min / 20 ns max | 5.19 / 10.20 | 8.25 / 16.31 | 4.95 / 9.61 | 3.54 / 6.87 | clkgen_alone |
| clkgen: top-plate edge done to bottom-plate edge starting | 1 ns min | 2.15 | 3.52 | 1.95 | 1.40 | clkgen_alone |
| ls_up: output with VDDD at 0 V | 2.5 V min | 3.3 | 3.0 | 3.0 | 3.6 | ls_up_alone |
| ls_up: delay at the corner's VDDD | 20 ns max | 4.05 | 6.47 | 4.42 | 2.74 | ls_up_alone |
| ls_up_clk: output with VDDD at 0 V | 0.3 V max | 0.00 | 0.00 | 0.00 | 0.00 | ls_up_clk_alone |
| ls_up_clk: delay at the corner's VDDD | 10 ns max | 2.79 | 4.63 | 3.10 | 1.85 | ls_up_clk_alone |
| ls_dn: delay at the corner's VDDD | 10 ns max | 1.30 | 2.16 | 2.01 | 0.89 | ls_dn_alone |

| Leaf | ota1 | ota2 | int1_sc | int2_sc | comp | bias | clkgen | ls_up | ls_up_clk | ls_dn |
|---|---|---|---|---|---|---|---|---|---|---|
| Area (um2), reported | 4,633 | 2,731 | 17,813 | 12,429 | 1,204 | 2,628 | 3,454 | 730 | 730 | 85 |

The active power at tt is 1.147 mW from the co-simulated run and 0.001 mW from the sequencer's own standard
cells, taken from a short transistor deck of the sequencer inside the same bench. Every configuration ends
SIGNOFF PASS, every locked row is met at every corner it names, and signoff/pending lists no row. The SNDR row
is held by the real-number model (doc/model.rst), whose OTA1 noise is an estimate from `.noise`, and the
model's first integrator replayed on each modulator run's own inputs and decisions agrees with the transistors'
peak swing within 0.40 %. The wake-up of OTA1 is measured on v1 sampled at the end of each phase 1, so it moves
in steps of a clock (0.39 us). The datasheet (doc/datasheet.rst) collects the figures with their minimum,
typical and maximum values, and gives the model's SNDR against input level from `make sweep` on commit cc84a43:
82.9 dB peak at -2 dBFS and 87.9 dB of dynamic range at tt, 81.9 dB and 86.8 dB at ss_hot.

Every MOS device of every leaf lies inside the valid range that the kit's model states in its header (L from
0.45 um for NMOS or 0.40 um for PMOS to 10 um, W from 0.30 to 10 um a finger), checked on the schematics and
the merged extractions by `make range`. Every leaf passes the kit's DRC deck and LVS, and the project's own rule
measurement (`make rules`) finds no wide-metal spacing violation on any of the ten, puts every part of an N+ area
within 11.4 um (ota1) and 11.0 um (ota2) of a substrate tie, 1.7 to 8.4 um on the others, against the 20 um of
LU.b, and finds the VDDD and VDDA wells of ls_up and ls_up_clk 2.3 um apart against the 1.8 um of NW.b1, a rule
that the kit's deck cannot see in these cells (doc/layout.rst). Each of 70 copies of the rule script, the finger
merge, the range check and the comparator measurement with one threshold, geometry or rule changed fails at
least one of its tests, and none is missed (`make mutants`: 46 of 46, 12 of 12, 6 of 6 and 6 of 6). The
planted faults (OTA1's compensation capacitor past its nulling resistor, in layout and schematic, caught at
52.9 degrees at ff_cold; a crossed gate connection in OTA1's input pair, caught by LVS; a phase branch under
int1_sc's top plate; the second unit of Cs2 joined to Cr2 in int2_sc's layout and schematic, which takes the
model to 68.6 to 68.8 dB and int2_sc's a2 and a2 b2 outside their rows; and a reset count in the sequencer that ends
one edge early) are caught. The crossings of the ranges are recorded in doc/crossings.rst and the power-up runs
in doc/power_up.rst.

The CI run took 24.3 minutes on this machine of eight cores and 158 minutes of CPU (user 9,327 s and system
166 s of the whole `.ci/run`), so a machine of two cores needs about 79 minutes. The four modulator runs take
most of it (1,160 to 1,262 s of CPU each in ngspice at TMAX 5 ns and reltol=1e-4, each in one attempt, and 67 to
73 s more for the effective-offset run of the agreement figure). The leaves' configurations, the unit tests, the
rule checks and the changed copies run beside the macro's configuration on two cores and end before it. The CI
run of commit 8b0b2a0 before it, which lacked only ota1's ss_cold corner, gave the same figures in 22.9 minutes
and 148 minutes of CPU, and the one of commit cf81ea7 before that failed, because pd_current found no operating
point and one comp_offset sample stopped once comp was redrawn (doc/failures.rst).

## Macro ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA, VDDD, VSS | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V | analog supply, logic supply, common ground |
| VIN | input | VCM +/- 0.75 V | signal, sampled on Cs1 |
| VCM, VREFP, VREFN | input | 1.5 V, 2.25 V, 0.75 V | common mode and references |
| CLK | input | VDDD logic | 2.56 MHz sample clock, phase 1 while high |
| PD | input | VDDD logic | power-down, active high, asynchronous |
| DOUT | output | VDDD logic | bitstream, changes on the falling edge of CLK, 0 while READY is low |
| READY | output | VDDD logic | conversion valid, 32 rising CLK edges after PD falls (33 where PD falls just before an edge) |

PD is the sequencer's only reset. It must be high before VDDD rises and stay high until both supplies are in
range. The supplies may then come up in either order, because a missing VDDD reads in the core as power-down
and reset. With PD high the core draws leakage only and the analog clock is stopped, also where CLK is held high
when PD rises.

## Use

Two commands do all on a fresh machine with the tools below:

    make          # synthesises the sequencer, draws the leaves and runs the whole macro at tt, printing its figures
    make check    # build, unit tests, own rule checks, signoff run on every configuration in signoff/, pending list

Longer runs outside CI, whose results the documents record:

    make crosscheck   # the macro at tt with the sequencer on transistors against the co-simulated one
    make timing       # 20 clocks of the macro at tt and ss_cold, points and CPU seconds a clock
    make crossings    # each block's shortest bench at the crossings of the ranges (doc/crossings.rst); the
                      # blocks and leaves alone are make crossings-blocks
    make mutants      # the tests of the rule script, the finger merge, the range check and the comparator
                      # measurement against changed copies of each (also part of make check)
    make range        # every MOS card of the schematics and merged extractions against the model's valid
                      # range (also part of make check)
    make sweep        # the model's SNDR over input level at tt and ss_hot (doc/datasheet.rst)
    make seq          # the sequencer's testbench and reset test alone
    make flow         # the sequencer through the stock OpenROAD flow alone (doc/flow.rst)

The datasheet's plots are drawn by scripts/datasheet_plots.py from the records of those runs; its `--help` gives
the commands. The picture of the drawn leaves is `make doc/leaves_layout.png`.

The project needs ngspice 45 with the kit's OSDI models and its XSPICE d_cosim with Icarus Verilog (ivlng),
Icarus Verilog (the behavioural model, the sequencer's testbench and the co-simulation), Yosys with read_slang,
OpenROAD-flow-scripts at `$FLOW_HOME` with OpenROAD and OpenSTA, KLayout with its Python module, Magic and Netgen
(for signoff's LVS and extraction), GNU make, Python 3 with numpy, pytest and matplotlib (the datasheet's plots), the IHP SG13G2 kit under `$PDK_ROOT` (sg13g2_stdcell, the
ngspice models and the KLayout technology with its PCells), and `signoff`, the project's sign-off tool. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. Rows of the specification that are not
met or not built yet are listed in signoff/pending, which `make check` prints.

## Sources

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| layout/ | one KLayout script a drawn leaf (ota2 drawn by ota1's, ls_up_clk by ls_up's), placing the kit's PCells and drawing their wires, with the layer table and placement helper in kit.py |
| top/ | the analog core and the macro, with estimated wire loads, and the sequencer's co-simulation wrapper |
| rtl/ | the sequencer in SystemVerilog and its constraints |
| model/ | the real-number SystemVerilog model of the modulator and its replay of the first integrator |
| flow/ | the sequencer's configuration and script for the stock OpenROAD flow |
| scripts/ | synthesis, the generator of the sequencer's SPICE gate netlist, the own rule measurement, the merge of an extraction's parallel fingers, the check of device sizes against the model's valid range, layout pictures |
| benches/ | ngspice decks, the whole-macro bench driver, the co-simulation bridges, the block runs and the model's bench, the sequencer's testbench driver |
| measure/ | measurement code: loop gain, bitstream tone and DC, SNDR, settling, worst case, the comparator's reference and decisions in a whole-macro record |
| tests/ | unit tests of the measurement code, the model and the scripts, their changed copies (mutants.py), the sequencer's testbench (tests/seq/), planted faults (tests/faults/) |
| signoff/ | the sign-off configurations, the locked limits, the leaves' own limits and the pending list |
| crossings/ | the corners at the crossings of the ranges and the configurations that add them, for `make crossings` |
| doc/ | datasheet, model, sizing, layout, flow, crossings, design review, simulation time, power-up runs and design failures |
