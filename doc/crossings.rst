Crossings of the ranges
=======================

The four sign-off corners pair slow devices with the low supplies and fast devices with the high ones. The
crossings below take the other pairings that the specification's ranges allow, and each block's shortest bench
runs once at each of them. They are defined in crossings/corners.toml, which crossings/crossings.toml adds to the macro's
configuration and crossings/NAME.toml to each drawn leaf's own, and ``make crossings`` runs them (it runs
outside CI).

================ ======= ======= ====== ====== =========== =============================================
Corner           Process VDDA    VDDD   Temp   Passives    Reason
================ ======= ======= ====== ====== =========== =============================================
ss_cold_hv       ss      3.6 V   1.08 V -40 C  wcs         the level shifters' worst supply pair, cold
ss_hot_hv        ss      3.6 V   1.08 V 125 C  wcs         the level shifters' worst supply pair, hot
ff_hot_lv        ff      3.0 V   1.32 V 125 C  bcs         fast devices at the low analog supply, hot
ff_cold_lv       ff      3.0 V   1.32 V -40 C  bcs         fast devices at the low analog supply, cold
tt_passives_bcs  tt      3.3 V   1.2 V  27 C   bcs         typical devices, low resistors and capacitors
tt_passives_wcs  tt      3.3 V   1.2 V  27 C   wcs         typical devices, high resistors and capacitors
ff_hot           ff      3.6 V   1.32 V 125 C  bcs         supply sequencing at the power-down row's point
================ ======= ======= ====== ====== =========== =============================================

Blocks
------

