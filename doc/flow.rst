Place and route of the sequencer
================================

The sequencer dsm_seq (rtl/dsm_seq.sv) is taken from RTL to a routed and filled layout by the stock
OpenROAD-flow-scripts flow on the ihp-sg13g2 platform, and the routed design is then timed with OpenSTA at the
slow and the fast corner. ``make flow`` runs flow/run.py, which clears build/flow/, runs the flow up to the
final report (6_final.odb, 6_final.v and the extracted 6_final.spef), times the result and prints the figures
that the rows seq_setup_slow, seq_hold_slow, seq_setup_fast, seq_hold_fast and seq_route judge. The flow stops
there, so no GDS is streamed. Every result, log, report and database of the flow is written under build/flow/
and is never committed.

Configuration
-------------

flow/config.mk is the flow's design configuration. Its keys follow the sign-off notes on the stock flow for
every kit and for ihp-sg13g2.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - The RTL is SystemVerilog, which Yosys reads with its built-in read_slang.
   * - SDC_FILE
     - flow/dsm_seq.sdc
     - Sources rtl/dsm_seq.sdc unchanged and adds the 5 % early and late timing derates.
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow fast, the kit's slow_1p08V_125C and fast_1p32V_m40C Liberty
     - The stock flow repairs one corner unless both are given.
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - Hold repair aims 100 ps above zero.
   * - DIE_AREA, CORE_AREA
     - 93.12 by 94.5 um, core 57.6 by 56.7 um
     - The platform's power ring needs 17.5 um on every side of the core, and its TopMetal straps need a core of
       more than 53.6 um each way.
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - The Liberty fanout limit of 8 binds the clock tree as well.
   * - MAKE_TRACKS, FASTROUTE_TCL
     - flow/make_tracks.tcl, flow/fastroute.tcl
     - Metal1 to Metal5 tracks at 0.48 um in x and 0.42 um in y, on the cells' grid, and a layer adjustment of 0.3.
   * - FILL_CELLS, PRE_DETAIL_ROUTE_TCL
     - sg13g2_fill_1 and sg13g2_fill_2, flow/fill.tcl
     - Fillers without decap cells are placed before detailed routing, where they route clean.
   * - PRE_FLOORPLAN_TCL
     - flow/floorplan.tcl
     - Marks clock_buffer dont_touch, so the buffer stays in front of the tree.
   * - OR_SEED, NUM_CORES
     - 1, 2
     - Fixed router seed and at most two threads.

Without the dont_touch mark, remove_buffers ahead of global placement takes out the RTL's clock_buffer
(sg13g2_buf_4), and the tree starts from the pin. The clock gate sg13g2_lgcp_1 is on the platform's
DONT_USE_CELLS list, which keeps the flow from inferring it and leaves the instantiated gate in place. Port delays
in rtl/dsm_seq.sdc count from the clock at the clk pin, so the SDC is not read again after the tree is built.

Timing and routing checks
-------------------------

flow/sta.tcl reads the final netlist, the flow's SPEF, one Liberty file and flow/dsm_seq.sdc with propagated
clocks, in one OpenSTA session for each corner. It fails where a driven net has no parasitics. Every register
data pin and the clock gate's GATE pin must have both a setup and a hold check, except where pd is the pin's only
start, since pd is a false path. The worst setup and hold slacks and their paths are printed, and the full path
reports are written to build/flow/sta/slow.rpt and fast.rpt. The route figure is the detailed router's final
violation count from its metrics (5_2_route.json), and it must agree with the last count in the router's log. A
failed flow step, a missing file or a figure that cannot be read makes the script exit non-zero.

Results
-------

The figures below come from ``signoff sim signoff/dsm.toml seq_flow --corner tt``. The bench has no corners of
its own, so tt names the run only, and the slacks are those of the flow's slow and fast corners with the 5 %
derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - setup_slack_slow_ns
     - 95.3817
     - d_lv to the falling-edge register of dout
   * - hold_slack_slow_ns
     - 0.2949
     - sync_first to sync_second
   * - setup_slack_fast_ns
     - 95.3486
     - d_lv to the falling-edge register of dout
   * - hold_slack_fast_ns
     - 0.1245
     - sync_first to sync_second
   * - route_violations
     - 0
     - (three router iterations, with 25 and then 6 violations before the last)

Setup is bound by the 100 ns input delay of d_lv against the falling edge half a period later. The counter, the
clock gate's enable (389.95 ns setup and 0.45 ns hold at the slow corner) and the outputs ready, rsta_lv and dout
have far more setup slack. The layout holds 816 um2 of cells (25 % of the core). The clock tree adds six
sg13g2_buf_2 behind clock_buffer and one dummy load, with the clock gate on its own branch, and the falling-edge
register takes an inverter of its own. No slew, capacitance or fanout limit is violated at either corner. The whole run took 48 s
of wall time and 56 s of CPU time (43 s user, 13 s system), and two runs gave the same layout.

Not covered
-----------

The pd false path leaves the asynchronous resets without recovery and removal checks, and clka_lv and pda_lv have
no output delay, as in rtl/dsm_seq.sdc. One extraction with the platform's RCX rules serves both corners, so no
corner of the interconnect is applied. The flow's own LVS is not run, because its ``make lvs`` fails as
installed, and neither DRC nor LVS is run on a GDS of the sequencer. The layout is not placed into the macro.
The transistor and co-simulated benches use the project's own synthesis (build/dsm_seq.v), not this netlist.
