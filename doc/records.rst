=========================
RENDI records of long runs
=========================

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

=========  =======  =======  =======  ========  =================  ==================  =====  ========
Corner     Samples  Mean     Sigma    Worst     Mean + 3 sigma of  Before trim         Codes  Failures
                                                the magnitude      (mean, sigma, span)
=========  =======  =======  =======  ========  =================  ==================  =====  ========
tt         32       0.095%   0.234%   0.514%    0.606%             5.14%, 0.38%,       41-45  none
                                                                   4.45 to 5.90%
ss_cold    32       0.056%   0.239%   0.514%    0.588%             5.11%, 0.40%,       41-45  none
                                                                   4.38 to 5.90%
=========  =======  =======  =======  ========  =================  ==================  =====  ========

The 64 runs took 5148 s on 4 cores (19,576 s of CPU, while the machine also ran CI for part of the
time). The largest residual, 0.514%, is in sample 8 at both corners. The codes found, 41 to 45,
stay well inside the trim range of 0 to 63.
