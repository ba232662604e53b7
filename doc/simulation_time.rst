Simulation time
===============

The long whole-macro benches (modulator, dsm_dc and the timing run) simulate every analog leaf as its extraction
with parallel fingers merged, and co-simulate the sequencer's synthesised gate netlist
(build/dsm_seq.v with the kit's Verilog cell models) in Icarus through XSPICE d_cosim. pd_current and the
power-up runs keep the sequencer on its 440 standard-cell transistors, because there the sequencer's own leakage
and its behaviour with a supply missing are what the run shows.

Co-simulated sequencer
----------------------

top/dsm_seq_cosim.spice stands in for build/dsm_seq.spice with the same subcircuit name and ports. An adc_bridge
reads CLK, PD and d_lv at half the corner's VDDD, d_cosim runs the gate netlist behind the wrapper
top/dsm_seq_cosim.v (one input and one output vector), and two dac_bridge models drive the outputs at the
corner's VDDD through the drive resistance of each output's kit cell. benches/cosim.py takes every figure from
the corner's Liberty (typ_1p20V_25C at tt, slow_1p08V_125C at both ss corners, since the kit has no slow library
at -40 C, and fast_1p32V_m40C at ff_cold):

================================ =========================================================================
Bridge figure                    Source
================================ =========================================================================
d_cosim delay                    clock buffer sg13g2_buf_4 plus sg13g2_dfrbpq_1 clock to Q, at the smallest
                                 slew and load (0.23 ns at tt)
output edge                      the slowest output cell's 20 to 80 % transition at the lightest load,
                                 stretched to 0 to 100 %
output resistance                growth of each output cell's 50 % delay between its two lightest loads,
                                 over ln 2 times the added load, both edges averaged (3.9 to 5.9 kOhm at tt)
input load                       sum of the Liberty pin capacitances on CLK, PD and d_lv
adc_bridge delay                 1 ps, since the input cells' delay is part of the d_cosim delay
================================ =========================================================================

Design review finding R18 asked that the bridges hold power-down and reset through the supply ramp. The bench
raises PD within 1 ns, before VDDD ramps, as the macro's port rules require, so the sequencer reads PD high from
its first evaluation. The bridges of pda_lv and rsta_lv rest at VDDD while their input is undefined, and those
of clka_lv, READY and DOUT at 0 V.

Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit, which nearly doubled the time
points. The co-simulated decks set ``xtrtol=7``, the value every other bench runs at (doc/failures.rst).

Cross-check against the transistors
-----------------------------------

``make crosscheck`` (``signoff sim signoff/dsm.toml crosscheck --corner tt``) runs the macro twice from the
supply ramp through PD falling, READY and 16 clocks of the sine, once with the sequencer on its standard-cell
transistors and once co-simulated, on commit 277c654:

=============================== ============= ============= ===========
Figure                          Transistors   Co-simulated  Difference
=============================== ============= ============= ===========
READY rising (ns)               13,478        13,477        -0.19
bias_us                         0.482         0.481         -0.001
ota1_us                         0.584         0.584         0
Bits after READY (16)           \-            \-            none differ
CPU (s)                         645           170
=============================== ============= ============= ===========

READY is printed to six digits, and the difference comes from the unrounded times. The co-simulated READY
rises 0.19 ns early against a period of 390.6 ns. An earlier run of the same comparison, at trtol 1 in the co-simulated
half and with the first stack of the bias start-up, gave the same bits, a READY shift of -0.10 ns and bias_us
within 3 ns.

Active power
------------

The co-simulated sequencer draws no current. At tt, where the active power row binds, the modulator bench runs a
second, short deck of the sequencer's standard-cell transistors with the run's own CLK and PD sources and with
d_lv driven by the run's own decisions, each 5 ns after the rising edge that made it. Its outputs carry the
route and the level shifters' input inverters (23 fF) and the pins the route and the bench's 20 fF (40 fF). The
charge it draws from VDDD over 16 clocks after READY gives the sequencer's current, which is added to the
co-simulated run's VDDA and VDDD power over the sine (power_mw). The bench prints that deck's current
(sequencer_ua) and CPU (sequencer_cpu_s) apart. At the other corners the bench prints core_power_mw, the
power without the sequencer, and no power_mw.

