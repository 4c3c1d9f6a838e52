==========================================================
RENDI column readout channel with dark-current subtraction
==========================================================

1. Description
==============

RENDI is one column readout channel for infrared photodiode arrays in SKY130. A shielded blind
diode of the array sets the dark current. A buffered direct-injection loop holds the blind diode at
the integrator's reference, and a cascoded nfet_01v8 mirror with a 6-bit binary trim copies its
current into the unit cell's subtraction pair, which removes it from the cell node before a
capacitive transimpedance integrator (CTIA). At the end of its reset the integrator's output is
sampled on a 2 pF reset-level capacitor. At the end of a frame the integration switch opens and a
second 2 pF capacitor samples the static output. A two-stage Miller follower drives the signal
sample onto one line of the column bus and a smaller follower the reset level onto the other, and
the read-out is their difference. A StrongARM comparator on the two lines and a
successive-approximation search in the control logic set the trim code from dark frames.

The channel runs from 1.62 to 1.98 V over 0 to 70 C and draws about 84 uW from VDD and 1.4 uW from
the clamp line, and its control logic about 8 uW at 1 MHz. A real-number SystemVerilog model, whose
parameters come from block simulations at each corner, follows the held output of the transistor
channel within 0.27 mV and carries the
records that are too long for transistors. Figures in this document name the run that made them and
whether they come from the schematic, an extracted layout or the model.

2. Pins
=======

The analog top cell ``rendi_channel`` has the pins below. Control inputs are buffered by
sky130_fd_sc_hd cells inside the channel.

========  =========  ==================================================================
Pin       Direction  Function
========  =========  ==================================================================
VDD, VSS  supply     1.62 to 1.98 V
IBN       input      1.0 uA bias current into the pin
VREF      input      1.15 V reference, feeds gates only (CTIA input, blind-diode loop, the core's
                     output cascodes, comparator)
VCL       input      1.15 V clamp line, takes the DET clamp's and the off cascodes' current and
                     feeds the output clamp's level divider (1.2 uA)
BLIND     analog     blind-diode anode; cathode on the detector common
DET       analog     cell node, active detector anode
OUT       output     signal line of the column bus
OUTR      output     reset-level line of the column bus
CMPIN     input      comparator input at the far end of the signal line
CMPINR    input      comparator input at the far end of the reset-level line
CMPOUT    output     comparator decision, high when CMPIN is above CMPINR
RST       input      reset switch closed when high
SMR       input      reset-level sample closed when high
INT       input      integration switch closed when high
SMP       input      signal sample closed when high
SUBEN     input      subtraction enabled when high (low steers the pair to VCL)
CMPCLK    input      comparator decides on the rising edge
T0..T5    input      trim code, T5 the most significant bit
========  =========  ==================================================================

VREF and VCL come from the array's reference buffers at the same level. VREF feeds gates only, so
it carries no signal current. While INT is open, the clamp holds DET at VCL, which sinks the
detector's photocurrent for 2 of every 5 clocks of a lit frame, 64 uA for 640 columns at 100 nA.
The off cascodes drain into VCL through XMOF, and the output clamp's level divider draws a steady
1.2 uA from it, 0.77 mA for 640 columns. The read-out depends on VCL's level in two ways, and the
array bench prints both: by at most 0.26 uV per mV of VCL's level during the frame's own hold
(0.33 uV/mV at the crossings), and by at most 0.072 uV per mV of its level during the previous hold
(0.088 uV/mV at the crossings, project row vcl_memory, 0.5 uV/mV). Array bench on commit 24eea65 at
tt, ss_cold and ff_hot, extracted core.

