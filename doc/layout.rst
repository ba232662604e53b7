Layout of the first integrator
==============================

The first integrator is drawn as two leaves, ota1 and int1_sc. Each is a KLayout script under layout/ that places
the kit's own PCells (library SG13_dev) and draws their wires, and ``make build`` writes its GDS into build/gds/.
The wiring between the two leaves and to the rest of the core stays in top/dsm_core.spice with its estimated wire
loads, which sit on the blocks' ports and model the routes between blocks. The phase lines inside int1_sc are
part of its extraction as well, so that short piece of route is counted twice, which errs towards slower phases. Each leaf has a configuration of kind analog (signoff/ota1.toml, signoff/int1_sc.toml) that runs the kit's
KLayout DRC deck, LVS and a capacitance extraction, and holds one row on the leaf alone. The layout keys in
signoff/dsm.toml put both extractions into every macro bench that uses the leaves.

ota1
----

.. image:: ota1_layout.png

The input pair M1 and M2 is split into 12.5/1 um units in two rows, D A B B A D over D B A A B D, with a dummy at
each row end, so the pair is common-centroid in both directions. The gate and drain buses are mirrored between the
rows. The PMOS mirror M3 and M4 is interdigitated as D M3 M4 M4 M3 D on 15 um fingers. Mpb and Mpm share one
three-finger PCell. A p-tap ring with columns between the NMOS groups ties the substrate to VSS, and an n-tap
ring with columns inside one NWell ties the PMOS wells to VDDA. One thick-oxide rectangle covers every device.
Cc (cap_cmim, 31.62 um square) is placed over the second-stage sink M7 and its substrate ring, so its bottom plate
(out) couples only to out, VSS and a little of nb. Rz (rppd) sits beside the PMOS ring next to o1. The ports are
labelled on Metal3, and VDDA and VSS on the Metal1 rings. LVS merges the split units back to the schematic's
sizes and drops the dummies, whose terminals all lie on VSS or VDDA.

int1_sc
-------

.. image:: int1_sc_layout.png

Cs1 and Ci1 are ten 0.5 pF cap_cmim units of 18.26 um, a block of 2 by 5 with Cs1's two units in the centre
column, inside a ring of 18 dummy units whose plates are shorted and tied to VSS, so every active unit sees the
same neighbourhood. The six transmission-gate switches stand in one row south of the array, each PMOS in its own
well with an n-tap, with a row of substrate ties north of them. The twelve phase lines run on Metal2 south of
the switches and never meet the summing node. x1 and the top plate leave the array to the north and cross the
lower dummy row on TopMetal2 over the grounded dummy plates, and bot1 and v1 cross under the dummies on Metal3.
Extraction gives 23 fF from x1 to VSS, 15 fF from x1 to v1, 4.5 fF from the top plate to x1 and 4 fF from the
bottom plate to the top plate, which move the capacitor ratio by well under 1 %.

The leaf's row is the charge that the switches and the phases' coupling deliver per clock into the summing node
held at VCM, divided by Cs1, with VIN, VREFP and VREFN all at VCM so that the ideal signal charge is zero
(benches/int1_charge.sp, d alternating, the phases from the schematic clock generator). The capacitor ratio of the
extraction reads 1/4 by construction and could not fail, whereas this charge moves with the drawing. Its limit of
+/- 0.5 mV is a tenth of the 5 mV DC-error row, which must also hold about 2 mV of quantization and OTA1's
offset.

Own rule measurement
--------------------

scripts/rules.py (``make rules``, part of ``make check``) reads each GDS flat and measures two of the kit's rules
with its own code: the largest distance from any point of an N+ area outside an NWell to the nearest substrate
tie (LU.b, 20 um), and the smallest space beside wide lines on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e,
Mn.f, TM2.bR), with the number of violations. It exits non-zero on a violation and on a layout it cannot read or
that holds no N+ area. tests/test_rules.py draws small cases that break each rule and cases that pass it.

Two cases that the script catches pass the kit's KLayout deck. Two 0.5 um wide Metal1 lines 0.2 um apart over a
2 um run pass ``run_drc.py --table=metal1``, because the deck separates each metal from its own wide part with
shielding on, so the edges that a wide line shares with its metal hide a neighbouring wide line. The same form
is used for Mn.e, M1.f, Mn.f and TM2.bR. An N+ area whose near edge lies within 20 um of a tie and whose far
edge lies 25 um away passes ``run_drc.py --table=latchup``, because the deck only asks that each N+ area touch
the ties grown by 20 um. The figures of both leaves are in the README.

Layout faults
-------------

tests/faults/ota1_pair_gates_crossed.patch gates the upper row of the input pair in the lower row's order in
layout/ota1.py, so its M1 units take inp and its M2 units inn while their drains stay on mir and o1. LVS catches
it in signoff/ota1.toml. tests/faults/int1_sc_phase_under_top_plate.patch
runs a branch of p1d under the top plate's track in layout/int1_sc.py, 0.4 fF that DRC and LVS accept and that
the charge row catches at every corner. tests/faults/ota1_cc_bypasses_rz.patch connects Cc to o1 instead of
through Rz in both layout/ota1.py and cells/ota1.spice, so the rebuilt extraction carries it, and spec:ota1_pm in
signoff/dsm.toml catches it.