Timing run
----------

``make timing`` runs the bench ``timing`` (``benches/macro_run.py timing --clocks 20``), the modulator's deck
stopped 20 clocks after PD falls, 22.5 clocks in all, and counts the accepted time points and the CPU of the
ngspice child. Both runs below were made with ``make timing`` on commit 277c654 while up to seven other simulations
shared the eight cores.

========== =================== =================== ============================================
Corner     Time points a clock CPU seconds a clock .tran settings
========== =================== =================== ============================================
tt         443                 2.89                TSTEP 1 ns, TMAX 10 ns, gear, reltol=2e-4,
                                                   xtrtol=7
ss_cold    447                 3.02                the same
========== =================== =================== ============================================

In the final CI run (``bash .ci/run`` on commit f050c73, eight cores, the macro's configuration on six and the
leaves' configurations, unit tests, rule checks and changed copies beside it on two) a modulator run of 321.5
clocks on the merged extractions took 1,160 to 1,262 s of CPU in ngspice at TMAX 5 ns and reltol=1e-4 (3.6 to
3.9 s a clock, the power-down clocks included), each in one attempt, the sequencer's transistor deck at tt 67 s
more, and the effective-offset run of the agreement figure 67 to 73 s. The bench minutes are 60 for the
modulator and for dsm_dc, which leaves room for a second attempt and for the slower cores of a smaller machine.
The whole CI run took 24.3 minutes of wall time and 158 minutes of CPU (user 9,327 s and system 166 s of
``.ci/run``), so a machine of two cores needs about 79 minutes. The run of commit 8b0b2a0 gave the same figures
in 22.9 minutes and 148 minutes of CPU (its modulator runs 1,080 to 1,164 s), which shows how far the CPU of one
run moves from one CI run to the next. The final run of commit 3bd26bd, before the devices were brought inside
the model's range, took 22.9 minutes and 135 minutes of CPU (modulator runs 1,096 to 1,185 s), and the runs of
commits 8f6e5cd and 2c2e82c 22.0 and 26.1 minutes and 130 and 156 minutes of CPU.

The CI run of commit 2d8e185 before it started the whole-macro runs at TMAX 10 ns and reltol=2e-4. Its modulator
runs took 905 to 989 s where they ran through, but the one at tt stopped at 111.6 us and took 2,027 s with its
second attempt, and the run took 38.1 minutes and 144 minutes of CPU (user 8,561 s and system 104 s). The CI
runs before the leaves were drawn took 31.3 minutes and 141 minutes of CPU (commit 5cfbb42), 29.5 and 136
(cc84a43) and 29.0 and 128 (277c654).

Drawn leaves
------------

Once every leaf was drawn, the timing run was made before and after the extractions went into the macro's
configuration, each pair side by side on this machine so that both saw the same load. "Before" is the tree of
commit 26d83af (ota1 and int1_sc extracted, eight leaves on their schematics), and each run is
``signoff sim signoff/dsm.toml timing --corner tt,ss_cold -j 2``, the two runs of ``make timing`` at once.

============================================ ======= =================== ===================
Netlists                                     Corner  Time points a clock CPU seconds a clock
============================================ ======= =================== ===================
pair 1, before                               tt      443                 2.54
pair 1, before                               ss_cold 447                 2.57
pair 1, ten extractions as signoff writes    tt      441                 3.19
pair 1, ten extractions as signoff writes    ss_cold 442                 3.27
pair 2, before                               tt      443                 2.67
pair 2, before                               ss_cold 447                 2.66
pair 2, ten extractions, fingers merged      tt      443                 2.21
pair 2, ten extractions, fingers merged      ss_cold 444                 2.27
pair 3, before                               tt      443                 2.94
pair 3, before                               ss_cold 447                 3.32
pair 3, final clkgen, fingers merged         tt      429                 2.53
pair 3, final clkgen, fingers merged         ss_cold 433                 2.50
============================================ ======= =================== ===================

All three pairs ran at the first attempt's settings of the time, TMAX 10 ns and reltol=2e-4. With the present
first attempt (TMAX 5 ns, reltol=1e-4), ``make timing`` on commit 2c2e82c, run alone on the machine, took 569
points and 2.55 s of CPU a clock at tt and 572 points and 2.70 s at ss_cold. Pair 3 ran while
six other simulations shared the cores, the others with two to four. The extractions as
signoff writes them carry every finger and dummy as a device of its own (58 in ota1 and in ota2, 18 in their
schematics), which cost about 26 % more CPU a time point. The macro's configuration therefore reads each leaf's
extraction through scripts/merge_fingers.py (``make build``), which writes each group of parallel fingers as
one finger with m = N and leaves out shorted dummies, while the wiring capacitance stays as extracted. The
leaves' own configurations keep signoff's extraction. With the merged netlists a clock costs 15 to 25 % less
CPU than before the leaves were drawn.

Merged fingers
--------------

The kit's MOS model applies its gate resistance once a device, whatever ng is, so a group written as one device
with ng = N, as the merge first did, carries N times the gate resistance of its N fingers in parallel. m = N
keeps the fingers' resistance in parallel. Its mismatch draw takes the group's whole area, because the model's
sigma is the coefficient over the square root of m L W, so both forms give one draw a group with the sigma of
the group's area. Thirty samples of one diode-connected 1/1 um NMOS at 1 uA and of four of them as ng = 4
and as m = 4 at 4 uA, in a scratch configuration outside the project run with ``signoff sim ... --corner tt
--schematic``, gave a gate-voltage sigma of 7.41, 3.74 and 3.65 mV. The offset rows therefore read the same with
either form, and m is kept.

The runs below were made on the leaves of commit 2299b2f with ``signoff sim signoff/dsm.toml block_params
--corner tt,ss_hot`` and ``signoff sim signoff/dsm.toml ota1_offset --corner tt``, once with each form of the
merged netlists and once with signoff's own extraction (the extracted keys removed from a copy of
signoff/dsm.toml).

