=====================
RENDI design review
=====================

The channel plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand. A second reading of the plan and the specification added one case on the
trim code, a review of the first cut on transistors added the cases of section 2, a review of
the release added those of section 3, and a review of the array repairs those of section 4. The
tables
keep each finding with its failing case, its severity, the fix and the test or run that covers it.
Figures come from simulations at the corners named, on the schematic unless they say that the core
was extracted.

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
       0.45 V and to 1.15 V, at every corner. The first cut held within 0.56 mV at ss_cold, against
       the project row held_error of 0.5 mV; that miss is C5 in section 2 and is closed.
       Covered.
   * - R2
     - Switching a trim group by its cascode gate collapsed the unit drains and disturbed the gate
       line for about one trim frame; an "off" group still conducted at ff_hot.
     - blocks residual and the model after a raw frame
     - Steer, never stop: MS and every trim group have an on cascode into DET and an off cascode
       into VDD with complementary gates at VCK and 0 V. Codes and SUBEN change one clock into RST.
     - steer (project row steer_off) on the extracted core: with SUBEN low the current left on DET
       is at most 0.038% of the blind current (ff_hot). The dark-only variant with alternating
       codes and the first lit frame after a raw frame are C3 in section 2. Covered.
   * - R3
     - RF between the gate line and the output gates could not filter edges made behind it.
     - contradiction
     - RF sits in series between the on-cascode drains and DET. Its effect on noise is shown by a run
       with and without it.
     - noise at tt: 748.5 uV with RF (1 Mohm) and 744.3 uV with RF shorted (w=5.73 l=0.5, a run of
       a patched copy outside CI), so RF neither helps nor hurts the noise. RF was later removed,
       when the output cascode XMON took its place between the on drains and DET (design note 52).
       Covered.
   * - R4
     - After power-up the blind diode alone charges the gate line, and a search started at once
       ended at code 63.
     - blocks the main function after power-up
     - rendi_ctrl holds RST and INT asserted, SUBEN high and the code for 2048 clocks after reset.
     - startup (project row, 9.5 nA of blind current): the subtraction current is within 0.1% of
       its operating point after 1199 us at tt, 1226 us at ss_cold and 1163 us at ff_hot. The
       logic's testbench checks that no SMP or CMPCLK occurs in the wait. One channel run from
       power-up through the whole wait at ss_cold and ff_hot is in the record of long runs.
       Covered for the search at 27 C. At the dark current of 0 C the wait ends before the
       subtraction current settles (datasheet, section 3.1).
   * - R5
     - The blind-diode loop had no dominant pole and crossed near 5 MHz with under 1 degree.
     - blocks bdi_pm
     - A 4 pF MIM on the Mp gate (design note 6), and a tail that follows the blind current
       (design note 57).
     - bdi_stab at every corner with the blind diode at 0.5, 1 and 2 pF, at 9.5 nA and on its
       temperature law: 73.5 to 86.7 degrees.
       bdi_step (project row, 5%): a 1% step of the blind current up and down at 0.5, 1 and 2 pF
       shows no overshoot at any corner. Covered.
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
     - Known-answer test (1.3 pF, 200 fF, 300 K gives 367 uV). noise at every corner on the
       extracted core, with each source counted once (C6): 618 to 832 uV, printed as unmet with its
       figure. Covered.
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
       cores. Repeated with the core extracted as C2 in section 2. Covered.
   * - S1
     - The production trim code is lost at every reset and can't be loaded back, so a channel
       power-cycled in the field runs code 32 and leaves about 5% of the dark current.
     - breaks the production trim procedure
     - rendi_ctrl shows the code in use on trim[5:0] and loads a stored code from code_in on a
       rising edge of load, during the start-up wait or at the next RST.
     - The logic testbench (project rows ctrl_cases and ctrl_reset) reads the code after a search,
       resets, loads it back and checks the frames after it. Covered; the same case is required of
       the logic bench around the model.

2. Review of the first cut
==========================

