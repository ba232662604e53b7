OTA1 sizing
===========

OTA1 is the amplifier of the first integrator. It is a two-stage Miller amplifier with an NMOS input pair
(M1, M2), a PMOS mirror load (M3, M4), a PMOS common-source second stage (M6) and NMOS current sinks (M5, M7).
The bias cell sinks 10 uA out of ``ib`` through the diode-connected PMOS Mpb. Mpm mirrors half of it into the
NMOS diode Mnb, which sets the tail (6 times, 30 uA) and the second-stage sink (32 times, about 170 uA).
Cc (cap_cmim) closes the Miller loop through Rz (rppd), which moves the Miller zero into the left
half-plane. OTA2 is the same circuit at half the widths, currents and Cc, with the same lengths and twice Rz.
It drives 1 pF and takes 5 uA from the bias cell.

======== ========= ===========================================================
Port     Direction Function
======== ========= ===========================================================
VDDA     supply    3.0 V to 3.6 V
VSS      supply    ground
inp      input     non-inverting input, at VCM = 1.5 V
inn      input     inverting input, at VCM = 1.5 V
out      output    VCM +/- 0.6 V, held at VDDA in power-down
ib       bias      10 uA sunk by the bias cell (OTA2: 5 uA)
pda      input     power-down, VDDA level, active high
pdab     input     complement of pda
======== ========= ===========================================================

In power-down, Mpdib ties ``ib`` to VDDA, Mpdnb ties the NMOS bias to VSS, Mpdo1 turns M6 off and Mpdout holds
``out`` at VDDA, so every branch carries leakage only. The output rests at VDDA rather than VSS because the wide
M6 would otherwise leak across 3.6 V. In a 20 us transient of both amplifiers and the bias cell with pda high, at ff, 125 C and 3.6 V, this brings
OTA1 from about 39 nA to about 3 nA.

Device parameters
-----------------

The square-law parameters below come from ``benches/device_params.sp`` (W = 10 um), run with ngspice behind
the signoff model header of the tt corner (mos_tt, 27 C). K' and Vth are fitted through the drain currents at
two gate voltages (NMOS 1.0 V and 1.2 V, PMOS 1.1 V and 1.3 V) at a drain-source voltage of 1.5 V. Lambda is
taken from the change of current between 1.5 V and 2.5 V.

================ ====== ========== =============== ==============
Device           L (um) Vth (V)    K' (uA/V^2)     lambda (1/V)
================ ====== ========== =============== ==============
sg13_hv_nmos     1      0.629      106             0.033
sg13_hv_nmos     2      0.612      102             0.015
sg13_hv_pmos     0.5    0.601      29.8            0.020
sg13_hv_pmos     1      0.626      28.1            0.0059
sg13_hv_pmos     2      0.638      26.8            0.0031
================ ====== ========== =============== ==============

These fits describe strong inversion. The input pair and M6 run in moderate inversion, where gm per unit
current is higher and the output conductance per unit current is several times higher than lambda suggests.

Hand sizing
-----------

The procedure is that of Allen and Holberg (CMOS Analog Circuit Design, 3rd ed., section 6.3), with CL = 3 pF,
a slew rate of 20 V/us and GBW = 25 MHz at tt. The input range limits are taken at VDDA = 3.0 V with the
inputs between 1.3 V and 2.0 V, abs(VTP) at most 0.7 V and VTN at least 0.6 V. Chosen values differ from the hand values where the reason is given.

