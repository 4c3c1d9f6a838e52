==========================
RENDI records of long runs
==========================

Some runs of the channel are too long for continuous integration. Each has a make target, and its
figures are recorded here with the run that made them. Every run below simulates the drawn core from
its merged extraction and every other block from its schematic, in ngspice with the PDK's models and
gmin at 1e-15 S. Sections 3 and 4 were run on the cells of the release (commit 0e97c97 and the
commits just after it), before the clamp line, the reset-level sample and the output clamp, and
were not run again. Sections 1, 2, 5, 6 and 7 were run on commit 24eea65, with the core's output
cascodes, the output clamp's level from VCL, the hold clamps on HOLDB and the blind-diode
amplifier's tail copied from the gate line. Their run times were taken while other runs of the
same commit shared the machine.

1. Channel from power-up
========================

``make powerup`` runs the whole channel from supplies ramped from 0 V in 10 us, through the
logic's full wait of 2048 clocks, then the trim search, one raw frame and six lit frames
(bench channel_powerup). The search runs the same codes at both corners and ends at code 43, as the
channel bench does from an operating point (CI run: code 43, residual +0.053% at ss_cold and -0.118%
at ff_hot).

=========  =======================  ====  ========  =========  =========  ========
Corner     Search codes             Code  Residual  Untrimmed  Lit step   Power
=========  =======================  ====  ========  =========  =========  ========
ss_cold    32 48 40 44 42 43 43     43    +0.053%   5.64%      0.029 mV   73.0 uW
ff_hot     32 48 40 44 42 43 43     43    -0.117%   5.56%      0.036 mV   95.9 uW
=========  =======================  ====  ========  =========  =========  ========

The first trial frame's RST rises 2052.5 us after time zero, so the wait covers the 1.2 ms that the
gate line needs after power-up at 10 nA (startup bench, 1163 to 1226 us) with margin. The logic's
first clocks fall inside the supply ramp, so the frames of this run sit one clock later than a count
from reset release gives. The run took 40 s on two jobs (74 s of CPU). On the release's cells the
same run gave the same codes, residuals of -0.046% and -0.154% and lit steps of 0.003 and 0.004 mV.

2. Steering
===========

``make steering`` runs three dark channels side by side (bench steering). The first runs the
logic's frames with the code alternating between 31 and 32, so every bit moves at each step, and
SUBEN low for one frame in four, with the 20-clock RST that follows it. The other two hold codes 31
and 32 with SUBEN high and give each code's steady residual over the same windows. The table gives
the worst difference over the nine dark frames of three cycles.

=========  ====================  ==========================================
Corner     Worst frame error     Frames
=========  ====================  ==========================================
ss_cold    0.0067%               9, every one below its steady value
ff_hot     0.0099%               9, six above and three below their steady values
=========  ====================  ==========================================

The run on commit 24eea65 took 58 s on two jobs (103 s of CPU), and on commit 1ad2a86, with the
amplifier's fixed tail, it gave 0.0067% and 0.0098%. The on and off drains (ON and DUMP) sit one
output cascode's gate voltage below VREF, 66 to 81 mV apart at code 43, and on the release's
cells, with both drains near 1.15 V, the same run gave 0.016% and 0.009%. Before the off
cascodes drained into VREF it gave 0.151% (ss_cold) and 0.245% (ff_hot) on the extracted core
(design note 30).

3. Lit frames after a raw frame
===============================

``make lag`` runs the channel bench with lit frames for 200 us after the raw frame. Every lit frame
at ss_cold swings 425.57 to 425.58 mV and every one at ff_hot 553.87 to 553.89 mV, so the first lit
frame after the raw frame is within 0.006 mV (ss_cold) and 0.011 mV (ff_hot) of the frames 200 us
later. The trim search ended at code 43 in both runs, with residuals of -0.046% and -0.155%.

4. Mismatch
===========

``make mismatch`` runs the channel with its own trim search over 32 fixed-seed mismatch samples at
tt and at ss_cold, four times as many as the residual row in CI, and ``rendi.mismatch`` reads every
sample's figures. The table gives the signed residual after trim (positive when the channel
under-subtracts), the mean plus three sigma of its magnitude, and the signed dark-current error
before trim at code 32. A sample counts as failed when it gives no residual or one over 2%.

=========  =======  =======  =======  ========  =================  ====================  =====  ========
Corner     Samples  Mean     Sigma    Worst     Mean + 3 sigma of  Before trim           Codes  Failures
                                                the magnitude      (mean, sigma, span)
