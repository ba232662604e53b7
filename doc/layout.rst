Layout of the analog leaves
===========================

Every analog leaf is drawn by a short KLayout script under layout/ that places the kit's own PCells (library
SG13_dev) one at a time and writes out every wire, and ``make build`` writes its GDS into build/gds/. The scripts
share layout/kit.py, which holds the layer table and a small class that places a PCell, draws a rectangle or a
pin and returns a transistor's contact columns and gates. ota1 and ota2 come from one script (layout/ota1.py,
``-rd cell=ota2``), since ota2 is ota1 at half the widths and Cc, and ls_up and ls_up_clk from
layout/ls_up.py. The wiring between the leaves stays in
top/dsm_core.spice with its estimated wire loads on the blocks' ports until the core is drawn whole. The phase
lines inside int1_sc and int2_sc are part of their extractions as well, so that short piece of route is counted
twice, which errs towards slower phases.

Each leaf has a configuration of kind analog (signoff/NAME.toml with its own limits file) that runs the kit's
KLayout DRC deck, LVS and a capacitance extraction, and holds its rows on the leaf alone and its area. The layout
keys in signoff/dsm.toml put all ten extractions into every macro bench, so the locked rows are judged on them.

.. image:: leaves_layout.png

================ ========== =============================================================== ====================
Leaf             Area (um2) Own row on the extraction                                       Limit
================ ========== =============================================================== ====================
ota1             4,633      phase margin into 3 pF                                          55 deg min
ota2             2,731      phase margin into 1 pF                                          55 deg min
int1_sc          17,813     charge per clock into x1 held at VCM, input-referred            +/- 0.5 mV
int2_sc          12,429     charge per clock into x2 held at VCM, referred to v1, and       +/- 2 mV,
                            a2 and a2 b2 from charges into x2                               +/- 2 %
comp             1,204      decision time for 1 mV of overdrive                             50 ns max
bias             2,628      settling after 1 us and 100 us VDDA ramps, and ib1              5 us max, 5 to 20 uA
clkgen           3,454      non-overlap gap, dead time and top-to-bottom-plate margin,      2 ns min, 20 ns max,
                            clock through ls_up_clk                                         1 ns min
ls_up            730        output with VDDD at 0 V, and delay at VDDD 1.08 V               2.5 V min, 20 ns max
ls_up_clk        730        output with VDDD at 0 V, and delay at VDDD 1.08 V               0.3 V max, 10 ns max
ls_dn            85         delay from VDDA to VDDD levels                                  10 ns max
================ ========== =============================================================== ====================

The areas are the bounding boxes that LVS reports. The figures of every row at each corner are in the README,
from the final CI run.

ota1 and ota2
-------------

The input pair M1 and M2 is split into units of two 6.25/1 um fingers (ota2: one) in two rows, D A B B A D over
D B A A B D, with a dummy unit at each row end, so the pair is common-centroid in both directions. The gate and
drain buses are mirrored between the rows. The PMOS mirror M3 and M4 is interdigitated as D M3 M4 M4 M3 D in
units of two 7.5/1 um fingers (ota2: one). Mpb and Mpm share one six-finger PCell (ota2: three). A p-tap ring
with columns between the NMOS groups ties the substrate to VSS, and an n-tap ring with columns inside one NWell
ties the PMOS wells to VDDA. One thick-oxide rectangle covers every device. Cc (two 22.36 um squares side by
side, ota2 one) is placed over the second-stage sink M7 and its substrate ring, so its bottom plate (out)
couples only to out, VSS and a little of nb. Rz (rppd) sits beside the PMOS ring next to o1. ota2 has ota1's
finger widths and lengths in half the fingers, so every finger of both lies within the model's 10 um, and ota1
is about 1.7 times as wide as ota2 and as tall.

