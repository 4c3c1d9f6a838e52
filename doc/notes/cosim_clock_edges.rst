==========================================
Double clock edges in the co-simulated logic
==========================================

Failure
=======

In the first channel runs the control logic counted two clock edges in every analog clock period:
the start-up wait and the 50-clock trim frames took half their time (25 us frames, seen in a run of
the logic with bench stimuli in ngspice's d_cosim at tt).

Cause
=====

The adc_bridge that turns the analog clock into a digital input was given separate low and high
thresholds (0.3 and 0.7 of VDD). Between them it drives an unknown level, and Verilog counts both
0 to x and x to 1 as rising edges.

Fix
===

Every bridge into the logic has one threshold (in_low = in_high = VDD/2), so no input of the logic
ever passes through an unknown level. The same run then gave 50 us trim frames and a search that
ended at the expected code.
