slicer input offset, slow triangle ramp at 10 GHz clock
* ==============================================================================
* slicer.sp: data-slicer input offset from an up and down ramp
* ==============================================================================

.param vcm   = {vcc-1.1}
.param span  = 10m
.param tramp = 5n
.param thold = 1n

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VCC    vcc   0     {vcc}
VDD    vdd   0     {vdd}
VSS    vss   0     0

* iref12 feeds the slicer, iref18 the first divider and iref21 the first
* demux12, as in the lane. The unused outputs share one diode load per kind.
XBIAS
+ spare spare spare spare spare spare spare spare spare spare spare spare iref  spare spare spare
+ spare spare idiv  spare spare idmx  spare spare spare spare spare spare spare spare spare spare
+ spare spare spare spare spares spares spares spares vcasc vcc vdd vss bias
XMSPARE  spare  spare  vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=70
XMSPARES spares spares vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=8

* Bias levels at typ as a starting guess. Without it the operating point of
* some mismatch draws fails on a NaN in the npn13G2 self-heating, and a
* transient operating point from 0 V fails on others.
.nodeset v(xbias.y)=0.508 v(xbias.x)=0.451 v(xbias.pgate)=0.610 v(xbias.gate)=0.610
+        v(xbias.start)=0.004 v(xbias.base)=0.857 v(vcasc)=1.114

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Up, down and up again through +-span behind 50 ohm. The first up crossing
* is skipped, so both crossings that are read follow the same time in the
* other state and the self-heating of the latch cancels in their mean.
VRP    srp   0     PWL(0 {vcm-span/2} {thold} {vcm-span/2} {thold+tramp} {vcm+span/2}
+                      {2*thold+tramp} {vcm+span/2} {2*thold+2*tramp} {vcm-span/2}
+                      {3*thold+2*tramp} {vcm-span/2} {3*thold+3*tramp} {vcm+span/2})
VRN    srn   0     PWL(0 {vcm+span/2} {thold} {vcm+span/2} {thold+tramp} {vcm-span/2}
+                      {2*thold+tramp} {vcm-span/2} {2*thold+2*tramp} {vcm+span/2}
+                      {3*thold+2*tramp} {vcm+span/2} {3*thold+3*tramp} {vcm-span/2})
RSP    srp   inp   50
RSN    srn   inn   50

* 10 GHz clock at vcc - 0.15 V, 250 mV a side, 25 ps edges behind 50 ohm. The
* divider takes its own copy, as the tree's clock buffer gives it in the lane.
VCKP   sckp  0     PULSE({vcc-0.275} {vcc-0.025} 0 25p 25p 25p 100p)
VCKN   sckn  0     PULSE({vcc-0.025} {vcc-0.275} 0 25p 25p 25p 100p)
RCKP   sckp  ckp   50
RCKN   sckn  ckn   50
VCVP   scvp  0     PULSE({vcc-0.275} {vcc-0.025} 0 25p 25p 25p 100p)
VCVN   scvn  0     PULSE({vcc-0.025} {vcc-0.275} 0 25p 25p 25p 100p)
RCVP   scvp  ckvp  50
RCVN   scvn  ckvn  50

* Divider reset held through the operating point, released at 0.5 ns
VRST   srst  0     PWL(0 {vdd} 0.5n {vdd} 0.6n 0)
RRST   srst  rst   1k

* ------------------------------------------------------------------------------
* Slicer and its load
* ------------------------------------------------------------------------------
X1     inp   inn   ckp   ckn   qp    qn    iref  vcasc vcc   vdd   vss   slicer

* First divider and demux12 of the tree, with the tree's wire loads. The
* demux12 takes the divider's slave output inverted, as in the tree.
XDIV   ckvp  ckvn  rst   d1p   d1n   d1bp  d1bn  idiv  vcasc vcc vdd vss div2
XDM    qp    qn    d1bn  d1bp  s0p   s0n   s1p   s1n   idmx  vcasc vcc vdd vss demux12
XCWDP  d1p   vss   cparasitic c=15f
XCWDN  d1n   vss   cparasitic c=15f
XCWDBP d1bp  vss   cparasitic c=10f
XCWDBN d1bn  vss   cparasitic c=10f

* ------------------------------------------------------------------------------
* Offset
* ------------------------------------------------------------------------------
* The mean of the down and the second up crossing cancels the latency and the
* hysteresis, and their difference is the hysteresis plus the ramp moved in
* two latencies. An offset beyond the span reads 99 mV. The 5 ns ramps (2 mV a
* ns) at steps of at most 2 ps read 0.1 mV more offset at typ than 10 ns ramps
* at 1 ps, in 40% of the time (doc/notes/cpu.rst). The crossings are read
* from thold + tramp + 0.5 ns and 2 thold + 2 tramp + 0.5 ns on.
.control
set num_threads=1
tran 2p 18n
let vq = v(qp)-v(qn)
let vd = v(inp)-v(inn)
let tdown = -1
let tup = -1
meas tran tdown when vq=0 fall=1 from=6.5n
meas tran tup when vq=0 rise=1 from=12.5n
let offset = 99
let spread = 99
if tdown > 0
  if tup > 0
    meas tran vdown find vd at=tdown
    meas tran vup find vd at=tup
    let offset = 1e3*(vup+vdown)/2
    let spread = 1e3*(vup-vdown)
  end
end
let offset_mv = abs(offset)
let offset_signed_mv = offset
let hysteresis_mv = spread
print offset_mv offset_signed_mv hysteresis_mv
.endc

.end