The NMOS bias line nb runs between VSS lines away from the inputs: a VSS line on Metal2 between the nb bus and the
gate buses of the pair, and a VSS track on Metal3 between the nb track and the inn track (x1). Before, nb ran
0.42 um from the inp gate bus over about 16 um and 0.7 um from the inn track over about 35 um, beside one input
only, and the extraction gave about 2 fF from nb to each input. With the VSS lines it gives 0.17 fF to inp and
0.08 fF to inn, where the input tracks cross the nb bus on their way to the pins. ota1's rows moved by less than
0.1 degree and 0.01 MHz (``signoff sim signoff/dsm.toml ota1_ac --corner tt,ss_hot,ss_cold,ff_cold`` on the
script before and after: phase margin 66.57 to 66.64 degrees at tt and 63.56 to 63.62 degrees at ff_cold, unity
gain frequency 26.03 to 26.02 MHz at tt), and ota1_offset at tt read 5.87 mV 3-sigma both times.

int1_sc
-------

Cs1 and Ci1 are ten 0.5 pF cap_cmim units of 18.26 um, a block of 2 by 5 with Cs1's two units in the centre
column, inside a ring of 18 dummy units whose plates are shorted and tied to VSS, so every active unit sees the
same neighbourhood. The six transmission-gate switches stand in one row south of the array, each PMOS in its own
well with an n-tap, with a row of substrate ties north of them. The twelve phase lines run on Metal2 south of
the switches and never meet the summing node. x1 and the top plate run north from the switches and enter the
array from its south side, crossing the lower dummy row on TopMetal2 over the grounded dummy plates, and bot1 and
v1 cross under the dummies on Metal3. Extraction gives 23 fF from x1 to VSS, 15 fF from x1 to v1, 4.5 fF from the
top plate to x1 and 4 fF from the bottom plate to the top plate, which move the capacitor ratio by well under 1 %.

The leaf's row is the charge that the switches and the phases' coupling deliver per clock into the summing node
held at VCM, divided by Cs1, with VIN, VREFP and VREFN all at VCM so that the ideal signal charge is zero
(benches/int1_charge.sp, d alternating, the phases from the schematic clock generator). The capacitor ratio of the
extraction reads 1/4 by construction and could not fail, whereas this charge moves with the drawing. Its limit of
+/- 0.5 mV is a tenth of the 5 mV DC-error row, which must also hold about 2 mV of quantization and OTA1's
offset.

int2_sc
-------

Every capacitor is built from one 0.25 pF cap_cmim unit of 12.91 um: Cs2 two units, Cr2 one and Ci2 four, in one
row Ci2 Ci2 Cs2 Cr2 Cs2 Ci2 Ci2, so every capacitor's centroid lies on the centre column and a2 and a2 b2 track.
The row sits inside a ring of 20 dummy units that are shorted and tied to VSS. The two halves of x2, v2 and the
bottom plate of Cs2 are joined in the gap north of the row, on TopMetal2 and Metal4. Every plate net reaches the
gap south of the row and crosses the lower dummy row, the top plates on TopMetal2 over it and the bottom plates on
Metal3 under it. The eight transmission gates stand in one row with their phase lines on Metal2 south of them.
Extraction gives 16.9 fF from x2 to VSS and 3.2 fF from x2 to the top plate, which both sit at VCM, and at most
0.10 fF from a phase line (p2b) to x2.

Its row follows int1_sc's: the charge per clock into x2 held at VCM with v1, the references and VCM all at VCM,
referred to v1 through Cs2 (benches/int2_charge.sp). An offset of the second integrator reaches the input divided
by the first integrator's DC gain, so its limit of +/- 2 mV is looser than int1_sc's. A run with 1 mV on v1 reads
1.015 mV, so the bench sees Cs2 as 0.5004 pF.

That row sees charge injection alone, so a second pair of rows measures the coefficients (benches/int2_gain.sp).
With x2 held at VCM, the charge of a +/- 0.5 V step of v1 gives Cs2, a clock on VREFP against one on VREFN gives
Cr2, and a 0.5 V step of v2 in phase 2 gives Ci2 with the wiring that the amplifier sees. The results are ratios
of one unit, so the cap_cmim corner drops out, and a2 and a2 b2 must lie within 2 % of 1/2 and 1/4. The
schematic reads 0.4972 and 0.2483 at tt, so the extraction's wiring takes about 0.6 % off each.

======= ====== ====== ======= =======
Figure  tt     ss_hot ss_cold ff_cold
======= ====== ====== ======= =======
a2      0.4942 0.4965 0.4973  0.4934
a2 b2   0.2476 0.2484 0.2488  0.2467
======= ====== ====== ======= =======

