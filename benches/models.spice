* ---------------------------------------------------------------------------
* models.spice  bench models around the RENDI channel
* ---------------------------------------------------------------------------

* Detector and blind diode
* Cathode on VDETCOM, so the dark current flows into the anode node. At the
* nominal 0.3 V reverse bias, 90% comes from the saturated junction and 10%
* from the shunt, so a bias change moves the dark current. The junction is a
* diode, so an anode driven past the cathode draws forward current. Above
* 12 Vt forward its exponential goes on as a straight line, which keeps
* Newton's steps finite. The blind diode is the same model with scale = 0.95.
* law = 1 doubles the dark current every 9 C about its 27 C value, through
* both the junction and the shunt. law = 0 holds it at idark at every
* temperature, as the rows set at 10 nA need. noisy = 0 silences the shunt,
* whose noise belongs to the detector.
.subckt detector anode cathode idark=10n scale=1 cdet=1p noisy=1 law=0
.param isat = {0.9 * idark * scale}
.param growth = {law * log(2) / 9}
Bsat  cathode anode i = isat * exp(growth * (temper - 27))
+     * (1 - exp(min(-v(cathode, anode) / (8.617e-5 * (temper + 273.15)), 12))
+     * (1 + max(-v(cathode, anode) / (8.617e-5 * (temper + 273.15)) - 12, 0)))
Rsh   cathode anode {0.3 / (0.1 * idark * scale)} tce={-law * 7.7405} noisy={noisy}
Cdet  cathode anode {cdet}
.ends detector

* Reference lines
* VREF and VCL each come from a reference buffer outside the channel, shared
* by the array. VREF feeds gates only; VCL takes the DET clamp and the off
* cascodes' current.
.subckt line_source out level=1.15 r=1k c=10p
Vline raw 0 {level}
Rsrc  raw out {r}
Cdec  out 0 {c}
.ends line_source

* Column bus
* Buffer end, 1 kohm of wire, far end with the comparator
.subckt column_bus near far
Cnear near 0 2.5p
Rwire near far 1k
Cfar  far 0 2.5p
.ends column_bus
