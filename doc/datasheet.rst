vineyard-sigma datasheet
========================

vineyard-sigma is a second-order, single-bit switched-capacitor delta-sigma modulator for the sensor channel of
an industrial controller, built as a hard macro on IHP SG13G2. It samples at 2.56 MHz with an oversampling ratio
of 128 for a 10 kHz band and delivers a bitstream whose density of ones follows the input. The analog core runs
from VDDA (3.0 V to 3.6 V) on sg13_hv devices, cap_cmim capacitors and rppd resistors. A sequencer of
sg13g2_stdcell cells runs from VDDD (1.08 V to 1.32 V), handles power-down and wake-up, and reaches the core
through hv level shifters. The macro works from -40 C to 125 C.

Two delaying integrators in the Boser-Wooley arrangement (a1 = 1/4, a2 = 1/2, a2 b2 = 1/4) give the noise
transfer function (1 - z^-1)^2. Both amplifiers are two-stage Miller OTAs sized by the Allen-Holberg procedure
(doc/ota1_sizing.rst). Every analog leaf is drawn with the kit's own device cells. The comparator takes its
reference from a copy of VCM behind a 127 kOhm rppd and a 4 pF cap_cmim, which keeps the top plates' kick on VCM
at the sampling edge away from the decision.

Block diagram
-------------

::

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

Pins
----

========== ========= ===================== ===========================================================================
Pin        Direction Level                 Function
========== ========= ===================== ===========================================================================
VDDA       supply    3.0 V to 3.6 V        analog supply
VDDD       supply    1.08 V to 1.32 V      logic supply
VSS        supply    0 V                   common ground
VIN        input     VCM +/- 0.75 V        signal, sampled on Cs1 (1 pF) at the end of phase 1
VCM        input     1.5 V                 common mode
VREFP      input     2.25 V                positive reference, VCM + 0.75 V
VREFN      input     0.75 V                negative reference, VCM - 0.75 V
CLK        input     VDDD logic            2.56 MHz sample clock, phase 1 while high
PD         input     VDDD logic            power-down, active high, asynchronous
DOUT       output    VDDD logic            bitstream, changes on the falling edge of CLK, 0 while READY is low
READY      output    VDDD logic            conversion valid
========== ========= ===================== ===========================================================================

Full scale is +/- 0.75 V about VCM, and the density of ones on DOUT is (1 + (VIN - VCM)/0.75 V)/2.

Operating conditions
--------------------

====================================== =========== =========== =========== ======
Parameter                              Min         Typ         Max         Unit
====================================== =========== =========== =========== ======
VDDA                                   3.0         3.3         3.6         V
VDDD                                   1.08        1.2         1.32        V
Junction temperature                   -40         27          125         C
CLK frequency                                      2.56                    MHz
Input source impedance (VIN)                       1                       kOhm
Source impedance of VCM, VREFP, VREFN              100                     Ohm
Load on DOUT and READY                             20                      fF
====================================== =========== =========== =========== ======

The benches drive CLK and PD from 1.2 V sources with 1 ns edges through 100 Ohm, and the input and references
through the impedances above.

Electrical characteristics
--------------------------