(``signoff run signoff/int2_sc.toml``, on the leaf's extraction.)

comp
----

Every device is a single-finger hv PCell. The input pair M2 and M3 is split into 2/2 um units in the order
D A B B A D, and the latch pairs M4 and M5, M6 and M7, the reset devices and the buffers are mirrored about the
pair's axis. The NMOS gates are contacted below their row and the PMOS gates above theirs, and every source and
drain meets one channel of Metal2 tracks between the rows. The latch nodes ap, an, on, op and the buffer outputs
onb and opb each run between grounded Metal2 shields, with both tracks of a pair of the same length, as have d and
db. inp and inn (v2 and the comparator's copy of VCM in the core) run on Metal2 south of the pair, and clk runs on
the top track of the channel, across the pair from them. The drains of each neighbouring A and B unit face each
other across the gap between them, and the tail stripes face a dummy or each other, so ap and an have the same
neighbours. A riser of a paired net runs on past its own track to its partner's where that lies farther from the
row, so both nets of a pair cross the same tracks, and clk reaches west over M12 as it does over M14. The
extraction gives the couplings below (fF, build/extracted/comp.spice); the first drawing routed the ap drain
risers 0.92 um from the tail risers while the an risers stood together.

=========================== ======= ======= ======= ======= ======= ======= =======
Drawing                     ap-tail an-tail clk-op  clk-on  inp-inn ap-an   op-on
=========================== ======= ======= ======= ======= ======= ======= =======
first                       0.446   0.161   0.279   0.227   0.744   0.096   0.789
sides routed alike          0.142   0.161   0.279   0.272   0.744   0.598   0.888
=========================== ======= ======= ======= ======= ======= ======= =======

The totals on ap and an are 10.17 and 10.18 fF and on on and op 16.34 and 16.28 fF. inp and inn carry 3.48 and
3.15 fF and were left as drawn, because routing them alike raised their coupling to each other to 1.78 fF. The
SR latch still couples clk to onb by 0.232 fF against 0.077 fF to opb, and db to op by 0.273 fF with no partner on
on.

The row is the decision time from the rising edge of clk to d or db crossing half VDDA, with the input 1 mV beyond
the threshold found on the extraction by bisection (benches/comp_decision.sp). The sequencer takes d_lv up to
100 ns after the rising edge of CLK, phase 1 rises up to 20 ns after clka, and the two shifters and the routes
take a few ns, so the decision is given 50 ns. The locked comp_offset row (30 samples) in signoff/dsm.toml takes
the extraction, so the mismatch samples run once, there.

bias
----

Two NMOS rows of 5/4 um units at a 5.2 um pitch carry the beta multiplier and its outputs: D M2 M2 M1 M2 M2 D
(B B A B B between dummies) and D M5 M5 M6 M10 M6 M5 M5 D, so the output mirrors come from the same unit as M1.
Each row has one gate bar, joined to M1's drain by a Metal3 track over the centre unit. The rppd is folded by its
PCell into six stripes of 12.725 um east of the rows, and the schematic gives the same length and bend count,
since the kit's model adds 0.727 um a bend and the six stripes then simulate as the plan's 80 um. Above the NMOS
rows, in one well, stand the start-up pull-up (ten 0.45/10 um devices in two columns of five, ending in the pda switch), M12, and M3 and M4 as
D A B B A D in 2/4 um units. The rows are the start-up of the plan's table: settling after the 1 us and 100 us
ramps (the specification's 5 us) and ib1 within 5 to 20 uA (benches/startup.sp, the same deck as the locked
startup row).

clkgen
------

Each column holds an NMOS below a routing channel and its PMOS above, shifted east, and every NMOS ends at the
channel's edge. The delay devices of each phase form their own group, placed between the drivers that they feed,
so the delay-chain nodes stay short, and the latch's transmission gates sit between phase 1's bottom-plate
drivers and that phase's delay devices. The channel carries only the three tracks of the internal nets on
Metal3, which NMOS diffusions and PMOS gates reach on Metal2 and NMOS gates and PMOS diffusions on Metal4, so no
gate stub runs beside the drain stub of its own device. The ports, and the latch outputs dl and dlb with an
empty track beside each, run on a Metal3 bus south of the VSS rail, and the twelve phases and selects, clka, d
and db are labelled at the west edge as one bus. VSS and VDDA are Metal1 rails over rows of p-taps and n-taps.
The extraction gives 4 to 8 fF on each delay-chain node (e1, f1, f1b, e2, f2).

The four-input NOR that opens phase 1 (ckb, p2d, selp and seln) stands between phase 1's top-plate drivers and
the clock inverter. Its series nodes alternate between two channel tracks, so the channel holds 23 tracks.

The rows are the non-overlap gap, the dead time and the margin from a top-plate switch finishing its edge to the
bottom-plate switch starting its own, on the extraction, with clka through a schematic ls_up_clk, whose edges
and duty-cycle error enter the dead time, and every phase loaded by the switch gates of int1_sc, int2_sc and the
comparator and by the core's estimated routes (benches/clkgen_alone.sp). The gap is measured to the later of p2d
and the falling select. The bottom-plate delay devices are 2 um long (doc/failures.rst), and the delay from p1
to p1d is 1.90 ns at ff_cold and 2.90 ns at tt in the macro's bench.

Level shifters
--------------

In ls_up and ls_up_clk the lv input inverter sits in an NWell on VDDD west of the thick oxide, 2.3 um from the
NWell on VDDA, 0.5 um more than NW.b1 (1.8 um between wells on different nets) asks, and each side of the oxide
edge has its own substrate-tie strip. The kit's deck cannot check that space in these cells (see Own rule
measurement), so the margin is drawn in. The core PMOS stand over the NMOS whose drains they share. The weak pull-up is one two-finger
PCell of 0.6/10 um, whose two fingers are M7 and M8 in series through the inner stripe, and C1 sits under it. One
script draws both (layout/ls_up.py, ``-rd cell=ls_up_clk``), since they differ only in the node that carries the
pull-up and C1 (nb or na) and in the output stage. ls_dn is
two hv inverters in an NWell on VDDD under the thick oxide.

The rows of ls_up and ls_up_clk are the default state with VDDD at 0 V while VDDA ramps in 1 us (the limits of
the macro's rows shifter_no_supply_pd and shifter_no_supply_clock) and the larger of the rising and falling
delays at VDDD 1.08 V. ls_up switches pda and rsta, and phase 2 of that clock closes the integrators half a period
later, so 20 ns is a tenth of the half period. ls_up_clk and ls_dn lie on the decision's path to the sequencer
with the comparator's 50 ns, and each gets 10 ns. ls_dn has no default state to hold, since its input comes from
the comparator only while both supplies are up, so its row is the delay alone.

Own rule measurement
--------------------

scripts/rules.py (``make rules``, part of ``make check``) reads each of the ten GDS flat and measures three of
the kit's rules with its own code: the largest distance from any point of an N+ area outside an NWell to the
nearest substrate tie (LU.b, 20 um), the smallest space beside wide lines on Metal1 to Metal5 and TopMetal2 (M1.e,
M1.f, Mn.e, Mn.f, TM2.bR), and the smallest space between NWells on different nets (NW.b1, 1.8 um), each with
its number of violations. It exits non-zero on a violation and on a layout it cannot read, that holds no N+ area
or substrate tie, or that holds no metal.

For NW.b1 a well takes the net of its N+ taps alone, followed through the contacts, vias and metals, and a well
without a tap is a net of its own. The kit's deck instead builds its NWell nets through the devices' diffusion
as well, so in a real circuit VDDD, VSS and VDDA become one net and NW.b1 never fires. ls_up drawn with its
VDDD-to-VDDA well gap at 1.7 um (tests/cases/ls_up_well_gap_1u7.patch) passes the deck's DRC and LVS as signoff
runs them (``signoff run signoff/ls_up.toml --only drc,lvs`` on a patched copy), and at 1.0 um the deck reports
only NBL.b, the 1.5 um space of the buried layer that it derives from the wells. The project's script reads
1.7 um and fails. This blind spot is written here rather than as a 'tool:' row in signoff/pending, because
signoff asks for the removal of a pending row under which nothing fails (a trial row ls_up:drc gave "nothing
fails under the pending row ls_up:drc ... remove the row if its fault is mended").

tests/test_rules.py draws, for every rule class, a case just inside and a case just outside each threshold: the
width above which a line is wide (0.29 and 0.31 um on Metal1, 0.38 and 0.40 um on Metal2 to 5), each space (0.21
and 0.23 um on Metal1, 0.23 and 0.25 um on Metal2 to 5), the 1 um run with a staggered pair, a wide line beside a
narrow one, the 10 um very-wide width and run and its 0.6 um space on every metal from Metal1 to Metal5,
TopMetal2 at 5 um width and 50 um run, LU.b at 19.5 and 20.5 um along a diagonal, an L-shaped N+ area whose short
leg lies beside its tie while its arm reaches 24 um, and two tapped wells 1.79 and 1.81 um apart. Further cases
hold wide TopMetal2 inside an inductor mark, N+ under nSD block and under pwell block, N+ with no tie and a layout
with no metal, two wells 1 um apart on one net, a tapped and an untapped well 1 um apart, and two wells 1 um
apart on different taps whose P+ diffusions share a Metal1 line. tests/test_rules_drawn.py draws ls_up as it is
and with the patch above, and expects 2.3 um and a pass, and 1.7 um and a violation.

Two cases that the script catches pass the kit's KLayout deck. Two 0.5 um wide Metal1 lines 0.2 um apart over a
2 um run pass ``run_drc.py --table=metal1``, because the deck separates each metal from its own wide part with
shielding on, so the edges that a wide line shares with its metal hide a neighbouring wide line. The same form
is used for Mn.e, M1.f, Mn.f and TM2.bR. An N+ area whose near edge lies within 20 um of a tie and whose far
edge lies 25 um away passes ``run_drc.py --table=latchup``, because the deck only asks that each N+ area touch
the ties grown by 20 um. The figures of every leaf are in the README.

Changed copies
--------------

``make mutants`` (tests/mutants.py, part of ``make check``) runs the tests of three scripts against copies of
each with one threshold, geometry or rule changed: scripts/rules.py (every class's width, run and space on every
metal, the Metal1 very-wide row removed, the inductor and block exclusions removed, the checks for a missing tie
or metal removed, LU.b at 16 and 24 um, with square growth and on areas that only touch the grown ties, NW.b1 at
0.9 and 3.6 um, wells joined through P+ diffusion, untapped wells left out, wells of one net compared),
scripts/merge_fingers.py (any device on two nets taken for a dummy, MOS dummies kept, capacitors off VSS
dropped, width, length or gate left out of the group key, the areas not halved or not divided among the fingers,
the count written as ng, pico read as nano) and scripts/device_range.py (ng ignored, the micrometre scale
doubled, either bound moved by a factor of 2, the nmos and pmos lengths exchanged, the lv file read for hv). It
prints each verdict and the count caught; the counts of the final CI run are in the README.

Layout faults
-------------

tests/faults/ota1_pair_gates_crossed.patch gates the upper row of the input pair in the lower row's order in
layout/ota1.py, so its M1 units take inp and its M2 units inn while their drains stay on mir and o1. LVS catches
it in signoff/ota1.toml. tests/faults/int1_sc_phase_under_top_plate.patch runs a branch of p1d under the top
plate's track in layout/int1_sc.py, 0.4 fF that DRC and LVS accept and that the charge row catches at every
corner. tests/faults/ota1_cc_bypasses_rz.patch connects Cc to o1 instead of through Rz in both layout/ota1.py and
cells/ota1.spice, so the rebuilt extraction carries it, the Miller zero returns to the right half-plane, and
spec:ota1_pm in signoff/dsm.toml catches it (52.9 degrees at ff_cold in ``signoff sim signoff/dsm.toml ota1_ac
--corner ff_cold`` on a patched copy). tests/faults/int2_sc_cs2_cr2_swapped.patch joins the second unit of Cs2 to
the bottom plate of Cr2 in both layout/int2_sc.py and cells/int2_sc.spice, so Cs2 becomes 0.25 pF and Cr2 0.5 pF
in the extraction that the model reads, and spec:sndr in signoff/dsm.toml catches it, as do spec:int2_a2 and
spec:int2_a2b2 in signoff/int2_sc.toml at every corner (a2 0.2460 to 0.2486, a2 b2 0.4941 to 0.4991).
