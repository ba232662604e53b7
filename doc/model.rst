Behavioural model
=================

The real-number model in ``model/`` carries the SNDR row. It steps the loop of the architecture once a clock,

    v1[n+1] = v1[n] + a1 (u[n] - y[n] Vref),  v2[n+1] = v2[n] + a2 (v1[n] - b2 y[n] Vref),  y[n] = sign(v2[n]),

with voltages taken from VCM, and gives each block the impairments that its own simulation at the corner shows.
It is SystemVerilog, one module a block, and runs in Icarus (``iverilog -g2012``) with no XSPICE.

=================== ===================================================================================
Module              Contents
=================== ===================================================================================
``sc_integrator``   charge transfer with finite gain, linear settling and slew over the integrating phase
``comparator``      sign of v2 with the comparator's input offset
``input_noise``     white samples once a clock and a 1/f generator, from fixed seeds
``dsm_model``       the loop, the input sine and the noise terms, writing one bit a line
``replay``          ``sc_integrator`` stepped on a recorded input and recorded decisions
=================== ===================================================================================

Integrator
----------

Let a be the sampling capacitor over the integrating capacitor, ar the reference capacitor's ratio, as the ratio
of every capacitor on the summing node while integrating (Cs1 for the first integrator, Cs2 + Cr2 for the
second), ap the summing node's parasitic ratio and A the amplifier's DC gain. Charge conservation on the summing
node, which sits at -v/A, gives the value that the output settles to::

    target = (v (1 + (1 + ap)/A) + a u - ar Vr) / (1 + (1 + as + ap)/A)

The output moves towards it with the time constant tau = 1 / (2 pi beta UGF), beta = 1 / (1 + as + ap), for the
integrating phase T. Where the step's initial slope |delta|/tau exceeds the slew rate SR, the output slews for
t0 = |delta|/SR - tau and then settles linearly, so it ends at::

    |delta| <= SR tau:   v + delta (1 - exp(-T/tau))
    T <= t0:             v + sign(delta) SR T
    otherwise:           v + delta - sign(delta) SR tau exp(-(T - t0)/tau)

The unity-gain frequency is OTA1's into 3 pF, which is more than the integrator's own load, so the settling
error is overstated rather than understated. OTA2's slew rate is taken equal to OTA1's, because it is the same
circuit at half the currents and half Cc.

Noise and offsets
-----------------

Each term is added to the first integrator's input sample once a clock, so it reaches the output through the
signal transfer function, which is one in the band.

=========================== ====================================================================================
Term                        Sample
=========================== ====================================================================================
switch kT/C                 variance 2 kT/Cs1 at the corner's temperature, both phases of Cs1
OTA1 white noise            variance e^2 (pi/2) beta UGF, the density e sampled through the integrator's
                            closed-loop noise bandwidth, so that it folds into the band
OTA1 flicker noise          13 first-order sections with poles from 1 Hz to 1 MHz, two a decade, scaled so that
                            their power from the record's lowest bin (34.48 Hz) to 10 kHz is the fitted flicker
OTA1 offset                 the bar of its row, 10 mV
comparator offset           the bar of its row, 30 mV
second integrator kT/C      variance 2 kT (Cs2 + Cr2) / Cs2^2 at its input
=========================== ====================================================================================

OTA1's noise is an estimate from ``.noise``, since ngspice has no periodic noise analysis. The spectrum is
fitted as e_w^2 + K/f^a between 34.48 Hz and its minimum near 1 MHz, where the second stage starts to add, and
the flicker is K/f^a integrated over the band. Above its minimum the input noise rises, so the white density
that the model samples is the spectrum less its flicker, weighted by a single pole at beta UGF and integrated
to 1 GHz, divided by the noise bandwidth (``ota1_folded_nv``). At ss_hot this gives 31.8 nV per root hertz
against a floor of 15.8. The noise run selects the Sparse solver, because KLU breaks ``.noise``, and a lone
rppd resistor of the bias cell's size is checked against 4kTR in the same run (``rppd_noise_ratio``).

Block figures
-------------

``benches/block_params.py`` runs the blocks at the corner through signoff's model header and netlist, where
ota1 and int1_sc are their extractions. The command bench ``model`` calls it, then the model, and prints each
figure beside ``sndr_db``. The whole bench takes about 25 s of CPU a corner.

====================== ==========================================================================================
Figure                 Run
====================== ==========================================================================================
ota1/ota2 gain, UGF    RC loop-closing AC run, 10 MOhm and 10 uF, 3 pF (OTA2 1 pF), real bias cell
ota1_slew_v_us         int1_sc, ota1, bias, clkgen, ls_up_clk and int2_sc as load, VIN at VCM +/- 1.25 V against
                       the opposite reference so that v1 steps 0.5 V; the lower of the 20 to 80 % slopes