The first cut was reviewed on its netlists and its CI waveforms at every corner, with the core also
rewritten one device a unit and a finger as an extraction writes it. The table keeps each finding
and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - C1
     - ngspice's gmin (1e-12 S) across every junction put 133.5 pA on DET at tt with SUBEN low once
       the core was written a unit a device, and read the copy 1% high.
     - blocks sign-off of the extracted core
     - gmin lowered to 1e-15 S in the [spice] options of both sign-off configurations (design
       note 23).
     - Drawn core, flat extraction, copy at codes 0, 32 and 63 (core_copy): worst 1.24, 1.13 and
       1.64% at tt, ss_cold and ff_hot with the default gmin, 0.057, 0.072 and 0.147% with it
       lowered (row core_copy, 1%). steer on the merged extraction: 8.09 to 0.051 pA at tt,
       11.6 to 3.6 pA at ff_hot, 0.010 pA at ss_cold lowered. Covered.
   * - C2
     - One device a unit and a finger costs 5.2 times the CPU a time point.
     - blocks CI's 30-minute aim
     - The channel's benches simulate the project's own merged extraction: each group's units one
       device with m and mult equal to the count, each cascode's fingers one device with nf, every
       wiring capacitor kept (965 devices into 32, 220 capacitors).
     - One channel run at tt on the merged and on the schematic core side by side: 254.5 and
       241.0 s of CPU (ratio 1.06). signoff accepts it as matching the schematic with Magic's
       capacitance. The whole CI time is given in the README. Covered.
   * - C3
     - The first lit frame after a raw frame was 3.1 to 3.9 mV off the later ones.
     - breaks R2's test, frames after calibration
     - RST held 20 clocks after a frame with SUBEN low, the cascode line at 1.36 uA so VCK
       recovers inside RST, a clamp of DET to VREF while INT is open, which removed a lag of the
       lit frames through the core's drains, and the off cascodes drained into VREF (design notes
       21, 24, 25 and 30).
     - Project row raw_recovery (0.2 mV) on the channel bench, extracted core, every corner. Lit
       frames for 200 us after the raw frame (``make lag``): within 0.011 mV. Steering variant
       (``make steering``, code alternating 31 and 32 with SUBEN low one frame in four, ss_cold
       and ff_hot): every frame within 0.016% of its code's steady residual. Covered.
   * - C4
     - The comparator's offset sigma near 6 mV overran the decision budget, and a search ended
       over-subtracting with its residual printed as a magnitude.
     - degrades the residual's 3-sigma margin
     - Comparator input pair w=16 l=1, latch nfets w=2 l=0.5, a 3 uA stacked tail; hold buffer
       with larger pairs (design notes 28 and 29). The channel prints residual_signed_pct beside
       residual_pct.
     - cmp bench (buffer, bus and comparator, threshold by binary search, 16 samples): path sigma
       4.7 mV before, 1.5 to 1.6 mV after at tt and ss_cold, worst 4.31 mV (project row
       cmp_offset, 6 mV). Covered.
   * - C5
     - held_error 0.557 mV at ss_cold.
     - own row unmet
     - The cause was the hold buffer starving while it slewed the bus (design note 29).
     - ctia_lin: 0.008 to 0.033 mV at tt, ss_cold and ff_hot. Covered.
   * - C6
     - The noise estimate counted the OTA's noise at the frame start twice.
     - stretch figure overstated
     - The noise analysis is split device by device. Currents into the cell node are integrated
       over the 1 us frame and every other source is sampled once at its end (design note 22).
     - Known-answer tests of the split and of the sampled term. noise bench at every corner in CI:
       618 to 832 uV with the frame of 1 us, so the stretch row stays unmet. Covered.
   * - C7
     - Crossings had been run for the mirror, core and CTIA only, and the comparator had no bench.
     - corners not closed
     - Crossing configuration outside the sign-off folder with four corners, and a comparator bench.
     - ``make crossings`` on every block's shortest benches and the whole channel at ss_hot, recorded
       in the crossing record. Covered.
   * - C8
     - The residual's spread was known from 8 samples a corner.
     - 3-sigma margin unknown
     - ``make mismatch`` runs the channel with its search over 32 fixed-seed samples at tt and
       ss_cold and prints the statistics.
     - Record of long runs: signed residual mean 0.095% and 0.056%, sigma 0.234% and 0.239%,
       worst 0.514%, mean plus three sigma of the magnitude 0.606% and 0.588% at tt and ss_cold,
       no sample failed. Covered.
   * - M1
     - The integrator's gain fitted to the ramp's slope misses a term of the held value that grows
       with the photocurrent. Held value minus start level minus slope times 1 us was -2.22, -2.40
       and -4.65 mV at 0, 10 and 110 nA at tt, so a model built on the slope and on offsets taken
       in the dark would miss the transistors by 2.1 to 2.6 mV at 100 nA.
     - blocks the model row (2 mV)
     - The model takes its gain from the static CTO of two 1 us frames at 0 and 100 nA, each after
       a frame at the other current, and its INT offset from the same frames. The S&H pedestal and
       the buffer's offset are taken from the same frames as a level and a slope.
     - model bench (``signoff sim signoff/rendi.toml model``, extracted core, schematic other
       blocks), 11 photocurrents from 0 to 100 nA in shuffled order at code 43: the model misses the
       transistors by at most 0.10, 0.049 and 0.215 mV at tt, ss_cold and ff_hot. Covered.

