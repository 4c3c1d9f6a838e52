=====================
RENDI design notes
=====================

Each note records a failure met while the first cut was built, its cause and its fix. Figures come
from schematic simulations in ngspice with the kit's models, at the corner named, from the bench or
the block-level run named.

1. Bias copies drawn as one wide device
=======================================

The CTIA first latched with CTO at 1.52 V, and the hold buffer settled with both cascode branches at
zero current (block-level transients at tt). A pfet of w=18 l=2 on VBP carried 4.3 uA where six
w=3 units carry 6 uA, because the wide device falls in another model bin than the unit. The folding
sources then carried less than the tails. Every copy of a bias current is now drawn as the unit
itself with m, and current densities are only compared between devices of the same width.

2. CTIA oscillated with its summing node isolated
==================================================

With INT and SMP both open, the CTIA's loop had a feedback factor near 0.7 and about 0.1 pF on CTO,
and crossed near 55 MHz with no phase margin. CTO rang at about 50 MHz after INT opened (block-level
transient at tt). The reset and integration configurations of ctia_stab could not show it, so
ctia_stab now also runs hold (INT and SMP open) and sample (INT open, SMP closed). A 200 fF MIM from
SUM to VSS (XCS) brings the hold feedback factor to 0.39. The hold margin is now 67.7 to 68.1 degrees
(ctia_stab at tt, ss_cold and ff_hot). A 1 pF load on CTO was tried first and rejected, because its
ramp current stepped SUM by 6.4 mV and the INL rose to 1.4 to 1.9%.

3. Slew-limited sample
=======================

With an 8 uA tail and 5 uA folding sources the CTIA could slew with only 2 uA, and a 0.6 V step
onto the hold capacitor was still 1 to 3 mV off after the 1 us sample (block-level transients). The
tail and the folding sources are now 6 uA each.

4. Charge injection of the integration switch
=============================================

Without dummies, CTO moved by -9 to -21 mV when INT opened (block-level transients, measured while
the oscillation of note 2 was still present, so approximate). Half-size dummies on the SUM side
(XDIN, XDIP, the pfet trimmed to w=1.8) now cancel it together with the reset switch's injection.
The remaining offsets are under 1.4 mV.

5. Long narrow devices at the slow corner
=========================================

The first mirror had no operating point at ss_cold, in op or in a transient from zero. An nfet_01v8
of w=0.42 and l of 19.9 um or more returns NaN at Vds = 0 with the ss models. The 20 nA tail of the
blind-diode amplifier is now a stack of l=12 and l=19.

6. Blind-diode loop margin at the fast corner
=============================================

bdi_stab gave 59.0 degrees at ff_hot with a 2 pF blind diode and the planned 3 pF on the Mp gate.
The gate capacitor is now 4 pF, which gives 64.6 degrees (bdi_stab at ff_hot).

7. Current left on DET with SUBEN low
=====================================

steer gave 0.28% at ff_hot. Junction leakage of the on-cascode drains at 70 C and ngspice's gmin
across them flowed into DET. The cascodes now carry one finger for every two units, with shared
drain stripes, and steer gives 0.157% at ff_hot (limit 0.2%). The real leakage is about 7 pA there.

8. Copy gain error
==================

The copy was 0.24% high at code 32 at tt (operating-point runs of the mirror and core). The unit
drains sat at only about four thermal voltages, and the output cascodes' drain-induced barrier
lowering left M1's drain 9 mV below the outputs'. The cascode line now runs about 200 times the
unit density, and Mc1 is drawn 1.4 times its share. With the final cells, operating-point runs of
bias, mirror and core at codes 0, 31, 32, 33 and 63 put the copy within 0.08 step of
I_blind x (168 + code) / 200 at tt and within 0.04 step at ss_cold. At ff_hot (70 C) it is 0.40 to
0.50 step high, nearly the same at every code, because of drain leakage that the trim removes.

9. Trim groups drawn as one wide device
=======================================

The kit scales its corner threshold shift by 1/w. A group drawn as one device of the summed width
shifts differently from a single unit, which gave about 0.4 step of DNL at the major carry at
ss_cold and ff_hot that a drawn array of units will not have, and understated the mismatch of the
large groups by up to 20%. Each group is now its units in parallel (w=1 l=18, m equal to the unit
count) with mult set to the same count, so it takes one mismatch draw with the group's own spread.
The step from code 31 to 32 is then 0.98 step at ss_cold and 0.95 step at ff_hot (the runs of
note 8).

10. Ringing of the start-up current
====================================

startup read 2243 us at ss_cold, over the logic's 2048-clock wait. The trapezoidal rule made the
subtraction current ring by 0.06% from step to step, so the 0.1% band was left late. The bench runs
with Gear integration and now settles at 1085 us (startup at ss_cold, final cells), and the final
value matches the operating point.

11. Comparator memory and kickback
==================================

With the NAND latch driven straight from the StrongARM outputs, the latch's load depended on the
stored state and the comparator showed more than 1 mV of hysteresis. One inverter pair per side now
isolates the latch. A strong tail (w=2 l=0.15) kicked about 2.4 mV back onto the bus and onto VREF
and decided +1 mV wrongly at ss_cold. A long, weak tail (w=0.42 l=8) keeps the pair in moderate
inversion. Decisions at +-1 mV and +-0.5 mV through the buffer and the bus were then correct at
tt, ss_cold and ff_hot (block-level transients).

12. Dead zone of the sampling switch
====================================

