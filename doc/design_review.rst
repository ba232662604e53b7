Design review
=============

The plan was reviewed before design work by reading and hand calculation, and the findings below were worked
into it. A second reading of the plan and the specification added cases C1 to C3. The table gives each failing
case, its severity, the fix or the reason for none, and the test or run that covers it. A run that has not been
made yet is marked as such. Figures name their runs in the README and the documents cited.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - Two equally good closed loops differ by more than 10 % in the peak of v1 over 256 clocks, so a free-running model cannot be compared with the transistors.
     - The model replays the transistor run's own VIN samples and decisions from the transistor v1 at READY, with this corner's block figures.
     - Not built yet: the model and swing_error_pct are on the pending list. The modulator bench already prints swing1_v (0.40 V at tt).
   * - R2
     - serious
     - 2^16 clocks hold 25.6 periods of 1 kHz, so the tone falls between bins.
     - 74,240 clocks, 29 periods. The SNDR code refuses a record without a whole number of periods.
     - Not built yet: the model is on the pending list.
   * - R3
     - serious
     - The bias start-up conducts into the power-down clamps at ff, 125 C, 3.6 V, five times the 2 uA limit.
     - pda holds the sense node at its started level and opens a switch in series with the injector. The weak sense pull-up (0.45/200 um) still draws 0.1 to 0.4 uA while the bias runs, and nothing in power-down.
     - pd_current at ff, 125 C, 3.6 V prints the start-up branch current (2.3 pA) beside the supply currents (0.018 uA on VDDA). startup runs at both ramps at every corner. The modulator's wake-up shows the gated start-up firing at tt and ff_cold; its runs at ss_cold and ss_hot stop in ngspice.
   * - R4
     - serious
     - A record opened a fixed 32 clocks after PD falls reads -6.58 dBFS, and the raw one-period bin carries the change of v1, up to 0.37 dB.
     - Bits on the falling CLK edges after READY, a sinc2 filter of two 16-tap boxcars, and the one-period component divided by the filter's gain.
     - tests/test_bitstream.py: -6.02 +/- 0.05 dBFS on the ideal bitstream of the failing case, and a record shifted one bit or shorter than 286 bits raises. tone in the modulator bench: -6.01 dBFS at tt and -6.02 dBFS at ff_cold; the runs at ss_cold and ss_hot stop in ngspice and stay open.
   * - R5
     - serious
     - OTA1 phase margin about 54 degrees at ff_cold with the extracted M6 gate on the first-stage node.
     - Cc 1.5 pF, I5 30 uA, and an 800 ohm nulling resistor, since plain Miller compensation read 54.3 degrees there in simulation.
     - doc/ota1_sizing.rst gives C1 and p2/GBW at ff_cold beside the simulated margin. ota1_ac at every corner (62.8 degrees at ff_cold). The run on the extraction waits for the drawn leaf.
   * - R6
     - serious
     - The CPU time of a whole-macro run was an extrapolation and could exceed the run time-out.
     - A 20-clock timing run at tt and ss_cold sets the bench minutes, with TSTEP, TMAX and saved nodes set deliberately.
     - doc/simulation_time.rst records the timing run and each attempt to cut the time. The 3 s a clock of the plan is not reached (12.5 s).
   * - R7
     - serious
     - ls_up is never simulated at VDDD 1.08 V with VDDA 3.6 V.
     - ls_up and ls_up_clk flip at every corner and at the crossings, and still flip at VDDD 0.85 V at ss, -40 C and 3.6 V.
     - ls_up_timing at the four corners, at ss -40 C and ss 125 C with 3.6 V, and at ff -40 C with 3.0 V. The modulator run at the ss pair is not made yet.
   * - R8
     - minor
     - READY came on the 34th edge after PD falls.
     - The count ends on the 32nd rising edge after PD falls, or the 33rd where PD falls just before an edge.
     - The whole-macro benches refuse a run in which READY rises on another edge (32nd at tt). The sequencer bench with PD 0.1 ns before an edge is not built yet.
   * - R9
     - minor
     - With VDDA up and VDDD down the level shifters settle at random, and VDDA current ranges from leakage to 410 uA.
     - A weak pull-up sets the default state, so a missing VDDD reads as power-down and reset and the clock as low. A pull-down cannot flip the core, so the plan's pull-down was not used.
     - ls_up_timing prints the outputs of a shifter whose VDDD is at 0 V, held by project rows. The supply-sequencing runs are in doc/power_up.rst; the 100 us ramp is not run yet.
   * - R10
     - minor
     - pda waited for the synchroniser, up to 780 ns.
     - pda_lv follows PD through one buffer.
     - The modulator bench drops PD 1 ns after a rising edge and prints bias_us and ota1_us (0.22 us and 0.58 us at tt, 0.23 us and 0.58 us at ff_cold); the runs at ss_cold and ss_hot stop in ngspice.
   * - R11
     - minor
     - The noise budget counted the OTA's share twice and hid its flicker noise.
     - Switch kT/C, OTA1 thermal and OTA1 flicker noise are listed once each.
     - Not built yet: the model's noise code and the OTA1 .noise run are on the pending list.
   * - C1
     - serious
     - startup passes a bias that never starts, since a multiplier stuck at zero current also reads as settled.
     - startup prints ib1_ua and measures settling only when ib1 lies within 5 to 20 uA.
     - The project row startup_current holds ib1 within 5 to 20 uA at both ramps and every corner (7.8 to 11.0 uA).
   * - C2
     - serious
     - With PD low at power-up the flip-flops start in any state, and READY can report conversions with integrators never reset.
     - PD must be high before VDDD rises and stay high until both supplies are in range, as the macro ports table of the README states.
     - The power-up runs for each supply order at tt in doc/power_up.rst: no READY before PD falls, leakage only on VDDA, READY on the 32nd edge.
   * - C3
     - serious
     - A rectangular window over a non-periodic bitstream leaves (v1[end] - v1[start])/a1 in every low bin and caps the SNDR near 58 dB.
     - The SNDR code removes the mean, applies a Hann window, takes bins 28 to 30 as the tone and corrects for the window's noise bandwidth.
     - Not built yet: the rule is part of the model's entry on the pending list.
