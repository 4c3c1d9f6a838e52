* ---------------------------------------------------------------------------
* model_frames.spice  channel at code 43 under PWL frame controls
* ---------------------------------------------------------------------------

* The whole channel on its own detector and bus at code 43. The deck that
* includes this gives SUBEN, the RST, SMR, INT and SMP sources on the logic's
* frame timing, the photocurrent and the detectors' parameter law. With SUBEN
* low every group is steered to VCL, so DET carries the photocurrent, the
* dark current and leakage.

Vdd    vdd     0 {vdd}
Iibn   0       ibn 1u
Vdcom  vdetcom 0 1.45
Vlo    lo      0 0
Vhi    hi      0 {vdd}
Xvref  vref    line_source
Xvcl   vcl     line_source

Xdet   det     vdetcom detector idark=10n law={law}
Xblind blind   vdetcom detector idark=10n scale=0.95 law={law}
Xbus   out     cmpin column_bus
Xbusr  outr    cmpinr column_bus

Xchan vdd 0 ibn vref vcl blind det out outr cmpin cmpinr cmpout
+ rst smr int smp suben lo hi hi lo hi lo hi rendi_channel