The 0.26 and 0.33 uV/mV of the frame's own hold and the first row of the table below hold only when
SMP has opened before INT closes. The array bench ends SMP's pulse 1 ns before INT rises, and its
stepped column brings VCL back to 1.15 V over the 10 ns before that edge. The logic does not drive
the channel this way. ``rendi_ctrl`` registers SMP's fall and INT's rise on the same clock edge,
and the channel buffers each through one buf_2, with no delay cell on INT. When INT closes, DET,
held at VCL through the hold, gives its charge (VCL - VREF) x Cdet to SUM while the signal sample
is still opening, and the sample keeps part of that kick. On the logic's own edges the read-out
therefore depends on VCL's level at that edge far more than by 0.26 uV/mV, and in a run outside the
project's benches the first row failed at ff_hot on the same 10 ohm, 100 pF lines. No project bench
takes both edges from one clock edge yet, and this datasheet gives no figure for that case.

The table below gives the array rows with both lines shared by 640 columns, each line 10 ohm and
100 pF from its buffer, at the three corners, on the array bench's edges (array bench, commit
24eea65).

=======================================================================================  =========  =========  =========  ========
Row                                                                                      tt         ss_cold    ff_hot     Limit
=======================================================================================  =========  =========  =========  ========
Read-out of 100 nA frames against one column alone, SMP opened before INT closes (mV)    0.0032     0.0037     0.0023     0.05
Frame after every column saw 3 uA, against the one before                                0.016      0.052      0.049      0.2
VCL's level in the previous hold (uV per mV)                                             0.071      0.068      0.072      0.5
VCL's highest excursion in the bright band (mV)                                          55         45         80
=======================================================================================  =========  =========  =========  ========

Over a line of source resistance R, the array's steady load and its photocurrent while INT is open
move VCL by (0.77 mA + 64 uA) R in every hold, and a bright band moves it by a further 1.92 mA R in
one hold. VREF carries no DC current and moves only with the columns' edges. The datasheet sets no
limit on the source resistance of the array's reference buffers, because the rows above hold on the
array bench's 10 ohm, 100 pF lines with SMP open before INT closes, and a limit for the logic's own
edges needs a run that takes both edges from one clock edge.

The control logic ``rendi_ctrl`` runs at 1 MHz and has the ports below.

============  =========  =========================================================
Port          Direction  Function
============  =========  =========================================================
clk           input      1 MHz clock
rst_n         input      asynchronous reset, active low
cmp           input      comparator decision (CMPOUT)
cal           input      a rising edge requests a trim search
raw           input      frames started while high are raw frames (SUBEN low)
load          input      a rising edge loads ``code_in`` as the trim code
code_in       input      stored trim code, 6 bits
reset         output     RST
reset_sample  output     SMR
integrate     output     INT
sample        output     SMP
suben         output     SUBEN
cmpclk        output     CMPCLK
trim          output     trim code in use (T5..T0), readable at any time
busy          output     high while a search is requested or running
============  =========  =========================================================

3. Operation
============

3.1 Frames
----------

After reset the logic holds RST and INT asserted, SUBEN high and the trim code at 32 (or a loaded
code) for the start-up wait of 2048 clocks, because the blind diode alone charges the mirror's gate
line after power-up. The wait is sized for a blind current of about 10 nA, the dark current at
27 C. On the startup bench, with 9.5 nA of blind current, the subtraction current settles 1163 to
1226 us after the supply ramp starts (section 4). The gate line's charging time grows as the blind
current falls. At the dark current of 0 C, about 1.25 nA (section 3.3), the subtraction current has
not settled when the wait ends, and the frames that follow carry unsubtracted dark current until it
does. The production trim at 27 C (section 3.3) is not affected. A normal frame then asserts RST
for 2 clocks with INT closed and SMR in RST's last clock, integrates for the frame time, opens INT,
waits one clock and asserts SMP for one clock on the static output. SMR and RST fall on the same
clock edge, and a gate delay opens the reset-level sample before the reset switch, on a static
output. The trim code and SUBEN change only one clock into RST.