A transmission gate with a plain pfet_01v8 reached 1.84 Mohm at 0.92 V at ss_cold (the sizing
script's sweep), because that pfet's threshold is about 1.0 V. The sampling switch, the integration
switch, the reset switch and the blind-diode injection device use pfet_01v8_lvt.

13. Double clock edges in the co-simulated logic
================================================

In the first logic runs in d_cosim the logic counted two edges in every clock period, so the 50-clock
trim frames lasted 25 us. The adc_bridge into the logic had separate low and high thresholds and
drove an unknown level between them, and Verilog counts both 0 to x and x to 1 as rising edges.
Every bridge into the logic now has one threshold at half the supply.

14. Time reversal in the co-simulation
======================================

The first channel run at tt stopped with "time reversal in Icarus Shim VPI" errors a few
nanoseconds after comparator decisions. ngspice steps back by about a nanosecond when it rejects a
time point just after a logic input changed, and the Icarus shim reports any step back longer than
one tick of the logic's time precision, then 1 ps. The logic and its co-simulation wrapper now use a
precision of 100 ns, far below the 1 us clock and above any step back.

15. Channel control nets shorted to their ports
===============================================

The control buffers of rendi_channel first drove nets named like the ports (RST and rst), which
SPICE reads as one net, so every buffer had its input tied to its output and the ideal bridge drove
the switches directly. The buffered nets now have their own names (reset, integ, sample, strobe,
trim0 to trim5).

16. Benches with one bias current for several channels
======================================================

ctia_lin first fed eight channels from one 1 uA source, so each bias block took an eighth of it.
The CTIA then recovered from the hold capacitor's charge sharing at about 0.1 V/us, and the held
value was up to 295 mV off at tt. Every channel of a bench now has its own bias current and its own
reference source, and the held value is within 0.2 mV at tt (ctia_lin).

17. Linearity window and the integrator's floor
===============================================

With one integration time the ramp that crosses the whole swing at ss_cold runs far below 0.45 V at
tt and ff_hot, and a held value taken there measures the integrator's floor, not the sample.
ctia_lin runs five integration times side by side. Linearity is taken on the shortest ramp that
falls 0.7 V after the first 100 ns, in which the reset switch's injection settles, and the held value
on every frame that ends inside the swing.

18. Pedestal bench levels across the corners
============================================

Cint moves by about 13% over the corners, so one fixed charge a frame could not put levels near
both ends of the 0.45 to 1.15 V range at every corner. sh_ped first runs one frame, takes Cint from
its slope, and then sets every frame's integration time with alterparam before the full run.

19. Settling after steering edges
=================================

The steering drivers draw their edges from VCK, and the unit drains follow its dip (mirror and core
transients at tt, ss_cold and ff_hot). With a 136 nA cascode line and 10 pF of decoupling the
current settles to 0.05% in 13 to 19 us. The mean error over a 50 us frame that starts 2 us after
the edge is 0.02 to 0.03% for a one-bit step of the search, but 0.12 to 0.18% when all six bits
change and 0.14 to 0.24% after SUBEN rises. The search changes one bit a frame and never follows a
raw frame, so the residual row is not affected. A frame that needs 0.1% accuracy must start about
15 us after SUBEN rises, which note 21 puts into the logic.

20. RF and the noise estimate
=============================

RF was kept to hold the core's drain capacitance off the summing node at high frequency. The noise
bench at tt gave 748.5 uV with RF (1 Mohm) and 744.3 uV with RF shorted (w=5.73 l=0.5, a patched
copy run outside CI), with C_T of 1.600 and 1.569 pF. RF therefore does not lower the estimate,
which the reset term and the integrator's wideband noise dominate.

21. First lit frame after a raw frame
=====================================

The first lit frame after a raw frame swung 3.2 mV more than the settled frames at tt (channel
bench at tt, schematic, with 2 clocks of RST after the raw frame). The frames after it were 0.8 and
0.2 mV short, and the fourth was settled. The frame started 1 us after SUBEN rose, while the cascode
line and the gate line were still recovering from the steering edges (note 19). The logic now holds
RST for 20 clocks after any frame with SUBEN low, so the first lit frame integrates 19 us after SUBEN
rises. It is then 0.155 mV (tt), 0.185 mV (ss_cold) and 0.136 mV (ff_hot) below the fourth lit frame
(channel bench, schematic; the project row raw_recovery holds 0.2 mV), and the second to fourth
frames agree within 0.01 mV. The remaining step is the lit frames' own history, because every lit
frame lifts the cell node by about 200 mV while INT is open. A run with RF cut from 1 Mohm to
250 kohm (a patched copy at ss_cold, outside CI) still gave 0.168 mV, so the step does not come from
RF and the core's drain capacitance. A channel run with lit frames for 200 us after the raw frame gave
a flat 484.1 mV from the fourth frame on at tt, before the fix. With the final cells (extracted core,
the fast cascode line of note 24, the clamp of note 25 and the off cascodes of note 30), a copy of
the logic with 2 clocks of RST after the raw frame still left the first lit frame 1.56 mV (ss_cold)
and 1.03 mV (ff_hot) short, decaying with a time constant near 3 us (channel bench, outside CI), so
the 20 clocks stay.

22. Noise estimate counted the amplifier twice
==============================================

The noise bench added the reset term sqrt(k T C_T)/Cint to the output noise density weighted by
4 sin^2(pi f T), which is the variance of the output's change over a frame of length T. The reset
term already holds the amplifier's noise at the frame start, frozen with the summing node's charge,
and the weight counted it a second time. The bench now writes the noise analysis device by device
and splits it. The devices of the core and the mirror feed the summing node as a current, which is
integrated over the 1 us frame with that weight. Every other device (the CTIA's amplifier and
switches, the bias, the reference source) is counted once, sampled at the frame's end. At tt the
estimate fell from 748.5 to 696.1 uV (noise bench, schematic). The terms are 393.6 uV reset,
504.0 uV amplifier, 236.2 uV current, 44.8 uV hold and 133.4 uV buffer, so the stretch row stays
unmet.

23. gmin across every junction
==============================

ngspice adds gmin (1e-12 S by default) across every junction of every device. With one device a
unit and a finger, as an extraction writes the core, it put 133.5 pA onto DET at tt with SUBEN low,
against 8.1 pA for the schematic's grouped devices. On the schematic, lowering gmin to 1e-15 S
moved the current left on DET from 8.1 to 0.08 pA at tt and from 14.9 to 6.8 pA at ff_hot (steer),
and the channel's residual at ff_hot from 0.196% to 0.317% (channel bench, code 42 in both). Every
bench of the channel's configuration now runs with gmin at 1e-15 S.

24. Cascode line recovery after a code step
===========================================

The steering variant of the channel (steering bench, three dark channels, code alternating 31 and
32 with all six bits moving and SUBEN low one frame in four, schematic) left frames 0.108% (ss_cold)
and 0.055% (ff_hot) off their code's steady residual, against 0.05%. A mirror and core run with one
code step at ss_cold (outside CI) showed where: the gate line X moved by under 0.03 mV, but VCK
dipped by 5.4 mV as the steering drivers charged the cascode gates, and recovered on its 10 pF
with a time constant near 3 us. The unit drains followed VCK, and their capacitance returned the
charge through the on cascodes during the frame, 1.3% of the subtraction current 5 us after the
edge. The cascode line now runs 1.36 uA (ten sink units and a 70-finger diode, so the drains stay
at the same voltage), which recovers in about 0.3 us, inside the 2 us RST. The same run then
settled within 5 us and the steering variant stays within 0.035% at ss_cold and ff_hot. The line
costs 4.9 uW at tt instead of 0.5 uW.

25. Lag of the lit frames through the core's drains
===================================================

On the extracted core the first lit frame after a quiet period swung 0.42 to 0.56 mV more than the
later ones (channel bench at tt, ss_cold and ff_hot), whether or not a raw frame came before it.
While INT was open the detector charged its own 1 pF, so DET rose by about 180 mV and ON followed.
The pair's unit drains (DS) moved by 2.5 mV through the on cascode and a 10 fF wire coupling from ON
to DS, and when RST closed INT they fell 0.63 mV below their quiet value. They recovered through
the weak-inversion cascode with a time constant near 2 us, so every lit frame drew about 0.09 nA
more from DET than a frame after a quiet period. On the schematic core, without the wire coupling,
the drain-induced barrier lowering of the cascodes alone gave -0.13 mV. A pfet_01v8_lvt clamp from
DET to VREF (XSCP, about 10 kohm), closed only while INT is open, now holds DET within 1 mV of VREF,
and the step is 0.018 to 0.032 mV. The photocurrent flows into VREF while INT is open, which lifts
the bench's VREF (1 kohm source) by 0.1 mV at 100 nA and the held value by 0.2 mV, a gain term of
0.05%. On cascodes of l = 2 alone would have left 0.22 mV (scratch runs of the extracted core at
ss_cold).

26. Layout of the core
======================

The first drawn core failed LVS with X shorted to VSS, because the substrate ring was sized from the
unit array while Mc1's 140 fingers ran 185 um wide, past the ring. The ring is now drawn around the
whole cell. Magic's latch-up rule LU.2 then found 1,053 places of n-diffusion more than 15 um from a
p-tap in the inner columns and in Mc1, so a tap strip now runs in every gap between columns and down
to Mc1. A plain row-by-row deal of the units put T5 in the outer columns and T2 to T4 in the centre
one, which met the common centroid but not the second moment (off by up to 0.33 of the squared half
width). Each row now starts its deal four columns on from the row below, and no group of 8 or more
units is off by more than 0.069.

27. Comparator decisions and the time step
==========================================

On the comparator bench the latch's differential changed sign from one time point to the next with
ngspice's default reltol and a 10 ns step, took 200 to 540 ns to decide and decided wrongly at
-1 mV (first-cut cell, tt). Gear integration never decided. The bench runs with reltol = 1e-5,
which agrees with reltol = 1e-6 and a 100 ps step within 0.1 mV at tt and ss_cold. The channel bench
keeps the default reltol and a 200 ns step, so a decision within about 1 mV of the threshold is not
resolved there, which is 0.04% of residual.

28. Comparator input pair and tail
==================================

The first cut's input pair (w=4 l=0.5) and latch nfets (w=1 l=0.15) gave the decision path an
offset sigma near 4.7 mV (cmp bench, 16 samples at each corner). The pair is now w=16 l=1 and the
latch nfets w=2 l=0.5, and the comparator alone has a sigma near 1.0 mV. The larger pair on the old
6 uA tail kicked 4.5 mV onto the bus end and moved the threshold by +1.9 mV, so the tail is now two
w=0.42 l=8 devices in series at 3 uA. A single l=20 tail first tried had no transient solution at
ss_cold, and nfet_01v8 has no model above l = 20.2 um. The decision latch's operating point was
balanced and drew 12 uA of crossover current at the start of each run, so the bench starts it low.

29. Hold buffer starving while it slewed
========================================

The held value missed the static CTO by 0.557 mV at ss_cold with the held output preset to 1.15 V
(ctia_lin, project row held_error, 0.5 mV). The CTIA itself had settled: with the buffer's input
tied off, the same frame held within 0.032 mV. The buffer slewed the column bus at about 0.8 V/us
through the whole sample, and its folding sources (3 uA against 4 uA tails) starved the folding
mirror, so the pmos input pair stayed off with its tail at 1.60 V. About 0.62 us into the sample
the pair turned on, drew its channel charge from HLD (a -15.8 mV step) and kicked VBP and VCN,
which the CTIA shares, and the CTIA had too little of the sample left to put it back. Raising the
CTIA to 12 uA met the row at a cost of 20.5 uW, which treated the symptom, so it was reverted. The
buffer's folding sources now carry 5 uA, more than both 2 uA tails together, from a local
strong-inversion lvt diode, and its Miller capacitor is 1.5 pF, so it slews at 2.7 V/us and has
settled before SMP closes. The held error is now 0.008 to 0.033 mV at tt, ss_cold and ff_hot and
0.060 mV at the ss_hot crossing (ctia_lin, extracted core), with the CTIA at 6 uA. The larger pairs
also lowered the buffer's offset sigma from about 2 mV to 1.0 mV (cmp bench, 16 samples at tt and
ss_cold). A first version with the sources as VBP units at gm/ID 12 raised the offset estimate to
3.7 mV at ss_cold, and a w=4 l=16 mirror put 0.7 pF on its node and cut the margin on the bus to
55 degrees at ff_hot (buf_stab), so the mirror is w=2 l=8.

