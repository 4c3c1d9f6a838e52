=======================
RENDI crossing runs
=======================

The sign-off corners pair slow transistors with the cold end, high R and C and the low supply
(ss_cold), and fast transistors with the hot end, low R and C and the high supply (ff_hot). The
specification's ranges also allow the crossings below, where one block's worst case can sit apart
from the corners. Each block's shortest benches were run once at every crossing, outside CI, with
``make crossings``, and the whole channel was run once at ss_hot. That target runs a configuration
outside the sign-off folder, which includes the sign-off configuration and adds the crossings as
corners, so the benches, cells and rows are the project's own. The runs of sections 1 to 7 were
made on the release's cells, before the clamp line, the reset-level sample and the output clamp.
Section 8 gives the changed blocks on commit fffa703, section 9 those changed again on commit
1ad2a86, with the core's output cascodes, and section 10 every bench that holds the blind-diode loop
on commit 24eea65, with the loop amplifier's tail copied from the gate line, the whole channel
among them.

Every figure below comes from the final cells in ngspice with the kit's models and gmin at 1e-15 S.
Benches that contain the matched core simulate its merged extraction, and every other block is
simulated from its schematic. The cells are those with the CTIA at 6 uA and its DET clamp, the
mirror's cascode line at 1.36 uA, the hold buffer with its 1.5 pF Miller capacitor and the
comparator with its 16/1 input pair. The core's off cascodes drain into its DUMP port, which every
bench and the channel tie to VREF. Only the benches that hold the core (startup, steer, bdi_stab,
bdi_step, ctia_stab and channel) see that port, and they were run again with it, so every figure
below holds for the off cascodes at VREF. Every bench ran at its nominal point, without mismatch
samples, and each figure names the bench that made it.

1. Crossings
============

The four crossings are defined as follows.

==========  =======  ======  ===========  =====  ===============================
Corner      Process  Supply  Temperature  R, C   Crossing
==========  =======  ======  ===========  =====  ===============================
ss_hot      ss       1.62 V  70 C         high   slow transistors at the hot end
ff_low      ff       1.62 V  70 C         low    fast transistors at low supply
ss_low_rc   ss       1.62 V  0 C          low    slow transistors, low R and C
ff_high_rc  ff       1.98 V  70 C         high   fast transistors, high R and C
==========  =======  ======  ===========  =====  ===============================

Every row that was judged held at every crossing, so no block needed a change and no new row was
added. The sign-off tool left the row raw_recovery unjudged at ss_hot, as section 7 explains.

2. Bias, mirror and core
========================

The table gives the start-up, steering and blind-diode loop figures. The loop margin is the worst
of the three blind-diode capacitances (0.5, 1 and 2 pF), all at 2 pF. The step response is the
worst of the step up and the step down at the three capacitances. It shows no overshoot at any
crossing, because the gate line's own time constant (near 80 us at tt) filters the loop's response.

==========  ================================  =========  ==========  ======  =========
Corner      Figure                            Value      Limit       Status  Bench
==========  ================================  =========  ==========  ======  =========
ss_hot      settling after power-up           1105 us    2048 us     met     startup
ff_low      settling after power-up           1048 us    2048 us     met     startup
ss_low_rc   settling after power-up           1165 us    2048 us     met     startup
ff_high_rc  settling after power-up           1045 us    2048 us     met     startup
ss_hot      current left with SUBEN low       0.038%     0.2%        met     steer
ff_low      current left with SUBEN low       0.038%     0.2%        met     steer
ss_low_rc   current left with SUBEN low       0.0001%    0.2%        met     steer
ff_high_rc  current left with SUBEN low       0.038%     0.2%        met     steer
ss_hot      blind-diode loop phase margin     73.9 deg   60 deg min  met     bdi_stab
ff_low      blind-diode loop phase margin     64.8 deg   60 deg min  met     bdi_stab
ss_low_rc   blind-diode loop phase margin     67.2 deg   60 deg min  met     bdi_stab
ff_high_rc  blind-diode loop phase margin     68.8 deg   60 deg min  met     bdi_stab
ss_hot      overshoot after a 1% step         0%         5%          met     bdi_step
ff_low      overshoot after a 1% step         0%         5%          met     bdi_step
ss_low_rc   overshoot after a 1% step         0%         5%          met     bdi_step
ff_high_rc  overshoot after a 1% step         0%         5%          met     bdi_step
==========  ================================  =========  ==========  ======  =========

