Design failures
===============

Each entry gives what failed, its cause and its fix. Figures name the run that showed them.

OTA1 phase margin at ff_cold
----------------------------

With plain Miller compensation (Cc from the first-stage output straight to the output) ota1_ac read
54.3 degrees at ff_cold (``signoff sim signoff/dsm.toml ota1_ac --corner ff_cold``), under the 55 degree limit.
GBW rises 1.32 times from tt to ff_cold while p2 rises only 1.12 times, so p2/GBW falls to about 2.0 and the
right-half-plane zero takes the rest. An 800 ohm rppd in series with Cc (about twice 1/gm6) moves the zero into
the left half-plane near 300 MHz and gives 62.8 degrees at ff_cold. The plan had no nulling resistor.

OTA1 current over its budget
----------------------------

The first cut drew 227 uA against the 220 uA budget, because the 10 uA of the ib branch and the 5 uA NMOS
reference branch add to I5 and I6. M7 was cut to 32 reference units, so I6 is about 170 uA and gm6 about
2.2 mS, below the plan's 2.36 mS. The margin at ff_cold is held by the nulling resistor above.

OTA power-down leakage
----------------------

With ``out`` clamped to VSS in power-down, OTA1 leaked 39 nA at ff, 125 C, 3.6 V, mostly through the 400 um
wide M6 across the full supply. The output is now clamped to VDDA through a PMOS, which leaves M6 with no
drain-source voltage, and the leakage is 2.9 nA (hand transient of both OTAs and the bias cell with pda high).

Comparator hysteresis from the SR latch
---------------------------------------

The first comparator read 68 mV of offset at tt. The StrongARM outputs drove the NAND SR latch directly, so each
output saw a gate load that depended on the state the latch held, which acts as hysteresis. Inverters now buffer
the latch outputs into a NOR SR latch, and the offset fell to 0.1 mV with equal 100 ohm sources.

Comparator kickback through the input source
--------------------------------------------

With a fast latch (tail 4/0.45 um, pair 8/1 um) the decision fell within about 1 ns of the clock edge, inside
the kickback dip on the 1 kOhm input source, and comp_offset read 45 mV. A weak tail (0.45/4 um) and a 4/2 um
pair of the same area but half the overlap capacitance brought it to 1.6 mV at tt
(``signoff sim signoff/dsm.toml comp_offset --corner tt --samples 0``).

Comparator offset bench took the power-up state as a decision
-------------------------------------------------------------

comp_offset first printed ``failed``. The SR latch powers up at a metastable point (d and db both near 1.47 V)
and the first clock edge was taken as a decision. The search now starts after two decisions.

Clock generator operating point at ff_cold
------------------------------------------

The operating point of clkgen failed at ff_cold. Nodes between two off devices in the NOR and NAND stacks, and a
clocked latch of stacked NMOS, see only femtoamperes of leakage at -40 C, and gmin stepping, source stepping and
the transient fallback all failed. The latch became a transmission-gate latch, and the clkgen benches set the
clock-low state with ``.nodeset``.

Reference select changing at the end of phase 2
-----------------------------------------------

Without a latch on the decision, d changing 5 ns after the rising edge of clka reached the select gates before
p2d had fallen, at every corner, and flipped selp or seln at the end of phase 2. A transmission-gate latch now
holds d while the delayed phase 1 is high and through phase 2.

Non-overlap gap set by the select
---------------------------------

selp fell 0.37 ns after p2d, and the gap at ff_cold was 2.98 ns. A wider select NAND pull-up and inverter give
3.24 ns (``signoff sim signoff/dsm.toml clkgen_timing --corner ff_cold``).

Duty-cycle error of the clock level shifter
-------------------------------------------

ls_up_clk with 0.3/2 um core PMOS had 0.58 % duty-cycle error at tt, which cost dead time. 0.6/2 um cut it to
0.38 % and the ss_hot dead time from 15.6 ns to 14.0 ns, while the shifter still flips at VDDD 0.85 V.

