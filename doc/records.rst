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
(bench channel_powerup). The search runs the same codes at both corners as the channel bench, which
starts from an operating point, and ends at code 43.

=========  =======================  ====  ========  =========  =========  ========  ======
Corner     Search codes             Code  Residual  Untrimmed  Lit step   Power     CPU
=========  =======================  ====  ========  =========  =========  ========  ======
ss_cold    32 48 40 44 42 43 43     43    -0.044%   5.16%      0.018 mV   69.4 uW   1192 s
ff_hot     32 48 40 44 42 43 43     43    -0.151%   5.07%      0.032 mV   91.5 uW   1201 s
=========  =======================  ====  ========  =========  =========  ========  ======

The first trial frame starts 2055.6 us after time zero, so the wait covers the 1.1 ms that the gate
line needs after power-up (startup bench) with margin. The logic's first clocks fall inside the
supply ramp, so the frames of this run sit one clock later than a count from reset release gives.