The current left on DET is 3.6 pA at the three crossings at 70 C and 0.01 pA at ss_low_rc (0 C).
The step benches also print the settling time to 0.1% of the subtraction current (233 us at ss_hot,
236 us at ff_low, 194 us at ss_low_rc and 236 us at ff_high_rc) and the first excursion against the
step, 6.2 to 7.0% of the step with the 0.5 pF diode. Neither has a row.

3. CTIA
=======

The linearity figures come from the shortest frame that crosses the 1.15 to 0.45 V swing (1.75 us
at ss_hot and ff_high_rc, 1.55 us at ff_low and ss_low_rc). The held error is the worst over both
presets and every frame that ends inside the swing. The phase margin is the worst of reset,
integration, hold and sample, and hold gives it at every crossing.

==========  ================================  =========  ==========  ======  =========
Corner      Figure                            Value      Limit       Status  Bench
==========  ================================  =========  ==========  ======  =========
ss_hot      integration nonlinearity          0.130%     0.5%        met     ctia_lin
ff_low      integration nonlinearity          0.065%     0.5%        met     ctia_lin
ss_low_rc   integration nonlinearity          0.049%     0.5%        met     ctia_lin
ff_high_rc  integration nonlinearity          0.051%     0.5%        met     ctia_lin
ss_hot      detector bias change              0.32 mV    3 mV        met     ctia_lin
ff_low      detector bias change              0.22 mV    3 mV        met     ctia_lin
ss_low_rc   detector bias change              0.21 mV    3 mV        met     ctia_lin
ff_high_rc  detector bias change              0.18 mV    3 mV        met     ctia_lin
ss_hot      held value against static CTO     0.060 mV   0.5 mV      met     ctia_lin
ff_low      held value against static CTO     0.191 mV   0.5 mV      met     ctia_lin
ss_low_rc   held value against static CTO     0.008 mV   0.5 mV      met     ctia_lin
ff_high_rc  held value against static CTO     0.021 mV   0.5 mV      met     ctia_lin
ss_hot      loop phase margin (hold)          69.3 deg   60 deg min  met     ctia_stab
ff_low      loop phase margin (hold)          67.0 deg   60 deg min  met     ctia_stab
ss_low_rc   loop phase margin (hold)          64.8 deg   60 deg min  met     ctia_stab
ff_high_rc  loop phase margin (hold)          70.7 deg   60 deg min  met     ctia_stab
==========  ================================  =========  ==========  ======  =========

The held error is largest with the output preset to 1.15 V at every crossing. With it preset to
0.45 V the error stays at or below 0.008 mV. In the other configurations of ctia_stab the margin is
88.3 to 88.6 degrees in reset, 89.7 to 91.1 degrees in integration and 96.0 to 99.3 degrees in
sample.

4. Sample-and-hold
==================

The droop row holds at 0 C and at 70 C at every corner, so each crossing gives two droop figures,
and the table keeps the larger one with its temperature.

==========  ================================  =========  ==========  ======  =========
Corner      Figure                            Value      Limit       Status  Bench
==========  ================================  =========  ==========  ======  =========
ss_hot      droop over 10 us (70 C)           0.0083 mV  1 mV        met     sh_droop
ff_low      droop over 10 us (70 C)           0.0066 mV  1 mV        met     sh_droop
ss_low_rc   droop over 10 us (70 C)           0.0087 mV  1 mV        met     sh_droop
ff_high_rc  droop over 10 us (0 C)            0.0017 mV  1 mV        met     sh_droop
ss_hot      pedestal variation                0.018 mV   2 mV        met     sh_ped
ff_low      pedestal variation                0.022 mV   2 mV        met     sh_ped
ss_low_rc   pedestal variation                0.038 mV   2 mV        met     sh_ped
ff_high_rc  pedestal variation                0.025 mV   2 mV        met     sh_ped
==========  ================================  =========  ==========  ======  =========

5. Hold buffer
==============

The buffer's margin is taken at unity gain on the column bus.

==========  ================================  =========  ==========  ======  =========
Corner      Figure                            Value      Limit       Status  Bench
==========  ================================  =========  ==========  ======  =========
ss_hot      phase margin on the bus           82.9 deg   60 deg min  met     buf_stab
ff_low      phase margin on the bus           67.8 deg   60 deg min  met     buf_stab
ss_low_rc   phase margin on the bus           69.5 deg   60 deg min  met     buf_stab
ff_high_rc  phase margin on the bus           85.2 deg   60 deg min  met     buf_stab
==========  ================================  =========  ==========  ======  =========