Level shifter default state
---------------------------

The plan set the default state of ls_up with a weak always-on pull-down. With VDDD missing, the wrong core state
holds its high node with a fully-on PMOS, so a weak pull-down cannot flip it. The default is now set by a weak
pull-up (two 0.3/10 um PMOS, gates at VSS) on the node that is low in the default state, with 10 fF from VDDA to
that node for fast ramps. It draws 1.5 to 2.2 uA only while its shifter is out of the default state, which never
happens in power-down or with VDDD missing. ls_up defaults to in = 1 (power-down and reset) and ls_up_clk to
in = 0 (clock low), so the two are separate cells.

Counter hold race on the slow clock edge
----------------------------------------

In the first transistor run of the sequencer gate netlist, the reset counter went from 15 to 4 instead of 16 and
READY never rose, although the same netlist counted correctly in Icarus. CLK reached every flip-flop straight from
the pin with the bench's 1 ns edge through 100 ohm. The flip-flops that count first changed their outputs, and
the new count reached the next stage's D input while that flip-flop's slow internal clock still held its master
latch open, so it took the new value (a hold violation). One sg13g2_buf_4 now drives every flip-flop and the clock
gate, as the root of a clock tree would, and the counter reaches READY on the 32nd edge.

Tie cell stops the transient
----------------------------

Whole-macro runs with reltol=1e-3 stopped with "timestep too small" at rising CLK edges, naming the node clk, and
the sequencer alone did the same at its sixth edge (gear, reltol=1e-3). The sg13g2_tiehi cell that fed the first
synchroniser stage holds its inner nodes only through diode-connected and off devices, which leaves them nearly
floating, and Newton iteration at the clock edge failed to converge on them. The first stage now takes the
inverted PD, which is high wherever the stage is out of reset, so synthesis needs no tie cell, and the
sequencer alone runs 20 us without a stop under the same options.

Transient stops at clock edges
------------------------------

Whole-macro runs stop with "timestep too small" at rising CLK edges, naming a node driven from the bench (clk,
pd, vcm or vin), at different times for different options and corners. A single sg13g2_dfrbpq_1 clocked through
100 ohm from a 1 ns edge stops the same way at ff_cold with reltol=1e-3 or 1e-4, and runs with 20 fF on its
clock input, with trapezoidal integration, at tt, or with TMAX 1 ns. These runs point to the Newton iteration
through the compiled PSP103 models of the standard cells, which was not proved further. KLU, itl4=100, a larger
abstol or gmin, rshunt and a clock edge without breakpoints did not cure it. The macro had no wire load on its CLK and PD pins; 20 fF each
(200 um of route) took the ff_cold run past its stop at 7.2 us. The stop of dsm_dc at +0.5 of full scale is handled by
rerunning a stopped dc run once with TMAX 5 ns. The modulator's stops at ss_cold and ss_hot are not cured, and
their rows stay open (doc/simulation_time.rst).

Analog clock left high by power-down with CLK parked high
----------------------------------------------------------

sg13g2_lgcp_1 latches its enable only while CLK is low, and PD did not clear that latch. With PD rising while
CLK was high and CLK then held high, clka_lv stayed high, ls_up_clk stayed out of its default state, and its
pull-up drew about 2 uA from VDDA against the 2 uA power-down row. PD now gates the analog clock itself
(clka_lv = GCLK AND NOT PD, an sg13g2_nor2b_1 after the clock gate), and the pd_current bench holds a case with
CLK parked high through PD rising (project row pd_current_parked).

Bias power-down stops the transient
-----------------------------------