ota1 noise             ``.noise`` in the loop-closing arrangement, bench resistors noiseless
capacitors             every cap_cmim of int1_sc and int2_sc in the netlist, grouped by its nodes (dummy units
                       skipped), each size's value from an AC run at the corner; cx1 from the extracted
                       capacitances on x1
p1_ns, p2_ns           high times of the phases from clkgen through ls_up_clk with their loads
====================== ==========================================================================================

SNDR
----

``measure/sndr.py`` takes the 74,240 bits after 2,048 clocks of lead-in, exactly 29 periods of the 1 kHz input
at -6 dBFS. It removes the mean, applies a Hann window, sums bins 28 to 30 as the tone and bins 1 to 290 without
them as noise and distortion, each bin scaled by the window's power sum so that a tone and white noise both read
their power. The mean is weighted by the window, because a plain mean carries the change of v1 across the
record, which the window would then put into bin 1. A record without a whole number of input periods, of the
wrong length or empty raises. A rectangular window does not serve: the change of v1 across the record lands in
every low bin, and the ideal loop over a record whose v1 changes by 0.375 V reads 54.7 dB instead of 84.3 dB
(``tests/test_sndr.py``).

Results
-------

The model bench in the final CI run (``signoff run signoff/dsm.toml`` on commit f050c73), block figures from the
extractions of every leaf with parallel fingers merged. ``signoff sim signoff/dsm.toml model --corner
CORNER`` repeats a column. Each OTA1 noise term is an estimate from ``.noise``.

=========================== ======= ======= ======= ======= ===========
Figure                      tt      ss_hot  ss_cold ff_cold budget
=========================== ======= ======= ======= ======= ===========
sndr_db                     80.7    79.9    82.1    81.4    78 min
switch kT/C below the tone  90.4    89.6    91.9    91.0    89.1
OTA1 white, folded          86.8    85.4    88.3    88.0    90.1
OTA1 flicker                87.6    85.7    88.5    89.2    89.3
ota1_folded_nv              24.2    32.0    21.8    18.4
ota1_white_nv (floor)       12.4    15.8    11.4    9.9
ota1_flicker_uv             11.1    13.8    9.9     9.2
ota1_slew_v_us              19.5    17.5    13.9    22.3
=========================== ======= ======= ======= ======= ===========

Both OTA1 lines miss their budget lines at every corner, by up to 4.7 dB at ss_hot, and the SNDR row still
holds with 1.9 dB to spare there. The folded white noise is 0.7 to 1.0 nV/rtHz lower than in the final CI run of
commit 3bd26bd, most of it because the merged netlists now write their finger groups with m rather than ng
(doc/simulation_time.rst), while OTA1 was also redrawn in fingers of 10 um or less. The ideal loop alone reads 84.3 dB. doc/failures.rst keeps
the cause.

Agreement with the transistors
------------------------------

The modulator bench replays the model's first integrator on its own run (``replay.sv``): the VIN samples and
VCM at the end of each phase 1, the decisions that DOUT carries, v1 at READY as the start, a1 from the netlist's
capacitors, this corner's OTA1 figures and the effective offset of int1_sc with ota1. That offset comes from a
short transistor run of the same core without the comparator, with VIN at VCM and the decisions alternating,
as the drift of v1 over 24 clocks divided by a1. The bench prints ``swing_error_pct``, the difference of the
peaks of abs(v1 - VCM) over the 256 clocks in per cent of the transistors', with ``effective_offset_mv`` and,
for comparison only, ``fitted_offset_mv``, the offset that a least-squares fit of the run's own v1 steps shows.

=========================== ======= ======= ======= ======= ===========
Figure, final CI run        tt      ss_hot  ss_cold ff_cold limit
=========================== ======= ======= ======= ======= ===========
swing_error_pct             0.40    0.24    0.16    0.27    10 max
swing1_v, transistors (V)   0.400   0.497   0.488   0.437
effective_offset_mv         1.210   1.326   1.008   1.219
fitted_offset_mv            1.222   1.341   1.021   1.215
=========================== ======= ======= ======= ======= ===========

The short run's offset lies within 0.02 mV of the fitted one, well inside the 0.3 mV that the replay needs over
256 clocks.

Not modelled
------------

OTA2's noise, the comparator's hysteresis and metastability, clock jitter, settling of the references through
their source impedance, capacitor and switch non-linearity, charge injection (the SNDR run takes the offsets at
their bars instead) and incomplete settling of the sampling phase.
