tapsum_gain testbench: DC gain of tap 0 through the drawn tap summer
* ==============================================================================
* tapsum_gain.sp: tap 0 gain at +31 with ideal DAC currents
* ==============================================================================
* The DACs stay outside the drawn block, so their outputs are ideal sinks:
* tap 0 at +31 on a 50 uA reference (31 steps of 30 uA to ctlp, 40 uA of
* keep-alive on each side) and taps 1 to 4 at code 0 on 30 uA (24 uA of
* keep-alive on each side).
.param itap0  = 0.97m
.param ikeep0 = 40u
.param itap   = 0.303m

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VCC    vcc      0        {vcc}
VDD    vdd      0        {vdd}

IREF0  vdd      iref0    50u
IREF1  vdd      iref1    50u
IREF2  vdd      iref2    50u
IREF3  vdd      iref3    50u
IREF4  vdd      iref4    50u
IREFT  vdd      ireft    50u

* vcasc is one Vbe plus 0.25 V, as the bias block makes it
ICASC  vcc      vcasc    1m
RCASC  vcasc    ncasc    250
XQCASC ncasc    ncasc    0        0        npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Equaliser-level data sources
* ------------------------------------------------------------------------------
* A follower with its base at vcc - 0.25 V sets the common mode, as at an
* all-pass section output. Tap 0 is driven differentially, the others sit
* at the common mode, each side behind 50 ohm.
VBL    vcc      baselev  0.25
XQLV   vcc      baselev  level    0        npn13G2 Nx=2
ILV    level    0        2m

VD0    vd0      0        dc 0
EP0    x0p      level    vd0      0        0.5
EN0    x0n      level    vd0      0        -0.5
RSP0   x0p      d0p      50
RSN0   x0n      d0n      50

RSP1   level    d1p      50
RSN1   level    d1n      50
RSP2   level    d2p      50
RSN2   level    d2n      50
RSP3   level    d3p      50
RSN3   level    d3n      50
RSP4   level    d4p      50
RSN4   level    d4n      50

* ------------------------------------------------------------------------------
* DAC currents
* ------------------------------------------------------------------------------
IC0P   c0p      0        {itap0}
IC0N   c0n      0        {ikeep0}
IC1P   c1p      0        {itap}
IC1N   c1n      0        {itap}
IC2P   c2p      0        {itap}
IC2N   c2n      0        {itap}
IC3P   c3p      0        {itap}
IC3N   c3n      0        {itap}
IC4P   c4p      0        {itap}
IC4N   c4n      0        {itap}

* ------------------------------------------------------------------------------
* Tap summer
* ------------------------------------------------------------------------------
XSUM   d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n
+      c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n outp outn
+      iref0 iref1 iref2 iref3 iref4 ireft vcasc vcc vdd 0 tapsum

* ------------------------------------------------------------------------------
* Slicer load
* ------------------------------------------------------------------------------
* Both slicers as in the lane, the threshold at code 0. Their clocks rest at
* the high phase and the error strobe is off, behind 50 ohm.
.include ../cells/slicer.sp
.include ../cells/errslicer.sp
.include ../cells/thrdac.sp

IREFS  vdd      irefs    50u
IREFE  vdd      irefe    50u
IREFH  vdd      irefh    50u
XSLICE outp outn ckdp ckdn dqp dqn irefs vcasc vcc vdd 0 slicer
XERR   outp outn ckdp ckdn wp wn thp thn errp errn irefe vcasc vcc vdd 0 errslicer
XTHR   toff toff toff toff toff toff thp thn irefh vcasc vcc vdd 0 thrdac
RTOFF  toff     0        1k

VCKDP  ckdps    vcc      -0.025
RCKDP  ckdps    ckdp     50
VCKDN  ckdns    vcc      -0.275
RCKDN  ckdns    ckdn     50
VWP    wps      vcc      -0.275
RWP    wps      wp       50
VWN    wns      vcc      -0.025
RWN    wns      wn       50

.control
set num_threads=1

* The slope is taken over +-10 mV, where the summer is linear.
dc vd0 -0.01 0.01 0.02
let vo = v(outp) - v(outn)
let gain_tap0 = (vo[1] - vo[0])/0.02
let out_cm_v = (v(outp)[1] + v(outn)[1] + v(outp)[0] + v(outn)[0])/4
print gain_tap0 out_cm_v
.endc
.end