================================= ===================== ===================== ============================
Netlist                           OTA1 folded white     OTA1 folded white     ota1_offset, 30 samples
                                  noise, tt (nV/rtHz)   noise, ss_hot         (mV, extremes)
================================= ===================== ===================== ============================
signoff's extraction              24.18                 31.93                 -3.63 to 5.48
merged, ng = N                    24.95                 33.03                 -3.81 to 5.23
merged, m = N                     24.18                 31.93                 -3.82 to 5.24
================================= ===================== ===================== ============================

With ng = N the noise read 3.2 % high at tt and 3.4 % high at ss_hot, which errs towards a lower SNDR of the
model. With m = N it equals the extraction's. The offsets of the two merged forms agree to 0.01 mV, since both
draw once a group with the same sigma, and differ from the extraction's, which draws once a finger, by the
realisation of the draws.

A whole-macro run starts with TMAX 5 ns and reltol=1e-4, and one that ngspice stops with "timestep too small" is
made once more with TMAX 10 ns and reltol=2e-4, which takes another sequence of steps (doc/failures.rst). The
bench prints ``attempts``. The timing run takes the first attempt's settings. Each bench saves only the nodes it measures (twelve vectors
for the modulator and dsm_dc, four of them the comparator's clock, inputs and decision for
measure/comparator.py).

History
-------

With the sequencer on its standard-cell transistors, a clock cost 12.5 s of CPU at tt (461 points a clock, gear,
reltol=2e-4, TMAX 10 ns), two thirds of it in the 440 standard-cell devices, which switch only at clock edges.
A modulator run took 78 minutes, CI took 66 minutes on eight cores, and the modulator stopped with "timestep
too small" inside the standard cells' models at ss_cold and ss_hot. Looser options (reltol=1e-3 and 5e-4, KLU,
trapezoidal integration, larger TMAX, trtol, bypass) either changed little or stopped at some corner.