The unity-gain frequency on the bus is 3.3 to 4.1 MHz.

6. Comparator
=============

The comparator bench samples a level from a 10 kohm source onto the hold capacitor, and the hold
buffer drives it over the column bus into the comparator, which decides against VREF. A binary
search over the source level finds the decision threshold, and four decisions 1 mV either side of
it, each after one the other way, show whether the comparator remembers its last decision. The row
cmp_offset holds the threshold within 6 mV of VREF on each of 16 mismatch samples. At the crossings
the bench ran at its nominal point only (``--samples 0``), which leaves the row itself out, so the
table gives the nominal threshold against the row's limit.

==========  ================================  =========  ==========  ======  =========
Corner      Figure                            Value      Limit       Status  Bench
==========  ================================  =========  ==========  ======  =========
ss_hot      decision threshold against VREF   1.37 mV    6 mV        met     cmp
ff_low      decision threshold against VREF   1.91 mV    6 mV        met     cmp
ss_low_rc   decision threshold against VREF   1.32 mV    6 mV        met     cmp
ff_high_rc  decision threshold against VREF   2.06 mV    6 mV        met     cmp
==========  ================================  =========  ==========  ======  =========

The threshold lies above VREF at every crossing, inside a bracket of 0.07 to 0.08 mV, and every
decision at 1 mV from it was correct. The next table splits the threshold into the shift of the
buffer and the bus (bus end against the held level) and the comparator's own threshold at the bus
end. It also gives the largest kick of a strobe on the bus end and on VREF, the longest delay from
the strobe to the latch and the largest energy of one decision (cmp bench).

==========  ========  ==========  =========  ==========  =======  =======
Corner      Buffer    Comparator  Kick, bus  Kick, VREF  Delay    Energy
==========  ========  ==========  =========  ==========  =======  =======
ss_hot      -0.42 mV  0.95 mV     1.61 mV    0.44 mV     65.4 ns  0.49 pJ
ff_low      -0.74 mV  1.18 mV     2.25 mV    0.60 mV     41.1 ns  0.60 pJ
ss_low_rc   -0.27 mV  1.04 mV     1.85 mV    0.53 mV     63.3 ns  0.46 pJ
ff_high_rc  -0.71 mV  1.36 mV     2.74 mV    0.75 mV     34.1 ns  1.06 pJ
==========  ========  ==========  =========  ==========  =======  =======

7. Whole channel
================

The channel bench runs the whole channel with its control logic co-simulated. The logic searches
the trim code over six dark frames from code 32, integrates a seventh at the final code, runs one
raw frame and, after its 20-clock RST, four lit frames at 100 nA. The bench was run once, at ss_hot,
where slow transistors meet the low supply, the hot end and high R and C. The run took 4.1 minutes.

==========  ================================  =========  ==========  ==========  =========
Corner      Figure                            Value      Limit       Status      Bench
==========  ================================  =========  ==========  ==========  =========
ss_hot      trim code found                   43         none        reported    channel
ss_hot      dark-current error before trim    5.11%      none        reported    channel
ss_hot      residual after trim               0.103%     2%          met         channel
ss_hot      first lit frame against fourth    0.003 mV   0.2 mV      not judged  channel
ss_hot      channel power                     70.6 uW    110 uW, tt  reported    channel
==========  ================================  =========  ==========  ==========  =========

The residual is negative, so code 43 subtracts 0.103% more than the dark current. The four lit
frames swing 425.66, 425.66, 425.67 and 425.67 mV, each scaled to 1 us. The specification sets
channel power at the typical corner alone, so the figure at ss_hot is given for reference. It is
the mean over the lit frames at 1.62 V.

The row raw_recovery was not judged. The bench prints the difference between the first and fourth
lit frames in mV (0.0031 mV), but the sign-off tool reports the row as not measured, because a
figure that far below its limit looks to it like one printed in another unit, and the channel
bench does not declare the figure as printed. The figure is well inside the limit, but the row is
not counted as met.

8. Cells as they stand
======================

