RENDI ctia_stab testbench
* ---------------------------------------------------------------------------
* ctia_stab.sp  CTIA loop gain by injection at VREF
* ---------------------------------------------------------------------------

.include models.spice
.include front_end.spice

* Supplies and shared levels
VDD     vdd     0 {vdd}
VDETCOM vdetcom 0 1.45
XVREF   vref_dc line_source
XVCL    vcl     line_source

* Code 42 (T5, T3, T1) trims the bench's blind diode, SUBEN high
VHI hi 0 {vdd}
VLO lo 0 0

* ---------------------------------------------------------------------------
* Reset: RST and INT closed, the reset-level sample tracking CTO
* ---------------------------------------------------------------------------

VREF_RST     vref_rst 0 dc 1.15 ac 1
XDET_rst     det_rst   vdetcom detector idark=10n
XF_rst       vdd vref_dc vcl vdetcom det_rst vbn_rst vbp_rst vcn_rst vcp_rst hi lo hi lo hi lo hi front_end

XRST         vdd 0 det_rst vref_rst vcl cto_rst vdd 0 vdd 0 vbn_rst vbp_rst vcn_rst vcp_rst rendi_ctia
XSH_rst      vdd 0 cto_rst hld_rst hldr_rst 0 vdd vdd 0 rendi_sh

* ---------------------------------------------------------------------------
* Integration: RST open, INT closed
* ---------------------------------------------------------------------------

VREF_INT     vref_int 0 dc 1.15 ac 1
XDET_int     det_int   vdetcom detector idark=10n
XF_int       vdd vref_dc vcl vdetcom det_int vbn_int vbp_int vcn_int vcp_int hi lo hi lo hi lo hi front_end

XINT         vdd 0 det_int vref_int vcl cto_int 0 vdd vdd 0 vbn_int vbp_int vcn_int vcp_int rendi_ctia
XSH_int      vdd 0 cto_int hld_int hldr_int 0 vdd 0 vdd rendi_sh

* DC path only: 1 Gohm on Cint puts its pole near 1 kHz, far below crossover
RDC_INT      cto_int det_int 1G

* ---------------------------------------------------------------------------
* Hold: RST and INT open, SUM isolated, S&H open
* ---------------------------------------------------------------------------

VREF_HOLD    vref_hold 0 dc 1.15 ac 1
XDET_hold    det_hold   vdetcom detector idark=10n
XF_hold      vdd vref_dc vcl vdetcom det_hold vbn_hold vbp_hold vcn_hold vcp_hold hi lo hi lo hi lo hi front_end

XHOLD        vdd 0 det_hold vref_hold vcl cto_hold 0 vdd 0 vdd vbn_hold vbp_hold vcn_hold vcp_hold rendi_ctia
XSH_hold     vdd 0 cto_hold hld_hold hldr_hold 0 vdd 0 vdd rendi_sh

* DC paths only: 1 Gohm onto the isolated SUM puts its pole near 300 Hz, far
* below crossover, and 1 Gohm holds the open hold capacitor
RDC_HOLD     cto_hold xhold.sum 1G
RHLD         hld_hold 0 1G

* ---------------------------------------------------------------------------
* Sample: RST and INT open, SUM isolated, S&H sampling
* ---------------------------------------------------------------------------

VREF_SMP     vref_smp 0 dc 1.15 ac 1
XDET_smp     det_smp   vdetcom detector idark=10n
XF_smp       vdd vref_dc vcl vdetcom det_smp vbn_smp vbp_smp vcn_smp vcp_smp hi lo hi lo hi lo hi front_end

XSMP         vdd 0 det_smp vref_smp vcl cto_smp 0 vdd 0 vdd vbn_smp vbp_smp vcn_smp vcp_smp rendi_ctia
XSH_smp      vdd 0 cto_smp hld_smp hldr_smp vdd 0 0 vdd rendi_sh

* DC path only, as in hold
RDC_SMP      cto_smp xsmp.sum 1G

* ---------------------------------------------------------------------------
* Low: integration with CTO at the bottom of the swing
* ---------------------------------------------------------------------------

VREF_LOW     vref_low 0 dc 1.15 ac 1
XDET_low     det_low   vdetcom detector idark=10n
XF_low       vdd vref_dc vcl vdetcom det_low vbn_low vbp_low vcn_low vcp_low hi lo hi lo hi lo hi front_end