The column bus carries a frame's two samples side by side, the signal level on OUT and the reset
level on OUTR, and the read-out is OUT less OUTR. Both stand from SMP's fall until the next SMR, one
clock later in normal frames (20 clocks after a raw frame), and the array's converter or the
comparator reads them in that window. The two samples take out the integrator's offset and its
noise slower than the 3 us between them. They do not take out the reset noise: the reset-level
sample opens before the reset switch, so the charge that the switch freezes on SUM reaches only the
signal sample (RENDI output noise record, section 8). The reset level falls by the frame's current through the
reset switch (-5 uV a nA at tt, -11 uV a nA at ss_cold), which the read-out carries as a gain term. After a frame with SUBEN low, RST is held for 20 clocks instead of 2, because the mirror's
cascode line and gate line take about 15 us to settle once SUBEN rises. The first lit frame after a
raw frame is then within 0.011 mV of the frames 200 us later (lag run at ss_cold and ff_hot,
extracted core).

3.2 Trim search
---------------

A rising edge on ``cal`` starts a search at the next frame boundary. It runs six dark frames with
SUBEN high, starting at code 32 and trying one bit a frame from the most significant. Each frame is
reset, integrated for 50 clocks, sampled, settled for 2 clocks and compared on one CMPCLK pulse. A
residual above zero leaves the signal sample below the reset level, so a low decision keeps the trial bit and a high
decision clears it. A seventh frame integrates at the final code, which ends at the largest value
that still under-subtracts. The subtraction current is the blind current times (168 + code) / 200,
so one step is 0.5% and the range runs from 84% to 115.5%.

A raw frame (``raw`` high) steers the pair and every trim group to VCL and integrates for 5
clocks. Its slope is the dark current alone and calibrates the residual of a dark frame without
knowing the integration capacitance.

3.3 Production trim procedure
-----------------------------

The trim code is found once per channel at 27 C and stored outside the channel.

1. Power the sensor, release ``rst_n`` and wait at least 2048 clocks with the array dark.
2. Pulse ``cal`` and wait until ``busy`` falls (seven frames of 58 clocks, 406 us).
3. Read the code from ``trim`` and store it.
4. Optionally check the residual: run one dark frame at the stored code and one raw frame, and take
   the ratio of their output slopes.

After every later reset the stored code is restored by a rising edge on ``load`` with the code on
``code_in``. A load during the start-up wait is taken at once. A load after it is taken one clock
into the next RST, after any search that is running. The channel therefore never needs a dark
frame in the field, and a reset without a load runs code 32.

A code found at 27 C holds over temperature. The detector's dark current doubles about every 9 C,
from 1.25 nA at 0 C to 274 nA at 70 C for 10 nA at 27 C, and the blind diode follows it. In the
model, with parameters from block simulations with both detectors on this law, the code searched at
27 C (43 at every corner) leaves a residual of -0.002 to +0.019% at 0 C and +0.77 to +1.44% at
70 C (model bench at each corner on commit 24eea65, row trim_temp, 3%). The 70 C figure is the mirror's copy error at
260 nA of blind current, where the cascodes leave the unit drains short of saturation (design note
40). With both detectors held at 10 nA the same code moves by at most 0.16% from 0 to 70 C, and the
leakage drawn from DET grows from 0.01 pA at 0 C to 4.1 pA at 70 C, 0.041% of the dark current
(``make temperature``, records of long runs, section 6). The residual at the code found at 10 nA
over dark currents from 1 to 300 nA is in section 7 of the same record.

.. image:: plot_temperature.png
   :width: 50%

3.4 Bright frames
-----------------

A frame can hold ten to thirty times the nominal swing. Without a clamp, a 3 uA frame drives CTO to
0 V, and SUM and DET float up until the detector conducts forward. The output clamp XCL in
``rendi_ctia`` then carries the excess photocurrent from SUM to CTO, so the integrator stays in its
loop. Its gate sits one diode above a level of 0.24 V taken from a divider of VCL in two
res_high_po, and the diode copies XCL's threshold, so the level follows neither the resistors'
corner, nor the threshold, nor the supply. The table below gives the clamp's figures from DC runs
of its devices on rendi_bias at every corner and crossing (outside the sign-off configuration, on
commit 1ad2a86).

