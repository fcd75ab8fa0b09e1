error-slicer decision threshold at codes 0 and 32, bias block and 10 GHz clock
* ==============================================================================
* errslicer.sp: error-slicer threshold at code 0 and threshold LSB
* ==============================================================================

* The ramps span 2 half in 8 ns, 0.3 mV a clock, so each decision level is
* read to 0.15 mV. Wider ramps read the hysteresis in coarser steps.
.param vcm    = {vcc-1.1}
.param half   = 12m
.param center = 58m
.param thold  = 1n
.param tramp  = 8n
.param tcode  = {3*thold+3*tramp}
.param tstart = {tcode+0.5n}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The bias block feeds both cells from iref13 and iref14, as in the lane. Its
* unused outputs share one diode load per kind.
VCC     vcc   0     {vcc}
VDD     vdd   0     {vdd}
VSS     vss   0     0

XBIAS
+ spare spare spare spare spare spare spare spare spare spare spare spare spare irefe ireft spare
+ spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare
+ spare spare spare spare spares spares spares spares vcasc vcc vdd vss bias
XMSPARE  spare  spare  vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=70
XMSPARES spares spares vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=8

* ------------------------------------------------------------------------------
* Clock and enable
* ------------------------------------------------------------------------------
* 10 GHz at vcc - 0.15 V, 250 mV a side, 25 ps edges behind 50 ohm. The
* enable is held on, so the error slicer decides at every clock.
VCKP    sckp  0     PULSE({vcc-0.275} {vcc-0.025} 0 25p 25p 25p 100p)
VCKN    sckn  0     PULSE({vcc-0.025} {vcc-0.275} 0 25p 25p 25p 100p)
RCKP    sckp  ckp   50
RCKN    sckn  ckn   50
VENP    senp  0     {vcc-0.025}
VENN    senn  0     {vcc-0.275}
RENP    senp  enp   50
RENN    senn  enn   50

* ------------------------------------------------------------------------------
* Threshold code
* ------------------------------------------------------------------------------
* Code 0, then code 32 from tcode, 50 ps edges behind 1 kohm
VT5     st5   0     PWL(0 0 {tcode} 0 {tcode+50p} {vdd})
RT5     st5   t5    1k
RTZ     tz    vss   1k

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* At each code the input goes up, down and up again through the threshold's
* window behind 50 ohm. The first up crossing only sets the state, so the two
* crossings that are read follow the same time in the other state and the
* latch's self-heating cancels in their mean.
VRP     srp   0     PWL(0 {vcm-half/2} {thold} {vcm-half/2} {thold+tramp} {vcm+half/2}
+                       {2*thold+tramp} {vcm+half/2} {2*thold+2*tramp} {vcm-half/2}
+                       {3*thold+2*tramp} {vcm-half/2} {3*thold+3*tramp} {vcm+half/2}
+                       {tcode+50p} {vcm+(center-half)/2}
+                       {tstart+thold} {vcm+(center-half)/2} {tstart+thold+tramp} {vcm+(center+half)/2}
+                       {tstart+2*thold+tramp} {vcm+(center+half)/2} {tstart+2*thold+2*tramp} {vcm+(center-half)/2}
+                       {tstart+3*thold+2*tramp} {vcm+(center-half)/2} {tstart+3*thold+3*tramp} {vcm+(center+half)/2})
VRN     srn   0     PWL(0 {vcm+half/2} {thold} {vcm+half/2} {thold+tramp} {vcm-half/2}
+                       {2*thold+tramp} {vcm-half/2} {2*thold+2*tramp} {vcm+half/2}
+                       {3*thold+2*tramp} {vcm+half/2} {3*thold+3*tramp} {vcm-half/2}
+                       {tcode+50p} {vcm-(center-half)/2}
+                       {tstart+thold} {vcm-(center-half)/2} {tstart+thold+tramp} {vcm-(center+half)/2}
+                       {tstart+2*thold+tramp} {vcm-(center+half)/2} {tstart+2*thold+2*tramp} {vcm-(center-half)/2}
+                       {tstart+3*thold+2*tramp} {vcm-(center-half)/2} {tstart+3*thold+3*tramp} {vcm-(center+half)/2})
RSP     srp   inp   50
RSN     srn   inn   50

* ------------------------------------------------------------------------------
* Error slicer, threshold DAC and load
* ------------------------------------------------------------------------------
XE      inp   inn   ckp   ckn   enp   enn   thp   thn   qp    qn    irefe vcasc vcc vdd vss errslicer
XT      tz    tz    tz    tz    tz    t5    thp   thn   ireft vcasc vcc   vdd   vss thrdac

* One CML latch input: 20 fF a side and a 1 mA npn13G2 pair
CLP     qp    vss   20f
CLN     qn    vss   20f
XQLP    lcp   qp    lt    vss npn13G2 Nx=1
XQLN    lcn   qn    lt    vss npn13G2 Nx=1
RLP     vcc   lcp   200
RLN     vcc   lcn   200
ILT     lt    vss   1m

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The run ends 0.5 ns after the last ramp (tstart + 3 thold + 3 tramp).
* errslicer_post.py reads errslicer.txt and prints the figures.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 55n 0 4p
let vd = v(inp)-v(inn)
let emf = v(srp)-v(srn)
let ck = v(ckp)-v(ckn)
let vq = v(qp)-v(qn)
let code = v(t5)
wrdata errslicer.txt vd emf ck vq code
.endc

.end
