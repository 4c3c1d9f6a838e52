* ---------------------------------------------------------------------------
* model_core.spice  subtraction current and leakage on DET, DC
* ---------------------------------------------------------------------------

* The CTIA sits on DET in reset with INT open, so its switch and clamp
* junctions leak into DET as they do while a frame is held. DET is held at
* VREF by a source that reads the current, and the detector has its own
* source at the same level. The deck that includes this gives the parameters
* idark and law of both detectors, and sets the trim bits, SUBEN and the
* temperature from its control section.

Vdd     vdd     0 {vdd}
Vref    vref    0 1.15
Vcl     vcl     0 1.15
Vlo     lo      0 0

* Blind diode inside the front end and the detector, each on its own common source
Vdcb    vdcb    0 1.45
Vdcd    vdcd    0 1.45
Xdark   dark    vdcd detector idark={idark} law={law}
Vdark   dark    vref 0

* Control levels
Vsub    suben   0 {vdd}
Vt0     t0      0 0
Vt1     t1      0 0
Vt2     t2      0 0
Vt3     t3      0 0
Vt4     t4      0 0
Vt5     t5      0 0

* Bias, mirror and drawn core, and the CTIA on DET
Vdet    det     vref 0
Xfront  vdd vref vcl vdcb det vbn vbp vcn vcp suben t0 t1 t2 t3 t4 t5 front_end
+ idark={idark} law={law}
Xctia   vdd 0 det vref vcl cto vdd lo lo vdd vbn vbp vcn vcp rendi_ctia
