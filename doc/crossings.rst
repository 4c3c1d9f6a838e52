=======================
RENDI crossing runs
=======================

The sign-off corners pair slow transistors with the cold end, high R and C and the low supply
(ss_cold), and fast transistors with the hot end, low R and C and the high supply (ff_hot). The
specification's ranges also allow the crossings below, where one block's worst case can sit apart
from the corners. Each block's shortest benches were run once at every crossing, outside CI, with
``make crossings``. That target runs a configuration outside the sign-off folder, which includes the
sign-off configuration and adds the crossings as corners, so the benches, cells and rows are the
project's own. Every figure below comes from the schematic of every cell, in ngspice with the
kit's models, from the bench named in its table, after the CTIA was brought to 12 uA.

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

Every row held at every crossing, so no block needed a change and no new row was added.

2. Bias, mirror and core
========================

The table gives the start-up, steering and blind-diode loop figures. The loop margin is the worst
of the three blind-diode capacitances (0.5, 1 and 2 pF), all at 2 pF. The step response is the
worst of the step up and the step down at the three capacitances. It shows no overshoot at any
crossing, because the gate line's own time constant (near 80 us at tt) filters the loop's response.

==========  ================================  =========  ==========  ======  =========
Corner      Figure                            Value      Limit       Status  Bench
==========  ================================  =========  ==========  ======  =========
ss_hot      settling after power-up           1035 us    2048 us     met     startup
ff_low      settling after power-up           978 us     2048 us     met     startup
ss_low_rc   settling after power-up           1091 us    2048 us     met     startup
ff_high_rc  settling after power-up           975 us     2048 us     met     startup
ss_hot      current left with SUBEN low       0.156%     0.2%        met     steer
ff_low      current left with SUBEN low       0.157%     0.2%        met     steer
ss_low_rc   current left with SUBEN low       0.085%     0.2%        met     steer
ff_high_rc  current left with SUBEN low       0.157%     0.2%        met     steer
ss_hot      blind-diode loop phase margin     73.9 deg   60 deg min  met     bdi_stab
ff_low      blind-diode loop phase margin     64.8 deg   60 deg min  met     bdi_stab
ss_low_rc   blind-diode loop phase margin     67.2 deg   60 deg min  met     bdi_stab
ff_high_rc  blind-diode loop phase margin     68.8 deg   60 deg min  met     bdi_stab
ss_hot      overshoot after a 1% step         0%         5%          met     bdi_step
ff_low      overshoot after a 1% step         0%         5%          met     bdi_step
ss_low_rc   overshoot after a 1% step         0%         5%          met     bdi_step
ff_high_rc  overshoot after a 1% step         0%         5%          met     bdi_step
==========  ================================  =========  ==========  ======  =========

The step benches also print the settling time to 0.1% of the subtraction current (219 us at
ss_hot, 219 us at ff_low, 182 us at ss_low_rc and 220 us at ff_high_rc) and the first excursion
against the step, 6.5 to 7.3% of the step with the 0.5 pF diode. Neither has a row.

3. CTIA
=======

The linearity figures come from the shortest frame that crosses the 1.15 to 0.45 V swing. The held
error is the worst over both presets and every frame that ends inside the swing. The phase margin
is the worst of reset, integration, hold and sample.

==========  ================================  =========  ==========  ======  =========
Corner      Figure                            Value      Limit       Status  Bench
==========  ================================  =========  ==========  ======  =========
ss_hot      integration nonlinearity          0.069%     0.5%        met     ctia_lin
ff_low      integration nonlinearity          0.035%     0.5%        met     ctia_lin
ss_low_rc   integration nonlinearity          0.026%     0.5%        met     ctia_lin
ff_high_rc  integration nonlinearity          0.035%     0.5%        met     ctia_lin
ss_hot      detector bias change              0.38 mV    3 mV        met     ctia_lin
ff_low      detector bias change              0.32 mV    3 mV        met     ctia_lin
ss_low_rc   detector bias change              0.32 mV    3 mV        met     ctia_lin
ff_high_rc  detector bias change              0.29 mV    3 mV        met     ctia_lin
ss_hot      held value against static CTO     0.27 mV    0.5 mV      met     ctia_lin
ff_low      held value against static CTO     0.094 mV   0.5 mV      met     ctia_lin
ss_low_rc   held value against static CTO     0.013 mV   0.5 mV      met     ctia_lin
ff_high_rc  held value against static CTO     0.22 mV    0.5 mV      met     ctia_lin
ss_hot      loop phase margin (hold)          77.3 deg   60 deg min  met     ctia_stab
ff_low      loop phase margin (hold)          75.1 deg   60 deg min  met     ctia_stab
ss_low_rc   loop phase margin (hold)          73.5 deg   60 deg min  met     ctia_stab
ff_high_rc  loop phase margin (hold)          78.2 deg   60 deg min  met     ctia_stab
==========  ================================  =========  ==========  ======  =========

The held error is largest where the capacitors are high (ss_hot and ff_high_rc). The hold buffer's
Miller capacitor then slows its slew onto the column bus, so its pmos pair turns on later in the
sample and pulls charge from HLD with less of the sample left for the CTIA to put it back.

4. Sample-and-hold
==================

The droop row holds at 0 C and at 70 C at every corner, so each crossing gives two droop figures,
and the table keeps the larger one.

==========  ================================  =========  ==========  ======  =========
Corner      Figure                            Value      Limit       Status  Bench
==========  ================================  =========  ==========  ======  =========
ss_hot      droop over 10 us (70 C)           0.046 mV   1 mV        met     sh_droop
ff_low      droop over 10 us (70 C)           0.017 mV   1 mV        met     sh_droop
ss_low_rc   droop over 10 us (70 C)           0.021 mV   1 mV        met     sh_droop
ff_high_rc  droop over 10 us (70 C)           0.037 mV   1 mV        met     sh_droop
ss_hot      pedestal variation                0.013 mV   2 mV        met     sh_ped
ff_low      pedestal variation                0.024 mV   2 mV        met     sh_ped
ss_low_rc   pedestal variation                0.021 mV   2 mV        met     sh_ped
ff_high_rc  pedestal variation                0.022 mV   2 mV        met     sh_ped
==========  ================================  =========  ==========  ======  =========

5. Hold buffer
==============

The buffer's margin is taken at unity gain on the column bus.

==========  ================================  =========  ==========  ======  =========
Corner      Figure                            Value      Limit       Status  Bench
==========  ================================  =========  ==========  ======  =========
ss_hot      phase margin on the bus           96.8 deg   60 deg min  met     buf_stab
ff_low      phase margin on the bus           83.2 deg   60 deg min  met     buf_stab
ss_low_rc   phase margin on the bus           82.9 deg   60 deg min  met     buf_stab
ff_high_rc  phase margin on the bus           101.6 deg  60 deg min  met     buf_stab
==========  ================================  =========  ==========  ======  =========

6. Not covered
==============

The comparator has no bench of its own yet, and the whole channel and the noise estimate were not
run at the crossings.