Typical is tt (3.3 V, 1.2 V, 27 C). Min and max are taken over the four sign-off corners tt, ss_hot (3.0 V,
1.08 V, 125 C, wcs passives), ss_cold (3.0 V, 1.08 V, -40 C, wcs) and ff_cold (3.6 V, 1.32 V, -40 C, bcs). The
source column says whether a figure comes from the model, the schematic or an extracted layout. "Extracted"
means that every analog leaf is its extracted layout, with parallel fingers merged in the macro's benches, and
the routes between the leaves are estimated wire loads. Every figure comes from the final CI run named in the README (``signoff run signoff/dsm.toml``) unless it
names another run.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 12 8 22

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source, bench
   * - SNDR, -6 dBFS, 1 kHz, 10 kHz band
     - 79.9
     - 80.7
     - 82.1
     - 78 min
     - dB
     - model with extracted block figures, model
   * - Peak SNDR at tt (level)
     -
     - 82.9 (-2 dBFS)
     -
     -
     - dB
     - model, ``make sweep``
   * - Dynamic range
     - 86.8
     - 87.9
     -
     -
     - dB
     - model, ``make sweep``
   * - Tone of a -6 dBFS 10 kHz sine
     - -6.02
     - -6.02
     - -6.02
     - -6.3 to -5.7
     - dBFS
     - transistors, extracted, modulator
   * - DC error at +/- half scale
     -
     - 1.01
     -
     - 5 max
     - mV
     - transistors, extracted, dsm_dc
   * - Model against transistors, peak swing of v1
     - 0.16
     - 0.40
     - 0.40
     - 10 max
     - %
     - model replay against transistors, modulator
   * - Active power, both supplies
     -
     - 1.15
     -
     - 2.0 max
     - mW
     - transistors, extracted, modulator
   * - Power-down current on VDDA, 3.6 V, 125 C, ff
     -
     -
     - 0.015
     - 2 max
     - uA
     - transistors, schematic and extracted, pd_current
   * - Power-down current on VDDD, 1.32 V, 125 C, ff
     -
     -
     - 1.88
     - reported
     - uA
     - transistors, pd_current
   * - Wake-up of the bias after PD falls
     - 0.51
     - 0.63
     - 0.84
     - 5 max
     - us
     - transistors, extracted, modulator
   * - Wake-up of OTA1 after PD falls
     - 0.58
     - 0.98
     - 0.98
     - 5 max
     - us
     - transistors, extracted, modulator
   * - READY after PD falls
     - 32
     - 32
     - 33
     -
     - CLK edges
     - RTL and gate netlist, seq_bench; transistors, modulator
   * - OTA1 DC gain
     - 84.4
     - 85.2
     - 85.4
     - 60 min
     - dB
     - extracted, ota1_ac
   * - OTA1 unity-gain frequency, 3 pF
     - 20.2
     - 26.2
     - 34.2
     - 15 min
     - MHz
     - extracted, ota1_ac
   * - OTA1 phase margin, 3 pF
     - 63.7
     - 66.9
     - 69.8
     - 55 min
     - deg
     - extracted, ota1_ac
   * - OTA2 phase margin, 1 pF
     - 68.0
     - 70.7
     - 73.3
     - 55 min
     - deg
     - extracted, ota2_ac
   * - OTA1 offset, mean +/- 3 sigma, 30 samples
     - -4.73
     -
     - 6.46
     - +/- 10
     - mV
     - extracted, ota1_offset at tt
   * - Comparator offset, mean +/- 3 sigma, 30 samples
     - -11.99
     -
     - 11.98
     - +/- 30
     - mV
     - extracted, comp_offset at tt
   * - OTA1 input noise, white floor
     - 9.9
     - 12.4
     - 15.8
     -
     - nV/sqrt(Hz)
     - estimate from .noise, extracted, model
   * - OTA1 input noise, flicker from 34.5 Hz to 10 kHz
     - 9.2
     - 11.1
     - 13.8
     -
     - uV rms
     - estimate from .noise, extracted, model

Power-down and wake-up
----------------------

PD high stops the analog clock, clamps the bias and both amplifiers and holds the integrators in reset, so the
core draws leakage only. READY and DOUT are low. PD falling releases the bias at once (pda follows PD). A
two-stage synchroniser then opens the clock gate, and READY rises and the integrators leave reset together on
the 32nd rising CLK edge after PD falls, or the 33rd where PD falls within the synchroniser's window just before
an edge. DOUT carries the decision of each clock from the following falling edge of CLK.

