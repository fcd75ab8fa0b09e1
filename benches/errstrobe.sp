strobed error-slicer decisions opposite the previous one, one strobe in eight
* ==============================================================================
* errstrobe.sp: error-slicer decisions strobed one UI in eight
* ==============================================================================

.param vcm = {vcc-1.1}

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

* Bias levels at typ as a starting guess, as in the strobe bench
.nodeset v(xbias.y)=0.508 v(xbias.x)=0.451 v(xbias.pgate)=0.610 v(xbias.gate)=0.610
+        v(xbias.start)=0.004 v(xbias.base)=0.857 v(vcasc)=1.114

* ------------------------------------------------------------------------------
* Clock and window
* ------------------------------------------------------------------------------
* 10 GHz at vcc - 0.15 V, 250 mV a side, rising crossings at 12.5 ps + k 100 ps.
* The window opens one UI in eight, 10 ps after a clock edge, so the error
* slicer strobes at 412.5 ps + k 800 ps.
VCKP    sckp  0     PULSE({vcc-0.275} {vcc-0.025} 0 25p 25p 25p 100p)
VCKN    sckn  0     PULSE({vcc-0.025} {vcc-0.275} 0 25p 25p 25p 100p)
RCKP    sckp  ckp   50
RCKN    sckn  ckn   50
VENP    senp  0     PULSE({vcc-0.275} {vcc-0.025} 310p 25p 25p 75p 800p)
VENN    senn  0     PULSE({vcc-0.025} {vcc-0.275} 310p 25p 25p 75p 800p)
RENP    senp  enp   50
RENN    senn  enn   50