3. Review of the release
========================

The release was reviewed on its cells, benches, logic and merged extraction, with the channel run
at tt on the extracted core and a bright-frame deck of the reviewer's own. The findings concern the
channel in an array, which CI, running one column alone, could not show. The table keeps each
finding with the run that now covers it. Figures come from ``signoff sim`` of the bench named at
tt, ss_cold and ff_hot, with the core from its merged extraction and every other block from its
schematic, on the commit named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - D1
     - A 3 uA frame drove CTO to the rail and DET 0.32 V above VDD, and the next frame held 1.0 mV
       off at tt.
     - a bright scene corrupts the next frame and forward-biases the detector
     - An output clamp across Cint (XCL, from SUM to CTO through a switch that opens with INT), whose
       gate sits one diode above a 0.25 V level, keeps the integrator in its loop. The DET clamp is
       eight times wider for the bright current. The detector bench model has its forward diode
       (design notes 33 to 37 and 51).
     - Bright bench (frames of 100 nA, one of 3 uA, the read-out of the next frame against the
       frame before, project row bright, 0.2 mV) on commit e3cff4e: 0.118, 0.036 and 0.190 mV, with
       DET at most 94, 84 and 115 mV above VREF in the bright frame. The planted fault (the clamp's
       diode on VSS) reads 0.92, 3.33 and 0.72 mV. The OTA sinks the bright current only with its
       pair unbalanced, so SUM and DET still rise by that much, and the core's drains carry part of
       it into the next frame. Covered, with 0.01 mV of margin at ff_hot.
   * - D2
     - While INT was open the DET clamp and the off cascodes sent signal current into VREF, the
       integrators' shared reference, 64 uA for an array of 640 columns at 100 nA.
     - banding common to every column of an array
     - A clamp line VCL at VREF's level from its own buffer takes the DET clamp and the off
       cascodes' drains, so VREF feeds gates only.
     - Array bench (VREF and VCL each 10 ohm and 100 pF carrying 640 times the channel's current,
       against the same channel alone, project row array_lines, 0.05 mV) on commit e3cff4e: 0.0051,
       0.027 and 0.0068 mV. The planted fault (the clamp back on VREF) reads 1.45, 1.44 and
       1.49 mV. Covered.
   * - D3
     - The planned reset-level sample alone makes the noise worse, and the noise bench ran with SMP
       closed at INT opening.
     - stretch row out of reach by the planned route
     - The bench runs in the frame's own switch states and prints every device's share of every
       term. Three attempts were made and recorded: the CTIA's amplifier term, a reset-level sample
       as built, and a reset-level sample held after the reset switch (RENDI output noise record,
       sections 5 to 8).
     - noise bench on commit f00667f: 871, 741 and 1056 uV, against 400 uV. The INT switch's own
       partition fills the amplifier term's budget alone, and a reset-level sample that holds the
       reset term bends the ramp past the INL row. The stretch row stands unmet in the pending
       list with its analysis.
   * - D4
     - The core is 190.8 by 147.8 um and fits no column pitch.
     - the channel cannot tile an array
     - Every block drawn within the 50 um pitch, the core as a tall array of two unit columns.
     - Open, with each cell in the pending list. The next step draws the CTIA, the samples, the
       followers and the comparator at the pitch, each layout script printing its width, and the
       step after it the mirror, the bias and the core, with two channels side by side clean in
       DRC.
   * - D5
     - The trim-at-27-C figure held the dark current at 10 nA at every temperature.
     - the stretch row's figure missed the detector's own law
     - The detector bench model doubles its dark current every 9 C about 27 C, in both detectors
       alike. The model bench takes its parameters at 0, 27 and 70 C on that law.
     - Model bench on commit e3cff4e, row trim_temp (3%): 0.81, 1.57 and 0.62%. ``make dark-range``
       (records of long runs, section 7): residual at the code found at 10 nA from 1 to 300 nA,
       within 2% everywhere but at 1 nA at ff_hot (-2.23%), which no row covers. Covered.
   * - D6
     - The co-simulated logic's 100 ns tick moved INT's fall by up to 17 ns.
     - none of the rows, which compare within one frame length
     - With the logic's clock now a digital source the edges arrive up to 90 ns late (design notes 44
       and 45). Frames are measured by their own edges, and lit frames are carried to 1 us along
       their ramp's own slope (design note 43).
     - Channel bench, row raw_recovery: 0.00003, 0.015 and 0.0065 mV on commit e3cff4e. Covered.