XLOW         vdd 0 det_low vref_low vcl cto_low 0 vdd vdd 0 vbn_low vbp_low vcn_low vcp_low rendi_ctia
XSH_low      vdd 0 cto_low hld_low hldr_low 0 vdd 0 vdd rendi_sh

* DC path only: 70 nA in 10 Mohm holds CTO 0.7 V below SUM, at 0.45 V. On
* 1 Gohm the drop would take 0.7 nA, and the core's residual current and the
* clamp's leakage (up to 0.2 nA) would then move CTO by tens of mV. The
* 10 Mohm pole near 80 kHz is still almost two decades below crossover.
RDC_LOW      cto_low det_low 10meg
IDC_LOW      vdetcom det_low 70n

* ---------------------------------------------------------------------------
* Clamp: integration with XCL taking a 3 uA photocurrent
* ---------------------------------------------------------------------------

VREF_CLAMP   vref_clamp 0 dc 1.15 ac 1
XDET_clamp   det_clamp   vdetcom detector idark=10n
XF_clamp     vdd vref_dc vcl vdetcom det_clamp vbn_clamp vbp_clamp vcn_clamp vcp_clamp hi lo hi lo hi lo hi front_end

XCLAMP       vdd 0 det_clamp vref_clamp vcl cto_clamp 0 vdd vdd 0 vbn_clamp vbp_clamp vcn_clamp vcp_clamp rendi_ctia
XSH_clamp    vdd 0 cto_clamp hld_clamp hldr_clamp 0 vdd 0 vdd rendi_sh

* The clamp is this copy's DC path from SUM to CTO
IPHOTO_CLAMP vdetcom det_clamp 3u

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

* Newton starts from the OTA's own operating point. Without it, the solver
* collapses the folding nodes at ss_cold once the mirror is in the circuit.
.nodeset v(xrst.fa)={vdd - 0.3} v(xrst.fb)={vdd - 0.3} v(xrst.mg)=0.7 v(xrst.sum)=1.15 v(cto_rst)=1.15
.nodeset v(xint.fa)={vdd - 0.3} v(xint.fb)={vdd - 0.3} v(xint.mg)=0.7 v(xint.sum)=1.15 v(cto_int)=1.15
.nodeset v(xhold.fa)={vdd - 0.3} v(xhold.fb)={vdd - 0.3} v(xhold.mg)=0.7 v(xhold.sum)=1.15 v(cto_hold)=1.15
.nodeset v(xsmp.fa)={vdd - 0.3} v(xsmp.fb)={vdd - 0.3} v(xsmp.mg)=0.7 v(xsmp.sum)=1.15 v(cto_smp)=1.15
.nodeset v(xlow.fa)={vdd - 0.3} v(xlow.fb)={vdd - 0.3} v(xlow.mg)=0.7 v(xlow.sum)=1.15 v(cto_low)=0.45
.nodeset v(xclamp.fa)={vdd - 0.3} v(xclamp.fb)={vdd - 0.3} v(xclamp.mg)=0.7 v(xclamp.sum)=1.15 v(cto_clamp)=0.1

.save v(vref_rst) v(xrst.sum) v(vref_int) v(xint.sum) v(vref_hold) v(xhold.sum) v(vref_smp) v(xsmp.sum)
.save v(vref_low) v(xlow.sum) v(vref_clamp) v(xclamp.sum)

.control
ac dec 20 1 2g
let inj_rst   = v(vref_rst)
let fb_rst    = v(xrst.sum)
let inj_int   = v(vref_int)
let fb_int    = v(xint.sum)
let inj_hold  = v(vref_hold)
let fb_hold   = v(xhold.sum)
let inj_smp   = v(vref_smp)
let fb_smp    = v(xsmp.sum)
let inj_low   = v(vref_low)
let fb_low    = v(xlow.sum)
let inj_clamp = v(vref_clamp)
let fb_clamp  = v(xclamp.sum)
set wr_vecnames
set wr_singlescale
wrdata ctia_stab.dat inj_rst fb_rst inj_int fb_int inj_hold fb_hold inj_smp fb_smp inj_low fb_low inj_clamp fb_clamp
.endc

.end
