Power-up
========

PD is the only reset of the sequencer. It must be high before VDDD rises and stay high until both supplies are
in range. The supplies may come up in either order. While VDDD is missing, the weak pull-ups of the level
shifters read power-down and reset in the core (ls_up) and hold the analog clock low (ls_up_clk), so the core
draws leakage only. When VDDD comes up with PD high, the flip-flops are held in reset and READY stays low.

The bench ``power_up`` (benches/power_up.sp) ramps one supply from 0 V in 1 us, the other 2 us later, runs CLK
from the start, and drops PD 1 ns after the first rising CLK edge once both supplies have been in range for
1 us. The parameter ``vddd_first`` chooses the order. The bench prints the highest READY voltage before PD
falls, the VDDA current over the last microsecond of power-down, the rising CLK edge after PD falls on which
READY rises, and, with VDDA first, the VDDA current and the core's pda, rst and clka while VDDD is still at 0 V.

Results at tt
-------------

``signoff sim signoff/dsm.toml power_up --corner tt --at vddd_first=0,1 -j 2`` on commit 277c654:

============= ============= ============= ============== ========== ===========
Order         ready_early_v ivdda_pd_ua   ivdda_alone_ua ready_edge pd_to_ready
============= ============= ============= ============== ========== ===========
VDDD first    0.083         0.0060        \-             32         12.499 us
VDDA first    0.086         0.0011        0.0041         32         12.499 us
============= ============= ============= ============== ========== ===========

With VDDA first and VDDD at 0 V, pda and rst read 3.3 V and clka 1 nV. The READY figure before PD falls is a
short bump while VDDD ramps, before the reset of the flip-flops takes hold.

Other corners
-------------

The supply-sequencing runs at ff, 3.6 V, 125 C and at ss_cold, with VDDA ramps of 1 us and 100 us and with VDDD
first, are recorded in doc/crossings.rst.
