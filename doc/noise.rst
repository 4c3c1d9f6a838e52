==========================
RENDI output noise record
==========================

1. Design
=========

The output noise of the channel is estimated for the nominal lit frame: 1 us of integration on
10 nA of dark current, code 42, the detector's own shot noise left out. In a frame RST is closed for
2 us with INT closed, and SMR samples the reset level in its last clock. SMR opens a gate delay
before RST, the CTIA integrates with INT closed and SMP open, INT opens, and one clock later SMP
closes for one clock on the static output. The read-out is the signal sample less the reset-level
sample, each driven onto a line of the column bus by its own follower. ngspice has no periodic noise analysis and its devices
are silent in transient, so the estimate adds terms, each taken from ``.noise`` of the channel in
the switch state in which it is frozen, or from kT/C. Every term is counted once.

The terms are listed below.

==========  ==================  ===========================================================================
Term        Frozen when         Estimate
==========  ==================  ===========================================================================
reset       RST opens           sqrt(k T C_T)/Cint, with C_T and Cint from an AC current into DET
amplifier   INT opens           C_DET(f) v(DET)/Cint, every device but the cell's current sources
current     over the frame      the core's and mirror's devices at CTO, weighed by 4 sin^2(pi f T)
sample      SMP opens           v(HLD) with SMP closed, every device but the sampling switch
reset       SMR opens           v(HLDR) with RST and SMR closed, every device but the sampling switch
sample
hold        SMP and SMR open    k T/C on each hold capacitor, 2 pF scaled with Cint's corner
buffer      on the bus          v(OUT) - v(OUTR) with SMP and SMR open, every device
==========  ==================  ===========================================================================

