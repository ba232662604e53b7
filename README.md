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
Cr2 = 0.25 pF and Ci2 = 1 pF) give the noise transfer function (1 - z^-1)^2. Each integrator samples on phase 1
(CLK high) and integrates on phase 2. Both amplifiers are two-stage Miller OTAs sized by the Allen-Holberg
procedure (doc/ota1_sizing.rst). The first integrator's amplifier (ota1) and its capacitors and switches
(int1_sc) are drawn with the kit's own device cells, and their extractions are simulated wherever they appear
(doc/layout.rst).

## Results

Every figure below comes from the final CI run of commit 5cfbb42: `bash .ci/run` in a fresh clone with an empty
HOME, whose `make check` runs `signoff run` on signoff/dsm.toml, signoff/ota1.toml and signoff/int1_sc.toml at the
corners of each column. One figure at one corner is repeated by `signoff sim signoff/CONFIG.toml BENCH --corner
CORNER`. OTA1 and int1_sc are simulated from their extracted layouts, every other block from its schematic with
estimated wire loads, and the whole-macro runs co-simulate the sequencer's gate netlist (doc/simulation_time.rst).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| OTA1 DC gain | 60 dB min | 85.4 | 84.7 | 85.5 | 85.6 | ota1_ac |
| OTA1 unity-gain frequency, 3 pF | 15 MHz min | 26.0 | 20.3 | 22.1 | 33.8 | ota1_ac |
| OTA1 phase margin, 3 pF | 55 deg min | 66.6 | 69.1 | 69.6 | 63.6 | ota1_ac |
| OTA2 phase margin, 1 pF | 55 deg min | 70.8 | 73.1 | 73.4 | 68.0 | ota2_ac |
| OTA1 offset, mean +/- 3 sigma of 30 samples | +/- 10 mV | -2.85 to 5.87 | | | | ota1_offset |
| Comparator offset, mean +/- 3 sigma of 30 samples | +/- 30 mV | -9.77 to 14.19 | | | | comp_offset |
| Bias settling after a 1 us / 100 us VDDA ramp | 5 us max | 0.06 / 0 | 0.52 / 0 | 0.16 / 0 | 0.00 / 0 | startup |
| Bias current ib1 after the ramp | 5 to 20 uA | 10.19 | 10.96 | 7.78 | 10.50 | startup |
| Wake-up of the bias after PD falls | 5 us max, 2 us stretch | 0.48 | 0.76 | 0.50 | 0.41 | modulator |
| Wake-up of OTA1 after PD falls | 5 us max, 2 us stretch | 0.58 | 0.98 | 0.58 | 0.58 | modulator |
| Tone of a -6 dBFS 10 kHz sine | -6.3 to -5.7 dBFS | -6.02 | -6.02 | -6.02 | -6.01 (1) | modulator |
| Active power, both supplies | 2.0 mW max | 1.13 | | | | modulator |
| Peak swing of v1 over 256 clocks | reported | 0.46 V | 0.43 V | 0.44 V | 0.47 V | modulator |
| DC error at -0.5 / +0.5 of full scale | 5 mV max | 1.19 / 1.01 | | | | dsm_dc |
| Power-down current on VDDA, 3.6 V, 125 C | 2 uA max | | | | 0.018 | pd_current |
| The same after PD rose with CLK held high | 2 uA max | | | | 0.019 | pd_current |
| Power-down current on VDDD, 1.32 V, 125 C | reported | | | | 1.88 | pd_current |
| Non-overlap gap of the phases | 2 ns min | 4.61 | 7.14 | 4.37 | 3.24 | clkgen_timing |
| Dead time of a phase | 20 ns max | 8.81 | 13.98 | 8.29 | 5.99 | clkgen_timing |
| SNDR at -6 dBFS, model with the corner's extracted block figures | 78 dB min, 84 dB stretch | 81.1 | 80.1 | 81.6 | 81.7 | model |
| Model against transistors, peak swing of v1 over 256 clocks | 10 % max | 0.03 | 0.22 | 0.11 | 0.37 (1) | modulator |
| Sequencer testbench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | | seq_bench |
| Sequencer setup / hold slack, slow corner of the flow, 5 % derate | 0 ns min | 95.38 / 0.29 | | | | seq_flow |
| Sequencer setup / hold slack, fast corner of the flow, 5 % derate | 0 ns min | 95.35 / 0.12 | | | | seq_flow |
| Sequencer routing violations | 0 | 0 | | | | seq_flow |
| OTA1 leaf: phase margin on the extraction (own row) | 55 deg min | 66.6 | 69.1 | | 63.6 | ota1_alone_ac |
| int1_sc leaf: charge per clock into x1, input-referred (own row) | +/- 0.5 mV | 0.054 | -0.046 | 0.011 | 0.110 | int1_charge |
| Area of ota1 / int1_sc | reported | 4,210 / 17,813 um2 | | | | layout |