::

    CLK    _|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_
    PD     ‾‾‾‾‾\_______________ ... ____________________
    bias          settles within 0.84 us
    clka   _____________|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_     from the 3rd rising edge
    rst    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾\_______________ on the 32nd rising edge
    READY  _____________________ ... ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    DOUT   _____________________ ... __________X___X___X__ on each falling edge

.. image:: wake_up.png

Wake-up of the macro at tt: PD, the bias node ib1, v1 - VCM at the output of OTA1 and READY, from the record
of ``signoff sim signoff/dsm.toml modulator --corner tt,ss_hot,ss_cold,ff_cold`` on the working tree that became commit cc84a43
(PD falls at 0.978 us, READY rises 12.5 us later, and the -6 dBFS 10 kHz sine starts at READY). Drawn by
scripts/datasheet_plots.py.

PD rising stops the analog clock at once, also where CLK is high and then held high, clears READY and DOUT and
puts the integrators back in reset. The power-down current does not depend on CLK.

Power-up order
--------------

PD is the sequencer's only reset, so PD must be high before VDDD rises and stay high until both supplies are in
range. The supplies may then come up in either order, because a missing VDDD reads in the core as power-down and
reset, with the analog clock low. doc/power_up.rst records the runs of both orders.

Noise
-----

The SNDR row is held by the behavioural model (doc/model.rst), which takes its block figures from simulations at
each corner. OTA1's noise in the model is an estimate from ``.noise``, because ngspice has no periodic noise
analysis and its devices are silent in transient. Each term below is the in-band power against a -6 dBFS tone,
printed by the model bench beside its budget line.

``signoff run signoff/dsm.toml`` in the final CI run, model bench. The OTA1 terms are estimates from ``.noise``.

=========================== ======= ======= ======= ======= ===========
Term, dB below the tone     tt      ss_hot  ss_cold ff_cold budget line
=========================== ======= ======= ======= ======= ===========
switch kT/C, 2 kT/Cs1       90.4    89.6    91.9    91.0    89.1
OTA1 white, folded          86.8    85.4    88.3    88.0    90.1
OTA1 flicker                87.6    85.7    88.5    89.2    89.3
SNDR (dB)                   80.7    79.9    82.1    81.4    78 min
=========================== ======= ======= ======= ======= ===========

OTA1's two lines miss their budget lines at every corner, because its input noise rises above 1 MHz as the
second stage adds and the integrator samples it over about 25 MHz, and its flicker is higher than planned. The
SNDR row still holds with 1.9 dB to spare at ss_hot (doc/failures.rst).

.. image:: model_spectrum.png

Output spectrum of the model at ss_hot, the corner of the lowest SNDR, from the bitstream of
``signoff sim signoff/dsm.toml model --corner ss_hot,ss_cold,ff_cold`` on the working tree that became commit cc84a43 (80.1 dB,
before every leaf was drawn, against 79.9 dB in the final CI run): 74,240 bits, window-weighted mean removed, Hann window, 0 dBFS being the peak bin of
a full-scale sine. Drawn by scripts/datasheet_plots.py.

.. image:: sndr_level.png

SNDR of the model against input level at tt and ss_hot, from ``make sweep`` on the working tree that became commit cc84a43 (-80
to 0 dBFS in steps of 2 dB, block figures of both corners on the extracted leaves). The peak is 82.9 dB (tt) and
81.9 dB (ss_hot) at -2 dBFS, the loop overloads at 0 dBFS (38.5 dB), and the dynamic range, from the straight line
through the levels up to -30 dBFS, is 87.9 dB (tt) and 86.8 dB (ss_hot). Drawn by scripts/datasheet_plots.py.

.. image:: ota1_open_loop.png

OTA1 open-loop gain and phase into 3 pF at the four corners, extracted, from the RC loop-closing records of
``signoff sim signoff/dsm.toml ota1_ac --corner tt,ss_hot,ss_cold,ff_cold --samples 0`` on the tree of commit
cc84a43, from a decade above the closing loop's corner. Drawn by scripts/datasheet_plots.py.

