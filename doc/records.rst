==========================
RENDI records of long runs
==========================

Some runs of the channel are too long for continuous integration. Each has a make target, and its
figures are recorded here with the run that made them. Every run below simulates the drawn core from
its merged extraction and every other block from its schematic, in ngspice with the PDK's models and
gmin at 1e-15 S, on the cells as they stand in this release.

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
merged extraction, every other block from its schematic) and then the model over every code. The
residual of a dark frame falls by one step a code, from the bench's blind diode at 95% of the
detector's dark current, and the search's 50 us dark frame crosses VREF between codes 42 and 43 at
every corner. The table gives the range and the smallest and largest step with the codes where they
occur. The model does not clip the CTIA's output, so the output figures far from VREF only show the
direction of the decision.

=========  ===================  ====================  ====================  =========  ==========
Corner     Residual, code 0     Residual, code 63     Smallest step         Largest    Best code
                                                                            step
=========  ===================  ====================  ====================  =========  ==========
tt         20.36%               -9.51%                0.473% (31 to 32)     0.475%     43, -0.030%
ss_cold    20.34%               -9.53%                0.472% (25 to 26)     0.478%     43, -0.049%
ff_hot     20.26%               -9.65%                0.463% (31 to 32)     0.478%     43, -0.154%
=========  ===================  ====================  ====================  =========  ==========

Every step lies within 2.5% of 0.475% (half a percent of a blind current at 95% of the dark
current), so the transfer is monotonic and the search cannot skip a code. The picture is in the
datasheet.

6. Residual against temperature
===============================

``make temperature`` runs the model bench's block simulations at eight temperatures from 0 to 70 C
at each corner's process and supply, searches the trim in the model with the 27 C parameters, and
gives that code's residual at every temperature. The blind diode and the detector are the same
bench model, so the dark current itself moves alike in both and only the channel's own drift
remains: the mirror's copy error and the leakage drawn from DET. The leakage is read at each
temperature in the core's DC run (core, CTIA switch and clamp junctions on DET, with SUBEN low), so
its growth enters through the device models' junction currents. It grows from 0.01 pA at 0 C to
3.6 pA at 70 C, 0.036% of the 10 nA dark current.

=========  ====  ========  ========  ========  ========  ========  ========  ========  ========
Corner     Code  0 C       10 C      20 C      27 C      40 C      50 C      60 C      70 C
=========  ====  ========  ========  ========  ========  ========  ========  ========  ========
tt         43    -0.022%   -0.025%   -0.027%   -0.030%   -0.036%   -0.045%   -0.063%   -0.104%
ss_cold    43    -0.049%   -0.052%   -0.055%   -0.057%   -0.062%   -0.069%   -0.080%   -0.103%
ff_hot     43    -0.003%   -0.006%   -0.009%   -0.011%   -0.020%   -0.036%   -0.073%   -0.154%
=========  ====  ========  ========  ========  ========  ========  ========  ========  ========

The residual moves by at most 0.143% (ff_hot, 27 to 70 C), against the 3% of the specification's
stretch row. The model takes the comparator as ideal, so these figures carry no decision offset.
