==========================================================
RENDI column readout channel with dark-current subtraction
==========================================================

1. Description
==============

RENDI is one column readout channel for infrared photodiode arrays in SKY130. A shielded blind
diode of the array sets the dark current. A buffered direct-injection loop holds the blind diode at
the integrator's reference, and a cascoded nfet_01v8 mirror with a 6-bit binary trim copies its
current into the unit cell's subtraction pair, which removes it from the cell node before a
capacitive transimpedance integrator (CTIA). At the end of a frame the integration switch opens, a
transmission-gate sample-and-hold stores the static output on 2 pF and a two-stage Miller buffer
drives the column bus. A StrongARM comparator and a successive-approximation search in the control
logic set the trim code from dark frames.

The channel runs from 1.62 to 1.98 V over 0 to 70 C. Figures in this document name the run that
made them and whether they come from the schematic, an extracted layout or the model.

2. Pins
=======

The analog top cell ``rendi_channel`` has the pins below. Control inputs are buffered by
sky130_fd_sc_hd cells inside the channel.

========  =========  ==============================================================
Pin       Direction  Function
========  =========  ==============================================================
VDD, VSS  supply     1.62 to 1.98 V
IBN       input      1.0 uA bias current into the pin
VREF      input      1.15 V reference (summing node, reset level, comparator, clamp)
BLIND     analog     blind-diode anode; cathode on the detector common
DET       analog     cell node, active detector anode
OUT       output     held output, drives the column bus
CMPIN     input      comparator input at the far end of the column bus
CMPOUT    output     comparator decision, high when CMPIN is above VREF
RST       input      reset switch closed when high
INT       input      integration switch closed when high
SMP       input      sample switch closed when high
SUBEN     input      subtraction enabled when high (low steers the pair to VREF)
CMPCLK    input      comparator decides on the rising edge
T0..T5    input      trim code, T5 the most significant bit
========  =========  ==============================================================

While INT is open, a clamp holds DET at VREF, so the reference must sink the detector's
photocurrent for 2 of every 5 clocks of a lit frame (64 uA for 640 columns at 100 nA). With the
benches' 1 kohm reference source this lifts VREF by 0.1 mV and the held value by 0.2 mV at 100 nA.

The control logic ``rendi_ctrl`` runs at 1 MHz and has the ports below.

===========  =========  =========================================================
Port         Direction  Function
===========  =========  =========================================================
clk          input      1 MHz clock
rst_n        input      asynchronous reset, active low
cmp          input      comparator decision (CMPOUT)
cal          input      a rising edge requests a trim search
raw          input      frames started while high are raw frames (SUBEN low)
load         input      a rising edge loads ``code_in`` as the trim code
code_in      input      stored trim code, 6 bits
reset        output     RST
integrate    output     INT
sample       output     SMP
suben        output     SUBEN
cmpclk       output     CMPCLK
trim         output     trim code in use (T5..T0), readable at any time
busy         output     high while a search is requested or running
===========  =========  =========================================================

3. Operation
============

3.1 Frames
----------

After reset the logic holds RST and INT asserted, SUBEN high and the trim code at 32 (or a loaded
code) for the start-up wait of 2048 clocks, because the blind diode alone charges the mirror's gate
line after power-up. A normal frame then asserts RST for 2 clocks with INT closed, integrates for
the frame time, opens INT, waits one clock and asserts SMP for one clock on the static output. The
buffer drives the held value during the next frame. The trim code and SUBEN change only one clock
into RST. After a frame with SUBEN low, RST is held for 20 clocks instead of 2, because the mirror's
cascode line and gate line take about 15 us to settle once SUBEN rises. The first lit frame after a
raw frame is then within 0.011 mV of the frames 200 us later (lag run at ss_cold and ff_hot,
extracted core).

3.2 Trim search
---------------

A rising edge on ``cal`` starts a search at the next frame boundary. It runs six dark frames with
SUBEN high, starting at code 32 and trying one bit a frame from the most significant. Each frame is
reset, integrated for 50 clocks, sampled, settled for 2 clocks and compared on one CMPCLK pulse. A
residual above zero leaves the output below VREF, so a low decision keeps the trial bit and a high
decision clears it. A seventh frame integrates at the final code, which ends at the largest value
that still under-subtracts. The subtraction current is the blind current times (168 + code) / 200,
so one step is 0.5% and the range runs from 84% to 115.5%.

A raw frame (``raw`` high) steers the pair and every trim group to VREF and integrates for 5
clocks. Its slope is the dark current alone and calibrates the residual of a dark frame without
knowing the integration capacitance.

3.3 Production trim procedure
-----------------------------

The trim code is found once per channel at 27 C and stored outside the channel.

1. Power the sensor, release ``rst_n`` and wait at least 2048 clocks with the array dark.
2. Pulse ``cal`` and wait until ``busy`` falls (seven frames of 58 clocks).
3. Read the code from ``trim`` and store it.
4. Optionally check the residual: run one dark frame at the stored code and one raw frame, and take
   the ratio of their output slopes.

After every later reset the stored code is restored by a rising edge on ``load`` with the code on
``code_in``. A load during the start-up wait is taken at once. A load after it is taken one clock
into the next RST, after any search that is running. The channel therefore never needs a dark
frame in the field, and a reset without a load runs code 32.

4. Matched core
===============

The blind-diode mirror's input M1 (200 units), the subtraction pair MS (168 units) and the trim
groups T5 to T0 (32 to 1 units) are drawn as one array of nfet_01v8 units of w = 1 um and
l = 18 um, each its own device. The array has 7 columns and 63 rows. T0 sits at its centre, and
every other group is placed in pairs of units symmetric about the centre, dealt in proportion over
the array, so every group's centroid falls exactly on the centre and a linear gradient of threshold
or oxide cancels in every ratio. Each row starts its deal four columns on from the row below, which
keeps every group of 8 or more units within 0.07 of the array's second moment. Ten spare places and
a ring of 144 units are dummies with every terminal on VSS, so every active unit sees the same
neighbours. Below the array sit Mc1 (140 fingers), the on cascodes, the off cascodes and RF
(8 segments of res_high_po, w = 0.35 um, 125 um long, in series). The layout is drawn by a script
(``layout/rendi_core.py``) and checked in its own sign-off configuration (DRC in the PDK's KLayout
deck and Magic's full rules, LVS by Magic and netgen).

.. image:: rendi_core_layout.png
   :width: 90%

The table below gives the core's size and the capacitance that Magic extracts on its main nets
(``signoff run`` of the core's configuration and the extracted netlist).

=================================  ==================================================
Quantity                           Value
=================================  ==================================================
Size                               190.8 um x 147.8 um (28,275 um2)
Wiring capacitance, all nets       2,239 fF
X (gate line) wiring               1,428 fF (944 fF to VSS, 241 fF to DM, 147 fF to DS)
DET                                0.66 fF
ON (on-cascode drains)             29 fF
VCK                                48 fF
=================================  ==================================================

The gate line's own capacitance is about 23 pF, so the wiring lengthens its time constant by about
6%. The channel's benches simulate the core from its extraction, with each group's units merged into
one device of m and mult equal to its count and each cascode's fingers into one device of nf, which
keeps every wiring capacitance and each group's own mismatch spread.