30. Off cascodes drained into VDD
=================================

With the core extracted, the steering variant (steering bench, code alternating 31 and 32 with
every bit moving, SUBEN low one frame in four) left frames 0.151% (ss_cold) and 0.245% (ff_hot)
above their code's steady residual, against 0.05%, where the schematic core had stayed within
0.035%. An on cascode drains into ON near 1.14 V and an off cascode into its supply, and through
barrier lowering a trim group's unit drains sat 3 to 4 mV apart in the two states (mirror and core
runs at ss_cold). After a code step that charge, on the larger drain capacitance that the extraction
adds (about 200 fF on T5's drains), returned through the on cascodes for tens of microseconds. The
off cascodes now drain into a port of their own (DUMP), which the channel ties to VREF, so both
states see nearly the same drain voltage. The variant now stays within 0.016% (ss_cold) and
0.009% (ff_hot), and VREF supplies the off groups' current, at most the blind current (about
10 nA a channel with SUBEN low).

31. Co-simulated edges in a 1 us frame
======================================

The model bench first ran its transistor sweep under the logic in d_cosim, as the channel bench
does. Three of thirteen frames then missed the model by 1.8 to 5.8 mV at tt, while the others agreed
within 0.17 mV. The saved RST and INT levels showed why: d_cosim placed some edges 17 ns early
(INT opening at 53.581 us instead of 53.598 us), so those frames integrated for 0.983 or 1.017 us.
At 70 nA that is 5.8 mV of a 340 mV swing. The 50 us search frames see the same shift as 0.03%,
which is why the channel bench never showed it. The sweep now drives RST, INT and SMP from PWL
sources on the logic's own frame timing, taken from the model's run under rendi_ctrl, and the
model then agrees within 0.05 to 0.22 mV at every corner.

