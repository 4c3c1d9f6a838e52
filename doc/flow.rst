=========================================
RENDI control logic in the OpenROAD flow
=========================================

The control logic (``rendi_ctrl``) is taken from RTL to a routed layout by the stock
OpenROAD-flow-scripts flow on the sky130hd platform at 1 MHz. ``make flow-report`` runs
``flow/run.sh`` with the design configuration ``flow/config.mk`` and the constraints
``flow/constraint.sdc``, and every output is written under ``build/flow``. The flow repairs timing
at ss_n40C_1v60 and ff_n40C_1v95 with a hold margin of 0.15 ns. The die is 90.2 x 90.2 um at 40%
core utilization, and the run takes about 5 minutes on two cores.

1. Results
==========

Each slack is the worse of setup and hold in an OpenSTA session that holds only that corner's
Liberty, with propagated clocks, a derate of 0.95 early and 1.05 late, and the SPEF that the flow
extracts from the routed layout with OpenRCX. Inputs are given 200 ns late and 0 ns early against
clk, and outputs 200 ns and 0 ns with a load of 20 fF. The fast corner is ff_n40C_1v95 because it
leaves less hold slack than ff_100C_1v95 (0.144 against 0.158 ns). The table gives the figures of
``signoff sim signoff/rendi.toml flow`` on commit aff833c.

==========================  ===========  ====================================================
Figure                      Value        Conditions
==========================  ===========  ====================================================
Cells                       305          logic cells without taps and fill, 70 registers
Standard-cell area          3724.8 um2   the same cells
Power at 1 MHz              7.25 uW      tt_025C_1v80, every net but the clock toggling 0.2
                                         times a clock period
Worst slack, slow corner    0.543 ns     ss_n40C_1v60, hold (setup 796.7 ns)
Worst slack, fast corner    0.144 ns     ff_n40C_1v95, hold
Violations                  0            routing DRC after detailed routing, antenna check
                                         and the platform's KLayout DRC of the GDS
==========================  ===========  ====================================================

With no data activity the clock tree and the registers' clock pins still take 5.49 uW, so the
power depends little on the assumed activity. Note that the platform's KLayout deck checks only
the metal and via layers.