The active power at tt is 1.131 mW from the co-simulated run and 0.001 mW from the sequencer's own standard
cells (0.87 uA at 1.2 V), taken from a short transistor deck of the sequencer inside the same bench. Every
configuration ends SIGNOFF PASS, every locked row is met at every corner it names, and signoff/pending lists no
row. The SNDR row is held by the real-number model (doc/model.rst), whose OTA1 noise is an estimate from
`.noise`, and the model's first integrator replayed on each modulator run's own inputs and decisions agrees
with the transistors' peak swing within 0.37 %. The datasheet (doc/datasheet.rst) collects the figures with
their minimum, typical and maximum values, and gives the model's SNDR against input level from `make sweep`:
82.9 dB peak at -2 dBFS and 87.9 dB of dynamic range at tt, 81.9 dB and 86.8 dB at ss_hot. Both leaves pass the kit's DRC
deck and LVS, and the project's own rule measurement (`make rules`) finds no wide-metal spacing violation on
either and puts every part of an N+ area within 11.0 um (ota1) and 8.1 um (int1_sc) of a substrate tie, against
the 20 um of LU.b. The planted faults (OTA1's compensation capacitor past its nulling resistor, in layout and
schematic, a crossed gate connection in OTA1's input pair, a phase branch under int1_sc's top plate, the sizes of
Cs2 and Cr2 exchanged in int2_sc, which takes the model to 68.4 to 68.7 dB, and a reset count in the sequencer
that ends one edge early) are caught. The crossings of the ranges are recorded in doc/crossings.rst and the power-up runs in doc/power_up.rst.

(1) At ff_cold the first attempt of the modulator run stopped with "timestep too small" as PD fell, and the
bench's second attempt with TMAX 5 ns and reltol=1e-4 made the figures (doc/failures.rst).

The CI run took 31.3 minutes on this machine of eight cores and 141 minutes of CPU (user 8,363 s and system 72 s
of the whole `.ci/run`), so a machine of two cores needs about 72 minutes. The four modulator runs take most of
it (1,136 to 1,556 s of CPU each in ngspice, with about 100 s more for the block runs and the effective-offset run
of the agreement figure). The CI run of commit cc84a43 before it gave the same figures in 29.5 minutes and 136
minutes of CPU.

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
    make crossings    # each block's shortest bench at the crossings of the ranges (doc/crossings.rst)
    make sweep        # the model's SNDR over input level at tt and ss_hot (doc/datasheet.rst)
    make seq          # the sequencer's testbench and reset test alone
    make flow         # the sequencer through the stock OpenROAD flow alone (doc/flow.rst)

The datasheet's plots are drawn by scripts/datasheet_plots.py from the records of those runs; its `--help` gives
the commands.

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
| layout/ | one KLayout script a drawn leaf, placing the kit's PCells and drawing their wires |
| top/ | the analog core and the macro, with estimated wire loads, and the sequencer's co-simulation wrapper |
| rtl/ | the sequencer in SystemVerilog and its constraints |
| model/ | the real-number SystemVerilog model of the modulator and its replay of the first integrator |
| flow/ | the sequencer's configuration and script for the stock OpenROAD flow |
| scripts/ | synthesis, the generator of the sequencer's SPICE gate netlist, the own rule measurement, layout pictures |
| benches/ | ngspice decks, the whole-macro bench driver, the co-simulation bridges, the block runs and the model's bench, the sequencer's testbench driver |
| measure/ | measurement code: loop gain, bitstream tone and DC, SNDR, settling, worst case |
| tests/ | unit tests of the measurement code and the model, the sequencer's testbench (tests/seq/), planted faults (tests/faults/) |
| signoff/ | the sign-off configurations, the locked limits, the leaves' own limits and the pending list |
| crossings/ | the corners at the crossings of the ranges, for `make crossings` |
| doc/ | datasheet, model, sizing, layout, flow, crossings, design review, simulation time, power-up runs and design failures |
