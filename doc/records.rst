==========================
RENDI records of long runs
==========================

Some runs of the channel are too long for continuous integration. Each has a make target, and its
figures are recorded here with the run that made them. Every run below simulates the drawn core from
its merged extraction and every other block from its schematic, in ngspice with the PDK's models and
gmin at 1e-15 S. Sections 1 to 6 were run on the cells of the release (commit 0e97c97 and the
commits just after it), before the clamp line, the reset-level sample and the output clamp, and
were not run again on the cells as they stand, except sections 5 and 6, which were. Section 7 was
run on commit 110393b, with the clamp line and before the reset-level sample and the output clamp.

1. Channel from power-up
========================

``make powerup`` runs the whole channel from supplies ramped from 0 V in 10 us, through the
logic's full wait of 2048 clocks, then the trim search, one raw frame and four lit frames
(bench channel_powerup). The search runs the same codes at both corners and ends at code 43, as the
channel bench does from an operating point (CI run: code 43, residual -0.046% at ss_cold and -0.155%
at ff_hot). The CPU times were taken while the machine also ran CI.

=========  =======================  ====  ========  =========  =========  ========  ======
Corner     Search codes             Code  Residual  Untrimmed  Lit step   Power     CPU
=========  =======================  ====  ========  =========  =========  ========  ======
ss_cold    32 48 40 44 42 43 43     43    -0.046%   5.16%      0.003 mV   69.4 uW   2317 s
ff_hot     32 48 40 44 42 43 43     43    -0.154%   5.07%      0.004 mV   91.5 uW   2296 s
=========  =======================  ====  ========  =========  =========  ========  ======

The first trial frame starts 2055.6 us after time zero, so the wait covers the 1.1 ms that the gate
line needs after power-up (startup bench) with margin. The logic's first clocks fall inside the
supply ramp, so the frames of this run sit one clock later than a count from reset release gives.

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
ss_cold    0.016%                9, every one below its steady value
ff_hot     0.009%                9, every one below its steady value
=========  ====================  ==========================================

Before the off cascodes drained into VREF, the same run gave 0.151% (ss_cold) and 0.245% (ff_hot)
on the extracted core (design note 30).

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
was run again on the cells as they stand (commit c08c22e, whose cells are those of commit e3cff4e).
The residual of a dark frame falls by one step a code, from the bench's blind diode at 95% of the
detector's dark current, and the search's 50 us dark frame crosses its reset level between codes 42
and 43 at every corner. The table gives the range and the smallest and largest step with the codes where they
occur. The model does not clip the CTIA's output, so the output figures far from VREF only show the
direction of the decision.

=========  ===================  ====================  ====================  =========  ==========
Corner     Residual, code 0     Residual, code 63     Smallest step         Largest    Best code
                                                                            step
=========  ===================  ====================  ====================  =========  ==========
tt         20.36%               -9.51%                0.473% (31 to 32)     0.475%     43, -0.030%
ss_cold    20.34%               -9.53%                0.472% (45 to 46)     0.478%     43, -0.049%
ff_hot     20.27%               -9.65%                0.463% (31 to 32)     0.478%     43, -0.153%
=========  ===================  ====================  ====================  =========  ==========

Every step lies within 2.5% of 0.475% (half a percent of a blind current at 95% of the dark
current), so the transfer is monotonic and the search cannot skip a code. The picture is in the
datasheet.

6. Residual against temperature
===============================

``make temperature`` runs the model bench's block simulations at eight temperatures from 0 to 70 C
at each corner's process and supply, searches the trim in the model with the 27 C parameters, and
gives that code's residual at every temperature. It was run again on the same cells as section 5. Both detectors hold 10 nA at every temperature
here, so only the channel's own drift remains: the mirror's copy error and the leakage drawn from
DET. The model bench's row trim_temp puts both detectors on their temperature law instead
(datasheet, section 3.3), and section 7 gives the residual over the dark current itself. The leakage
is read at each temperature in the core's DC run (core, CTIA switch and clamp junctions on DET, with
SUBEN low), so its growth enters through the device models' junction currents. It grows from 0.01 pA
at 0 C to 3.6 pA at 70 C, 0.036% of the 10 nA dark current.

