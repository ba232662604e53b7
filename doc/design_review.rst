Design review
=============

The plan was reviewed before design work by reading and hand calculation, and the findings below were worked
into it. A second reading of the plan and the specification added cases C1 to C3, and a review of the first
landing and of the plan for the corners and the drawn leaves added R12 to R21. A review of the plan beyond
the specification (every leaf drawn, the macro drawn whole with its views, the decimation filter) added R22 to
R26, and a review of the landing with every leaf drawn, which rebuilt the ten GDS and reran benches on both
forms of the extraction, added L1 to L11. Every row has its test or run, or says that the part it covers is not built yet. The table gives each failing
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
     - tests/test_replay.py: the ideal loop with a 2 mV offset misses the unperturbed peak by more than 10 % (kept, as the reason), the replay on that loop's own decisions with its offset follows it exactly, and a replay with a1 25 % high misses by more than 10 %. swing_error_pct at all four corners (0.03 to 0.37 %, effective offsets 0.96 to 1.30 mV within 0.06 mV of the fitted ones, in ``signoff sim signoff/dsm.toml modulator --corner tt,ss_hot,ss_cold,ff_cold``; the README gives the final CI run).
   * - R2
     - serious
     - 2^16 clocks hold 25.6 periods of 1 kHz, so the tone falls between bins.
     - 74,240 clocks, 29 periods. The SNDR code refuses a record without a whole number of periods.
     - tests/test_sndr.py: a record of 2^16 clocks (25.6 periods, tests/cases/sndr_records.py) raises, and the ideal loop over 74,240 clocks reads 84.3 dB. tests/test_model.py: the model without impairments gives exactly the ideal loop's bits. sndr at all four corners (doc/model.rst).
   * - R3
     - serious
     - The bias start-up conducts into the power-down clamps at ff, 125 C, 3.6 V, five times the 2 uA limit.
     - pda holds the sense node at its started level and opens a switch in series with the injector. The weak sense pull-up (ten 0.45/10 um PMOS in series) still draws about 0.4 uA while the bias runs, and nothing in power-down.
     - pd_current at ff, 125 C, 3.6 V prints the start-up branch current (2.3 pA) beside the supply currents (0.018 uA on VDDA). startup runs at both ramps at every corner. The modulator's wake-up shows the gated start-up firing at all four corners (README, results of the final CI run).
   * - R4
     - serious
     - A record opened a fixed 32 clocks after PD falls reads -6.58 dBFS, and the raw one-period bin carries the change of v1, up to 0.37 dB.
     - Bits on the falling CLK edges after READY, a sinc2 filter of two 16-tap boxcars, and the one-period component divided by the filter's gain.
     - tests/test_bitstream.py: -6.02 +/- 0.05 dBFS on the ideal bitstream of the failing case, and a record shifted one bit or shorter than 286 bits raises. tone in the modulator bench at all four corners (README, results of the final CI run).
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
     - ls_up_timing at the four corners and at the six crossings, and the modulator at ss with VDDA 3.6 V and VDDD 1.08 V, cold and hot, which converts and wakes within 1 us (doc/crossings.rst).
   * - R8
     - minor
     - READY came on the 34th edge after PD falls.
     - The count ends on the 32nd rising edge after PD falls, or the 33rd where PD falls just before an edge.
     - seq_bench (tests/seq/seq_tb.sv) on the RTL and the gate netlist: PD falling mid-period with CLK high and low gives the 32nd edge, PD 0.1 ns before an edge the 32nd (33rd accepted), and 31 or 34 fails. The planted fault that ends the count one edge early is caught there. The whole-macro benches refuse a run in which READY rises on another edge.
   * - R9
     - minor
     - With VDDA up and VDDD down the level shifters settle at random, and VDDA current ranges from leakage to 410 uA.
     - A weak pull-up sets the default state, so a missing VDDD reads as power-down and reset and the clock as low. A pull-down cannot flip the core, so the plan's pull-down was not used.
     - ls_up_timing prints the outputs of a shifter whose VDDD is at 0 V, held by project rows. The supply-sequencing runs with 1 us and 100 us ramps at ff, 125 C and ss, -40 C are in doc/crossings.rst.
   * - R10
     - minor
     - pda waited for the synchroniser, up to 780 ns.
     - pda_lv follows PD through one buffer.
     - The modulator bench drops PD 1 ns after a rising edge and prints bias_us and ota1_us at all four corners, with the 2 us stretch rows (README, results of the final CI run).
   * - R11
     - minor
     - The noise budget counted the OTA's share twice and hid its flicker noise.
     - Switch kT/C, OTA1 thermal and OTA1 flicker noise are listed once each.
     - tests/test_model.py: injected white noise of known density and 1/f noise of known in-band power each read their power within 0.5 dB, and the kT/C line reads 89.1 dB at 125 C for 1 pF. The model bench runs OTA1 .noise at every corner and prints each term beside its budget line; at ss_hot OTA1's folded white noise (85.5 dB) and flicker (85.7 dB) miss their lines of 90.1 and 89.3 dB while the SNDR row holds at 80.1 dB (doc/model.rst, doc/failures.rst).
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
     - tests/test_sndr.py: on an ideal-loop record whose v1 changes by 0.375 V the rectangular window reads 54.7 dB and the Hann window 84.3 dB, and on second-order shaped noise the rectangular window reads more than 10 dB low at each of eight seeds.
   * - R12
     - serious
     - A whole-macro clock cost 12.5 s of CPU, two thirds in the sequencer's standard cells, CI took 66 minutes on eight cores, and the modulator stopped in the standard cells' models at ss_cold and ss_hot.
     - The long runs co-simulate the sequencer's gate netlist in Icarus through d_cosim, behind bridges whose delay, edges, drive resistance and pin loads come from the corner's Liberty (benches/cosim.py). Every analog block stays transistors.
     - The modulator completes at every corner with the co-simulated sequencer (doc/simulation_time.rst gives the CPU a clock). CI's wall and CPU minutes are recorded in doc/simulation_time.rst.
   * - R13
     - serious
     - Counting the sequencer's VDDD current with a full-length transistor deck would undo R12 and bring the stops back.
     - At tt the modulator bench runs a short deck of the sequencer's standard cells with the run's own CLK, PD and decisions, over 16 clocks after READY, and adds its current to the active power.
     - modulator at tt prints sequencer_ua and sequencer_cpu_s beside power_mw.
   * - R14
     - serious
     - The hand sizing was not checked at the slow corner, and gm6 is about 8 gm1, under the zero condition.
     - doc/ota1_sizing.rst has the ss_hot column of hand against simulated figures, and states that the nulling resistor meets the zero condition (Rz above 1/gm6 at every corner), so M6 and M7 are not resized.
     - ota1_op and ota1_ac at tt, ss_hot and ff_cold, named in doc/ota1_sizing.rst.
   * - R15
     - serious
     - A circuit fault that patches only the schematic of a drawn leaf is not simulated once the extraction is.
     - The OTA1 compensation fault patches layout/ota1.py and cells/ota1.spice together, and the fault's build rebuilds the GDS.
     - ``signoff run signoff/dsm.toml --only faults`` catches it at ota1_pm on the extraction (52.9 degrees at ff_cold). The model fault sits in int2_sc, which was schematic when it was planted and is now drawn, so it patches the layout script and the schematic together: the second unit of Cs2 is joined to Cr2's bottom plate, and the model reads 68.4 to 69.0 dB at the four corners, caught by sndr, and the leaf's own a2 and a2 b2 rows catch it as well.
   * - R16
     - minor
     - The capacitor ratio of the extracted int1_sc reads 1/4 by construction, so a row on it cannot fail.
     - The leaf's row is the charge that the switches and phases deliver per clock into a summing node held at VCM, referred to the input (int1_charge, +/- 0.5 mV).
     - signoff/int1_sc.toml on the extraction at every corner, and its layout fault (a phase branch under the top-plate track), which that row catches.
   * - R17
     - serious
     - PD rising while CLK is high, with CLK then held high, leaves clka_lv high through the clock gate's latch, and ls_up_clk draws about 2 uA.
     - clka_lv = GCLK AND NOT PD.
     - The project row pd_current_parked at ff, 3.6 V, 125 C reads 0.018 uA, against 1.49 uA on a copy with the clock gate alone. seq_bench's case parked_high checks clka_lv low after PD rises with CLK held high, on the RTL and the gate netlist, and the reset test counts no unknown output with CLK starting high.
   * - R18
     - minor
     - Co-simulation bridges would let the sequencer drive pda_lv low during the supply ramp.
     - The bench raises PD before VDDD, as the macro requires, and the bridges of pda_lv and rsta_lv rest high while their input is undefined, those of the other outputs low.
     - ``make crosscheck`` at tt: READY within 0.19 ns, bias_us within 1 ns and the same 16 bits as with the sequencer on transistors (doc/simulation_time.rst).
   * - R19
     - serious
     - A rectangular window caps the model's SNDR near 58 dB.
     - Mean removed, Hann window, tone in bins 28 to 30, noise corrected for the window's noise bandwidth.
     - As C3, tests/test_sndr.py.
   * - R20
     - serious
     - OTA1's white noise counted only inside the band, while the integrator samples it over about 23 MHz.
     - The white part is injected each clock with its density times the noise bandwidth; only flicker is integrated over the band.
     - tests/test_model.py: white noise of 300 nV per root hertz through (pi/2) 0.8 x 20 MHz reads its in-band power within 0.5 dB. The model bench prints the folded white term beside its budget line at every corner (doc/model.rst).
   * - R21
     - serious
     - The agreement replay misses the peak swing by more than 10 % without the first integrator's effective offset.
     - The replay takes the effective offset of int1_sc with ota1 from a short run at the same corner.
     - tests/test_replay.py: the replay with a known 2 mV offset follows the loop, and without it drifts by a1 x 255 x 2 mV. The modulator bench prints effective_offset_mv beside fitted_offset_mv and swing_error_pct at all four corners (0.03 to 0.37 %, effective offsets 0.96 to 1.30 mV within 0.06 mV of the fitted ones, in ``signoff sim signoff/dsm.toml modulator --corner tt,ss_hot,ss_cold,ff_cold``; the README gives the final CI run).
   * - R22
     - serious
     - Once the whole-macro runs take the drawn core, a modulator run of 330 clocks at 4.9 s of CPU a clock takes 27 minutes at ss_cold, so CI exceeds its 30-minute aim once the GDS, the flow and the extractions are built first, and the new DRC, LVS, extraction and leaf rows were not costed.
     - The modulator's configuration starts first and the leaves' configurations, the unit tests and the rule checks run beside it on the remaining cores. ``make timing`` is run before and after the leaves' extractions go into the macro. The flat core waits for a 20-clock timing run of it at ss_cold, and above 4.5 s a clock the whole-macro runs keep the leaves' extractions.
     - ``make timing`` before and after the extractions, and the wall and CPU minutes of the final CI run, in doc/simulation_time.rst. The flat core is not drawn yet, so its timing run has not been made.
   * - R23
     - serious
     - The flow's 6_final.v drops the antenna and fill cells that 6_final.gds keeps, so LVS of a macro that holds the routed sequencer finds extra devices.
     - The flow inserts no decap cells, and the LVS netlist is written from the final database with its physical-only cells kept, in the kit's port order.
     - Not made yet: the macro is not drawn whole.
   * - R24
     - serious
     - write_timing_model on the sequencer names the sequencer's pins (clk, d_lv, clka_lv ...), not the macro's, and two corners in one session both get the slow clock-to-output.
     - A committed script renames the cell and its pins, removes the inner pins and adds the analog and supply pins without arcs, one corner a session from an SDC with no driving cell on the clock.
     - Not made yet: the macro's Liberty view is not written.
   * - R25
     - serious
     - A run of ones drives a fifth-order CIC at OSR 256 to 2^25 with +1/-1 coding, and the FIR overshoots a full-scale step by about 8 %, so a word scaled to 2^23 wraps unseen, also in a bit-exact copy of the arithmetic.
     - Full scale at 2^22, saturation at the output, the CIC sized for +1/-1 coding.
     - Not made yet: the decimation filter is not built.
   * - R26
     - serious
     - A transistor run holds 286 bits after READY, less than the decimation filter's span in any mode, so no word comes from steady-state bits only.
     - The bit-exact row runs on the model's bitstreams, and the modulator bench may run the filter on its own bits only as start-up coverage, labelled so.
     - Not made yet: the decimation filter is not built.
   * - L1
     - serious
     - 18 devices lay outside the kit model's valid range (L 0.45 or 0.40 to 10 um, W 0.30 to 10 um a finger): nine in ota1 and four in ota2 at 12 to 20 um a finger, and bias's five 0.45/20 um start-up pull-ups, whose current was extrapolated.
     - The amplifiers keep their widths in more fingers, and the pull-up is ten 0.45/10 um devices in series. Both leaves redrawn.
     - tests/test_device_range.py reads every MOS card of cells/ and top/ against the range in the model's header, with just-outside cases in tests/cases/device_range.spice. ``make range`` (in ``make check``) adds the merged extractions. The leaves' rows and the macro's in the final CI run (README).
   * - L2
     - serious
     - The kit's DRC deck joins NWell nets through the devices' diffusion, so NW.b1 never fires between the VDDD and VDDA wells of a shifter, which were drawn exactly 1.8 um apart.
     - scripts/rules.py measures NW.b1 between wells on their taps' nets, and the shifters' wells stand 2.3 um apart. Written in doc/layout.rst, since signoff asks for the removal of a pending row under which nothing fails.
     - tests/test_rules.py: wells 1.79 and 1.81 um apart, wells of one net, an untapped well, wells joined only by P+ diffusion. tests/test_rules_drawn.py: ls_up as drawn (2.3 um, pass) and patched to 1.7 um (violation), the patch passing the deck's DRC and LVS. ``make rules`` on every GDS.
   * - L3
     - serious
     - tests/test_merge_fingers.py passed with copies of the merge that took any device on two nets for a dummy, dropped capacitors between signal nets or merged devices differing only in length, which on the real extractions drops Cs1, Ci1, Cc and every diode-connected mirror.
     - Cases with a MIM and a wiring capacitance between signal nets, a diode-connected NMOS, devices differing only in width or length, and dummies of both kinds.
     - ``make mutants`` (tests/mutants.py, in ``make check``) runs the tests against each changed copy and prints the count caught (README).
   * - L4
     - minor
     - A merged group written as one device with ng = N carries N times its fingers' gate resistance, and OTA1's folded white noise read 24.95 against 24.18 nV/rtHz on signoff's extraction at tt.
     - A group is one finger with m = N, whose mismatch sigma is that of the group's area, as with ng.
     - block_params and ota1_offset on both forms and on signoff's extraction (doc/simulation_time.rst).
   * - L5
     - serious
     - The rule tests held the very-wide rule on Metal3 alone and the changed copies moved every layer at once, so a copy with one layer's very-wide space, width or run moved passed, and the inductor, nSD-block and pwell-block exclusions and the missing tie or metal had no case.
     - Cases on every metal and for each exclusion and missing layer, and one changed copy a layer.
     - ``make mutants``, as L3.
   * - L6
     - serious
     - int2_sc's own row measured charge injection alone and read -0.070 mV with Cs2 and Cr2 exchanged against -0.108 mV without, both inside +/- 2 mV.
     - Rows for a2 and a2 b2 measured as charge ratios on the extraction, within 2 % of 1/2 and 1/4.
     - spec:int2_a2 and spec:int2_a2b2 in signoff/int2_sc.toml at every corner, and the exchange fault caught by both (doc/layout.rst).
   * - L7
     - minor
     - The limits files of ota2, comp, ls_up, ls_up_clk and ls_dn said they took the macro's corners but held three of four.
     - ss_cold added to each.
     - The five configurations in the final CI run.
   * - L8
     - minor
     - comp's ap drain risers stood 0.92 um from the tail risers while the an risers stood together (0.446 against 0.161 fF to tail).
     - The two sides routed alike.
     - The extraction's couplings before and after in doc/layout.rst, comp_decision and comp_offset in the final CI run.
   * - L9
     - serious
     - The reference selects fell after p2d while phase 1 waited for p2d alone, so the smallest gap in the macro was a select to p1, 2.96 ns at ff_cold, hidden in the timing bench by 150 fF on p2d where the macro has about 20 fF and one gate.
     - Phase 1 waits for p2d and both selects. The timing benches carry the switch gates of int1_sc, int2_sc and the comparator and the core's route estimates, and the gap is measured to the selects.
     - clock_gap in signoff/dsm.toml and clkgen_gap in signoff/clkgen.toml at every corner (3.62 ns at ff_cold in ``signoff sim signoff/dsm.toml clkgen_timing``, doc/failures.rst).
   * - L10
     - serious
     - From a top-plate switch finishing its edge to the bottom-plate switch starting its own there were 0.73 to 0.76 ns at ff_cold, the smallest timing margin of the macro, with no row.
     - The bottom-plate delay devices at 2 um, and a row.
     - clkgen_plate_margin in signoff/clkgen.toml, 1 ns min at every corner.
   * - L11
     - minor
     - The comparator's inn was VCM, which the top plates kick through its 100 Ohm source at the edge that fires the comparator (-23 to +41 mV at ff_cold), and decisions disagreed with the sign of v2 - VCM.
     - A quiet copy of VCM for the comparator, a 127 kOhm rppd and a 4 pF cap_cmim inside the core (0.5 us).
     - The modulator at ff_cold before and after, read by measure/comparator.py: the kick 2 ns after phase 1 rises fell from -41.6 to +40.5 mV to +0.37 to +1.94 mV, and the decisions that disagree with the sign of v2 - VCM from 6 to 1 of 286.