The first run of that pd_current case stopped with "timestep too small" 9 ns after PD rose, naming the bias
node n1 (``signoff sim signoff/dsm.toml pd_current --corner ff_cold --at temp=125 --at parked=1``). The bias
cell alone, powered down after running at ff, 3.6 V and 125 C, stopped the same way, naming pda. Removing the
start-up's weak pull-up (one 0.45/200 um PMOS whose gate is pda) or shortening it to 20 um cured it, while
TMAX 1 ns, reltol=2e-4 and cshunt did not. One device of 50 um length still stopped and one of 40 um ran. The
compiled PSP103 model fails to converge on a very long channel whose gate moves fast. The pull-up first became
ten 0.45/20 um devices in series, the same 200 um of channel, which started the bias more slowly than the
single device had: after a 1 us VDDA ramp it settled in 1.07 us at tt instead of 0.14 us
(``signoff sim signoff/dsm.toml startup --corner tt``), and in the CI run the wake-up at ss_hot took 2.13 us,
past the 2 us stretch. Tying each device's body to its source changed nothing, so the difference lies in the
single long device's model rather than in body effect. Five 0.45/20 um devices (100 um) restored the speed,
settling in 0.06 us at tt and 0.52 us at ss_hot after the 1 us ramp, and draw about 0.4 uA while the bias runs,
against the 2.5 uA that M10 can sink.

Both stacks had pda on every gate, so in power-down their inner nodes floated between off devices, and the
power-up runs at ss_cold (``signoff sim crossings/crossings.toml power_up --corner ss_cold --at vddd_first=0``)
then stopped with "timestep too small" 1.7 ns after PD fell, naming vcm, as the co-simulated runs at trtol 1 had.
Only the device at the supply end is now switched by pda, and the other four have their gates at VSS, so in
power-down the stack's nodes follow s, which M11 holds at ground, and no long gate moves. The same power-up deck
then ran through PD falling, and the pd_current case with pda rising still runs
(``signoff sim signoff/dsm.toml pd_current --corner ff_cold --at temp=125 --at parked=1``: 0.019 uA).

Co-simulated runs took twice the time points
--------------------------------------------

With the sequencer co-simulated, the whole-macro deck took about 1040 time points a clock against about 570 with
the sequencer on transistors. ngspice lowers trtol from 7 to 1 for the whole circuit once it holds any XSPICE
device ("Reducing trtol to 1 for xspice 'A' devices" in the log), and a trtol option in the deck is overridden.
A replay of the same digital edges through PWL sources, with no XSPICE device, took 373 points a clock at
trtol 7 and 689 at trtol 1, so the bridges and d_cosim add no points of their own. The co-simulated deck now
sets ``xtrtol=7``, the trtol that every other bench runs at, and takes about 440 points a clock. While the
clock starts after PD falls, v1 swings from VDDA to VCM, and on that first swing the two settings differ from a
fine run (reltol 5e-5, TMAX 0.2 ns) by up to 40 mV at ff_cold. In the converting phases they agree within
15 uV.

Transient stop as PD falls
--------------------------

After the bias start-up pull-up became a stack, the co-simulated whole-macro deck at trtol 1 stopped with
"timestep too small" about 1.5 ns after PD fell, naming vcm (tt, ss_cold, ff_cold, and ss_cold_hv of the
crossings), and with TMAX 5 ns naming the PD level shifter's inner nodes. trtol 2 and 3 stopped the same way.
At trtol 7 it ran at every corner. Like the clock-edge stops of the standard cells, it depends on the sequence
of steps, so trtol 7 avoided it rather than curing it: after the start-up pull-up was rewired, the CI run of
commit 45bdef9 stopped the same way at ff_cold (0.979 us, vcm), and hand runs of that deck to 1.3 us stopped
with TMAX 5 ns and 2 ns too, naming the start-up's sense node s, while reltol=1e-4, xtrtol=5 or trapezoidal
integration ran through. Every whole-macro run (modulator, dsm_dc, the cross-check) is now made a second time
with TMAX 5 ns and reltol=1e-4 when the first stops at the step-size limit, and prints ``attempts``. A stop as PD
falls costs the first attempt about 1 us of simulated time.