Crossings
---------

Each block's shortest bench ran once at the crossings of the ranges (ss at -40 C and 125 C with VDDA 3.6 V and
VDDD 1.08 V, ff at -40 C and 125 C with VDDA 3.0 V and VDDD 1.32 V, tt with both passive extremes), and the
modulator at ss with VDDA 3.6 V and VDDD 1.08 V, cold and hot. Every row holds there, and supply sequencing at
ff 125 C and ss -40 C holds power-down with VDDD missing (doc/crossings.rst).

Drawn leaves
------------

Every analog leaf is drawn with the kit's own PCells, passes the kit's DRC deck and LVS, and holds its own rows
on its extraction in a configuration of its own (doc/layout.rst). The macro's benches simulate all ten
extractions.

============ =========== ==================================================================================
Leaf         Area (um2)  Contents
============ =========== ==================================================================================
ota1         4,633       OTA1 with Cc, Rz and its bias mirror, common-centroid input pair between dummies
ota2         2,731       OTA2, the same plan at half the widths and Cc
int1_sc      17,813      Cs1 and Ci1 as ten 0.5 pF units in a common-centroid array, switches, reset switch
int2_sc      12,429      Cs2, Cr2 and Ci2 as seven 0.25 pF units in a symmetric row inside dummies, switches
comp         1,204       StrongARM latch with its pair ABBA between dummies, buffers, SR latch
bias         2,628       beta multiplier in one row of units (B B A B B), folded rppd, start-up, clamps
clkgen       3,454       non-overlapping phase generator with its delay groups beside their drivers
ls_up        730         VDDD to VDDA shifter for pda and rsta, lv inverter in a VDDD well
ls_up_clk    730         the same for the analog clock
ls_dn        85          VDDA to VDDD shifter for the decision
============ =========== ==================================================================================

.. image:: leaves_layout.png

Sequencer
---------

The sequencer's self-checking testbench (tests/seq/) passes on the RTL and on the synthesised gate netlist with
the kit's Verilog cell models, and its reset test finds no unknown output from PD high onward, with CLK starting
low or high. The stock OpenROAD flow routes it with no violation, and it meets setup and hold at the slow and
fast corners with a 5 % derate (doc/flow.rst).

========================================= ========= =========
Figure                                    Value     Limit
========================================= ========= =========
testbench failures, RTL and gate netlist  0         0
unknown outputs, reset test               0         0
setup slack, slow corner                  95.38 ns  0 min
hold slack, slow corner                   0.29 ns   0 min
setup slack, fast corner                  95.35 ns  0 min
hold slack, fast corner                   0.12 ns   0 min
routing violations                        0         0
========================================= ========= =========

Not verified
------------

- The SNDR row is held by the model, not by a transistor run of the 74,240 clocks it needs. The model leaves out
  OTA2's noise, comparator hysteresis and metastability, clock jitter, reference settling and non-linearity of
  capacitors and switches (doc/model.rst).
- OTA1's noise is an estimate from ``.noise``. No periodic noise analysis was run.
- Every analog leaf is drawn, but the core and the macro are not drawn whole: the routes between the leaves
  are estimated wire loads, and the sequencer's routed layout is not placed into the macro. No DRC or LVS of
  the whole macro was run.
- Mismatch was run on OTA1's and the comparator's offsets only (30 fixed-seed samples at tt).
- The kit's DRC deck cannot check NW.b1 (1.8 um between wells on different nets) in the level shifters, because
  it joins the wells through the devices' diffusion. The project's rule script measures it (2.3 um, doc/layout.rst).
- The whole-macro runs co-simulate the sequencer's gate netlist; its transistors run in pd_current, the power-up
  runs and the sequencer's share of active power.
- The flow's timing uses one nominal extraction for both corners, and no recovery or removal check on the
  asynchronous reset, which the SDC leaves as a false path from PD.