=============  ==============  ==================  =================  ==================
Corner         Level LVL (V)   CTO at 0.21 uA (V)  CTO at 3 uA (V)    Current at 0.45 V
=============  ==============  ==================  =================  ==================
tt             0.240           0.243               0.154              0.19 nA
ss_cold        0.242           0.244               0.162              0.11 nA
ff_hot         0.237           0.241               0.141              0.43 nA
ss_hot         0.243           0.247               0.146              0.51 nA
ff_low         0.236           0.239               0.139              0.41 nA
ss_low_rc      0.234           0.236               0.154              0.08 nA
ff_high_rc     0.246           0.250               0.150              0.57 nA
=============  ==============  ==================  =================  ==================

The clamp's path from SUM opens with INT, so no charge leaves SUM while a frame is held, and its
switch node is then held at VCL. While INT is open the DET clamp takes the bright current into VCL.
The core's drains reach DET through the output cascode XMON, so DET's rise in a bright frame does
not reach the next frame through them (design note 52).

The table below gives the bright bench: frames of 100 nA at code 43 on the logic's timing, one
frame of 3 uA, the current changed 0.3 us into RST, and each frame's read-out taken on the column
bus 0.9 us after SMP falls. The figures come from the bright bench of ``signoff run
signoff/rendi.toml`` on commit 24eea65 (extracted core, other blocks from their schematics), and the column without the
clamp from the same bench on the cells of commit 88167bc, before the reset-level sample.

=========  ===================  ===================  ===================  ===================
Corner     Next frame against   Same, without the    DET above VREF,      Lowest CTO in the
           the one before (mV)  clamp (mV)           bright frame (mV)    bright frame (V)
=========  ===================  ===================  ===================  ===================
tt         0.019                0.99                 98                   0.125
ss_cold    0.049                3.33                 84                   0.124
ff_hot     0.055                0.79                 134                  0.118
=========  ===================  ===================  ===================  ===================

The project row allows 0.2 mV, and at most 0.1 mV is asked of a lone column, so that an array's
own share fits beside it. At the crossings the next frame reads at most 0.066 mV, with DET up to
136 mV above VREF (crossing record, section 10). In normal frames DET stays within 4.0 to 5.7 mV of
VREF on the same bench, and without the clamp it rose 0.44 to 0.47 V in the bright frame. When all
640 columns of an array see the bright frame, the next frame reads at most 0.052 mV off (section 2).
With the OTA's loop closed on a 3 uA photocurrent (ctia_stab, state clamp) the loop crosses unity at
1.05 to 2.67 MHz with at least 86.0 degrees of margin at the three corners.

4. Electrical characteristics
=============================