4. Review of the array repairs
==============================

The clamp line, the output clamp, the reset-level sample and the detector's temperature law were
reviewed on their cells and benches, with the array bench run again at tt on other scenes and line
sources. Two findings concern the columns of an array together, which the lone-column benches could
not show. Figures come from ``signoff sim`` of the bench named at tt, ss_cold and ff_hot on commit
1ad2a86, with the core from its merged extraction and every other block from its schematic, and
from the crossing runs of the same commit (crossing record, section 9).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - E1
     - A column's read-out remembered VCL's level during the previous hold at 6 to 7 uV per mV,
       through the core's unit drains behind the on and off cascodes. On lines of 1 kohm the array
       row read 0.36 to 0.39 mV.
     - the read-out of every column depends on the whole array's photocurrent
     - A second cascode on each of the core's drain nodes, XMON into DET and XMOF into VCL, with
       their gates on VREF, and RF removed (design note 52). The datasheet sets no limit on the
       reference buffers' source resistance, because the array rows are measured with SMP open
       before INT closes, which the logic's own edges do not give (datasheet, section 2).
     - Array bench, VCL offset by +20 and -20 mV in one hold (project row vcl_memory, 0.5 uV/mV):
       0.072, 0.068 and 0.073 uV/mV, at most 0.089 uV/mV at the crossings. The memory is covered.
       The line-impedance requirement is open in the pending list (finding F2).
   * - E2
     - A bright band: all 640 columns at 3 uA in one frame lifted VCL by 19 mV, and the next frame
       read 0.225 mV off at tt.
     - a hot band across the scene corrupts the next frame of every column
     - The fix of E1. The hold clamps close only once INT has opened (design note 55).
     - Array bench, every column at 3 uA in frame 3 on the shared 10 ohm, 100 pF lines (project row
       bright_band, 0.2 mV): 0.017, 0.050 and 0.050 mV, at most 0.071 mV at the crossings. Covered.
   * - E3
     - The output clamp's level came from 1 uA in a 250 kohm res_high_po, and at ff_high_rc the INL
       read 1.42%.
     - the INL row fails at a crossing that the ranges allow
     - XCD still copies XCL's threshold, and the level comes from a divider of VCL in two
       res_high_po, so it follows neither the resistors' corner nor the supply (design note 53).
     - ctia_lin at the four crossings: INL 0.020 to 0.141% (0.5%). At the corners 0.026, 0.0098 and
       0.094%. The crossing row has left the pending list. Covered.
   * - E4
     - The bright row read 0.190 mV at ff_hot against 0.2 mV on the lone column.
     - no margin on a row that the array adds to
     - The core's drains no longer follow DET (E1), and the clamp's switch node is held at VCL in
       hold (design note 54).
     - Bright bench (project row bright, 0.2 mV; at most 0.1 mV asked of the lone column): 0.020,
       0.048 and 0.056 mV, at most 0.064 mV at the crossings. Covered.
   * - E5
     - The noise record blamed the INT switch's partition and the reset-level sample's bend, but the
       current, sample, reset-sample, hold and buffer terms alone already add to 407, 366 and 463
       uV at tt, ss_cold and ff_hot.
     - stretch row only, with a wrong reason on record
     - The reason is restated term by term in the noise record (section 8) and the pending list. A
       frame that integrates between two samples with INT closed is estimated with the channel's
       modes.
     - Noise bench on commit 1ad2a86: 867, 735 and 1054 uV. The five unworked terms add to 407,
       366 and 463 uV. The two-sample frame is not estimated yet. Reason restated.
   * - E6
     - ctia_stab checked the loop with CTO at 1.15 V only, never at the swing's end or with the
       output clamp conducting.
     - a loop that rings at the swing's end or while clamping would go unseen
     - Two more states: integration with CTO at 0.45 V, and integration with the clamp carrying a
       3 uA photocurrent.
     - ctia_stab (row ctia_pm, 60 degrees): 86.2 to 87.1 degrees at the swing's end and 86.0 to
       90.9 degrees while clamping, at the crossings 86.4 to 90.2 degrees while clamping. A level
       from a divider of VDD left the clamping loop without a unity crossing at ss_cold (design
       note 53). Covered.

