slicer input offset, slow triangle ramp at 10 GHz clock
* ==============================================================================
* slicer.sp: data-slicer input offset from an up and down ramp
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.param vcm   = {vcc-1.1}
.param span  = 10m
.param tramp = 10n
.param thold = 1n

VCC    vcc   0     {vcc}
VDD    vdd   0     {vdd}
VSS    vss   0     0
IREF   vdd   iref  50u

* vcasc as the bias block makes it, one Vbe plus 0.25 V
ICAS   vcc   dcas  100u
XQCAS  dcas  dcas  vss   vss npn13G2 Nx=1
VCAS   vcasc dcas  0.25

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

* 10 GHz clock at vcc - 0.15 V, 250 mV a side, 25 ps edges behind 50 ohm
VCKP   sckp  0     PULSE({vcc-0.275} {vcc-0.025} 0 25p 25p 25p 100p)
VCKN   sckn  0     PULSE({vcc-0.025} {vcc-0.275} 0 25p 25p 25p 100p)
RCKP   sckp  ckp   50
RCKN   sckn  ckn   50

* ------------------------------------------------------------------------------
* Slicer and its load
* ------------------------------------------------------------------------------
X1     inp   inn   ckp   ckn   qp    qn    iref  vcasc vcc   vdd   vss   slicer

* One demux12 input: 20 fF a side and a 1 mA npn13G2 pair
CLP    qp    vss   20f
CLN    qn    vss   20f
XQLP   lcp   qp    lt    vss npn13G2 Nx=1
XQLN   lcn   qn    lt    vss npn13G2 Nx=1
RLP    vcc   lcp   200
RLN    vcc   lcn   200
ILT    lt    vss   1m

* ------------------------------------------------------------------------------
* Offset
* ------------------------------------------------------------------------------
* The mean of the down and the second up crossing cancels the latency and the
* hysteresis, and their difference is the hysteresis plus the ramp moved in
* two latencies. An offset beyond the span reads 99 mV.
.control
set num_threads=1
tran 1p 33n
let vq = v(qp)-v(qn)
let vd = v(inp)-v(inn)
let tdown = -1
let tup = -1
meas tran tdown when vq=0 fall=1 from=11.5n
meas tran tup when vq=0 rise=1 from=22.5n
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