Unit capacitor off the drawing grid
-----------------------------------

The first DRC run of int1_sc reported off-grid edges on MIM, Metal5, TopMetal1 and the vias (84 on MIM alone),
because the 18.257 um unit is no multiple of the 5 nm grid and the cmim PCell drew it as given. The unit is now
18.26 um (0.5001 pF) in both the layout and the schematic of int1_sc. cells/int2_sc.spice still uses 18.257 um
and needs the same change once it is drawn.

Via3 end enclosure in int1_sc
-----------------------------

The Metal3 risers of int1_sc stopped at the centre of their Via3 under the Metal4 tracks, which left the cut's end
unenclosed (V3.c1). Each riser now runs 0.2 um past its cut.

First DRC run of the OTA1 leaf
------------------------------

``signoff run signoff/ota1.toml --only drc,lvs`` failed seven KLayout rules while LVS matched. The NWell was drawn
0.5 um beyond the n-tap ring, but inside thick oxide it must enclose a well tie by 0.62 um (NW.e1), so it is now
0.8 um. Each PMOS unit of the mirror row brought its own pSD, 0.16 um apart at a 2.2 um pitch against 0.31 um
(pSD.b), and one pSD rectangle now covers the row. The tap columns beside the dummies were 0.2 um from their
Activ (Act.b, 0.21 um) and the p-tap's pSD 0.17 um from N+ Activ (pSD.d, pSD.d1, 0.18 um), so the columns moved
0.4 um outward. A lone Metal2 pad in the pdab via stack was under 0.144 um2 (M2.d) and took the stretched pad of
the other stacks. The columns' Metal1 stopped 0.2 um short of the ring's and left a notch (M1.b), and now runs
into the ring.

Schematic cells in the bench of a drawn leaf
--------------------------------------------

