* RENDI trim comparator: decision threshold of followers, bus and comparator

.include models.spice

* ---------------------------------------------------------------------------
* Decision timing
* ---------------------------------------------------------------------------
* Each 5 us decision samples the reset level of 1.15 V until 0.3 us, moves the
* source to the decision's level at 0.4 us, samples it from 0.5 to 1.5 us,
* settles for 2 us, strobes CMPCLK for one 1 MHz clock and waits, as a trim
* frame ends. The source returns to the reset level at 4.6 us and the next
* reset-level sample starts at 4.7 us, while the signal switch is open.
.param t_decision  = 5u
.param t_reset_end = 0.3u
.param t_level     = 0.4u
.param t_sample    = 0.5u
.param t_settle    = 2u
.param t_strobe    = 1u
.param t_back      = 4.6u
.param reset_level = 1.15
.param edge        = 1n

* Source levels of the four decisions; the search sets them all equal
.param level0 = 1.15
.param level1 = 1.15
.param level2 = 1.15
.param level3 = 1.15
.csparam supply = {vdd}

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* The comparator has its own supply source, so that its current can be read.
Vdd   vdd  0 {vdd}
Vddc  vddc 0 {vdd}
Iibn  0 ibn 1u
Xbias vdd 0 ibn vbn vbp vcn vcp rendi_bias

* ---------------------------------------------------------------------------
* Samples and strobe through kit buffers
* ---------------------------------------------------------------------------
Vsmr  smr_raw 0 pulse({vdd} 0 {t_reset_end} {edge} {edge} {t_decision - 0.6u - edge} {t_decision})
Rsmr  smr_raw smr_in 50
XBSMR smr_in 0 0 vdd vdd rsample  sky130_fd_sc_hd__buf_2
XISMR rsample 0 0 vdd vdd rsampleb sky130_fd_sc_hd__inv_2

Vsmp  smp_raw 0 pulse(0 {vdd} {t_sample} {edge} {edge} {1u - edge} {t_decision})
Rsmp  smp_raw smp_in 50
XBSMP smp_in 0 0 vdd vdd sample  sky130_fd_sc_hd__buf_2
XISMP sample 0 0 vdd vdd sampleb sky130_fd_sc_hd__inv_2

Vstb  stb_raw 0 pulse(0 {vdd} {t_sample + 1u + t_settle} {edge} {edge} {t_strobe - edge} {t_decision})
Rstb  stb_raw stb_in 50
XBCMP stb_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
CWS   strobe 0 20f

* ---------------------------------------------------------------------------
* Held levels, followers, bus, comparator
* ---------------------------------------------------------------------------
Vlev  lev_raw 0 pwl(0 {reset_level} {t_level} {reset_level} {t_level + edge} {level0}
+                   {t_back} {level0} {t_back + edge} {reset_level}
+                   {t_decision + t_level} {reset_level} {t_decision + t_level + edge} {level1}
+                   {t_decision + t_back} {level1} {t_decision + t_back + edge} {reset_level}
+                   {2 * t_decision + t_level} {reset_level} {2 * t_decision + t_level + edge} {level2}
+                   {2 * t_decision + t_back} {level2} {2 * t_decision + t_back + edge} {reset_level}
+                   {3 * t_decision + t_level} {reset_level} {3 * t_decision + t_level + edge} {level3})
Rlev  lev_raw cto 10k
Xsh   vdd 0 cto hold holdr sample sampleb rsample rsampleb rendi_sh
Xbuf  vdd 0 hold holdr out outr vbn vbp vcn vcp rendi_buf
Xbus  out far column_bus
Xbusr outr farr column_bus
Xcmp  vddc 0 far farr strobe cmpout rendi_cmp

* The decision latch has a balanced operating point as well, which draws
* crossover current until something tips it, so the bench starts it low.
.ic v(cmpout)=0

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The threshold is set in the first tens of nanoseconds after the strobe,
* while the kickback on the two line ends is still moving. With the
* default reltol the threshold moved by 0.6 mV with the largest time step,
* and the latch rang from step to step, so the bench tightens reltol. Gear
* at the default reltol damped the regeneration and left the latch undecided
* through the whole strobe.
.option reltol=1e-5

* A binary search over source levels 40 mV either side of the reset level, after one
* decision at each end, then four decisions at 1 mV either side of the found
* threshold in alternating order, which shows any memory of the last
* decision. Every run is written out and post.py takes the decisions from
* the waveforms.
.control
set wr_vecnames
set wr_singlescale
save v(hold) v(holdr) v(far) v(farr) v(strobe) v(cmpout) v(xcmp.setb) v(xcmp.clearb) i(vddc)

setplot const
let span = 40m
let lo = 1.15 - span
let hi = 1.15 + span
let step = 0
while step < 12
  if step = 0
    let level = lo
  else
    if step = 1
      let level = hi
    else
      let level = (lo + hi) / 2
    end
  end
  alterparam level0 = $&level
  alterparam level1 = $&level
  alterparam level2 = $&level
  alterparam level3 = $&level
  reset
  tran 1n 4.6u 0 10n
  let hold = v(hold)
  let far = v(far)
  let holdr = v(holdr)
  let farr = v(farr)
  let stb = v(strobe)
  let cmpout = v(cmpout)
  let setb = v(xcmp.setb)
  let clearb = v(xcmp.clearb)
  let icmp = -i(vddc)
  set tag = "$&step"
  wrdata cmp_search_{$tag}.dat hold holdr far farr stb cmpout setb clearb icmp

  * The latch holds the decision after the strobe. The bracket ends keep lo
  * and hi, and the search narrows them.
  let decided = cmpout[length(cmpout) - 1]
  if step > 1
    if decided > supply / 2
      let const.hi = const.level
    else
      let const.lo = const.level
    end
  end
  setplot const
  let step = step + 1
end

let middle = (lo + hi) / 2
let above = middle + 1m
let below = middle - 1m
alterparam level0 = $&above
alterparam level1 = $&below
alterparam level2 = $&above
alterparam level3 = $&below
reset
tran 1n 19.6u 0 10n
let hold = v(hold)
let far = v(far)
let holdr = v(holdr)
let farr = v(farr)
let stb = v(strobe)
let cmpout = v(cmpout)
let setb = v(xcmp.setb)
let clearb = v(xcmp.clearb)
let icmp = -i(vddc)
wrdata cmp_verify.dat hold holdr far farr stb cmpout setb clearb icmp
.endc

.end