The table below gives each figure at tt (typical) and its least and greatest value over tt, ss_cold
(1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 70 C, low R and C), with the specification's limit
where it sets one. Every figure comes from ``signoff run signoff/rendi.toml`` at the three corners,
with the row's mismatch samples and the channel bench's nominal runs, on commit 24eea65, except the
core's copy, which comes from ``signoff run signoff/rendi_core.toml`` on the same cells, and the
trim step, which comes from ``make transfer`` on the same commit (records of
long runs, section 5). The residual at 0 and 70 C comes from the model bench with both detectors on
their temperature law. Mismatch rows run fixed-seed samples. The source column says whether a figure comes from the model,
from the schematic or from a bench that simulates the drawn core from its merged extraction with
every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 7 11 14 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Bench
   * - Supply voltage
     - 1.62
     - 1.8
     - 1.98
     - V
     -
     -
     - corners
   * - Temperature
     - 0
     - 27
     - 70
     - C
     -
     -
     - corners
   * - Bias current into IBN
     -
     - 1.0
     -
     - uA
     -
     -
     -
   * - Channel power
     - 73.0
     - 84.2
     - 95.9
     - uW
     - 110 at tt
     - extracted core
     - channel
   * - Logic power at 1 MHz
     -
     - 8.01
     -
     - uW
     -
     - routed logic, tt Liberty
     - flow
   * - Residual after trim, 8 mismatch samples a corner
     - 0.019
     -
     - 0.697
     - %
     - 2
     - extracted core
     - channel
   * - Residual after the channel's own search, nominal
     - 0.052
     - 0.052
     - 0.118
     - %
     - 2
     - extracted core
     - channel
   * - Dark-current error before trim, 8 samples a corner
     - 4.85
     - 5.67
     - 6.20
     - %
     - stretch, reported
     - extracted core
     - channel
   * - Trim step, share of the dark current
     - 0.463
     - 0.474
     - 0.478
     - %
     -
     - model
     - make transfer
   * - Trim range, share of the blind current
     - 84
     -
     - 115.5
     - %
     -
     - design
     -
   * - Integrator gain, held values at 0 and 100 nA
     - 4.30
     - 4.87
     - 5.56
     - mV/fC
     -
     - model parameter, extracted core
     - model
   * - CTIA nonlinearity over 0.7 V at 100 nA
     - 0.011
     - 0.026
     - 0.094
     - %
     - 0.5
     - extracted core
     - ctia_lin
   * - Detector bias change across the swing
     - 0.237
     - 0.264
     - 0.374
     - mV
     - 3
     - extracted core
     - ctia_lin
   * - DET against VREF while INT is open, 100 nA
     - 1.39
     - 1.57
     - 1.80
     - mV
     -
     - extracted core
     - model
   * - Read-out against the static CTO's fall
     - 0.011
     - 0.011
     - 0.046
     - mV
     - 0.5
     - extracted core
     - ctia_lin
   * - Pedestal variation of the read-out, 0.45 to 1.15 V
     - 0.038
     - 0.038
     - 0.043
     - mV
     - 2
     - schematic
     - sh_ped
   * - Read-out droop over 10 us, 0 C and 70 C
     - 0.0004
     - 0.0026
     - 0.0047
     - mV
     - 1
     - schematic
     - sh_droop
   * - Decision offset of both followers, bus and comparator, 16 samples at tt
     - 0.20
     -
     - 4.41
     - mV
     - 6
     - schematic
     - cmp
   * - Output noise, .noise plus kT/C estimate
     - 735
     - 867
     - 1054
     - uV
     - 400, stretch, unmet
     - extracted core
     - noise
   * - Start-up settling after a 10 us supply ramp, 9.5 nA of blind current (at the dark current
       of 0 C the wait ends before the subtraction current settles, section 3.1)
     - 1163
     - 1199
     - 1226
     - us
     - 2048
     - extracted core
     - startup
   * - Restart with Mp off and the gate line empty
     - 7.7
     - 25.1
     - 92.5
     - ms
     - 1000
     - extracted core
     - restart
   * - Current left on DET with SUBEN low
     - 0.0001
     - 0.0006
     - 0.044
     - %
     - 0.2
     - extracted core
     - steer
   * - First lit frame after a raw frame, against the fourth
     - 0.0064
     - 0.025
     - 0.025
     - mV
     - 0.2
     - extracted core
     - channel
   * - Frame after a 3 uA frame, against the frame before
     - 0.019
     - 0.019
     - 0.055
     - mV
     - 0.2
     - extracted core
     - bright
   * - DET above VREF in the 3 uA frame
     - 84
     - 98
     - 134
     - mV
     -
     - extracted core
     - bright
   * - Read-out with VREF and VCL shared by 640 columns, against one column, with SMP open before
       INT closes (not on the logic's own edges, section 2)
     - 0.0023
     - 0.0032
     - 0.0037
     - mV
     - 0.05
     - extracted core
     - array
   * - Frame after all 640 columns saw 3 uA, against the frame before
     - 0.016
     - 0.016
     - 0.052
     - mV
     - 0.2
     - extracted core
     - array
   * - Read-out per mV of VCL's level in the previous hold
     - 0.068
     - 0.071
     - 0.072
     - uV/mV
     - 0.5
     - extracted core
     - array
   * - Overshoot after a 1% blind-current step
     - 0
     - 0
     - 0
     - %
     - 5
     - extracted core
     - bdi_step
   * - CTIA phase margin, reset, integration, hold, sample, swing's end, clamping
     - 63.1
     - 63.2
     - 63.5
     - deg
     - 60
     - extracted core
     - ctia_stab
   * - Signal follower phase margin on the bus
     - 68.7
     - 78.2
     - 86.2
     - deg
     - 60
     - schematic
     - buf_stab
   * - Reset-level follower phase margin on the bus
     - 88.9
     - 89.0
     - 89.3
     - deg
     - 60
     - schematic
     - buf_stab
   * - Blind-diode loop phase margin, 0.5 to 2 pF, blind current of 9.5 nA and on the detector law (1.19 nA at 0 C to 260 nA at 70 C)
     - 73.5
     - 74.9
     - 75.6
     - deg
     - 60
     - extracted core
     - bdi_stab
   * - Model against transistors, read-out
     - 0.049
     - 0.125
     - 0.267
     - mV
     - 2
     - model and extracted core
     - model
   * - Residual at 0 and 70 C, trim set at 27 C
     - 0.768
     - 1.036
     - 1.444
     - %
     - 3, stretch
     - model
     - model
   * - Core copy error at codes 0, 32 and 63
     - 0.119
     - 0.120
     - 0.166
     - %
     - 1
     - extracted core, flat
     - core_copy

The channel power row counts the current from VDD. The output clamp's level divider draws a further
1.2 uA from VCL (1.4 uW at tt), so the channel takes 85.6 uW in all at tt against the row's 110 uW.
The channel runs frames of 5 us, of which 1 us integrates, so the dead time is 4 us a frame. The
logic's timing in the OpenROAD flow is given in section 6.

5. Real-number model
====================

``model/rendi_model.sv`` models the channel in real numbers for Icarus Verilog. It has the control
inputs of ``rendi_channel``, a real photocurrent input, the held output and the comparator's
decision, and it runs under ``rendi_ctrl``. A frame integrates the charge

.. math::

   Q = \int \left(I_{photo} + I_{dark} - I_{core}\right) dt, \qquad
   I_{core} = I_{blind} \frac{168 + code}{200} \left(1 + e_{code}\right) + I_{off}

while INT is closed and RST open (with SUBEN low only I_off remains). When INT opens the static
output is CTO = VREF + V_reset + V_inject - G Q. SMP adds the pedestal, a level and a slope in
VREF - CTO, the held value drifts by the droop, and the signal follower adds its offset, again a
level and a slope. The reset-level line is VREF + V_reset + V_r + k_r I, where I is the frame's
current through the reset switch as SMR opens, and the read-out is the signal line less that line.
The comparator decides on the read-out two clocks after SMP falls.

The model bench (``rendi/model_bench.py``, bench ``model``) takes every parameter from block
simulations at the corner it runs at, with the drawn core from its merged extraction and every other
block from its schematic.

==================  ============================================================================
Parameter           Block simulation
==================  ============================================================================
e_code, I_blind     bias, mirror, core and CTIA at DC, DET held at VREF, every code
I_off               the same with SUBEN low (core, CTIA switch and clamp junctions on DET)
I_dark              the bench detector on its own source at VREF
G, V_inject         the channel with SUBEN low, static CTO of two 1 us frames at 0 and 100 nA,
                    each after a frame at the other current
V_reset             CTO against VREF at the end of RST in the same frames
Pedestal, droop     HLD against the static CTO in the same frames, and its drift over the hold
Buffer offset       OUT against HLD in the same frames
V_r, k_r            OUTR against the reset level in the same frames, a level and a slope in the
                    current through the reset switch
==================  ============================================================================

The parameter files at 0, 27 and 70 C, from which the row trim_temp reads the residual of the code
searched at 27 C, are taken with both detectors on their temperature law. Above 27 C the
calibration frames run with both detectors at 10 nA, because the law's 274 nA at 70 C would clip a
1 us frame. Gain, offsets, pedestal, buffer and droop are the channel's own, although a hot
detector's low shunt resistance takes 0.2% of a 100 nA frame, which the model does not carry
(design note 39). The sweep's file at the corner's own temperature is taken with both detectors at
10 nA.

The gain is taken from held values and not from the ramp's slope, because the held value carries a
term that grows with the photocurrent, which a fit of the slope misses (2.4 mV more at 110 nA than
in the dark at tt, finding M1 of the review of the first cut). The bench then runs the model and the
transistor channel at code 43 over 11 photocurrents from 0 to 100 nA in shuffled order, after two
dark frames, and compares the read-out 0.9 us into each hold. The transistor channel runs on the
logic's frame timing from PWL sources.

=========  ==============  ===========  ================  ==================
Corner     Gain            Pedestal     Agreement         Residual at 0 and
           (mV/fC)         (mV)         (limit 2 mV)      70 C (limit 3%)
=========  ==============  ===========  ================  ==================
tt         4.870           -0.016       0.125 mV          1.036%
ss_cold    4.297           -0.029       0.049 mV          1.444%
ff_hot     5.562           -0.008       0.267 mV          0.768%
=========  ==============  ===========  ================  ==================

Every figure comes from the model bench (``signoff run`` at each corner on commit 24eea65). With
the output clamp's level at 0.24 V and XCL at w=20 l=0.5, the read-out bows by at most 0.27 mV
against the model's straight line (design note 53). It bowed by 1.27 mV at ff_hot with the earlier
clamp, whose current at the swing's end and whose capacitance on CTO were both larger. The plot
shows the read-out of both at every corner and their difference, from the same cells (``make
plot-runs`` and ``make plots`` on commit 24eea65).

.. image:: plot_model.png
   :width: 90%

Over the whole trim range the model gives the transfer below (``make transfer``, records of long
runs, section 5). Each code moves the residual by 0.463 to 0.478% of the dark current, and the
search's 50 us dark frame crosses its reset level between codes 43 and 44 at every corner. The model does not
clip the CTIA's output.

.. image:: plot_transfer.png
   :width: 90%

6. Control logic
================

``rendi_ctrl`` is synthesisable SystemVerilog. A self-checking testbench runs it around the model
(bench ``logic``): searches for blind-diode ratios from 0.85 to 1.30 of the detector, which end at
codes 0 and 63 at the two ends and each at the code that a binary search over the model's decision
gives, raw frames with their 20-clock RST, a reset during a search, and stored codes loaded with
``load`` and ``code_in`` during the start-up wait and between frames, with the frames after them.
It checks at every clock that SMP and CMPCLK stay low in the wait and that the code and SUBEN move
only in RST. A reset test starts with every input unknown and fails on any unknown output in or
after reset. It also checks that SMR is asserted in the last clock of every RST and never outside
RST. On commit fffa703 (``signoff sim signoff/rendi.toml logic``) it printed no failure and no
unknown output. A patch that makes the search compare with the wrong sign made 66 checks fail on
the release's logic, and signoff's fault check requires it to fail on every landing.

The table after the next paragraph gives the figures of the flow from
``signoff sim signoff/rendi.toml flow`` on commit fffa703. The logic goes through the stock OpenROAD flow for sky130hd at 1 MHz (``flow/run.sh``, bench
``flow``). The flow repairs timing at ss_n40C_1v60 and ff_n40C_1v95, and each slack is the worse of
setup and hold in an OpenSTA session that holds only that corner, with propagated clocks, a derate
of 0.95 early and 1.05 late, and the SPEF that the flow extracts. Inputs arrive 200 ns late and
0 ns early against clk, and outputs drive 20 fF. The fast corner is ff_n40C_1v95 because it leaves
less hold slack than ff_100C_1v95.

==========================  ===========  ====================================================
Figure                      Value        Conditions
==========================  ===========  ====================================================
Cells                       301          logic cells without taps and fill
Standard-cell area          3849.9 um2   the same cells
Power at 1 MHz              8.01 uW      tt_025C_1v80, every net but the clock toggling 0.2
                                         times a clock period
Worst slack, slow corner    0.518 ns     ss_n40C_1v60, worse of setup and hold
Worst slack, fast corner    0.146 ns     ff_n40C_1v95, worse of setup and hold
Violations                  0            routing DRC after detailed routing, antenna check
                                         and the platform's KLayout DRC of the GDS
==========================  ===========  ====================================================

The platform's KLayout deck checks only the metal and via layers. The logic's power is not part of
the channel's 84 uW, which the transistor simulation gives for the analog blocks and the control
buffers.

7. Matched core
===============

The blind-diode mirror's input M1 (200 units), the subtraction pair MS (168 units) and the trim
groups T5 to T0 (32 to 1 units) are drawn as one array of nfet_01v8 units of w = 1 um and
l = 18 um, each its own device. The array has 7 columns and 63 rows. T0 sits at its centre, and
every other group is placed in pairs of units symmetric about the centre, dealt in proportion over
the array, so every group's centroid falls exactly on the centre and a linear gradient of threshold
or oxide cancels in every ratio. Each row starts its deal four columns on from the row below, which
keeps every group of 8 or more units within 0.07 of the array's second moment. Ten spare places and
a ring of 144 units are dummies with every terminal on VSS, so every active unit sees the same
neighbours. Below the array sit Mc1 (140 fingers), the on cascodes, the off cascodes and, in a row
of their own, the two output cascodes, XMON from the on drains (ON) into DET and XMOF from the off
drains (DUMP) into VCL, each 8 fingers of w = 0.5 um and l = 2 um with the gates joined on VREF.
They keep DET's and VCL's steps off the unit drains. The layout is drawn by a script
(``layout/rendi_core.py``) and checked in its own sign-off configuration (DRC in the PDK's KLayout
deck and Magic's full rules, LVS by Magic and netgen).

.. image:: rendi_core_layout.png
   :width: 90%

The table below gives the core's size and the capacitance that Magic extracts on its main nets
(``signoff run`` of the core's configuration and the merged extraction, commit 1ad2a86).

=================================  ==================================================
Quantity                           Value
=================================  ==================================================
Size                               189.5 um x 143.5 um (27,272 um2)
Wiring capacitance, all nets       2,248 fF
X (gate line) wiring               1,428 fF (944 fF to VSS, 241 fF to DM, 147 fF to DS)
DET                                2.4 fF (0.66 fF to ON)
VCL                                2.4 fF (0.67 fF to DUMP)
VREF                               10.1 fF
ON (on-cascode drains)             31 fF (10.2 fF to DS)
DUMP (off-cascode drains)          27 fF (5.3 fF to DS)
VCK                                48 fF
=================================  ==================================================

The gate line's own capacitance is about 23 pF, so the wiring lengthens its time constant by about
6%. The channel's benches simulate the core from its extraction, with each group's units merged into
one device of m and mult equal to its count and each cascode's fingers into one device of nf, which
keeps every wiring capacitance and each group's own mismatch spread.
