error-slicer strobe against the data slicer, one 10 GHz clock
* ==============================================================================
* strobe.sp: strobe count, runts and sampling phase of errslicer
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
.param vcm = {vcc-1.1}

VCC    vcc   0     {vcc}
VDD    vdd   0     {vdd}
VSS    vss   0     0

* The data slicer, the first error slicer and its thrdac take iref12 to iref14,
* as in the lane. The second pair takes iref29 and iref30, which the lane
* leaves spare. The unused outputs share one diode load per kind.
XBIAS
+ spare spare spare spare spare spare spare spare spare spare spare spare irefd irefe1 ireft1 spare
+ spare spare spare spare spare spare spare spare spare spare spare spare spare irefe2 ireft2 spare
+ spare spare spare spare spares spares spares spares vcasc vcc vdd vss bias
XMSPARE  spare  spare  vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=70
XMSPARES spares spares vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=8

* Bias levels at typ as a starting guess. Without it the operating point at
* fast is found only by source stepping, after a NaN in the npn13G2
* self-heating.
.nodeset v(xbias.y)=0.508 v(xbias.x)=0.451 v(xbias.pgate)=0.610 v(xbias.gate)=0.610
+        v(xbias.start)=0.004 v(xbias.base)=0.857 v(vcasc)=1.114

* ------------------------------------------------------------------------------
* Clock, data and windows
* ------------------------------------------------------------------------------
* Clock rising crossings fall at 12.5 ps + k 100 ps.
VCKP   sckp  0     PULSE({vcc-0.275} {vcc-0.025} 0 25p 25p 25p 100p)
VCKN   sckn  0     PULSE({vcc-0.025} {vcc-0.275} 0 25p 25p 25p 100p)
RCKP   sckp  ckp   50
RCKN   sckn  ckn   50

* Data, 3 UI high in 7, 300 mVppd, edges 70 ps after the clock. A 7 UI
* period walks the strobed bit through both values.
VDP    sdp   0     PULSE({vcm-0.075} {vcm+0.075} 70p 25p 25p 275p 700p)
VDN    sdn   0     PULSE({vcm+0.075} {vcm-0.075} 70p 25p 25p 275p 700p)
RDP    sdp   dp    50
RDN    sdn   dn    50

* One UI in 8, crossing 10 ps (early) and 50 ps (late) after a clock edge
VW1P   sw1p  0     PULSE({vcc-0.275} {vcc-0.025} 310p 25p 25p 75p 800p)
VW1N   sw1n  0     PULSE({vcc-0.025} {vcc-0.275} 310p 25p 25p 75p 800p)
RW1P   sw1p  w1p   50
RW1N   sw1n  w1n   50
VW2P   sw2p  0     PULSE({vcc-0.275} {vcc-0.025} 350p 25p 25p 75p 800p)
VW2N   sw2n  0     PULSE({vcc-0.025} {vcc-0.275} 350p 25p 25p 75p 800p)
RW2P   sw2p  w2p   50
RW2N   sw2n  w2n   50

* Threshold code 0 behind 1 kohm
RT0    tz    vss   1k

* ------------------------------------------------------------------------------
* Slicers
* ------------------------------------------------------------------------------
XD     dp    dn    ckp   ckn   qdp   qdn   irefd  vcasc vcc vdd vss slicer
XE1    dp    dn    ckp   ckn   w1p   w1n   thp1  thn1  qe1p  qe1n  irefe1 vcasc vcc vdd vss errslicer
XE2    dp    dn    ckp   ckn   w2p   w2n   thp2  thn2  qe2p  qe2n  irefe2 vcasc vcc vdd vss errslicer
XT1    tz    tz    tz    tz    tz    tz    thp1  thn1  ireft1 vcasc vcc vdd vss thrdac
XT2    tz    tz    tz    tz    tz    tz    thp2  thn2  ireft2 vcasc vcc vdd vss thrdac

* One demux12 input on each output: 20 fF a side and a 1 mA npn13G2 pair
CDP    qdp   vss   20f
CDN    qdn   vss   20f
XQDP   ldp   qdp   ld    vss npn13G2 Nx=1
XQDN   ldn   qdn   ld    vss npn13G2 Nx=1
RLDP   vcc   ldp   200
RLDN   vcc   ldn   200
ILD    ld    vss   1m
CE1P   qe1p  vss   20f
CE1N   qe1n  vss   20f
XQE1P  le1p  qe1p  le1   vss npn13G2 Nx=1
XQE1N  le1n  qe1n  le1   vss npn13G2 Nx=1
RLE1P  vcc   le1p  200
RLE1N  vcc   le1n  200
ILE1   le1   vss   1m
CE2P   qe2p  vss   20f
CE2N   qe2n  vss   20f
XQE2P  le2p  qe2p  le2   vss npn13G2 Nx=1
XQE2N  le2n  qe2n  le2   vss npn13G2 Nx=1
RLE2P  vcc   le2p  200
RLE2N  vcc   le2n  200
ILE2   le2   vss   1m

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Twelve 8-UI frames. strobe_post.py reads strobe.txt and prints the figures.
* Steps of at most 2 ps move strobe_phase_ps by 0.002 ps against 1 ps steps at
* typ, in two thirds of the time (doc/notes/cpu.rst).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 9.6n 0 2p
let din = v(dp)-v(dn)
let gd = v(xd.gfp)-v(xd.gfn)
let ge1 = v(xe1.gfp)-v(xe1.gfn)
let ge2 = v(xe2.gfp)-v(xe2.gfn)
let pd = v(xd.prep)-v(xd.pren)
let pe1 = v(xe1.prep)-v(xe1.pren)
let pe2 = v(xe2.prep)-v(xe2.pren)
let qd = v(qdp)-v(qdn)
let qe1 = v(qe1p)-v(qe1n)
let qe2 = v(qe2p)-v(qe2n)
wrdata strobe.txt din gd ge1 ge2 pd pe1 pe2 qd qe1 qe2
print mean(i(vcc)) mean(i(vdd))
.endc

.end