The reviewer also saw a lone channel's read-out drift by about 1 mV a frame on 1 kohm, 10 pF lines.
The drift came from the bench, whose operating point had failed and left the blind-diode loop
unsettled (design note 56), not from the channel. The bench now converges on those lines, and a
lone channel's frames 1 to 4 agree within 0.030 mV there (array bench at tt on 1 kohm and 10 pF,
commit 1ad2a86, outside CI).

5. Later findings
=================

Three findings came after the array repairs. The first came with the blind diode on its temperature
law, the second from the control logic's edges, and the third from the start-up wait at the dark
current of 0 C.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - F1
     - Blind diode on its temperature law, 1.19 nA at ss_cold: 35.6 degrees at 2 pF.
     - blocks bdi_pm
     - Tail copied from the gate line, with a start-up floor (design note 57).
     - bdi_stab law loops and restart row: 73.5 degrees or more. Covered.
   * - F2
     - The array bench ends SMP's pulse 1 ns before INT rises, but rendi_ctrl opens SMP and
       closes INT on one clock edge. On those edges the read-out depends on VCL's level at that
       edge far more, and a run outside the project's benches put the 640-column row over its
       0.05 mV at ff_hot on 10 ohm, 100 pF lines.
     - the array row and the line-impedance requirement hold only on the bench's edges
     - None yet. The datasheet states the condition and withdraws its limits on the reference
       buffers (section 2).
     - Open, in the pending list. No project bench takes both edges from one clock edge yet.
   * - F3
     - At the dark current of 0 C, 1.19 nA of blind current, the subtraction current has not
       settled when the 2048-clock wait ends.
     - frames after a cold power-up carry unsubtracted dark current until it settles, while the
       production trim at 27 C is not affected
     - None yet. The datasheet states it (section 3.1).
     - Open, in the pending list. The startup bench runs at 9.5 nA, and no project bench runs
       start-up at 0 C's current.
