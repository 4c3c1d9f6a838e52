=====================
RENDI design review
=====================

The channel plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand. A second reading of the plan and the specification added one case on the
trim code. The table below keeps each finding with its failing case, its severity, the fix and the
test or run that covers it. Figures come from schematic simulations at the corners named.

1. Findings and their status
============================

The status column says what is covered now and what step will cover the rest.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - The 2 pF hold capacitor sampled during the last microsecond of the ramp and loaded the CTIA
       mid-ramp: the cell node moved 10 to 19 mV, the ramp kinked and the held value lagged.
     - blocks det_bias, ctia_inl, model
     - Integrate, then read. The integration switch INT joins DET to SUM and opens at the end of
       the frame, and SMP samples the static output one clock later.
     - ctia_lin runs the frame's own RST, INT and SMP sequence with the held output preset to
       0.45 V and to 1.15 V, at every corner. INL 0.019 to 0.046%, detector bias change 0.17 to
       0.20 mV. Held value within 0.014 mV (preset low) and 0.20 mV (preset high) of CTO at tt, but
       0.56 mV at ss_cold with the high preset: the project row held_error is open.
   * - R2
     - Switching a trim group by its cascode gate collapsed the unit drains and disturbed the gate
       line for about one trim frame; an "off" group still conducted at ff_hot.
     - blocks residual and the model after a raw frame
     - Steer, never stop: MS and every trim group have an on cascode into DET and an off cascode
       into VDD with complementary gates at VCK and 0 V. Codes and SUBEN change one clock into RST.
     - steer (project row steer_off): with SUBEN low the current left on DET is 0.086% of the blind
       current at tt and 0.157% at ff_hot (limit 0.2%). Covered. The dark-only channel variant with
       alternating codes is not built, and a frame within 15 us of SUBEN rising is 0.14 to 0.24% off:
       open in the pending list.
   * - R3
     - RF between the gate line and the output gates could not filter edges made behind it.
     - contradiction
     - RF sits in series between the on-cascode drains and DET. Its effect on noise is shown by a run
       with and without it.
     - noise at tt: 748.5 uV with RF (1 Mohm) and 744.3 uV with RF shorted (w=5.73 l=0.5, a run of
       a patched copy outside CI), so RF neither helps nor hurts the noise. Covered.
   * - R4
     - After power-up the blind diode alone charges the gate line, and a search started at once
       ended at code 63.
     - blocks the main function after power-up
     - rendi_ctrl holds RST and INT asserted, SUBEN high and the code for 2048 clocks after reset.
     - startup (project row): the subtraction current is within 0.1% of its operating point after
       1035 us at tt, 1085 us at ss_cold and 979 us at ff_hot. The logic's testbench checks that no
       SMP or CMPCLK occurs in the wait. Covered; one channel run from power-up is open.
   * - R5
     - The blind-diode loop had no dominant pole and crossed near 5 MHz with under 1 degree.
     - blocks bdi_pm
     - A 20 nA tail and a MIM on the Mp gate, raised from 3 to 4 pF (design note 6).
     - bdi_stab at every corner with the blind diode at 0.5, 1 and 2 pF: 64.6 to 84.9 degrees.
       Covered. The 1% blind-current step is not run.
   * - R6
     - The planned S&H faults could not fail their rows.
     - faults check fails
     - Plant slips the rows see: the sampling switch ten times wider with its dummies unchanged
       (pedestal), and the switch's pfet gate on SMP instead of SMPB (droop).
     - Both are [[fault]] entries of signoff run: the wide switch gives 5.2 to 12.1 mV of pedestal
       variation and the pfet gate on SMP 700 mV of droop, at every corner. Covered.
   * - R7
     - Reset noise was budgeted as kT/C on Cint; the whole summing node's charge freezes.
     - stretch row unmet, bench was wrong
     - The noise bench takes C_T and Cint from an AC run at the operating point and adds
       sqrt(k T C_T)/Cint.
     - Known-answer test (1.3 pF, 200 fF, 300 K gives 367 uV). noise at every corner: 653 to 877 uV,
       printed as unmet with its figure. Covered.
   * - R8
     - Cint spreads from 174 to 227 fF, so a fixed-time frame leaves the swing at ff_hot.
     - blocks the model
     - The ctia_lin window is set by the swing. Lit channel frames are 100 nA for 1 us.
     - ctia_lin prints the fitted gain: 4.85 mV/fC at tt, 4.27 at ss_cold (-12%), 5.55 at ff_hot
       (+14%). Covered; the model's use of it waits for the model.
   * - R9
     - CI time of 27 channel runs.
     - contradicts the 30-minute aim
     - 1 MHz logic clock, matched groups drawn as units in parallel, a 45-minute guard.
     - One channel run at tt: 85 s of CPU, 26,986 time points, 110,764 iterations. 27 runs on 8
       cores extrapolate to about 5 minutes; the whole signoff run in CI took 7.5 minutes on 8
       cores. Covered for the schematic; repeated once the core is extracted.
   * - S1
     - The production trim code is lost at every reset and can't be loaded back, so a channel
       power-cycled in the field runs code 32 and leaves about 5% of the dark current.
     - breaks the production trim procedure
     - rendi_ctrl shows the code in use on trim[5:0] and loads a stored code from code_in on a
       rising edge of load, during the start-up wait or at the next RST.
     - The logic testbench (project rows ctrl_cases and ctrl_reset) reads the code after a search,
       resets, loads it back and checks the frames after it. Covered; the same case is required of
       the logic bench around the model.