=========  ====  ========  ========  ========  ========  ========  ========  ========  ========
Corner     Code  0 C       10 C      20 C      27 C      40 C      50 C      60 C      70 C
=========  ====  ========  ========  ========  ========  ========  ========  ========  ========
tt         43    -0.022%   -0.024%   -0.027%   -0.030%   -0.036%   -0.044%   -0.062%   -0.102%
ss_cold    42    +0.426%   +0.423%   +0.420%   +0.418%   +0.413%   +0.407%   +0.397%   +0.374%
ff_hot     43    -0.003%   -0.006%   -0.008%   -0.011%   -0.020%   -0.035%   -0.073%   -0.153%
=========  ====  ========  ========  ========  ========  ========  ========  ========  ========

The residual moves by at most 0.142% (ff_hot, 27 to 70 C), against the 3% of the specification's
stretch row. At ss_cold the search in the model ends at code 42, the largest code that still
under-subtracts, as the transistor channel's own search does there (channel bench, code 42,
+0.43%). The model takes the comparator as ideal, so these figures carry no decision offset.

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
at its 10 nA value instead, it would give -0.06% and +0.02% at 1 and 300 nA at tt, so the change
over the range is the copy's own (design note 40).

The search ends at code 43 at tt (27 C) and at ss_cold (0 C). At ff_hot (70 C) code 43
over-subtracts by 0.15%, more than the frame's offset of 3.5 mV below VREF makes up, so the model's
search ends at code 42. The model takes the comparator as ideal, and the channel bench's own search
on transistors ended at code 43 at ff_hot in the release run. The table below gives the tt run
(code 43).

============  ==========  ===========
Dark current  Model       Transistors
============  ==========  ===========
1.00 nA       -0.572%     -0.572%
1.46 nA       -0.367%
2.14 nA       -0.188%
3.13 nA       -0.131%
4.58 nA       -0.074%
6.69 nA       -0.048%
9.79 nA       -0.031%
10.0 nA       -0.030%     -0.030%
14.3 nA       -0.013%
20.9 nA       +0.005%
30.6 nA       +0.033%
44.8 nA       +0.061%
65.5 nA       +0.113%
95.9 nA       +0.175%
140 nA        +0.340%
205 nA        +0.538%
300 nA        +1.037%     +1.037%
============  ==========  ===========

The table below gives the ss_cold run (code 43).

============  ==========  ===========
Dark current  Model       Transistors
============  ==========  ===========
1.00 nA       -0.138%     -0.138%
1.46 nA       -0.120%
2.14 nA       -0.103%
3.13 nA       -0.090%
4.58 nA       -0.078%
6.69 nA       -0.064%
9.79 nA       -0.050%
10.0 nA       -0.049%     -0.049%
14.3 nA       -0.031%
20.9 nA       -0.009%
30.6 nA       +0.026%
44.8 nA       +0.062%
65.5 nA       +0.135%
95.9 nA       +0.223%
140 nA        +0.475%
205 nA        +0.783%
300 nA        +1.583%     +1.583%
============  ==========  ===========

The table below gives the ff_hot run (code 42).

============  ==========  ===========
Dark current  Model       Transistors
============  ==========  ===========
1.00 nA       -2.231%     -2.231%
1.46 nA       -1.602%
2.14 nA       -1.036%
3.13 nA       -0.616%
4.58 nA       -0.213%
6.69 nA       +0.069%
9.79 nA       +0.311%
10.0 nA       +0.324%     +0.324%
14.3 nA       +0.404%
20.9 nA       +0.480%
30.6 nA       +0.513%
44.8 nA       +0.544%
65.5 nA       +0.586%
95.9 nA       +0.633%
140 nA        +0.746%
205 nA        +0.880%
300 nA        +1.204%     +1.204%
============  ==========  ===========

The residual stays within 2% of the dark current from 1 to 300 nA at tt and ss_cold, at most
1.04% and 1.58% at 300 nA. At ff_hot it stays within 2% from about 1.15 nA up and reaches -2.23%
at 1 nA. The copy falls short at high currents, where the cascodes pull the unit drains below
saturation, and at 70 C it grows at low currents, where M1 runs short of saturation (design note
40). Leakage drawn from DET is at most 11 pA (ff_hot, 300 nA). The run on commit 110393b took 64 s
on two jobs (94 s of CPU) for the three corners.
