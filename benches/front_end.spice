* ---------------------------------------------------------------------------
* front_end.spice  bias, blind diode, mirror and core for block benches
* ---------------------------------------------------------------------------

* Each copy has its own 1 uA reference, so copies never share a bias. VREF is
* the blind-diode amplifier's input, where a loop bench injects, and VCL takes
* the off cascodes' current. idark and law are the detector's, so the blind
* diode stays 5% below it.
.subckt front_end vdd vref vcl vdetcom det vbn vbp vcn vcp suben t0 t1 t2 t3 t4 t5 cdet=1p idark=10n law=0
Ibn    vdd ibn 1u
Xbias  vdd 0 ibn vbn vbp vcn vcp rendi_bias
Xblind blind vdetcom detector idark={idark} scale=0.95 cdet={cdet} law={law}
Xmirror vdd 0 vref blind x vbn vck suben t0 t1 t2 t3 t4 t5
+ mcg mcgb tg0 tg1 tg2 tg3 tg4 tg5 tgb0 tgb1 tgb2 tgb3 tgb4 tgb5 rendi_mirror
Xcore  x vck mcg mcgb tg0 tg1 tg2 tg3 tg4 tg5 tgb0 tgb1 tgb2 tgb3 tgb4 tgb5 det vref vcl 0 rendi_core
.ends front_end