=========  =======  =======  =======  ========  =================  ====================  =====  ========
tt         32       0.095%   0.234%   0.514%    0.606%             5.14%, 0.38%,         41-45  none
                                                                   4.45 to 5.90%
ss_cold    32       0.056%   0.239%   0.514%    0.588%             5.11%, 0.40%,         41-45  none
                                                                   4.38 to 5.90%
=========  =======  =======  =======  ========  =================  ====================  =====  ========

The 64 runs took 5148 s on 4 cores (19,576 s of CPU, while the machine also ran CI for part of the
time). The largest residual, 0.514%, is in sample 8 at both corners. The codes found, 41 to 45,
stay well inside the trim range of 0 to 63.

5. Transfer over the 64 codes
=============================

``make transfer`` runs the model bench's block simulations at each corner (the drawn core from its
merged extraction, every other block from its schematic) and then the model over every code. It
was run again on commit 24eea65. The residual of a dark frame falls by one step a code, from the
bench's blind diode at 95% of the detector's dark current, and the search's 50 us dark frame
crosses its reset level between codes 43 and 44 at every corner. The table gives the range and the
smallest and largest step with the codes where they occur. The model does not clip the CTIA's
output, so the output figures far from VREF only show the direction of the decision.

=========  ===================  ====================  ====================  ====================  ==========
Corner     Residual, code 0     Residual, code 63     Smallest step         Largest step          Best code
=========  ===================  ====================  ====================  ====================  ==========
tt         20.42%               -9.42%                0.472% (31 to 32)     0.475% (42 to 43)     43, +0.052%
ss_cold    20.41%               -9.42%                0.471% (25 to 26)     0.478% (31 to 32)     43, +0.049%
ff_hot     20.32%               -9.57%                0.463% (31 to 32)     0.477% (0 to 1)       43, -0.082%
=========  ===================  ====================  ====================  ====================  ==========

Every step lies within 2.6% of 0.475% (half a percent of a blind current at 95% of the dark
current), so the transfer is monotonic and the search cannot skip a code. The run took 19 s on
three jobs. The picture is in the datasheet.

6. Residual against temperature
===============================

``make temperature`` runs the model bench's block simulations at eight temperatures from 0 to 70 C
at each corner's process and supply, searches the trim in the model with the 27 C parameters, and
gives that code's residual at every temperature. It was run again on commit 24eea65, as section 5.
Both detectors hold 10 nA at every temperature here, so only the channel's own drift remains: the
mirror's copy error and the leakage drawn from DET. The model bench's row trim_temp puts both
detectors on their temperature law instead (datasheet, section 3.3), and section 7 gives the
residual over the dark current itself. The leakage is read at each temperature in the core's DC
run (core, CTIA switch and clamp junctions on DET, with SUBEN low), so its growth enters through the
device models' junction currents. It grows from 0.01 pA at 0 C to 4.1 pA at 70 C, 0.041% of the
10 nA dark current.

=========  ====  ========  ========  ========  ========  ========  ========  ========  ========
Corner     Code  0 C       10 C      20 C      27 C      40 C      50 C      60 C      70 C
=========  ====  ========  ========  ========  ========  ========  ========  ========  ========
tt         43    +0.074%   +0.066%   +0.057%   +0.051%   +0.039%   +0.026%   +0.003%   -0.045%
ss_cold    43    +0.049%   +0.039%   +0.030%   +0.024%   +0.011%   0.000%    -0.017%   -0.048%
ff_hot     43    +0.097%   +0.089%   +0.082%   +0.076%   +0.063%   +0.044%   +0.003%   -0.082%
=========  ====  ========  ========  ========  ========  ========  ========  ========  ========

The residual moves by at most 0.158% (ff_hot, 27 to 70 C), against the 3% of the specification's
stretch row. The search in the model ends at code 43 at every corner, as the transistor channel's
own search does (channel bench). The model takes the comparator as ideal, so these figures carry no
decision offset. The run took 2.1 minutes on three jobs (6.0 minutes of CPU).

7. Residual over the dark-current range
=======================================

A detector's dark current doubles about every 9 C, so a channel trimmed at 10 nA at 27 C meets dark
currents from about 1 nA to about 300 nA over the temperature range. ``make dark-range`` (bench
dark_range of ``runs/model.toml``) runs the model bench's block simulations at each corner's own
process, supply and temperature with both detectors at 10 nA and searches the trim in the model. At
the code found, the drawn core from its merged extraction and the bias, mirror and CTIA from their
schematics run at DC at nine dark currents from 1 to 300 nA (1, 2, 5, 10, 20, 50, 100, 200 and 300
nA), the blind diode 5% below the detector at each. DET is held at VREF by a source that reads its
current, and the CTIA sits on DET in reset with INT open, so its junctions leak into DET as they do
in a frame. The transistors' residual is the current left on DET at the code, as a share of the
current left with SUBEN low. A 50 us trim frame at 300 nA would clip, so no frame is run.