==== ============================================================ ============== ==================================
Step Equation                                                     Hand value     Chosen
==== ============================================================ ============== ==================================
Cc   Cc >= 0.22 CL                                                0.66 pF        1.5 pF, for the margin at ff_cold
I5   I5 = SR Cc                                                   30 uA          30 uA (6 times the 5 uA reference)
M3   (W/L)3 = I5 / (K'p (VDD - Vin,max - abs(VTP) + VTN)^2)       1.3            30/1, which brings Vsg4 close to
                                                                                 Vsg6 while the mirror pole stays
                                                                                 near 120 MHz
M1   gm1 = 2 pi GBW Cc, (W/L)1 = gm1^2 / (K'n I5)                 236 uS, 17.5   50/1, W L = 50 um2 for flicker
                                                                                 noise
M5   VDS5 = Vin,min - sqrt(I5 / beta1) - VTN1,max,                0.38 V, 4.2    24/2, the reference unit 4/2
     (W/L)5 = 2 I5 / (K'n VDS5^2)                                                repeated six times
M6   gm6 >= 10 gm1, (W/L)6 = (W/L)4 gm6 / gm4                     2.36 mS, 445   400/0.5, half the gate area of
                                                                                 L = 1 um at the same gm
I6   I6 = gm6^2 / (2 K'p (W/L)6)                                  223 uA         170 uA, held by the 220 uA budget
M7   (W/L)7 = (W/L)5 I6 / I5                                      68             128/2, 32 reference units
Rz   Rz > 1/gm6                                                   450 ohm        800 ohm (rppd 2/5.9)
==== ============================================================ ============== ==================================

VTN1,max is 0.85 V, which includes the body effect of the pair at ss_cold with its source near 0.6 V. The
mirror from ``ib`` uses L = 2 um (Mpb 28/2, Mpm 14/2), as do all NMOS sinks. The hand gain
2 gm2 gm6 / (I5 (lambda2 + lambda4) I6 (lambda6 + lambda7)) is about 104 dB with the strong-inversion lambda.
At the operating point the input pair has gds/Id of 0.14 1/V against a lambda of 0.033 1/V, and the simulated
gain is 85 dB.

The output keeps its gain across the swing. With the amplifier in an inverting gain of one (two 10 MOhm
resistors) around VCM at ss_cold and 3.0 V, the open-loop gain is 84.3 dB at an output of 0.9 V and 85.2 dB at
2.1 V (hand run of a DC sweep of the schematic through the ss_cold model sections).

The chosen M6 is wider than M4 requires for zero systematic offset. The first-stage output settles about
0.11 V above the mirror node to match the current of M7, which leaves an offset near 1 mV at the input.

Devices as drawn
----------------

Every device is split into fingers of at most 10 um, the width that the hv MOS model covers, and every length
lies within its range (0.45 um NMOS or 0.40 um PMOS to 10 um). OTA2 has the same finger widths and lengths as
OTA1 in half the fingers. The fingers are merged again, one device with ng fingers, in the netlists that the
macro's benches simulate.

========== =========== ======= ======== ==========================================================
Device     W/L (um)    Fingers Finger W Drawn as
========== =========== ======= ======== ==========================================================
M1, M2     50/1        8       6.25     four units of two fingers each, common centroid in two rows
                                        (D A B B A D over D B A A B D) between dummy units
M3, M4     30/1        4       7.5      two units of two fingers each, D A B B A D over the pair
M5         24/2        4       6        left of the pair
Mnb        4/2         1       4        above M5
Mpb, Mpm   28/2, 14/2  4, 2    7        one row sharing gate and source, Mpm in the last two fingers
M6         400/0.5     40      10       one row over M7
M7         128/2       16      8        one row under Cc
Cc         44.72/22.36                  cap_cmim, two 22.36 um squares side by side, over M7 and its
                                        substrate ring only
Rz         2/5.9                        rppd, right of M6
Clamps     2/0.45      1       2        Mpdib, Mpdnb, Mpdo1 and Mpdout
========== =========== ======= ======== ==========================================================

Compensation across the corners
-------------------------------

ff_cold sets the second stage (design review finding R5). The constant-gm bias and the bcs capacitors raise
GBW there while p2, against the fixed 3 pF load, rises less. The specification checks the hand sizing at slow
process, 3.0 V and 125 C, which is the corner ss_hot. The device figures below come from
``signoff sim signoff/dsm.toml ota1_op --corner CORNER --schematic``, which holds OTA1 as a unity-gain follower
into 3 pF at VCM behind the bias cell and then steps its input from 1.0 V to 2.0 V. C1 is the gate capacitance
of M6 plus about 0.05 pF of M2 and M4 drains, and C2 is CL plus about 0.3 pF of M6 and M7 drains. Cc and Rz
take the corner's capacitor and resistor sections (cap_wcs +10 %, res_wcs 286 ohm a square at ss_hot).

============================================================ ========== ========== ==========
Quantity                                                     tt         ss_hot     ff_cold
============================================================ ========== ========== ==========
I5, I6                                                       31, 169 uA 33, 182 uA 31, 174 uA
gm1                                                          278 uS     233 uS     333 uS
gm6                                                          2.22 mS    1.90 mS    2.64 mS
gm6 / gm1                                                    8.0        8.1        7.9
M6 gate capacitance                                          0.50 pF    0.48 pF    0.54 pF
C1                                                           0.55 pF    0.53 pF    0.59 pF
Cc                                                           1.50 pF    1.65 pF    1.35 pF
GBW = gm1 / (2 pi Cc), hand                                  29.5 MHz   22.5 MHz   39.3 MHz
p2 = gm6 Cc / (2 pi (C1 C2 + Cc (C1 + C2))), C2 = 3.3 pF     69.7 MHz   61.9 MHz   78.8 MHz
p2 / GBW                                                     2.36       2.75       2.01
Rz, and the zero 1 / (2 pi Cc (Rz - 1/gm6))                  800 ohm,   880 ohm,   720 ohm,
                                                             303 MHz    273 MHz    345 MHz
zero / GBW                                                   10.3       12.1       8.8
Slew rate, hand I5 / Cc                                      20.4 V/us  20.0 V/us  23.3 V/us
Slew rate, simulated (20 to 80 % of a 1 V step)              21.0 V/us  20.3 V/us  24.2 V/us
Simulated DC gain                                            85.2 dB    84.4 dB    85.4 dB
Simulated unity-gain frequency                               25.6 MHz   19.8 MHz   33.3 MHz
Simulated phase margin                                       66.1 deg   68.9 deg   62.8 deg
============================================================ ========== ========== ==========

The simulated unity-gain frequency lies 12 to 15 % under the hand GBW at every corner, because part of the
second pole already lowers the gain at the crossing. The slew rate agrees with I5 / Cc within 5 %.

As built, gm6 is about 8 times gm1 at every corner, under the 10 gm1 that the Allen-Holberg procedure asks to
place the right-half-plane zero beyond 10 GBW. The zero condition is met by the nulling resistor instead. Rz is
larger than 1/gm6 at every corner, so the zero lies in the left half-plane, where it adds phase. Its distance
from GBW (9 to 12 times) no longer matters for the margin. Meeting gm6 >= 10 gm1 by sizing would take I6 from
170 uA to about 265 uA, past the 220 uA budget, for no gain in margin, so M6 and M7 are not resized.

GBW rises 1.33 times from tt to ff_cold and p2 only 1.13 times. With p2 near twice GBW, plain Miller
compensation leaves too little margin. The ota1_ac deck at ff_cold on a copy of the cell with Cc connected
directly to the first-stage output (no Rz, the planted fault tests/faults/ota1_cc_bypasses_rz.patch, on the
merged extraction) reads 52.9 degrees. Rz = 800 ohm, about twice 1/gm6, puts the zero
near 300 MHz in the left half-plane and restores 62.8 degrees. The pole of Rz with C1 lies near 350 MHz.

Results
-------

Each figure below was printed by ``signoff sim signoff/dsm.toml BENCH --corner CORNER -j 2 --schematic`` from
the project root on the cells in cells/, with the finger counts of the table above. Since OTA1 is drawn, ota1_ac and ota1_offset without ``--schematic``
simulate its extraction, and the README gives those figures. Both decks take their bias current from the bias cell, with the unused bias
output loaded by a copy of the other amplifier's mirror diode.

========= ========= ============= ============= =============
Bench     Corner    gain_db       ugf_mhz       pm_deg
========= ========= ============= ============= =============
ota1_ac   tt        85.2          25.6          66.1
ota1_ac   ss_hot    84.4          19.8          68.9
ota1_ac   ss_cold   85.3          22.0          69.1
ota1_ac   ff_cold   85.4          33.3          62.8
ota2_ac   tt        85.2          25.9          70.9
ota2_ac   ss_hot    84.4          20.2          73.2
ota2_ac   ss_cold   85.2          21.9          73.4
ota2_ac   ff_cold   85.4          33.6          68.0
========= ========= ============= ============= =============

``signoff sim signoff/dsm.toml ota1_offset --corner tt --samples 30 -j 2 --schematic`` gives a mean offset of
0.86 mV and a sigma of 1.41 mV, so mean +/- 3 sigma spans -3.36 mV to 5.08 mV. Thirty samples estimate sigma
to about 13 %, and a netlist that lists its devices in another order draws other samples. On the merged
extraction, 300 samples (the same command with ``--samples 300`` and without ``--schematic``) give a mean of
0.95 mV and a sigma of 1.56 mV.

References
----------

- P. E. Allen and D. R. Holberg, CMOS Analog Circuit Design, 3rd ed., section 6.3, Design of Two-Stage Op Amps,
  and section 6.2 on Miller compensation with a nulling resistor.
- Design and Analysis of a Two-Stage CMOS OTA, section 4.2.2, The RC Method, for the loop-closing measurement
  with R = 10 MOhm and C = 10 uF.