32. A model fault that the model can see
========================================

The sampling switch drawn ten times wider was planned to fail the model row too. It moves the
model's pedestal from -0.025 to 6.9 mV at 70 C (tt process), but the model takes its pedestal as a
level and a slope from the same channel, so it followed the fault and agreed within 0.98 mV. A
fault can only fail the model row where the channel stops behaving as the model's equations say.
The sampling pfet drawn with the regular threshold does that. Near the top of the swing neither
switch device conducts well, so a 1 us sample no longer settles and the held value depends on the
frame before. The model's pedestal moves from -0.025 to -3.3 mV and the shuffled sweep misses it by
2.78 mV at tt (model bench on a patched copy), so this patch is the model row's planted fault.

33. Bright frame rails the integrator
=====================================

The bright bench (one frame of 3 uA between frames of 100 nA at code 43, extracted core) on the
cells as they stood before the output clamp left CTO at 0 V through the bright frame. SUM and DET
then floated up until the detector model's forward diode took the current, and DET stopped 0.44 to
0.47 V above VREF (1.60 V at tt, 0.15 V past the detector common, which a diode with 9 nA of
saturation current gives at 3 uA). The held value of the next frame moved by 0.99, 3.33 and
0.79 mV at tt, ss_cold and ff_hot, against 0.2 mV. At ss_cold 2.8 mV of it came from the next
sample, which started from a hold node at 0 V. The integrator now has an output clamp (notes 34 to
36).

34. Clamp current in hold
=========================

A first clamp with its gate on a fixed 1.0 V (scratch run at tt, gate driven by an ideal source)
held CTO near 0.2 V in the bright frame, but it also conducted while INT was open, whenever CTO
fell to about 0.5 V. In the frame after the bright one, charge sharing with the hold capacitor
pulled CTO to 0.5 V at the start of the sample, the clamp took charge from the isolated SUM, and
the held value rose 0.3 mV during the sample. The clamp's path from SUM now runs through XCE, which
opens with INT. Switching the clamp's gate instead would couple its overlap capacitance into SUM at
every INT opening. XCE's own channel charge moved the dark held value by -1.8 mV at tt and -2.6 mV
at ff_hot, so XDIP grows by half of XCE, and the dark held value is back within 0.14 mV of its old
value at tt, ss_cold and ff_hot (bright bench with no photocurrent).

35. Clamp level against the ramp's linearity
============================================

XCL must carry 3 uA while the OTA still has output range (CTO above about 0.15 V) and next to
nothing at the 0.4 V end of the linearity window. Its gate sits one XCD above LVL, and XCD tracks
XCL's threshold and body effect, so the level holds over the corners. The level and the device's
size trade the two rows. With LVL at 0.3 V (XCL w=20 l=1) the INL reached 0.69% at ff_hot
(ctia_lin, limit 0.5%). At LVL 0.2 V, XCL w=20 l=0.5 gave an INL of 0.026% at tt but left the
bright row at 0.22 mV at ff_hot, and XCL w=40 l=1, with the same current, gave 0.22% at tt and
0.18 mV at ff_hot. XCL's gate capacitance on CTO grows as CTO nears its threshold, and its current
steps SUM along the ramp as the capacitor of note 2 did. With XCL's gate on VSS the model row fell
back from 0.30 to 0.06 mV at tt. The same capacitance makes the sample after a bright frame end
lower (note 36). XCL is w=40 l=1 with LVL at 0.25 V: the INL is 0.20 to 0.27%, the detector bias
change 0.48 to 0.64 mV and the model row 0.44 mV at tt, against 0.035 to 0.078%, 0.19 to 0.22 mV
and 0.09 mV before the clamp.