* ------------------------------------------------------------------------------
* Threshold code
* ------------------------------------------------------------------------------
* The code that the logic trained on the model with noise and the error
* slicer's threshold in service from the current split in the lane at each
* corner (signoff sim of lane_long at commit d12f1b3, tap summer
* extracted): 34 at slow (100 C), 48 at fast (vcc 2.625 V), 52 at cold
* (-10 C, vcc 2.375 V) and 46 at typ. errstrobe_post.py checks the code
* against the corner it ran at.
BCODE   code  0     V = temper > 60 ? 34 : ({vcc} > 2.55 ? 48 : (temper < 10 ? 52 : 46))
RCODE   code  0     1meg
BT0     st0   0     V = {vdd} * (floor(v(code) / 1 + 0.01) - 2 * floor(v(code) / 2 + 0.01))
BT1     st1   0     V = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
BT2     st2   0     V = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
BT3     st3   0     V = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
BT4     st4   0     V = {vdd} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))
BT5     st5   0     V = {vdd} * (floor(v(code) / 32 + 0.01) - 2 * floor(v(code) / 64 + 0.01))
RT0     st0   t0    1k
RT1     st1   t1    1k
RT2     st2   t2    1k
RT3     st3   t3    1k
RT4     st4   t4    1k
RT5     st5   t5    1k

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* The differential EMF is a * thr + b behind 50 ohm a side. VTHR is set to the
* threshold found by the sweep in the run section, and a and b come from the
* frame table of errstrobe_stim.py, written below by errstrobe_stim.py --write.
VTHR    thr   0     DC 0
RTHR    thr   0     1meg
RKA     ka    0     1meg
RKB     kb    0     1meg
* begin stimulus
VKA ka 0 PWL(
+ 0 1 4.16667e-11 1 4.41667e-10 1 4.83333e-10 1 1.24167e-09 1 1.28333e-09 -1
+ 1.94167e-09 -1 1.98333e-09 1 2.04167e-09 1 2.08333e-09 1 2.84167e-09 1 2.88333e-09 2
+ 3.54167e-09 2 3.58333e-09 1 3.64167e-09 1 3.68333e-09 1 4.44167e-09 1 4.48333e-09 -1
+ 5.14167e-09 -1 5.18333e-09 1 5.24167e-09 1 5.28333e-09 1 6.04167e-09 1 6.08333e-09 2
+ 6.74167e-09 2 6.78333e-09 1 6.84167e-09 1 6.88333e-09 1 7.64167e-09 1 7.68333e-09 -1
+ 8.34167e-09 -1 8.38333e-09 1 8.44167e-09 1 8.48333e-09 1 9.24167e-09 1 9.28333e-09 2
+ 9.94167e-09 2 9.98333e-09 1 1.00417e-08 1 1.00833e-08 1 1.08417e-08 1 1.08833e-08 -1
+ 1.15417e-08 -1 1.15833e-08 1 1.16417e-08 1 1.16833e-08 1 1.24417e-08 1 1.24833e-08 2
+ 1.31417e-08 2 1.31833e-08 1 1.32417e-08 1 1.32833e-08 1 1.40417e-08 1 1.40833e-08 -1
+ 1.47417e-08 -1 1.47833e-08 1 1.48417e-08 1 1.48833e-08 1 1.56417e-08 1 1.56833e-08 2
+ 1.63417e-08 2 1.63833e-08 1 1.64417e-08 1 1.64833e-08 1 1.72417e-08 1 1.72833e-08 -1
+ 1.79417e-08 -1 1.79833e-08 1 1.80417e-08 1 1.80833e-08 1 1.88417e-08 1 1.88833e-08 2
+ 1.95417e-08 2 1.95833e-08 1 1.96417e-08 1 1.96833e-08 1 2.04417e-08 1 2.04833e-08 -1
+ 2.11417e-08 -1 2.11833e-08 1 2.12417e-08 1 2.12833e-08 1 2.20417e-08 1 2.20833e-08 2
+ 2.27417e-08 2 2.27833e-08 1 2.28417e-08 1 2.28833e-08 1 2.36417e-08 1 2.36833e-08 -1
+ 2.43417e-08 -1 2.43833e-08 1 2.44417e-08 1 2.44833e-08 1 2.52417e-08 1 2.52833e-08 2
+ 2.59417e-08 2 2.59833e-08 1 2.60417e-08 1 2.60833e-08 1 2.68417e-08 1 2.68833e-08 1
+ 2.76417e-08 1 2.76833e-08 1 2.84417e-08 1 2.84833e-08 1 2.92417e-08 1 2.92833e-08 1
+ 3.00417e-08 1 3.00833e-08 1 3.08417e-08 1 3.08833e-08 1 3.16417e-08 1 3.16833e-08 1
+ 3.24417e-08 1 3.24833e-08 1 3.32417e-08 1 3.32833e-08 1 3.40417e-08 1 3.40833e-08 1
+ 3.48417e-08 1 3.48833e-08 1 3.56417e-08 1 3.56833e-08 1 3.64417e-08 1 3.64833e-08 1
+ 3.72417e-08 1 3.72833e-08 1 3.80417e-08 1 3.80833e-08 1
+ )
VKB kb 0 PWL(
+ 0 0 4.16667e-11 0.04 4.41667e-10 0.04 4.83333e-10 -0.04 1.24167e-09 -0.04 1.28333e-09 -0.06
+ 1.94167e-09 -0.06 1.98333e-09 0.001 2.04167e-09 0.001 2.08333e-09 0.04 2.84167e-09 0.04 2.88333e-09 0
+ 3.54167e-09 0 3.58333e-09 -0.001 3.64167e-09 -0.001 3.68333e-09 -0.04 4.44167e-09 -0.04 4.48333e-09 -0.06
+ 5.14167e-09 -0.06 5.18333e-09 0.002 5.24167e-09 0.002 5.28333e-09 0.04 6.04167e-09 0.04 6.08333e-09 0
+ 6.74167e-09 0 6.78333e-09 -0.002 6.84167e-09 -0.002 6.88333e-09 -0.04 7.64167e-09 -0.04 7.68333e-09 -0.06
+ 8.34167e-09 -0.06 8.38333e-09 0.003 8.44167e-09 0.003 8.48333e-09 0.04 9.24167e-09 0.04 9.28333e-09 0
+ 9.94167e-09 0 9.98333e-09 -0.003 1.00417e-08 -0.003 1.00833e-08 -0.04 1.08417e-08 -0.04 1.08833e-08 -0.06
+ 1.15417e-08 -0.06 1.15833e-08 0.005 1.16417e-08 0.005 1.16833e-08 0.04 1.24417e-08 0.04 1.24833e-08 0
+ 1.31417e-08 0 1.31833e-08 -0.005 1.32417e-08 -0.005 1.32833e-08 0.04 1.40417e-08 0.04 1.40833e-08 -0.06
+ 1.47417e-08 -0.06 1.47833e-08 0.001 1.48417e-08 0.001 1.48833e-08 -0.04 1.56417e-08 -0.04 1.56833e-08 0
+ 1.63417e-08 0 1.63833e-08 -0.001 1.64417e-08 -0.001 1.64833e-08 0.04 1.72417e-08 0.04 1.72833e-08 -0.06
+ 1.79417e-08 -0.06 1.79833e-08 0.002 1.80417e-08 0.002 1.80833e-08 -0.04 1.88417e-08 -0.04 1.88833e-08 0
+ 1.95417e-08 0 1.95833e-08 -0.002 1.96417e-08 -0.002 1.96833e-08 0.04 2.04417e-08 0.04 2.04833e-08 -0.06
+ 2.11417e-08 -0.06 2.11833e-08 0.003 2.12417e-08 0.003 2.12833e-08 -0.04 2.20417e-08 -0.04 2.20833e-08 0
+ 2.27417e-08 0 2.27833e-08 -0.003 2.28417e-08 -0.003 2.28833e-08 0.04 2.36417e-08 0.04 2.36833e-08 -0.06
+ 2.43417e-08 -0.06 2.43833e-08 0.005 2.44417e-08 0.005 2.44833e-08 -0.04 2.52417e-08 -0.04 2.52833e-08 0
+ 2.59417e-08 0 2.59833e-08 -0.005 2.60417e-08 -0.005 2.60833e-08 -0.04 2.68417e-08 -0.04 2.68833e-08 0.001
+ 2.76417e-08 0.001 2.76833e-08 0.04 2.84417e-08 0.04 2.84833e-08 -0.001 2.92417e-08 -0.001 2.92833e-08 -0.04
+ 3.00417e-08 -0.04 3.00833e-08 0.002 3.08417e-08 0.002 3.08833e-08 0.04 3.16417e-08 0.04 3.16833e-08 -0.002
+ 3.24417e-08 -0.002 3.24833e-08 -0.04 3.32417e-08 -0.04 3.32833e-08 0.003 3.40417e-08 0.003 3.40833e-08 0.04
+ 3.48417e-08 0.04 3.48833e-08 -0.003 3.56417e-08 -0.003 3.56833e-08 -0.04 3.64417e-08 -0.04 3.64833e-08 0.005
+ 3.72417e-08 0.005 3.72833e-08 0.04 3.80417e-08 0.04 3.80833e-08 -0.005
+ )
* end stimulus
BSP     srp   0     V = {vcm} + 0.5 * (v(ka) * v(thr) + v(kb))
BSN     srn   0     V = {vcm} - 0.5 * (v(ka) * v(thr) + v(kb))
RSP     srp   inp   50
RSN     srn   inn   50

* ------------------------------------------------------------------------------
* Error slicer, threshold DAC and load
* ------------------------------------------------------------------------------
XE      inp   inn   ckp   ckn   enp   enn   thp   thn   qp    qn    irefe vcasc vcc vdd vss errslicer
XT      t0    t1    t2    t3    t4    t5    thp   thn   ireft vcasc vcc   vdd   vss thrdac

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
* A DC sweep of the input finds the threshold as the preamp output's zero
* crossing, with the clocks at rest and thrdac at the corner's code. VTHR is
* set to it before the transient. A failed crossing skips the transient, so
* errstrobe.txt is missing and errstrobe_post.py fails.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vthr 40m 130m 1m
let pre = v(xe.prep)-v(xe.pren)
let vd = v(inp)-v(inn)
let codev = v(code)
wrdata errstrobe_dc.txt pre vd codev
let found = -1
meas dc found when pre=0 cross=1
if found > 0
  alter vthr dc = $&found
  tran 1p 39.4n 0 2p
  let vd = v(inp)-v(inn)
  let ck = v(ckp)-v(ckn)
  let gk = v(xe.gfp)-v(xe.gfn)
  let vq = v(qp)-v(qn)
  wrdata errstrobe.txt vd ck gk vq
end
.endc

.end