After the clamp line, the reset-level sample and the output clamp, the benches of the changed blocks
and the two new ones were run again at the four crossings (``signoff sim runs/crossings.toml``, on
commit fffa703, extracted core, other blocks from their schematics). The bias, mirror and core
benches, the noise bench and the whole channel were not run again there. The worst figure of each
row over the four crossings is given below.

==============================================  ===================  ==========  ==========
Row (bench)                                     Worst crossing       Limit       Status
==============================================  ===================  ==========  ==========
CTIA nonlinearity (ctia_lin)                    1.42%, ff_high_rc    0.5%        missed
Detector bias change (ctia_lin)                 0.68 mV, ff_low      3 mV        met
Read-out against the static CTO (ctia_lin)      0.199 mV, ff_low     0.5 mV      met
CTIA phase margin (ctia_stab)                   63.4 deg, ss_low_rc  60 deg      met
Pedestal variation of the read-out (sh_ped)     0.030 mV, ss_low_rc  2 mV        met
Read-out droop, 0 C and 70 C (sh_droop)         0.0070 mV, ff_low    1 mV        met
Follower phase margins (buf_stab)               67.9 deg, ff_low     60 deg      met
Decision threshold (cmp, no samples)            2.46 mV, ss_low_rc   6 mV        met
Frame after a 3 uA frame (bright)               0.183 mV, ss_low_rc  0.2 mV      met
Shared lines, SMP opening first (array)         0.041 mV, ss_hot     0.05 mV     met
==============================================  ===================  ==========  ==========

At ff_high_rc the ramp bends near the bottom of its swing. The output clamp's level is 1 uA from a
VBP unit in a res_high_po resistor of 250 kohm, so high R lifts it from 0.25 V toward 0.29 V, and
with fast transistors the clamp then draws enough current at 0.45 V to bend the last part of the
window. With the resistor at 200 kohm the same crossing gives 0.178%, but the bright row at ff_hot
then reads 0.227 mV against 0.2 mV (bright bench). A clamp level that does not follow the
resistor's corner is the fix, and section 9 gives the runs with it.

9. Cells with the output cascodes
=================================

The core's drains now reach DET and VCL through the output cascodes XMON and XMOF, the output
clamp takes its level from a divider of VCL, and the DET clamp and the clamp's switch node close
only once INT has opened. The benches of the changed blocks were run again at the four crossings
(``make crossings`` with those benches, on commit 1ad2a86, extracted core, other blocks from their
schematics). The benches of the samples' followers and the comparator, whose cells did not change,
were not run again, and section 8 holds for them. The table gives each row's worst crossing.

==============================================  ===================  ==========  ==========
Row (bench)                                     Worst crossing       Limit       Status
==============================================  ===================  ==========  ==========
Start-up settling (startup)                     1169 us, ss_low_rc   2048 us     met
Current left on DET, SUBEN low (steer)          0.044%, ff_low       0.2%        met
Blind-diode loop phase margin (bdi_stab)        64.8 deg, ff_low     60 deg      met
Overshoot after a 1% step (bdi_step)            0%                   5%          met
CTIA nonlinearity (ctia_lin)                    0.141%, ss_hot       0.5%        met
Detector bias change (ctia_lin)                 0.40 mV, ss_hot      3 mV        met
Read-out against the static CTO (ctia_lin)      0.202 mV, ff_low     0.5 mV      met
CTIA phase margin, six states (ctia_stab)       61.2 deg, ss_low_rc  60 deg      met
Pedestal variation of the read-out (sh_ped)     0.034 mV, ss_low_rc  2 mV        met
Frame after a 3 uA frame (bright)               0.064 mV, ss_hot     0.2 mV      met
Shared lines, SMP opening first (array)         0.0091 mV, ff_low    0.05 mV     met
Frame after a bright band (array)               0.071 mV, ss_hot     0.2 mV      met
VCL's level in the previous hold (array)        0.089 uV/mV,         0.5 uV/mV   met
                                                ss_low_rc
==============================================  ===================  ==========  ==========

The table below gives the CTIA's figures at each crossing (ctia_lin, ctia_stab and bright).

==========  =======  ==========  ===========  ===========  ==========  ============
Corner      INL      Held error  Hold margin  Clamping     DET in the  Next frame
                                              margin       3 uA frame  after it