``make crossings-blocks``, the first part of ``make crossings``, on the tree of commit 8b0b2a0 with every leaf
extracted (``make crossings-blocks JOBS=8``): ``signoff sim crossings/crossings.toml ota1_ac ota2_ac
ota1_offset comp_offset startup clkgen_timing ls_up_timing --corner
ss_cold_hv,ss_hot_hv,ff_hot_lv,ff_cold_lv,tt_passives_bcs,tt_passives_wcs --samples 0`` on the macro's
configuration (the leaves' extractions with parallel fingers merged), then ``signoff sim crossings/NAME.toml BENCH
--corner ...`` for int1_sc and each drawn leaf on its own configuration and its own bench (rows marked leaf, and
the charge, coefficient and decision rows). ota1_offset and comp_offset run without mismatch here, so they show
the systematic offset only. Every row holds at every crossing.

================================ =========== =========== =========== =========== =========== =========== ============
Figure                           ss_cold_hv  ss_hot_hv   ff_hot_lv   ff_cold_lv  tt_pass_bcs tt_pass_wcs Limit
================================ =========== =========== =========== =========== =========== =========== ============
OTA1 gain (dB)                   85.75       84.92       83.79       84.93       85.07       85.32       60 min
OTA1 unity-gain frequency (MHz)  23.08       20.66       30.16       33.30       31.81       21.83       15 min
OTA1 phase margin (deg)          70.0        69.6        63.4        63.6        63.7        69.5        55 min
OTA2 phase margin (deg)          73.4        73.1        67.7        67.9        67.9        73.1        55 min
OTA1 offset, no mismatch (mV)    0.80        1.14        1.44        1.01        1.06        0.96        \-
Comparator offset, no mismatch   1.13        0.63        0.63        1.13        1.13        1.13        \-
Bias settling, 1 us ramp (us)    0.09        0.51        0.61        0.01        0.23        0.14        5 max
Bias settling, 100 us ramp (us)  0           0           0           0           0           0           5 max
ib1 after the ramp (uA)          8.02        11.19       14.36       10.20       11.97       8.83        5 to 20
Non-overlap gap (ns)             4.24        6.93        7.26        4.30        5.28        5.28        2 min
Dead time of a phase (ns)        8.06        13.66       14.75       8.64        10.58       10.68       20 max
Top-to-bottom-plate margin (ns)  1.26        2.40        2.73        1.47        1.84        1.84        \-
ls_up rise / fall delay (ns)     3.81 / 2.73 5.46 / 3.97 4.89 / 3.45 3.20 / 2.20 3.98 / 2.77 4.12 / 2.89 \-
ls_up_clk duty-cycle error (%)   0.31        0.58        0.70        0.41        0.49        0.51        \-
ls_up output, VDDD at 0 V (V)    3.6         3.6         3.0         3.0         3.3         3.3         2.5 min
ls_up_clk output, VDDD at 0 V    0.00        0.00        0.00        0.00        0.00        0.00        0.3 max
int1_sc charge per clock (mV)    0.105       -0.001      -0.029      0.025       0.039       0.050       +/- 0.5
OTA2 phase margin, leaf (deg)    73.4        73.1        67.7        67.9        67.9        73.1        55 min
int2_sc charge per clock (mV)    0.204       -0.011      -0.183      -0.108      0.020       0.026       +/- 2
int2_sc a2, leaf                 0.4939      0.4962      0.4953      0.4938      0.4951      0.4947      0.49 to 0.51
int2_sc a2 b2, leaf              0.2477      0.2483      0.2480      0.2476      0.2482      0.2477      0.245 to 0.255
Comparator decision time (ns)    16.1        26.5        20.3        11.2        17.1        17.1        50 max
clkgen gap, leaf (ns)            4.13        6.82        7.16        4.21        5.19        5.19        2 min
clkgen dead time, leaf (ns)      7.78        13.16       14.15       8.27        10.15       10.25       20 max
clkgen plate margin, leaf (ns)   1.57        2.80        3.10        1.73        2.15        2.15        1 min
ls_up delay, leaf (ns)           3.81        5.46        4.89        3.20        3.98        4.11        20 max
ls_up_clk delay, leaf (ns)       2.70        3.93        3.40        2.17        2.73        2.85        10 max
ls_dn delay, leaf (ns)           2.03        2.17        1.05        0.88        1.30        1.30        10 max
================================ =========== =========== =========== =========== =========== =========== ============

The level shifters flip at both ss points with VDDD 1.08 V against VDDA 3.6 V, the worst pair of design review
finding R7. The delay through ls_up is longest at ss_hot_hv (5.5 ns), well inside the 20 ns of its own row. The
dead time is longest at ff_hot_lv (14.8 ns in the macro's bench), where the fast devices at 125 C and 3.0 V
still leave 5.2 ns to the 20 ns row, and the comparator decides slowest at ss_hot_hv (26.5 ns against 50 ns).
The smallest top-to-bottom-plate margin is 1.26 ns at ss_cold_hv in the macro's bench (1.57 ns on the leaf's).
The bias current is highest at ff_hot_lv (14.4 uA), where it also settles slowest after a fast ramp (0.61 us).
The modulator and the supply-sequencing runs below were not repeated with the leaves drawn.

Modulator at the level shifters' worst pair
-------------------------------------------

``signoff sim crossings/crossings.toml modulator --corner ss_cold_hv,ss_hot_hv -j 2`` on commit 277c654, the
whole macro with the co-simulated sequencer at VDDA 3.6 V against VDDD 1.08 V (design review finding R7):

=========== =========== ======= ======= ============ ============== ========
Corner      tone (dBFS) bias_us ota1_us swing1_v (V) core_power_mw  attempts
=========== =========== ======= ======= ============ ============== ========
ss_cold_hv  -6.02       0.46    0.58    0.47         0.98           1
ss_hot_hv   -6.02       0.46    0.98    0.40         1.37           1
=========== =========== ======= ======= ============ ============== ========

The macro converts at both points and wakes within 1 us, so the worst supply pair needs no row of its own.

Supply sequencing
-----------------

``signoff sim crossings/crossings.toml power_up --corner ff_hot,ss_cold --at vddd_first=0 --at ramp_us=1,100``
ramps VDDA with VDDD at 0 V, brings VDDD up 1 us after VDDA is in range, and drops PD 1 us later.
``... --at vddd_first=1 --at ramp_us=1`` brings VDDD up first with PD high. Both ran on commit 277c654, with the
sequencer on its standard-cell transistors.

========== =========== ======= ============= =========== ========= =========== ========= ==========
Corner     Order       Ramp    VDDA, VDDD at pda, rst    clka (V)  VDDA, PD    READY     Status
                               0 V (uA)      (V)                   high (uA)   edge
========== =========== ======= ============= =========== ========= =========== ========= ==========
ff_hot     VDDA first  1 us    0.021         3.6, 3.6    5e-7      0.017       \-        stopped
ff_hot     VDDA first  100 us  0.017         3.6, 3.6    5e-7      0.016       32        complete
ss_cold    VDDA first  1 us    0.0032        3.0, 3.0    2e-10     0.00090     32        complete
ss_cold    VDDA first  100 us  0.00089       3.0, 3.0    2e-10     0.00049     32        complete
ff_hot     VDDD first  1 us    \-            \-          \-        0.023       \-        stopped
ss_cold    VDDD first  1 us    \-            \-          \-        0.0052      32        complete
========== =========== ======= ============= =========== ========= =========== ========= ==========

With VDDD missing, the core reads power-down and reset and holds the analog clock low, and VDDA carries
leakage only, at most 0.021 uA against the 2 uA of the power-down row. Two runs at ff_hot stopped with "timestep
too small" at a rising CLK edge after PD fell (at 6.3 us and 8.0 us, naming clk and the clock level shifter's
inner node), while the sequencer counted on its standard-cell transistors. Their figures before PD falls were
measured before the stop, and their wake-up is not shown. This is the stop of the kit's compiled standard-cell
models at clock edges described in doc/failures.rst. The run at the same corner with the 100 us ramp completed
and raised READY on the 32nd edge, and the co-simulated modulator shows the wake-up at ff_cold in CI.
