Design review
=============

The plan was reviewed before design work by reading and hand calculation, and the findings below were worked
into it. A second reading of the plan and the specification added cases C1 to C3. The table gives each failing
case, its severity, the fix or the reason for none, and the test or run that covers it. A run that has not been
made yet is marked as such.

======= ========== ================================================ ===================================================== ======================================================
Finding Severity   Failing case                                     Fix                                                   Test or run
======= ========== ================================================ ===================================================== ======================================================
R1      serious    Two equally good closed loops differ by more     The model replays the transistor run's own VIN        Not built yet: the model and swing_error_pct are on
                   than 10 % in the peak of v1 over 256 clocks, so  samples and decisions from the transistor v1 at      the pending list. The modulator bench already prints
                   a free-running model cannot be compared with     READY, with this corner's block figures.              swing1_v at every corner.
                   the transistors.
R2      serious    2^16 clocks hold 25.6 periods of 1 kHz, so the   74,240 clocks, 29 periods; the SNDR code refuses a   Not built yet: the model is on the pending list.
                   tone falls between bins.                         record without a whole number of periods.
R3      serious    The bias start-up conducts into the power-down   pda holds the sense node at its started level and     pd_current at ff, 125 C, 3.6 V prints the start-up
                   clamps at ff, 125 C, 3.6 V, five times the       opens a switch in series with the injector. The      branch current beside the supply currents. startup
                   2 uA limit.                                      weak sense pull-up (0.45/200 um) still draws 0.1 to   runs at both ramps at every corner, and the
                                                                    0.4 uA while the bias runs, and nothing in           modulator's wake-up at every corner shows the gated
                                                                    power-down.                                           start-up still fires.
R4      serious    A record opened a fixed 32 clocks after PD       Bits on the falling CLK edges after READY, sinc2     tests/test_bitstream.py: -6.02 +/- 0.05 dBFS on the
                   falls reads -6.58 dBFS, and the raw one-period   filter of two 16-tap boxcars, one-period component    ideal bitstream of the failing case, and a record
                   bin carries the change of v1, up to 0.37 dB.     divided by the filter's gain.                        shifted one bit or shorter than 286 bits raises.
                                                                                                                          tone at every corner in the modulator bench.
R5      serious    OTA1 phase margin about 54 degrees at ff_cold    Cc 1.5 pF, I5 30 uA, and an 800 ohm nulling           doc/ota1_sizing.rst gives C1 and p2/GBW at ff_cold
                   with the extracted M6 gate on the first-stage    resistor, since plain Miller compensation read 54.3   beside the simulated margin. ota1_ac at every
                   node.                                            degrees there in simulation.                          corner. The run on the extraction waits for the
                                                                                                                          drawn leaf.
R6      serious    The CPU time of a whole-macro run was an         A 20-clock timing run at tt and ss_cold sets the      doc/simulation_time.rst records the timing run and
                   extrapolation and could exceed the run time-out. bench minutes, with TSTEP, TMAX and saved nodes set   each attempt to cut the time.
                                                                    deliberately.
R7      serious    ls_up is never simulated at VDDD 1.08 V with     ls_up and ls_up_clk flip at every corner and at the   ls_up_timing at the four corners, at ss -40 C and ss
                   VDDA 3.6 V.                                      crossings, and still flip at VDDD 0.85 V at ss -40 C  125 C with 3.6 V, and at ff -40 C with 3.0 V. The
                                                                    and 3.6 V.                                            modulator run at the ss pair is not made yet.
R8      minor      READY came on the 34th edge after PD falls.      The count ends on the 32nd rising edge after PD       The whole-macro benches refuse a run in which READY
                                                                    falls, or the 33rd where PD falls just before an      rises on another edge. The sequencer bench with PD
                                                                    edge.                                                 0.1 ns before an edge is not built yet.
R9      minor      With VDDA up and VDDD down the level shifters    A weak pull-up sets the default state, so a missing   ls_up_timing prints the outputs of a shifter whose
                   settle at random, and VDDA current ranges from   VDDD reads as power-down and reset and the clock as   VDDD is at 0 V, held by project rows. The supply
                   leakage to 410 uA.                               low. A pull-down cannot flip the core, so the plan's  sequencing runs are in doc/power_up.rst.
                                                                    pull-down was not used.
R10     minor      pda waited for the synchroniser, up to 780 ns.   pda_lv follows PD through one buffer.                 The modulator bench drops PD 1 ns after a rising
                                                                                                                          edge and prints bias_us and ota1_us at every corner.
R11     minor      The noise budget counted the OTA's share twice   Switch kT/C, OTA1 thermal and OTA1 flicker are        Not built yet: the model's noise code and the OTA1
                   and hid its flicker noise.                       listed once each.                                     .noise run are on the pending list.
C1      serious    startup passes a bias that never starts, since   startup prints ib1_ua and measures settling only      The project row startup_current holds ib1 within 5
                   a multiplier stuck at zero current also reads    when ib1 lies within 5 to 20 uA.                      to 20 uA at both ramps and every corner.
                   as settled.
C2      serious    With PD low at power-up the flops start in any   PD must be high before VDDD rises and stay high       The power-up runs for each supply order in
                   state, and READY can report conversions with     until both supplies are in range, as the macro       doc/power_up.rst.
                   integrators never reset.                         ports table states.
C3      serious    A rectangular window over a non-periodic         The SNDR code removes the mean, applies a Hann        Not built yet: the rule is part of the model's entry
                   bitstream leaves (v1[end] - v1[start])/a1 in     window, takes bins 28 to 30 as the tone and corrects  on the pending list.
                   every low bin and caps the SNDR near 58 dB.      for the window's noise bandwidth.
======= ========== ================================================ ===================================================== ======================================================