36. A bright frame through the OTA's output
===========================================

With the clamp the next frame still moved by 0.2 to 0.33 mV (XCL w=10, XSCP 1 um, scratch runs at
the three corners). The OTA sinks the bright current through XCL, and through the reset switch
during RST, only with its input pair unbalanced by half its 6 uA tail. SUM then sits 50 to 90 mV
above VREF through the bright frame's RST and integration, and DET 55 to 100 mV. The core's unit
drains follow DET through the on cascodes and settle back with a time constant near 2 us (note 25),
so the next frame integrates less. Scratch runs that lit one part of the frame at a time gave, at
ff_hot with XCL w=10 and XSCP at 4 um, 0.08 mV from the bright frame's RST, 0.07 mV from its
integration, 0.05 mV from its hold and 0.06 mV from the 0.3 us of light in the next RST. XSCP is now
8 um wide, and DET stays within 6 mV of VREF in hold, 3 mV of it the rise of VCL on its 1 kohm
source. The static CTO of the next frame is still 0.18 to 0.25 mV short at the three corners. Its
sample starts from a hold node near 0.1 V and ends 0.09 to 0.13 mV lower than after a normal frame,
which takes back part of it, and the row's figure (0.05 to 0.13 mV) is the sum. A pfet from DET to
VCL closed during RST removed the two RST parts, but its channel charge and the current it took in
RST moved the dark held value by 4 to 16 mV and the gain by 2% (scratch runs at the three corners),
which the trim search would see, so it was not taken. The row's margin therefore rests on the sample
term, and the part carried by the core stays above 0.2 mV at ff_hot.

37. Frames after the operating point
====================================

The bright bench starts from an operating point with RST and INT closed. Without a bright frame,
the held value of frame 1 sat 0.02 mV below those of frames 2 to 4 at ff_hot, because the core's
drains settle into the frames' pattern over the first two frames. The bright frame is frame 3, so
the frame before it is frame 2.

38. Model row read as a figure without its unit
===============================================

With VCL in place, the model bench at ss_cold gave an agreement of 0.040 mV (model and extracted
core, commit 88167bc), and signoff reported the row model as not measured at that corner. A figure
that small against the 2 mV limit looks to it like one printed in volts without its prefix. The
figure is in mV, as the bench prints it, so the model bench now lists agree_mv in ``as_printed``,
as the channel, ctia_lin, sh_droop, sh_ped and cmp benches do for their small figures. The row is
judged again at every corner (0.046 mV at ss_cold with the detector law of note 39).

39. Calibration frames on the detector law at 70 C
==================================================

On the temperature law the detector carries 274 nA at 70 C, which would clip a 1 us calibration
frame with SUBEN low. The frames at 70 C were first run on the law with SUBEN high at code 43, where
only the photocurrent and the residual integrate. Their gain came out 0.19% low (5.5587 against
5.5690 mV/fC at ff_hot), and with it the sweep at 10 nA missed the transistors by 1.01 mV instead of
0.21 mV (model bench at ff_hot, extracted core). DET sits 2.1 mV higher while a frame integrates 100
nA than in a dark frame, from the CTIA's input while it drives the ramp and from INT's drop. On the
law at 70 C the detector's shunt is 10.9 Mohm instead of 300 Mohm, so a lit frame loses 0.2 nA of
dark current, which reads as a lower gain. The frames above 27 C now run with both detectors at 10
nA, where the same 2.1 mV moves the dark current by 7 pA, and the sweep agrees within 0.21 mV again.
A hot detector itself will show this loss, which the model does not carry.

40. Copy error at the ends of the dark-current range
====================================================