The model takes the detector, blind and leakage currents and the mirror error of the code found
from these runs, interpolated in log current, and every other parameter from the 10 nA block runs.
Its mirror error is the transistors' own at every run, so it meets the transistors at 1, 10 and
300 nA exactly, and between the runs it follows the copy's accuracy. The model gives the residual
at 16 dark currents spaced by equal ratios from 1 to 300 nA and at 10 nA. With the mirror error held
at its 10 nA value instead, it would give +0.08% and 0.00% at 1 and 300 nA at tt, so the change
over the range is the copy's own (design note 40).

The search ends at code 43 at every corner. The tables below give the runs on commit 24eea65, first
at tt.

============  ==========  ===========
Dark current  Model       Transistors
============  ==========  ===========
1.00 nA       -0.449%     -0.449%
1.46 nA       -0.249%
2.14 nA       -0.075%
3.13 nA       -0.026%
4.58 nA       +0.024%
6.69 nA       +0.042%
9.79 nA       +0.051%
10.0 nA       +0.052%     +0.052%
14.3 nA       +0.061%
20.9 nA       +0.074%
30.6 nA       +0.102%
44.8 nA       +0.131%
65.5 nA       +0.199%
95.9 nA       +0.282%
140 nA        +0.509%
205 nA        +0.779%
300 nA        +1.408%     +1.408%
============  ==========  ===========

The table below gives the ss_cold run (code 43).

============  ==========  ===========
Dark current  Model       Transistors
============  ==========  ===========
1.00 nA       -0.013%     -0.013%
1.46 nA       +0.001%
2.14 nA       +0.014%
3.13 nA       +0.022%
4.58 nA       +0.029%
6.69 nA       +0.039%
9.79 nA       +0.048%
10.0 nA       +0.049%     +0.049%
14.3 nA       +0.066%
20.9 nA       +0.089%
30.6 nA       +0.137%
44.8 nA       +0.185%
65.5 nA       +0.295%
95.9 nA       +0.431%
140 nA        +0.802%
205 nA        +1.245%
300 nA        +2.278%     +2.278%
============  ==========  ===========

The table below gives the ff_hot run (code 43).

============  ==========  ===========
Dark current  Model       Transistors
============  ==========  ===========
1.00 nA       -2.499%     -2.499%
1.46 nA       -1.901%
2.14 nA       -1.367%
3.13 nA       -0.966%
4.58 nA       -0.584%
6.69 nA       -0.319%
9.79 nA       -0.094%
10.0 nA       -0.082%     -0.082%
14.3 nA       -0.015%
20.9 nA       +0.047%
30.6 nA       +0.070%
44.8 nA       +0.092%
65.5 nA       +0.135%
95.9 nA       +0.187%
140 nA        +0.328%
205 nA        +0.497%
300 nA        +0.891%     +0.891%
============  ==========  ===========

The residual stays within 2% of the dark current from 1 to 300 nA at tt, at most +1.41% at 300 nA.
At ss_cold it stays within 2% up to about 270 nA and reaches +2.28% at 300 nA, and at ff_hot it
stays within 2% from about 1.4 nA up and reaches -2.50% at 1 nA. No row covers these currents,
because every row of the specification is set at 10 nA. The causes are those of design note 40.
At 300 nA and 0 C the cascode line, biased for about 10 nA, leaves the unit drains below saturation
(DS at 57 mV and DM at 67 mV), so the copy follows their difference. The output cascodes lowered ON
to 0.47 V there, from about 0.85 V behind RF, which cut the on cascodes' barrier lowering that Mc1's
extra width offsets, and the difference grew from 7 to 10 mV (operating points of the record's 300
nA run on commit 1ad2a86). At 1 nA and 70 C M1 runs short of saturation as before. On commit
1ad2a86, with the blind-diode amplifier's fixed 20 nA tail, the same run gave +1.49%, +2.36% and
-2.75% at the three ends, and on the cells before the output cascodes (commit 110393b) +1.04%,
+1.58% and -2.23%. The tail that follows the blind current leaves BLIND 11.9 mV above VREF at 1 nA
and 70 C instead of 4.7 mV (design note 57). Through the bench model's shunt that lowers the blind
current there by about 0.24%, and the 1 nA end at ff_hot moved by 0.25%. The run on commit 24eea65
took 36 s on two jobs (58 s of CPU) for the three corners.
