* ---------------------------------------------------------------------------
* models.spice  bench models around the RENDI channel
* ---------------------------------------------------------------------------

* Detector and blind diode
* Cathode on VDETCOM, so the dark current flows into the anode node. At the
* nominal 0.3 V reverse bias, 90% comes from the saturated junction and 10%
* from the shunt, so a bias change moves the dark current. The blind diode is
* the same model with scale = 0.95. noisy = 0 silences the shunt, whose
* noise belongs to the detector.
.subckt detector anode cathode idark=10n scale=1 cdet=1p noisy=1
Isat  cathode anode {0.9 * idark * scale}
Rsh   cathode anode {0.3 / (0.1 * idark * scale)} noisy={noisy}
Cdet  cathode anode {cdet}
.ends detector

* Logic clock
* 1 MHz, 1 ns edges, 50 ohm source
.subckt clock_source out vdd=1.8 period=1u
Vclk  raw 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
Rsrc  raw out 50
.ends clock_source

* Reference input
* VREF comes from a shared reference buffer outside the channel
.subckt vref_source out level=1.15
Vref  raw 0 {level}
Rsrc  raw out 1k
Cdec  out 0 10p
.ends vref_source

* Column bus
* Buffer end, 1 kohm of wire, far end with the comparator
.subckt column_bus near far
Cnear near 0 2.5p
Rwire near far 1k
Cfar  far 0 2.5p
.ends column_bus