The record of the dark-current range (records of long runs, section 7) leaves -2.23% at 1 nA at
ff_hot, beyond the 2% that the specification sets at 10 nA, and +1.58% at 300 nA at ss_cold. Both
come from the copy, and both from VCK, which is biased for about 10 nA of blind current (operating
points of the record's DC runs at 1 nA and 300 nA with the device currents printed, extracted core).
At 1 nA and 70 C, M1 needs only 0.13 V of gate voltage, which leaves Mc1 in triode, so M1's drain
sits at its gate (4.4 thermal voltages) while the output units' drains sit at 0.28 V. M1 is then
short of saturation and the units copy 2.3% more than (168 + code)/200 of the blind current. At 300
nA and 0 C the cascodes need 0.47 V of gate voltage, which pulls the unit drains down to 67 mV (M1)
and 60 mV (MS), below saturation, and the copy falls 1.6% short. Nothing was changed, because every
row of the specification is set at 10 nA, where the residual stays within 0.33% at every corner. A
cascode line that follows the blind current, so that the unit drains keep about four thermal
voltages at every current, would widen the range.

41. Noise bench in a state the frame never has
==============================================

The noise bench integrated with SMP closed, so the 2 pF hold capacitor loaded CTO and narrowed the
integration loop, and it read the amplifier at CTO with a noise gain of C_T/Cint. In the frame SMP
is open while the CTIA integrates and when INT opens. The bench now runs three copies of the
channel: integrating (RST and SMP open, INT closed), sampling (INT open, SMP closed) and holding.
When INT opens, the charge on the DET side leaves with DET, and the charge left on SUM sets CTO in
hold, so the amplifier term is the DET side's capacitance times v(DET), over Cint. The CTIA's noise
on HLD when SMP opens is a term of its own, the sample term. In its own state the integration loop
crosses near 6 MHz instead of 0.6 MHz, and the amplifier term rose from 504 to 840 uV and the
estimate from 705 to 1013 uV at tt (noise bench, extracted core). The open hold capacitor of the
integrating copy floated on leakage and doubled the time of every operating point, so a noiseless
1 Gohm now gives it a level, and the bench takes about 37 s a corner.

42. Amplifier noise frozen at INT opening
=========================================

The amplifier term was 840 uV at tt, 69% of the estimate's power. The input pair, the output mirror
and the folding sources carried 39%, 35% and 21% of it, and the integration switch 3% (noise bench,
extracted core). The OTA's white noise reaches DET over the integration loop's bandwidth, so more gm
in every device only widens the loop, and a load on CTO is what cuts the term. A 0.5 pF load gave
506 uV, but its ramp current stepped SUM by about 4 mV at the start of every ramp and the INL rose
to 0.99% at tt (ctia_lin, patched copy). The CTIA now carries 0.2 pF on CTO (XCL), an input pair of
w=24 and an output mirror of w=1.5 l=4 at gm/ID 7.6, which puts the loads' gm at 1.4 times the
pair's instead of 1.8. The term is 553, 447 and 703 uV at tt, ss_cold and ff_hot, and the INL 0.15
to 0.20% (ctia_lin). The switch's own partition stays near 150 uV at tt, which is the whole 150 uV
that the budget gives the term (RENDI output noise record, section 6).

43. Lit frames of unequal length with a late ramp
=================================================

With 0.25 pF on CTO the first lit frame after a raw frame read 1.78 mV against the fourth at ss_cold
(channel bench, row raw_recovery, 0.2 mV). The co-simulated logic had made the frames 1.042, 1.021,
1.000 and 0.917 us long, and the post scaled each fall by its length. The load's current makes every
ramp start about 30 ns late, and that lag was scaled with the rest. Carried along each ramp's own
slope over the difference in length instead, the four frames agree within 0.04 mV, and the CTIA
without the load gives 0.010 mV at ss_cold where the old scaling gave 0.019 mV. The channel post now
does that.

44. The logic clock's edges in the channel bench
================================================

The channel bench took 208 s of CPU and 29,129 time points at tt once the core was extracted. The
logic's clock came from a 1 ns-edged analog source through a kit clock buffer into the
co-simulation, and over the first 60 us its edges set 3,243 time points where a digital clock
source sets 488 (tt, same deck), although no analog node sees the clock. The clock is now a
digital source that reaches only the logic, and the run takes 52 s (tt). The channel's control
inputs still arrive through the logic's bridges and the channel's kit buffers with 1 ns edges.

45. Co-simulated outputs with a digital clock
=============================================

With the digital clock the logic's outputs reached the deck up to 90 ns after their clock edge,
so lit frames lasted 0.912 to 1.022 us (channel bench, tt). The Icarus shim advances the logic in
whole ticks of its 100 ns precision, and an edge met inside a tick acts only once the deck reaches
the next tick. At a 1 ns precision every edge came 1.5 ns after its clock edge and the frames lasted
1.000 us, but the shim reports an error, which voids the run, whenever ngspice steps back across a
logic event by more than one tick, and a run at ss_cold stepped back 37 ns at 448.5 us. The
precision is back at 100 ns. Every bench measures a frame by its own RST and INT edges (residual
from slopes, lit frames scaled to 1 us), so the late edges move no row, and the model bench drives
its frames from PWL sources.

46. Reset-level follower wired as an inverter
=============================================

The first reset-level follower had its line on the gate of the pair device at the mirror's diode
side, which made it an inverting stage with the line fed back. OUTR sat at 0 V, buf_stab found no
unity crossing and every decision of the cmp bench came out high (tt). The line now feeds back to
the device on the mirror's output side, whose drain is the line.

47. Reset-level follower offset from its mirror
===============================================

With a regular-threshold pfet mirror the diode sat near 1.1 V while its copy kept only VDD less
1.15 V (0.65 V at tt), and the two lines differed by 4.43 mV before the comparator (cmp bench,
buffer_mv, tt), which put the decision threshold at -4.96 mV against 6 mV. The mirror is now
pfet_01v8_lvt, whose diode sits near its copy's drain: the lines differ by 0.03 mV at tt and by
1.9 mV at ss_cold and ff_hot, where the signal follower's own offset moves, and the threshold is
-0.51, -2.46 and +1.45 mV at tt, ss_cold and ff_hot.

48. The reset level taken from a running ramp
=============================================

The first reset-level sample opened a gate delay after the reset switch. By then the ramp had
started, at 0.5 mV a ns at 100 nA, so the sample depended on that delay and on the solver's step
near the edge: one frame in five read 0.3 to 0.7 mV off the others, in the shared and the single
channel alike (array bench, tt). The sample now opens a gate delay before the reset switch
(a kit delay gate on the switch's side), on a static CTO.

49. The reset level overwritten by the next frame
=================================================

The reset-level sample first tracked CTO through the whole of RST. The next frame's RST starts as
SMP falls, so a frame's reset level was gone as soon as its signal sample was taken, and the read
three clocks later paired one frame's signal with the next frame's reset level. The model then
missed the transistors by 0.45 mV at tt with a scatter that did not follow the photocurrent (model
bench). The logic now asserts the reset-level sample (SMR) in the last clock of RST only, so a
frame's two samples stand together from SMP's fall until the next SMR, and they are read 0.9 us
after SMP falls. The reset level also moves with the frame's current through the reset switch,
-11 uV a nA at ss_cold and -5 uV a nA at tt, so the model takes it as a level and a slope. The
model agrees within 0.090, 0.051 and 0.214 mV at tt, ss_cold and ff_hot (model bench).

50. The reset-level sample's first tracking
===========================================

Floating at the operating point, the reset-level hold node sat near 0.56 V, and its first tracking
slewed the follower by 0.6 V. In sh_ped the follower's input pair, still settling after the sample
opened, pulled 2 mV into the held node through its gate capacitance (first frame -2.06 mV, the
others within 0.02 mV, tt), and in the channel bench at a 1 ns co-simulation precision the solver
stepped back across the first frame's clock edge. Both benches now start the node at the reset
level that it holds in every later frame (.ic), and sh_ped gives 0.042 to 0.049 mV at every corner.

51. A load on CTO beside the output clamp
=========================================

With both the output clamp of bright frames (notes 33 to 37) and the 0.2 pF load on CTO of the
first noise attempt (note 42), the CTIA's INL reached 0.30, 0.29 and 0.40% at tt, ss_cold and ff_hot
(ctia_lin) and the frame after a bright frame read 0.19, 0.015 and 0.24 mV off (bright bench, row
bright, 0.2 mV), because the load's ramp current and the clamp's capacitance both bend the start of
the ramp and slow the loop after a bright frame. Without the load the INL is 0.26, 0.26 and 0.17% and
the bright step 0.118, 0.036 and 0.190 mV, and the noise estimate's amplifier term rises from 553 to
650 uV at tt (noise bench, commits 4e43016 and f00667f, extracted core). The noise row is a stretch
row that stays unmet either way, so the load was removed. A clamp of half the width (w=20) kept the
model within 0.89 mV at ff_hot instead of 1.27 mV but read 0.245 mV on the bright row there, so the
clamp stays at w=40.

52. The core's drains remembered VCL
====================================

A column's read-out moved by 6.8 uV for every mV that VCL stood off its level during the previous
hold (VCL offset by +20 and -20 mV in one hold of a column alone, read-out of the next frame, array
deck at tt, extracted core, commit 7d6f149). DET follows VCL while INT is open, and ON followed DET
through RF. DUMP was VCL itself. Both reached the unit drains (DS and D0 to D5) through the
cascodes' barrier lowering and the extracted wiring, 10 fF from ON to DS and 5.3 fF from DUMP to DS,
and the drains settled back through the weak-inversion cascodes with a time constant near 2 us, so
part of the charge came back during the next frame's integration. Moving only DET's clamp gave 3.9
uV/mV and moving only DUMP gave 2.9 uV/mV. Each group now drains through a second cascode with its
gate on VREF, XMON from ON into DET and XMOF from DUMP into VCL, so ON and DUMP stay one gate voltage
below VREF whatever DET and VCL do, and RF, whose job XMON now does, is gone. The memory is 0.068 to
0.073 uV/mV at tt, ss_cold and ff_hot and at most 0.089 uV/mV at the crossings (array bench, project
row vcl_memory, 0.5 uV/mV). The same change took most of the bright frame's lag out of the core
(note 54). ON and DUMP now differ by the log of the ratio of their currents, 66 to 81 mV at code 43,
and the steering variant still stays within 0.0067% (ss_cold) and 0.0098% (ff_hot) of each code's
steady residual (``make steering``, records of long runs, section 2).

53. The output clamp's level against the supply and the OTA's sink current
==========================================================================

The output clamp's level was 1 uA in a 250 kohm res_high_po, so high R lifted it toward the swing
and the INL reached 1.42% at the ff_high_rc crossing (crossing record, section 8). A level from a
divider of VDD follows neither the resistor's corner nor the threshold, but it moves 10% over the
supply range. With the level at a tenth of VDD and XCL at w=20 l=0.5, a 3 uA bright current put
CTO near 0.10 V at 1.62 V, where the OTA's output can no longer sink it: with the integrator's loop
closed on a 3 uA photocurrent (ctia_stab, state clamp) SUM ran 0.32 V above VREF at ss_cold and the
loop gain never reached unity. At a ninth of VDD the same happened at the ss_hot and ff_low
crossings. A divider high enough for those
corners put the level 45 mV higher at 1.98 V, where the clamp's current near the swing's end took
the INL back to 0.25 to 0.34% at ff_hot and ff_high_rc. The divider now hangs from VCL, which sits at
VREF's level whatever the supply, and draws 1.2 uA from it. XCL carries 3 uA with CTO at 0.14 to
0.16 V and 0.6 nA at most with CTO at 0.45 V at every corner and crossing (DC runs of the clamp's
devices on rendi_bias, outside the sign-off configuration). The clamp state crosses unity at 0.97 to
2.7 MHz with at least 85.9 degrees, and the INL is at most 0.094% at the corners and 0.141% at the
crossings (ctia_lin).

54. The sample after a bright frame lost charge through the clamp's switch
==========================================================================

With the core's drains cascoded (note 52), the frame after a 3 uA frame still read 0.112 mV off
at ss_cold (bright bench), where it had read 0.036 mV before. The core's lag had cancelled part of a
term of the opposite sign. In hold XCE is open and CP, between XCE and XCL, floated. The next
frame's sample starts from a hold node near 0.1 V, its charge sharing pulls CTO below the clamp's
knee, and XCL then pulled CP down with it. That step reached the isolated SUM through XCE's
overlap. XCV now holds CP at VCL while INT is open, and the bright step is 0.020, 0.048 and 0.056 mV
at tt, ss_cold and ff_hot (bright bench, project row bright, 0.2 mV).

55. The hold clamps closed before INT had opened
================================================

At the ff_low crossing (ff, 1.62 V, 70 C) a column of the array read 0.127 mV above the same column
alone in every frame (array bench, row array_lines, 0.05 mV). Only VCL's sharing mattered: sharing
VREF alone gave 0.011 mV, sharing VCL alone 0.141 mV. XSCP and XCV closed on INT's fall, while INT
and XCE were still opening, and for that moment SUM saw VCL through two switches and lost charge in
proportion to VCL's distance from VREF, which in the array is several mV (the output clamp's divider
and the off cascodes' current on 10 ohm). XSCP and XCV now close on HOLDB, INTB inverted by a
minimum inverter with a long nfet, which falls only once INTB has opened XCE and INT. The difference
is 0.0023 to 0.0037 mV at tt, ss_cold and ff_hot and at most 0.0091 mV at the crossings (array
bench). Delaying INT itself behind a kit delay cell, so that SMP opened first, changed nothing
(0.125 mV at ff_low).

56. The array bench's operating point and its time steps
========================================================

With four columns the array bench's operating point failed at gmin 1e-15 S: the open hold nodes of
every column float on leakage, and ngspice fell back to a pseudo-transient operating point that took
up to 200 s and could end with the blind-diode loop unsettled. On the release's cells on 1 kohm and
10 pF lines, the blind diode sat at 0.77 V instead of VREF at the first frame and rose 20 mV a
frame, so the copy and the read-out drifted by about 1 mV a frame. The samples now track CTO for the
run's first 0.2 us, the operating point converges in seconds, and the post fails a run whose blind
diode sits more than 20 mV from VREF at the operating point. At the default reltol of 1e-3 the same
bench also read one frame of every column 0.2 mV off the others and put a column of the array up to
0.07 mV off the column alone, where a run at reltol 1e-4 agrees within 0.02 mV from frame to frame.
The error follows the time steps that other columns' edges force, so the array bench runs at reltol
1e-4, which doubles its time (about 2 minutes a corner). The bright bench, which compares frames of
one column, reads the same at both tolerances within 0.003 mV (ss_cold and ff_hot).

57. Blind-diode loop margin at the dark current of 0 C
======================================================

With the blind diode on its temperature law (datasheet, section 3.3), it carries 1.19 nA at 0 C,
and bdi_stab at ss_cold gave 60.5, 47.3 and 35.6 degrees at 0.5, 1 and 2 pF (commit cd2d572,
extracted core). The benches had held both detectors at 10 nA, and note 6 sized the loop there. The
loop's second pole is Mp's transconductance over the blind diode's capacitance. Mp runs in weak
inversion, so the pole falls with the blind current, from about 20 kHz at 10 nA on 2 pF to a few
kHz at 1.2 nA, while the crossover that the fixed 20 nA tail set on the 4 pF gate capacitor stayed
near 7 kHz.

The tail is now XMTC (w=56 l=4), whose gate is on the gate line X, so it carries 1.1 to 1.3 times
the blind current at 9.5 nA and 1.22 to 1.24 times on the law (bdi_stab's operating point at tt,
ss_cold and ff_hot, commit 4e714df), and the crossover moves with the pole. bdi_stab gives 73.5 to
86.7 degrees at tt, ss_cold and ff_hot, at 9.5 nA and on the law (1.19 nA at 0 C, 260 nA at 70 C),
and 72.2 degrees or more at the crossings (commit 24eea65). Operating-point and loop runs of the
bias, mirror and extracted core outside the sign-off configuration gave 70.0 degrees or more from 1
to 313 nA at 0.5 to 2 pF at the three corners. Ideal tails at 1.19 nA and 2 pF gave 66 degrees with
the tail at 2.5 times the blind current and 44 degrees at 10 nA of tail, so the tail must follow
the blind current within a factor of about two. Copies of w=22 l=2, w=11 l=1 and w=44 l=4 carried
0.4 to 1.0 times the blind current and held 75 degrees or more, but at 1 nA and 70 C their small
tails left BLIND 16 to 32 mV above VREF. A w=88 l=8 copy held 72.6 degrees with about 6 pF of gate
on the gate line. A gate capacitor alone would have needed about 32 pF by the two-pole estimate.

A tail copied from X gives the loop a second rest state, with Mp off, the gate line empty and no
tail current. Started there at ss_cold without a floor, Mp's gate fell by only 28 mV in 300 ms.
XMTS, a w=0.42 l=8 device on VBN over the w=2 l=1 diode XMTD, keeps 21 to 397 pA in the tail
(bdi_stab's operating point, commit 4e714df), and the restart bench (project row restart, 1000 ms)
finds the current within 0.1% after 7.7 to 93 ms at the corners and 3.4 to 75 ms at the crossings.
XMTS was first drawn at l=16, and with it the array bench's operating point failed at ss_low_rc and
the pseudo-transient fallback left every column's blind diode 0.70 V below VREF. The same operating
point converged with the floor removed and with XMTS at l=8 or l=4, so l=16 sits too near the
lengths of note 5. Power-up from zero takes the fast path, because the gate capacitor holds Mp's
gate low while the supply ramps, and startup settles at 1163 to 1226 us (1051 to 1164 us before).
The smaller tail at low current raises the loop's offset at 70 C (BLIND 11.9 mV above VREF at 1 nA
at ff_hot, 4.7 mV with the 20 nA tail), which the record of the dark-current range includes. The
mismatch samples of the residual row are new draws since the mirror gained these devices. Over the
same 24 seeds the spread before trim, which the tail moves by hundredths of a percent at most, went
from 5.40 to 6.27% to 4.85 to 6.20%, and the worst residual after trim from 0.493% to 0.697%
(ss_cold, sample 1).

58. The array rows on the logic's own edges
===========================================

The array bench ends SMP's pulse 1 ns before INT rises, and rendi_ctrl registers SMP's fall and
INT's rise on the same clock edge, with one buf_2 on each in the channel and no delay on INT. When
INT closes, DET, held at VCL through the hold, gives its charge (VCL - VREF) x Cdet to SUM while the
signal sample is still opening, so the sample keeps part of a kick that follows VCL's level at that
edge. The bench therefore measures the read-out's dependence on VCL only for SMP open before INT
closes. A run outside the project's benches, with the control pins driven as the logic drives them,
put the 640-column row over its limit at ff_hot. No fix is built. The datasheet states the
condition (section 2) and sets no limit on the reference buffers, and the item stands in the
pending list until a bench takes both edges from one clock edge.

59. The start-up wait at the dark current of 0 C
================================================

The 2048-clock wait was sized on the startup bench at 9.5 nA of blind current. The gate line
charges from the blind current alone, so at the dark current of 0 C, 1.19 nA of blind current, the
subtraction current has not settled when the wait ends, and the frames after a cold power-up carry
unsubtracted dark current until it does. The production trim at 27 C is not affected. No fix is
built, no project bench runs start-up at that current, and the item stands in the pending list.