A leaf's own configuration (kind analog) holds its row on the schematic when its bench lists a cell without a
layout, and a plain include of ``cells/*.spice`` fails in ngspice because the kit's MOS models are subcircuits. The
benches of ota1 and int1_sc therefore include copies of the schematic cells around them (the bias cell, and the
clock generator, its level shifter and int2_sc) written by scripts/bench_cells.py with each kit MOS card as a
subcircuit call. A test keeps the committed copies equal to the cells.

Wide pairs counted as violations by the rule script
---------------------------------------------------

An early version of scripts/rules.py reported a violation for wide Metal1 lines 0.25 um apart. KLayout's
``EdgePairs.with_distance(0, limit)`` had been matched to its (length, inverse) form, which keeps every pair of
nonzero distance. The third argument is now given (``with_distance(0, limit, False)``), and the 0.25 um test
case covers it.

OTA1 noise above its budget lines
---------------------------------

The first model runs (``signoff sim signoff/dsm.toml model --corner tt,ss_hot,ss_cold,ff_cold``) put OTA1's
folded white noise 85.5 dB and its flicker 85.7 dB below the tone at ss_hot, against budget lines of 90.1 dB
and 89.3 dB. The input-referred density has its minimum of 15.8 nV per root hertz near 1 MHz and rises above it
as the second stage adds, and the integrator samples it through about 25 MHz, so the density that folds is
31.8 nV. The flicker falls as 1/f^1.05, and an exploratory .noise run of the device contributions at 1 kHz, not
kept as a bench, put about three quarters of it in the input pair and a quarter in the PMOS mirror. The SNDR row still holds at every corner (80.1 dB at
ss_hot, 81.1 dB at tt), so OTA1 was not resized. The model samples the folded density rather than the floor,
which the first version of the block runs reported.

Mean removal and the Hann window
--------------------------------

The first SNDR code removed the plain mean of the record. On second-order shaped noise of known power it read up
to 4.7 dB more noise than the record holds, all of it in bin 1. The plain mean of a shaped record carries the
change of the loop's state across it, divided by the record's length, and the Hann window turns that constant
into a component of a quarter of its size in bin 1. The mean is now weighted by the window, and the known-answer
test averages eight fixed-seed records within 0.5 dB.

Clock buffer removed by the flow
--------------------------------

The stock flow's ``remove_buffers`` before global placement deleted the sg13g2_buf_4 that the RTL places on
CLK, and the clock tree then started at the pin. flow/floorplan.tcl marks the instance dont_touch, so the tree
is built behind it as in the co-simulated gate netlist.

Metal1 notches at the n-tap ends
--------------------------------

The first DRC run of ota2 reported 12 M1.b errors at the corners of the n-tap ring and at the ends of its tap
columns. The ntap1 PCell draws its own Metal1 0.08 um inside its sides and 0.08 to 0.17 um inside its ends,
depending on its length, and the script's Metal1 over the taps was inset 0.1 um, which left slivers 0.02 um wide
and notches of 0.11 um. ota1's lengths happened to leave 0.2 um. The Metal1 over an n-tap is now inset 0.08 um.

NMOS bias line beside one input of OTA1
---------------------------------------

In the drawn OTA1 the nb bus ran 0.42 um from the inp gate bus over about 16 um, and its Metal3 track 0.7 um from
the inn track (x1) over about 35 um, which the extraction gave as about 2 fF from nb to each input, on different
stretches of the two. nb now runs with a VSS line on Metal2 and a VSS track on Metal3 between it and the input
buses, and the coupling is 0.17 fF to inp and 0.08 fF to inn. The rows moved by less than 0.1 degree
(doc/layout.rst).

Length of the folded bias resistor
----------------------------------

The first LVS of bias read the rppd as 85.88 um against the schematic's straight 80 um, because the PCell's l is
the length of one stripe and LVS counts each of its five bends. Six stripes of 12.355 um then matched, but the
kit's model counts a bend as 0.727 um, so the extraction simulated 77.8 um and ib1 read about 4 % high (10.64 uA
at tt against 10.19 uA). The schematic now gives the PCell's own l of 12.725 um and b of 5, the layout draws the
same, and both simulate as 79.985 um (ib1 10.19 uA at tt in ``signoff run signoff/bias.toml``).

First DRC runs of the new leaves
--------------------------------

The first runs of the leaves' configurations reported: pSD.b in bias, where the 2/4 um PMOS units 0.52 um apart
left 0.16 um between their pSD, mended with one pSD rectangle over the row as in ota1; M1.d and M2.d on lone gate
via pads under the minimum area in bias (now 0.52 by 0.29 um), on the via pads of the 0.3 um wide devices in
clkgen (14 errors, now 0.5 um long) and on the Metal1 pads of the 0.13 um lv gates in ls_up (0.078 um2, now
0.36 um wide) and the inner stripe of its pull-up PCell (lengthened 0.3 um); and Pin.f_M2 in comp, where the pin
boxes of clk, d and db ran 5 nm past the ends of their tracks.

Comparator offset from its routing channel
------------------------------------------

The first drawn comparator put its threshold at -19.2 mV on the extraction against +1.6 mV on the schematic
(``signoff sim signoff/comp.toml comp_decision --corner tt``, with ``--schematic`` for the second). Every net ran
on its own track in one channel between the rows, and the neighbouring tracks coupled one side of the latch far
more than the other: 1.70 fF from an to on against 0.13 fF from ap to op, and 3.54 fF from onb to op against
0.004 fF from opb to on. ap, an, on, op, onb and opb now each run between grounded Metal2 shields, and the two
tracks of each pair, and of d and db, have the same length. The threshold is now 1.1 to 2.0 mV at the corners.

Decision-time bench that never decided
--------------------------------------

The first comparator decision deck applied +/- 1 mV about VCM, and at tt d never moved, on the schematic or the
extraction, so every measure came back empty. The 1 kOhm source on inp against 100 Ohm on inn, as in
comp_offset, moves the threshold by 1.6 mV through kickback alone. The deck now finds the threshold first by
bisection (ten short runs, to 0.04 mV) and then applies 1 mV above and below it. A decision of the wrong sign
finds no crossing and voids the run.

Clock generator dead time on its extraction
-------------------------------------------

The first drawn clkgen read 29.0 ns of dead time at ss_hot on its extraction against 13.98 ns on the schematic
(``signoff sim signoff/clkgen.toml clkgen_alone --corner ss_hot`` with and without ``--schematic``), over the
20 ns row. The delay-chain nodes e1, f1, e2 and f2 carried 30 to 35 fF, because their tracks ran from a delay
group at one end of the leaf to the drivers at the other, and each device's gate and drain stubs ran side by side
on one metal (5.1 fF from e1 to e1x, multiplied as Miller capacitance). A run of the extraction without its
wiring capacitance read 12.2 ns, with only the e1 and e1b wiring 16.0 ns and with only f1 and f1b 15.2 ns, while
e2 and f2 added less than 0.2 ns, since the worst case is p2's dead time, which runs through e1 and f1. These
steps followed, each measured at ss_hot on the leaf's bench, with the macro's bench (``signoff sim
signoff/dsm.toml clkgen_timing``) where it was run:

================================================================ =========== =========== ===============
Change                                                           Dead (ns)   Gap (ns)    Macro dead /
                                                                                         gap ff_cold
================================================================ =========== =========== ===============
each delay group between the drivers it feeds                    24.4
track pitch widened to 0.9 um                                    24.9
gate and diffusion stubs on different metals                     21.75
each PMOS shifted east of its NMOS                               20.5
port tracks packed at 0.6 um                                     19.76       9.19        20.39 / 4.00
ports on a bus south of the VSS rail                             17.71       8.14
dl and dlb on that bus, an empty track beside each               17.13       7.78
latch gates beside phase 1's delay group                         16.77       7.78
space around the delay groups removed                            16.63       7.83
every NMOS aligned at its top edge                               16.47       7.76        17.09 / 3.42
bottom-plate delay devices (Md5 to Md8, Md13 to Md16) at 1.6 um  15.10       7.60        15.72 / 3.34
================================================================ =========== =========== ===============

The macro's row failed at 20.39 ns with the first layout that met the leaf's own, because the macro's bench adds
ls_up_clk's extraction and the estimated phase loads. The last step shortens only the chain between each phase
and its delayed copy, which adds to the dead time but not to the gap, so the gap at ff_cold stays near 3.3 ns,
and the delay from p1 to p1d falls from 1.93 to 1.46 ns at ff_cold. Wider delay devices (14.67 ns) were tried on
a hand-edited extraction and dropped, because the gap falls with them.

Device probes lost in the extraction
------------------------------------

Once bias was drawn, the startup and pd_current decks stopped with "RHS ... invalid", because they read the
current of the start-up injector through its device name (@n.x1.xm7...), and the extraction numbers its devices
afresh. The figure they printed (startup_branch_ua) judged nothing, so both decks now leave it out.

Whole-macro runs slower on the extractions
------------------------------------------

With all ten extractions as signoff writes them, the 20-clock timing run took 3.19 s of CPU a clock at tt and
3.27 s at ss_cold against 2.54 s and 2.57 s with eight leaves on their schematics, run side by side on this
machine (``signoff sim signoff/dsm.toml timing --corner tt,ss_cold`` in both trees), at the same 441 to 447
time points a clock. The extraction gives every finger and dummy its own device (58 in ota1 and in ota2 against
18 in the schematic), and each is evaluated at every time point. At 26 % more a clock the modulator run at
ff_cold, which needs its second attempt, would have taken about 33 minutes alone, over CI's aim of 30 minutes.
The macro's configuration now reads each leaf's extraction through scripts/merge_fingers.py, which merges
parallel fingers into one device with their widths, junction areas and perimeters summed and leaves out
shorted dummies, and the runs took 2.21 s and 2.27 s a clock against 2.67 s and 2.66 s for the tree with eight
leaves on their schematics, run beside them. OTA2's phase margin moved by less than 0.02 degree
and OTA1's by 0.05 degree (``signoff sim`` of ota1_ac and ota2_ac at tt and ff_cold on both netlists). A
change of a leaf's schematic must be followed by ``make build``, because ``signoff sim`` reads the merged netlist
as it is and refuses one that no longer matches the schematic.

Late step-size stop of the modulator run at tt
----------------------------------------------

In the first CI run with every leaf extracted (``bash .ci/run`` on commit 2d8e185), the modulator run at tt
stopped with "timestep too small" at 111.55 us, 89 % of the way through, and dsm_dc at -0.5 of full scale at
37.33 us, both about 29 ns after a rising CLK edge, while the comparator decides and the decision crosses into
the sequencer. ngspice recorded no cause. The second attempt (TMAX 5 ns, reltol=1e-4) of each ran through, but
the tt run took 2,027 s of CPU in all against 905 to 989 s at the other corners, and CI took 38.1 minutes
against its aim of 30. A stop costs as much CPU as the simulated time it reaches, so every whole-macro run now
starts with TMAX 5 ns and reltol=1e-4, the settings that have carried every stopped run through, which cost about
a quarter more CPU a run. That share is estimated, since the bench counts both attempts together: at the 950 s
a run of the other corners, the 89 % that the first attempt at tt reached took about 850 s, which leaves about
1,180 s for the second. A run that still stops is made once more with TMAX 10 ns and reltol=2e-4.

Drawings lost the kit's PCell modules
-------------------------------------

In the CI run of commit c397618 the build of the int2_sc model fault failed with "No such file or directory:
'/tmp/via_stack_code_pre.py'", so the fault counted as not caught and dsm.toml ended SIGNOFF FAIL. At start-up
the kit's PCell library writes each preprocessed module to TMPDIR under a fixed name, loads it and deletes it,
and signoff builds the faults of a configuration side by side. The int2_sc fault now redraws its leaf, so its
KLayout could start beside the one that redraws ota1 for the compensation fault, and one of them deleted the
other's module. The earlier CI runs of the same faults passed by the order of their start-ups. Every drawing now runs KLayout with a TMPDIR of
its own, made and removed by the Makefile's rule.

Shifter wells at the bare NW.b1 space
-------------------------------------

ls_up and ls_up_clk were drawn with their VDDD and VDDA wells exactly 1.800 um apart, the NW.b1 limit, and only
the kit's deck stood behind it. That deck joins NWell nets through the devices' diffusion, so VDDD, VSS and VDDA
form one net in these cells and NW.b1 never fires: ls_up with a 1.7 um gap passes its DRC and LVS as signoff runs
them. scripts/rules.py now measures NW.b1 between wells on the nets of their own taps, and the lv domain moved
0.5 um west, so the gap is 2.3 um (``make rules``: ls_up and ls_up_clk nwell_space_min_um = 2.300).

Merged fingers with their gate resistance in series
---------------------------------------------------

scripts/merge_fingers.py wrote each group of parallel fingers as one device with ng = N, and the kit's model
applies its gate resistance once a device, so a merged group carried N times the resistance of its fingers in
parallel. OTA1's folded white noise read 24.95 nV/rtHz at tt on the merged netlist against 24.18 on signoff's
extraction (``signoff sim signoff/dsm.toml block_params --corner tt`` on both). A group is now one finger with
m = N, which reads 24.18, and its mismatch sigma is that of the group's area, as with ng (doc/simulation_time.rst).

Tests that passed with their code broken
----------------------------------------

Copies of scripts/merge_fingers.py that took any device on two nets for a dummy, dropped capacitors between two
signal nets or merged devices that differ only in length passed tests/test_merge_fingers.py, because its case
held no device on two signal nets and no pair that differs in length alone. Copies of scripts/rules.py that moved
one metal's very-wide space, width or run passed tests/test_rules.py, which tested the very-wide rule on Metal3
alone while the changed copies moved every layer at once. The cases now hold a MIM and a wiring capacitance
between signal nets, a diode-connected NMOS, devices differing only in width or length and dummies of both
kinds, the very-wide thresholds on every metal and the exclusions, and tests/mutants.py changes one layer or
rule a copy.

Devices outside the model's valid range
---------------------------------------

The kit's hv MOS model is valid from 0.45 um (NMOS) or 0.40 um (PMOS) to 10 um of length and from 0.30 to 10 um
a finger, and 18 devices lay outside it: nine in ota1 and four in ota2 at 12 to 20 um a finger, and the five
0.45/20 um PMOS of bias's start-up pull-up, whose current was therefore extrapolated. The amplifiers now keep
their total widths in more fingers (M6 of ota1 in 40 fingers of 10 um, the input pair in units of two 6.25 um
fingers), and the pull-up is ten 0.45/10 um devices, the same 100 um, which settle in 0.20 us at tt and 0.67 us at
ss_hot after the 1 us ramp (``signoff run signoff/bias.toml``). OTA1's gain fell by 0.2 dB at every corner on
the schematic as on the extraction, from the model's finger-count terms, and its margin rose by 0.1 to 0.3
degree (``signoff sim signoff/dsm.toml ota1_ac --corner tt,ss_hot,ss_cold,ff_cold``). In a deck of the bias cell
alone woken from power-down with 10 ns pda edges, the five 20 um devices stopped with "timestep too small" on pda
at tt and at ss -40 C, and the ten 10 um devices did not. scripts/device_range.py now reads the range from the
model's header and checks every MOS card of cells/, top/ and the merged extractions (``make range``).

Reference selects falling after p2d
-----------------------------------

The clkgen benches loaded p2d with 150 fF where the macro has 20 fF of route and one switch gate, which opened
phase 1 late enough to hide the selects falling 0.58 ns (ff_cold) to 1.38 ns (ss_hot) after p2d. With the core's
loads, the gap from a select to p1 was 2.96 ns at ff_cold, against the 3.34 ns that the old bench gave. The phase-1
enable is now a NOR of ckb, p2d, selp and seln, and the gap reads 3.62 ns (``signoff sim signoff/dsm.toml
clkgen_timing --corner ff_cold``). The same benches showed 0.73 ns from a top switch finishing its edge to a
bottom switch starting its own. The bottom-plate delay devices went back from 1.6 to 2 um, which gives 1.20 ns
at ff_cold and 16.98 ns of dead time at ss_hot.

Stops after comp was redrawn
----------------------------

With comp's two sides routed alike, two benches of the macro's configuration stopped in the first CI run of the
work (``bash .ci/run`` on commit cf81ea7, before this fix). pd_current found no operating point of the
powered-down macro at ff, 3.6 V and 125 C ("Transient op failed, timestep too small", trouble with node vcm),
with the comparator's quiet VCM in the core or without it, and ran with the comp of the first drawing. The
merged netlists of the two drawings hold the same devices, so the operating point rests on nodes that only
leakage defines and on the order in which ngspice meets them. The bench now ramps the supplies and references
from 0 V in 200 ns with PD high, which is the macro's power-up order, and reads 0.0153 uA (0.0156 uA parked)
on VDDA (``signoff sim signoff/dsm.toml pd_current --corner ff_cold --at temp=125 --at parked=0,1``). One of
comp_offset's 30 mismatch samples (tt, sample 25) stopped with "timestep too small" on inp at 26.7 us, where the
input ramp crosses that sample's threshold and the latch resolves almost no overdrive. 0.1 fF on every node
(``.option cshunt=1e-16``) carried it through, and the row reads -11.99 to 11.98 mV (``signoff sim
signoff/dsm.toml comp_offset --corner tt``).