While INT is closed, DET and SUM are one node held by the CTIA's loop, and the OTA's noise moves
both. When INT opens, the charge on the DET side (the detector, the core's output cascode XMON, the
switches' junctions on DET) leaves with DET, and the rest of the node's charge stays on SUM. In hold
the loop brings SUM back to VREF, so CTO moves by that DET-side charge over Cint. The charge is
C_DET(f) v(DET), where C_DET(f) is the DET side's own capacitance. It is measured with INT open, from
an AC current into DET, as Im(I/V)/omega, because the clamp that holds DET while INT is open only
adds a conductance. C_DET is 1.02 pF, the detector and XMON's drain. Before XMON it was 1.20 pF at
low frequency and fell to 1.01 pF above 100 MHz, where RF isolated the core's drains. Noise slower
than the frame is nearly the same when RST opens and when
INT opens, and the reset takes it out, so the DET density is weighed by 4 sin^2(pi f T) up to
f = 1/(6 T), where that weight reaches 1, and by 1 above. The same weight, with T running to SMP
opening (3 us), is given to the sample term.

A current into DET reaches CTO as the AC current injected there does, so the cell's devices are
read at DET, carried to CTO by the AC run's own transfer and integrated over the frame. The CTIA's
noise on HLD when SMP opens is frozen on the hold capacitor. The sampling switch's own part of it
is the hold term, so the sample term leaves that switch out. The reset term is the passive
estimate of the whole node, and the OTA's own noise in the reset state is not added to it. The
reset-level sample opens on CTO while the loop still holds it, before the reset switch, so it
takes the OTA's noise in the reset state (the reset sample term) but none of the charge that the
reset switch then freezes on SUM.

2. Testbench
============

The noise bench (``benches/noise.sp``, post ``rendi.post noise``) runs four copies of the channel,
each with its own bias current, reference lines and bus lines, as listed below.

==========  ======  ======  ======  ======  ========================================================
Copy        RST     SMR     INT     SMP     Analyses
==========  ======  ======  ======  ======  ========================================================
xint        open    open    closed  open    AC current into DET (C_T, Cint, transfer to CTO), .noise
                                            at DET
xsmp        open    open    open    closed  .noise at HLD
xres        closed  closed  closed  open    .noise at HLDR
xhold       closed  open    open    open    AC current into DET (C_DET), .noise at OUT - OUTR
==========  ======  ======  ======  ======  ========================================================

Noiseless 1 Gohm resistors give CTO, the isolated SUM and the open hold capacitors their DC levels,
with poles below 1 kHz, the holding copy's signal input sits at 0.8 V and every open reset-level
sample at 1.15 V. Every sweep runs from 1 kHz to
10 GHz at 10 points a decade on one grid, and the post refuses sweeps on other grids. Each device's
share of every term from ``.noise`` is printed, by block and by device, the reference line sources
and rendi_bias included. A run takes about 37 s of CPU a corner.

3. Terms
========

Every figure below comes from ``signoff sim signoff/rendi.toml noise --corner CORNER --samples 0``
on the commit named, with the core simulated from its merged extraction and every other block from
its schematic, and is in uV rms at the output unless a unit is given.

The release's bench, with SMP closed while INT opens, gave the figures below on commit 88167bc.

==============  ========  ========  ========
Term            tt        ss_cold   ff_hot
==============  ========  ========  ========
C_T (pF)        1.593     1.657     1.519
Cint (fF)       210.3     234.5     180.2
reset           386       337       471
amplifier       504       442       585
current         234       206       267
hold            44        40        51
buffer          191       168       233
total           705       618       832
==============  ========  ========  ========

The bench in the frame's own switch states gave the figures below with the release's CTIA, on
commit 740df66. The buffer term moved because the buffer's input now sits at 0.8 V instead of
floating near 0.56 V.

==============  ========  ========  ========
Term            tt        ss_cold   ff_hot
==============  ========  ========  ========
C_T (pF)        1.688     1.790     1.595
Cint (fF)       206.3     234.5     180.1
C_DET (pF)      1.204     1.187     1.218
reset           405       350       483
amplifier       840       676       1074
current         281       248       324
sample          203       177       235
hold            45        40        51
buffer          182       172       201
total           1013      839       1261
==============  ========  ========  ========

After attempt 1 (section 5) the bench gave the figures below, on commit df79328.

==============  ========  ========  ========
Term            tt        ss_cold   ff_hot
==============  ========  ========  ========
C_T (pF)        1.661     1.744     1.580
Cint (fF)       206.3     234.4     180.2
C_DET (pF)      1.204     1.187     1.218
reset           402       346       480
amplifier       553       447       703
current         276       244       318
sample          173       150       201
hold            45        40        51
buffer          182       172       201
total           780       657       954
==============  ========  ========  ========

With the reset-level sample (attempt 2, section 6) the bench gave the figures below, on commit
24afd8e.

==============  ========  ========  ========
Term            tt        ss_cold   ff_hot
==============  ========  ========  ========
C_T (pF)        1.660     1.744     1.580
Cint (fF)       206.3     234.4     180.2
C_DET (pF)      1.204     1.187     1.218
reset           402       346       480
amplifier       552       446       702
current         276       244       318
sample          173       150       201
reset sample    113       105       119
hold            63        57        73
buffer          195       184       216
total           792       670       965
==============  ========  ========  ========

The channel as it stands adds the output clamp for bright frames to these cells and no longer
carries attempt 1's 0.2 pF load on CTO (XCO). With the clamp's capacitance on CTO, that load took
the INL to 0.40% at ff_hot and the bright-frame row to 0.24 mV against 0.2 mV (ctia_lin and bright
benches on commit 4e43016, design note 51). The bench gives the figures below for the channel as it
stands, on commit f00667f.

==============  ========  ========  ========
Term            tt        ss_cold   ff_hot
==============  ========  ========  ========
C_T (pF)        1.746     1.842     1.652
Cint (fF)       206.3     234.4     180.2
C_DET (pF)      1.107     1.119     1.096
reset           412       356       491
amplifier       650       537       812
current         281       247       324
sample          178       155       208
reset sample    116       109       122
hold            63        57        73
buffer          195       184       215
total           871       741       1056
==============  ========  ========  ========

The core's drains now reach DET through the output cascode XMON and the clamp line through XMOF,
RF is gone, and the output clamp takes its level from a divider of VCL (design notes 52 to 55). The
bench gives the figures below on commit 1ad2a86.

==============  ========  ========  ========
Term            tt        ss_cold   ff_hot
==============  ========  ========  ========
C_T (pF)        1.632     1.718     1.549
Cint (fF)       206.1     234.1     180.0
C_DET (pF)      1.018     1.019     1.017
reset           399       344       476
amplifier       658       542       823
current         269       236       312
sample          178       155       208
reset sample    116       109       122
hold            63        57        73
buffer          194       183       214
total           867       735       1054
==============  ========  ========  ========

The stretch row allows 400 uV, so it stays unmet at every corner. The lowest total of the three
attempts is attempt 1's, 657 to 954 uV without the reset-level sample and with the load on CTO.

4. Shares of the largest terms
==============================

The shares of the amplifier term at tt, before and after attempt 1, are given below (noise bench
at tt on commits 740df66 and df79328), as shares of the term's power.

==========================  ===========  ===========  =====================
Device                      Before       After        Part
==========================  ===========  ===========  =====================
xctia.xm1, xctia.xm2        39.3%        45.4%        input pair
xctia.xm9, xctia.xm10       34.9%        19.5%        output mirror
xctia.xm3, xctia.xm4        20.6%        23.7%        folding sources
xctia.xsip                  3.2%         8.0%         INT switch, pfet
xctia.xm0                   0.9%         1.7%         tail
xvref_i.rsrc                0.5%         0.7%         VREF's line source
xbias (block)               0.2%         0.7%         rendi_bias
xvcl_i.rsrc                 0.0%         0.0%         VCL's line source
==========================  ===========  ===========  =====================

In volts the INT switch's share is nearly the same before and after (150 and 156 uV); its share of
the power grew because the OTA's part fell.

The current term is the technique's own noise and was not worked on. Its shares at tt after
attempt 1 are given below. MS's on cascode carries more than half of it, because DS carries about
0.46 pF of wiring, which lets the cascode's own noise through above roughly 90 kHz.

===============================  =======  =========================================
Device (extracted core)          Share    Part
===============================  =======  =========================================
x28                              56.8%    MS's on cascode (w=42 l=1, nf=84)
x20                              11.3%    MS, 168 units
x50                              11.0%    T5's on cascode
RF, eight segments               12.6%    res_high_po between the on drains and DET
x286                             2.9%     T3's on cascode
xmirror (block)                  1.4%     blind-diode mirror
===============================  =======  =========================================

With XMON in place of RF the current term's shares at tt are given below (commit 1ad2a86). XMON's
own noise reaches DET above the corner that its transconductance makes with ON's wiring, where RF's
did before, and the term is about the same.

===============================  =======  =========================================
Device (extracted core)          Share    Part
===============================  =======  =========================================
x28                              46.7%    MS's on cascode (w=42 l=1, nf=84)
x388                             25.0%    XMON, the on drains' output cascode
x20                              11.4%    MS, 168 units
x50                              9.0%     T5's on cascode
x284                             2.4%     T3's on cascode
xmirror (block)                  1.4%     blind-diode mirror
===============================  =======  =========================================

The sample term at tt after attempt 1 comes from the CTIA in hold (94.9%: input pair 50.0%,
folding sources 22.8%, output mirror 21.3%), rendi_bias (2.8%), the buffer's input pair through
HLD (1.7%) and VREF's line source (0.7%). The buffer term comes from rendi_buf (84.9%), rendi_bias
(12.8%) and the bus wire (2.1%).

5. Attempt 1
============

The changes below were tried at tt on patched copies of rendi_ctia, outside CI, with the noise
bench of commit 740df66. The INL column gives ctia_lin on the same copies, where it was run.

===============================================  =========  =====  ==================================
Change                                           Amplifier  Total  INL at tt, ss_cold, ff_hot
===============================================  =========  =====  ==================================
none (release CTIA)                              840        1013
input pair w=32 l=2                              805        997
output mirror w=2 l=6                            767        948
0.2 pF on CTO                                    632        842
0.5 pF on CTO                                    506        745    0.99% at tt
0.2 pF on CTO, mirror w=2 l=6                    571        791    0.15%, 0.17%, 0.19%
0.3 pF on CTO, mirror w=2 l=6                    522        755    0.34% at tt
0.25 pF on CTO, mirror w=2 l=6, pair w=24        525        758    0.29% at ff_hot
0.25 pF on CTO, mirror w=1.5 l=4, pair w=24      527        761    0.24%, 0.22%, 0.32%
0.2 pF on CTO, mirror w=1.5 l=4, pair w=24       553        780    0.16%, 0.15%, 0.20%
the same without XCS                             582        781
===============================================  =========  =====  ==================================

A wider input pair adds gate capacitance to SUM and raises C_T with the reset term, and buys little,
because the pair sits near the top of its gm/ID already. A lower gm in the output mirror helps
without that cost. A load on CTO is the one strong lever, and its ramp current sets how far it can
go. It steps SUM at the start of each ramp by the load's share of the ramp current over the pair's
gm, and the ramp's first 0.2 us bend with it. The version with 0.25 pF met every row that was run
on it but one. Through the co-simulation's unequal frame lengths, its 30 ns lag at the ramp start
read 1.78 mV on the raw-recovery row at ss_cold, and the channel post now carries each frame along
its ramp's slope instead (design note 43). The load was then set back to 0.2 pF for the INL row's
margin.

The version kept (commit 9aed24a) carries XCO (0.2 pF, cap_mim_m3_1, CTO to VSS, named XCL in that commit), XM1 and XM2 at
w=24 l=1 (gm/ID 22 at 3 uA) and XM9 and XM10 at w=1.5 l=4 (gm/ID 7.6 at 3 uA). Its rows, from
``signoff sim`` at each corner on the commit's cells with the core extracted, are given below
beside the release's figures (README, worst corner).

=============================================  =========  =========  =========  ==========  ===========
Row                                            tt         ss_cold    ff_hot     Limit       Release
=============================================  =========  =========  =========  ==========  ===========
INL over 0.7 V at 100 nA (ctia_lin)            0.158%     0.153%     0.202%     0.5%        0.075%
Detector bias change (ctia_lin)                0.343 mV   0.330 mV   0.464 mV   3 mV        0.22 mV
Held value against CTO (ctia_lin)              0.007 mV   0.063 mV   0.012 mV   0.5 mV      0.033 mV
Least phase margin, four states (ctia_stab)    77.8 deg   75.5 deg   78.0 deg   60 deg      67.7 deg
Pedestal variation (sh_ped)                    0.012 mV   0.032 mV   0.026 mV   2 mV        0.050 mV
Start-up settling (startup)                    1107 us    1163 us    1051 us    2048 us     1160 us
Channel power (channel)                        80.2 uW    69.4 uW    91.5 uW    110 at tt   80.2 uW
Residual at code 43 (channel)                  0.028%     0.049%     0.154%     2%          0.155%
First lit frame after raw (channel)            0.040 mV   0.013 mV   0.033 mV   0.2 mV      0.0037 mV
Model against transistors (model)              0.057 mV   0.038 mV   0.130 mV   2 mV        0.215 mV
=============================================  =========  =========  =========  ==========  ===========

The phase margins in the four states are 77.8, 90.4, 78.3 and 97.6 degrees at tt (reset,
integration, hold, sample). The first lit frame after raw is read with the channel post of commit
ec3bc2f, and the release's figure with the post before it. The mismatch, crossing and long runs
were not repeated on these cells, except ctia_lin at the ff_low and ff_high_rc crossings with the
0.25 pF version (0.302% and 0.306%). The planted faults that run through these cells still fail
their rows on copies of commit df79328: the wide sampling switch gives 7.24, 4.58 and 10.31 mV on
the pedestal row at tt, ss_cold and ff_hot, and the regular-threshold sampling pfet 2.99 mV on the
model row at tt.

6. Attempt 2: reset-level sample
================================

The channel now holds a reset-level sample beside the signal sample (a copy of the signal switch,
its dummies and its 2 pF), a follower of its own onto a second bus line, and a comparator on the
difference of the two lines. SMR closes in the last clock of RST and opens a gate delay before the
reset switch, on a static CTO. The two samples take out the CTIA's offset, its noise slower than
the 3 us between them and the constant parts of the two pedestals. They do not take out the reset
term. The charge that the reset switch freezes on SUM reaches CTO only as the loop settles after
RST opens, and the reset-level sample has opened by then. The sample adds its own terms, the
reset sample term, a second kT/C and the second follower, so the total rose from 780 to 792 uV at
tt (section 3).

7. Attempt 3: reset-level sample after the reset switch
=======================================================

The reset-level sample can only hold the reset term if it stays closed after RST opens, until the
loop has brought the frozen charge to CTO. The runs below kept SMR closed for a time after the
reset switch opened, injected 10 fC onto SUM just after it, and read how much of the resulting step
of CTO the reset-level sample held (the capture). The same frames at 100 nA gave the ramp's INL and
the detector bias change over the 0.7 V window, measured 100 ns after RST falls as ctia_lin does.
They ran on a deck outside CI (the channel with the cells of commit 24afd8e, SMR's fall set after
RST's, core extracted).

=========  ========  ========  =======  ===============
Corner     Delay     Capture   INL      Bias change
=========  ========  ========  =======  ===============
tt         30 ns     7.4%      0.051%   0.19 mV
tt         100 ns    27.4%     2.71%    3.51 mV
tt         300 ns    63.4%     5.40%    9.19 mV
ss_cold    30 ns     7.4%      0.021%   0.18 mV
ss_cold    100 ns    27.8%     2.33%    3.23 mV
ss_cold    300 ns    64.0%     4.82%    8.58 mV
ff_hot     30 ns     7.0%      0.090%   0.24 mV
ff_hot     100 ns    26.2%     2.98%    3.79 mV
ff_hot     300 ns    61.5%     6.05%    9.99 mV
=========  ========  ========  =======  ===============

While the reset-level sample's 2 pF sits on CTO, the loop settles with a time constant near 0.25 us,
and the ramp's current into that capacitor steps SUM by its share over the pair's gm. When the
sample opens, SUM returns and the ramp kinks inside the INL window. Every delay that takes a useful
share of the reset term breaks the INL row (0.5%) and the detector-bias row (3 mV). At 300 ns the
reset term would fall to about 37% (150, 125 and 185 uV at tt, ss_cold and ff_hot) and the totals
to about 700, 590 and 860 uV, still above 400 uV. The reset-level sample therefore opens before the
reset switch, as in attempt 2.

8. Analysis
============

The amplifier term has two parts. The first is the OTA's noise on DET. With the OTA's input noise
density 8 k T gamma (1 + g_L/g_m)/g_m (pair g_m, loads g_L) through a loop of unity frequency
g_m beta/(2 pi C_L), with beta = Cint/C_T and C_L the load on CTO with Cint's share of it, the
part is

    C_DET sqrt(2 gamma (1 + g_L/g_m) k T / (Cint C_T C_L))

It does not depend on g_m, only on the ratio g_L/g_m, and it falls only as the square root of C_L.
With CTO loaded by little more than Cint and C_T close to C_DET, it sits at sqrt(2 gamma
(1 + g_L/g_m)) times sqrt(k T C_DET)/Cint, which is 0.32 mV at 1 pF and 200 fF. The sizing script
(``make sizing``, rendi/sizing/ctia.py) gives 561 uV for the release's CTIA and 379 uV for the kept
version at tt from the white noise alone, where the bench gives 840 and 553 uV with the flicker
noise and the loop's second pole.

The second part is the INT switch's own partition. The switch opens far faster than the loop
answers, so it sees the DET side in series with SUM's own capacitance
C_S (XCS, the input pair's gate, Cint in series with CTO's load), and freezes
sqrt(k T C_DET C_S/(C_DET + C_S))/Cint, 187 uV by the sizing script and 156 uV by the bench at tt.
Slowing the switch or adding resistance in series with it would let the loop hold SUM during the
partition and raise that part toward sqrt(k T C_DET)/Cint, 0.32 mV.

XCS switched in only for hold takes 0.2 pF out of C_S and out of C_T. The partition falls (128 uV
at tt with XCS removed), but beta rises, the OTA's part grows, and the switch that disconnects XCS
freezes sqrt(k T C_XCS)/Cint, about 140 uV, on its floating plate, which comes back onto SUM when
XCS is connected for hold. The bench without XCS already gives 582 uV against 553 uV before that
term is added, so this way was not built.

The budget of RENDI architecture, section 11.3 gives the amplifier term 150 uV at tt. The switch's
partition alone is about 150 uV, so the budget is out of reach with this switch, a 200 fF Cint and
a 1.2 pF DET side, whatever the OTA. The OTA's part can still fall as 1/sqrt(C_L), but the ramp
step grows with C_L over g_m, so a load twice the kept one needs about twice the CTIA's 12 uA
(22 uW more, inside the 110 uW row) to keep the INL where it is now, for about 17% less on that
part. The sample term, which the budget does not list, comes from the same OTA in hold and would
fall with it. Counted the way RENDI architecture, section 11.3 counts a reset-level sample (the
reset term removed, the amplifier, sample, hold and buffer terms taken twice), the terms of the
kept version add to about 900 uV at tt, more than the 780 uV without it.

The reasons above concern the reset and amplifier terms, which the three attempts worked on, and
they do not carry the conclusion alone. The five terms that no attempt worked on (current, sample,
reset sample, hold and buffer) add, with the reset and amplifier terms taken as zero, to the figures
below (noise bench on commit 1ad2a86, uV rms at the output).

==============================  ========  ========  ========
Terms                           tt        ss_cold   ff_hot
==============================  ========  ========  ========
current                         269       236       312
sample                          178       155       208
reset sample                    116       109       122
hold, both capacitors           63        57        73
buffer and bus, both lines      194       183       214
five terms together             400       358       455
reset and amplifier together    770       642       951
total                           867       735       1054
==============================  ========  ========  ========

At tt and ff_hot the five terms alone reach or pass the 400 uV of the stretch row. At ss_cold they
leave 178 uV for the reset and amplifier terms together, which now give 642 uV. The reset-level
sample as built takes out offsets and noise slower than the 3 us between the samples, but not the
reset term, because it opens before the reset switch. The row stays out of reach until the current
term (the subtraction pair's own noise over the frame), the two sample terms and the followers are
cut as well as the reset and amplifier terms. A frame that integrates between the reset-level and
the signal sample with INT closed through both would remove the reset term. Its terms are to be
estimated from this bench in that frame's switch states with the channel's modes, and were not
estimated here.