==========  =======  ==========  ===========  ===========  ==========  ============
ss_hot      0.141%   0.058 mV    64.7 deg     90.2 deg     136 mV      0.064 mV
ff_low      0.073%   0.202 mV    62.6 deg     89.7 deg     130 mV      0.031 mV
ss_low_rc   0.020%   0.019 mV    61.2 deg     86.5 deg     91 mV       0.022 mV
ff_high_rc  0.079%   0.026 mV    65.3 deg     89.6 deg     122 mV      0.058 mV
==========  =======  ==========  ===========  ===========  ==========  ============

At ff_high_rc, where the earlier clamp read 1.42%, the INL is 0.079%. The margin at the bottom of
the swing is 86.4 to 87.5 degrees, and the clamping loop crosses unity at 0.97 to 2.5 MHz. With a
level from a divider of VDD instead, the clamping loop had no unity crossing at ss_hot and ff_low
(design note 53). The array bench gives its lone column's memory of VCL as 0.056 to 0.089 uV/mV and
the frame's own dependence on VCL as 0.13 to 0.33 uV/mV over the crossings, with SMP open before INT
closes (datasheet, section 2).

10. Blind-diode amplifier with a tail copied from the gate line
===============================================================

The blind-diode amplifier's tail now copies the gate line and has a start-up floor (design note
57). Every bench that holds the mirror was run again at the four crossings, with the new restart
bench and the whole channel (``make crossings`` with those benches and the channel bench, on commit
24eea65, extracted core, other blocks from their schematics). bdi_stab now also runs the blind
diode on its temperature law, which puts 1.19 nA on it at ss_low_rc and 260 nA at the three
crossings at 70 C. The table gives each row's worst crossing.

==============================================  ===================  ==========  ==========
Row (bench)                                     Worst crossing       Limit       Status
==============================================  ===================  ==========  ==========
Start-up settling (startup)                     1217 us, ff_high_rc  2048 us     met
Restart on the start-up floor (restart)         75 ms, ss_low_rc     1000 ms     met
Current left on DET, SUBEN low (steer)          0.044%, ff_low       0.2%        met
Blind-diode loop phase margin (bdi_stab)        72.2 deg, ss_low_rc  60 deg      met
Overshoot after a 1% step (bdi_step)            0%                   5%          met
CTIA nonlinearity (ctia_lin)                    0.141%, ss_hot       0.5%        met
Detector bias change (ctia_lin)                 0.40 mV, ss_hot      3 mV        met
Read-out against the static CTO (ctia_lin)      0.203 mV, ff_low     0.5 mV      met
CTIA phase margin, six states (ctia_stab)       61.2 deg, ss_low_rc  60 deg      met
Frame after a 3 uA frame (bright)               0.066 mV, ss_hot     0.2 mV      met
Shared lines, SMP opening first (array)         0.0090 mV, ff_low    0.05 mV     met
Frame after a bright band (array)               0.073 mV, ss_hot     0.2 mV      met
VCL's level in the previous hold (array)        0.088 uV/mV,         0.5 uV/mV   met
                                                ss_low_rc
Residual after the channel's search (channel)   0.44%, ss_hot        2%          met
First lit frame after a raw frame (channel)     0.037 mV, ff_low     0.2 mV      met
==============================================  ===================  ==========  ==========

At ss_low_rc the law loops, at 1.19 nA, give 85.6, 81.1 and 73.0 degrees at 0.5, 1 and 2 pF, and
at the crossings at 70 C, at 260 nA, 78.0 degrees or more. The step benches settle to 0.1% in 198
to 244 us, and the first excursion against the step is 6.0 to 6.7% of the step with the 0.5 pF
diode. The channel's own search ends at code 42 at ss_hot and at code 43 at the other three
crossings, with residuals of +0.44% (ss_hot), -0.21% (ff_low), +0.052% (ss_low_rc) and -0.12%
(ff_high_rc), and it draws 73.0 to 95.7 uW. With the floor's upper device at l=16 instead of l=8,
the array bench's operating point failed at ss_low_rc and left every column's blind diode 0.70 V
below VREF (design note 57).

11. Not covered
===============

The following were not run at the crossings:

- the noise estimate (noise bench),
- the samples' followers and the comparator on the cells of sections 9 and 10 (buf_stab,
  sh_droop, cmp), whose cells did not change, and sh_ped, whose bench holds no mirror,
- mismatch samples, so the rows residual and untrimmed (8 samples each) and cmp_offset (16 samples)
  were not judged on samples there,
- the long runs outside CI (the channel's power-up and the steering variant).
