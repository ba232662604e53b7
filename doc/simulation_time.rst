Simulation time
===============

The whole-macro benches (modulator, dsm_dc, pd_current and the timing run) simulate every analog cell and the
sequencer's gate netlist on the kit's standard-cell transistors. The macro holds about 200 sg13_hv devices,
21 kit capacitors and resistors in the cells, and 446 sg13_lv devices (440 in the 35 standard cells of the
sequencer and 6 in the level shifters' input inverters). Every device is a PSP103 model compiled with OpenVAF,
and ngspice evaluates each of them at every Newton iteration of every time point, whether it switches or not.

Timing run
----------

The timing run is the bench ``timing`` (``benches/macro_run.py timing --clocks 20``): the macro deck of the
modulator bench, stopped 20 clocks after PD falls, 22.5 clocks in all. It counts the accepted time points and the
CPU time of the ngspice child process. Both runs below were made with
``signoff sim signoff/dsm.toml timing --corner tt,ss_cold -j 2`` while six other whole-macro runs shared the
eight cores, as they do in CI.

========== =================== =================== ============================================
Corner     Time points a clock CPU seconds a clock .tran settings
========== =================== =================== ============================================
tt         461                 12.5                TSTEP 1 ns, TMAX 10 ns, gear, reltol=2e-4
ss_cold    463                 11.7                TSTEP 1 ns, TMAX 10 ns, gear, reltol=2e-4
========== =================== =================== ============================================

The whole modulator run at tt then took 4,683 s (78 minutes, 14.6 s a clock) with six other runs on the cores
(``signoff sim signoff/dsm.toml modulator --corner tt``), and the second dsm_dc run at +0.5 of full scale with
TMAX 5 ns took 2,677 s of CPU. The plan allowed 3 s of CPU a clock. A clock costs four times that, so a modulator run of 321.5 clocks takes
about 67 minutes of CPU and a dsm_dc run of 193.5 clocks about 40 minutes. The bench minutes are twice these
figures: 135 for the modulator and 81 for dsm_dc, and 10 for the timing run itself. On eight cores the
whole-macro runs of CI proceed in parallel, so CI takes somewhat more than one modulator run. CI on a machine of two cores would exceed its limit of 120 minutes. ``bash .ci/run`` on a fresh clone took
66 minutes on eight cores, 65 of them in the spec check.

Each bench saves only the nodes it measures (nine vectors for the modulator, three for dsm_dc).

Attempts to cut the time
------------------------

The first timing run, on a first cut with a stand-in comparator and signoff's default options (gear,
reltol=1e-4) with TMAX 2 ns, gave 688 points and 14.8 s a clock at tt. The attempts below ran a deck of the
whole macro by hand for 5 us (12.8 clocks, 2.5 of them in power-down) at tt on that first cut, one option
changed at a time, with eight runs sharing the cores.

====== ========================================================= ============== ============= =======================
Run    Change                                                    Points a clock CPU s a clock Result
====== ========================================================= ============== ============= =======================
A      gear, reltol=1e-4, TMAX 2 ns                              601            12.9          ran
B      reltol=1e-3                                               339            9.0           ran
C      KLU solver                                                602            12.1          ran
D      TMAX 10 ns                                                482            13.6          ran
E      reltol=1e-3, KLU, TMAX 10 ns                              210            6.6           ran
F      reltol=1e-3, trtol=10, TMAX 20 ns                         161            6.5           ran
G      reltol=1e-3, trapezoidal, TMAX 10 ns                      135            5.1           ran
K      reltol=2e-3, TMAX 10 ns                                   145            5.1           ran
N      as K, analog core alone with the clock from a source      215            1.5           ran
KB     as K with bypass=1                                        145            5.9           ran
I, J   trapezoidal with KLU, trtol or looser abstol and chgtol   \-             \-            timestep too small
====== ========================================================= ============== ============= =======================

Run N shows that the sequencer's 440 standard-cell devices take about two thirds of the time of a point,
although they switch only at the clock edges. Bypass, which skips devices whose terminal voltages have not
changed, made no difference to the compiled models.

With the final cells, every option set looser than reltol=2e-4 stopped with "timestep too small" in some 6 us
run at one of the corners: at the start of the supply ramp, where the bias starts after PD falls, or at a
rising CLK edge (reltol=1e-3 and 5e-4 with gear, reltol=1e-3 and 5e-4 trapezoidal, reltol=2e-4 with trtol=30
or 100). reltol=2e-4 with gear ran 6 us at all four corners. In full runs it still stopped on a rising CLK edge at
ff_cold (7.2 us), ss_cold (8.0 us), ss_hot (9.2 us) and in dsm_dc at +0.5 of full scale (9.2 us). The 20 fF
wire loads of the CLK and PD routes carried ff_cold past its stop (doc/failures.rst). For dsm_dc the driver
reruns a stopped run once with TMAX 5 ns, which takes a different sequence of steps, and prints ``attempts``.
A modulator run is not made twice, because a second run of about 80 minutes would take CI past its limit, so
the modulator's rows at ss_cold and ss_hot stay open. The supplies ramp from 0 V in
100 ns at the start of each run, with PD high, because the operating point of the whole macro did not converge
at tt, ss_cold or ff_cold.

The 3 s target is out of reach for this netlist in ngspice: each clock holds about twenty switching events, each
of which needs on the order of twenty time points, and a point of 650 compiled PSP devices costs about 27 ms.
