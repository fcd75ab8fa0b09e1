tapsum testbench: five taps with DACs, one tap driven at a time
* ==============================================================================
* tapsum.sp: tap summer gain, linearity and edges into the slicers
* ==============================================================================
* Sparse 1.3 rather than KLU, under which the HBT operating point can fail
.option sparse
.option itl1=1000

* The bias block with self-heating beside the slicers has no operating point
* that gmin or source stepping reaches. Every analysis takes its own from a
* 300 ns transient instead (optran in the control section), with gear.
.option method=gear

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* VCC and VDD feed the tap summer and its DACs alone, so they read the block.
* The bias block and the slicers hang from vccl and vddl, the bench sources
* from vccb.
VCC    vcc      0        {vcc}
VDD    vdd      0        {vdd}
VCCL   vccl     0        {vcc}
VDDL   vddl     0        {vdd}
VCCB   vccb     0        {vcc}

* References as the lane wires them: the data tails take iref10 and iref6 to
* iref9, the TIA iref11 and the DAC of tap 0 iref5. The DACs of taps 1 to 4
* take the 30 uA outputs.
XBIAS  iref0  iref1  iref2  iref3  iref4  iref5  iref6  iref7  iref8  iref9
+      iref10 iref11 iref12 iref13 iref14 iref15 iref16 iref17 iref18 iref19
+      iref20 iref21 iref22 iref23 iref24 iref25 iref26 iref27 iref28 iref29
+      iref30 iref31 iref32 iref33 iref34 iref35
+      irefs0 irefs1 irefs2 irefs3 vcasc vccl vddl 0 bias

* ------------------------------------------------------------------------------
* Equaliser-level data sources
* ------------------------------------------------------------------------------
* The common mode comes from a follower with its base at vcc - 0.25 V, as at
* an all-pass section output, so the level tracks the corner.
VBL    vccb     baselev  0.25
XQLV   vccb     baselev  level 0 npn13G2 Nx=2
ILV    level    0        2m

* Tap 0 also carries the step: 200 mV up, 400 mV down, back to zero.
VSTEP  vsteps   0        dc 0 pwl(0 0 100p 0 125p 0.2 1.1n 0.2 1.125n -0.2 2.1n -0.2 2.125n 0)
ESTEP  vstep    vedge    vsteps 0 1

* Taps 0 and 1 share the sources of the large-signal test. VLEVEL sets its
* DC levels, and EEDGE scales a unit pulse with 25 ps edges (20 to 80 %, as
* at the lane's source). EEDGE stays at zero until the test.
VLEVEL vedge    vpulse   dc 0
EEDGE  vpulse   0        vunit 0 0
VUNIT  vunit    0        dc -1 pulse(-1 1 200p 41.7p 41.7p 958p 2n)

VD0    vd0      vstep    dc 0 ac 1
EP0    x0p      level    vd0 0 0.5
EN0    x0n      level    vd0 0 -0.5
RSP0   x0p      d0p      50
RSN0   x0n      d0n      50

VD1    vd1      vedge    dc 0
EP1    x1p      level    vd1 0 0.5
EN1    x1n      level    vd1 0 -0.5
RSP1   x1p      d1p      50
RSN1   x1n      d1n      50

VD2    vd2      0        dc 0
EP2    x2p      level    vd2 0 0.5
EN2    x2n      level    vd2 0 -0.5
RSP2   x2p      d2p      50
RSN2   x2n      d2n      50

VD3    vd3      0        dc 0
EP3    x3p      level    vd3 0 0.5
EN3    x3n      level    vd3 0 -0.5
RSP3   x3p      d3p      50
RSN3   x3n      d3n      50

VD4    vd4      0        dc 0
EP4    x4p      level    vd4 0 0.5
EN4    x4n      level    vd4 0 -0.5
RSP4   x4p      d4p      50
RSN4   x4n      d4n      50

* ------------------------------------------------------------------------------
* Tap DACs, codes behind 1 kohm
* ------------------------------------------------------------------------------
* VB<tap><bit> drives w0 to w4, then sgn as bit 5.

VB00   b00s     0        dc 0
RB00   b00s     b00      1k
VB01   b01s     0        dc 0
RB01   b01s     b01      1k
VB02   b02s     0        dc 0
RB02   b02s     b02      1k
VB03   b03s     0        dc 0
RB03   b03s     b03      1k
VB04   b04s     0        dc 0
RB04   b04s     b04      1k
VB05   b05s     0        dc 0
RB05   b05s     b05      1k
XDAC0  b00 b01 b02 b03 b04 b05 c0p c0n iref5  vcasc vcc vdd 0 tapdac

VB10   b10s     0        dc 0
RB10   b10s     b10      1k
VB11   b11s     0        dc 0
RB11   b11s     b11      1k
VB12   b12s     0        dc 0
RB12   b12s     b12      1k
VB13   b13s     0        dc 0
RB13   b13s     b13      1k
VB14   b14s     0        dc 0
RB14   b14s     b14      1k
VB15   b15s     0        dc 0
RB15   b15s     b15      1k
XDAC1  b10 b11 b12 b13 b14 b15 c1p c1n irefs0 vcasc vcc vdd 0 tapdac

VB20   b20s     0        dc 0
RB20   b20s     b20      1k
VB21   b21s     0        dc 0
RB21   b21s     b21      1k
VB22   b22s     0        dc 0
RB22   b22s     b22      1k
VB23   b23s     0        dc 0
RB23   b23s     b23      1k
VB24   b24s     0        dc 0
RB24   b24s     b24      1k
VB25   b25s     0        dc 0
RB25   b25s     b25      1k
XDAC2  b20 b21 b22 b23 b24 b25 c2p c2n irefs1 vcasc vcc vdd 0 tapdac

VB30   b30s     0        dc 0
RB30   b30s     b30      1k
VB31   b31s     0        dc 0
RB31   b31s     b31      1k
VB32   b32s     0        dc 0
RB32   b32s     b32      1k
VB33   b33s     0        dc 0
RB33   b33s     b33      1k
VB34   b34s     0        dc 0
RB34   b34s     b34      1k
VB35   b35s     0        dc 0
RB35   b35s     b35      1k
XDAC3  b30 b31 b32 b33 b34 b35 c3p c3n irefs2 vcasc vcc vdd 0 tapdac

VB40   b40s     0        dc 0
RB40   b40s     b40      1k
VB41   b41s     0        dc 0
RB41   b41s     b41      1k
VB42   b42s     0        dc 0
RB42   b42s     b42      1k
VB43   b43s     0        dc 0
RB43   b43s     b43      1k
VB44   b44s     0        dc 0
RB44   b44s     b44      1k
VB45   b45s     0        dc 0
RB45   b45s     b45      1k
XDAC4  b40 b41 b42 b43 b44 b45 c4p c4n irefs3 vcasc vcc vdd 0 tapdac

* ------------------------------------------------------------------------------
* Tap summer
* ------------------------------------------------------------------------------
XSUM   d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n
+      c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n outp outn
+      iref10 iref6 iref7 iref8 iref9 iref11 vcasc vcc vdd 0 tapsum

* ------------------------------------------------------------------------------
* Slicer load
* ------------------------------------------------------------------------------
* Both slicers as in the lane, the threshold at code 0. Their clocks rest at
* the high phase and the error strobe is off, behind 50 ohm.
XSLICE outp outn ckdp ckdn dqp dqn iref12 vcasc vccl vddl 0 slicer
XERR   outp outn ckdp ckdn wp wn thp thn errp errn iref13 vcasc vccl vddl 0 errslicer
XTHR   t0 t1 t2 t3 t4 t5 thp thn iref14 vcasc vccl vddl 0 thrdac
XCDQP  dqp      0        cparasitic c=20f
XCDQN  dqn      0        cparasitic c=20f

VT0    t0s      0        dc 0
RT0    t0s      t0       1k
VT1    t1s      0        dc 0
RT1    t1s      t1       1k
VT2    t2s      0        dc 0
RT2    t2s      t2       1k
VT3    t3s      0        dc 0
RT3    t3s      t3       1k
VT4    t4s      0        dc 0
RT4    t4s      t4       1k
VT5    t5s      0        dc 0
RT5    t5s      t5       1k

VCKDP  ckdps    vccb     -0.025
RCKDP  ckdps    ckdp     50
VCKDN  ckdns    vccb     -0.275
RCKDN  ckdns    ckdn     50
VWP    wps      vccb     -0.275
RWP    wps      wp       50
VWN    wns      vccb     -0.025
RWN    wns      wn       50

.control
set num_threads=1
optran 0 0 0 0.2n 300n 0

* ------------------------------------------------------------------------------
* Operating point, tap 0 at +31
* ------------------------------------------------------------------------------
op
let vddv = v(vdd)
set vhigh = "$&vddv"
alter vb00 dc = $vhigh
alter vb01 dc = $vhigh
alter vb02 dc = $vhigh
alter vb03 dc = $vhigh
alter vb04 dc = $vhigh
op
let out_cm_v = (v(outp) + v(outn))/2
let sum_cm_v = (v(xsum.sump) + v(xsum.sumn))/2
let out_offset_mv = 1000*(v(outp) - v(outn))
let ivcc_ma = -1000*i(vcc)
let ivdd_ma = -1000*i(vdd)
let itia_ma = 1000*(@n.xsum.xtia.xmt1.nsg13_lv_nmos[ids] + @n.xsum.xtia.xmt2.nsg13_lv_nmos[ids] + @n.xsum.xtia.xmt3.nsg13_lv_nmos[ids] + @n.xsum.xtia.xmt4.nsg13_lv_nmos[ids])
let idata_ma = 2000*(@n.xsum.xtap0.xmt1.nsg13_lv_nmos[ids] + @n.xsum.xtap1.xmt1.nsg13_lv_nmos[ids] + @n.xsum.xtap2.xmt1.nsg13_lv_nmos[ids] + @n.xsum.xtap3.xmt1.nsg13_lv_nmos[ids] + @n.xsum.xtap4.xmt1.nsg13_lv_nmos[ids])
let idac_ma = ivcc_ma - itia_ma - idata_ma
print out_cm_v sum_cm_v out_offset_mv
print ivcc_ma ivdd_ma itia_ma idata_ma idac_ma

* ------------------------------------------------------------------------------
* Gain of tap 0 at +31
* ------------------------------------------------------------------------------
* DC sweeps find no first point with the bias block in the deck, so every
* level is its own operating point. Results are carried between analyses in
* shell variables, because every analysis opens a new plot.
alter vd0 dc = -0.2
op
let vo = v(outp) - v(outn)
set vlow = "$&vo"
alter vd0 dc = -0.01
op
let vo = v(outp) - v(outn)
set vminus = "$&vo"
alter vd0 dc = 0.01
op
let vo = v(outp) - v(outn)
set vplus = "$&vo"
alter vd0 dc = 0.2
op
let vo = v(outp) - v(outn)
alter vd0 dc = 0
let gain_tap0 = (($vplus) - ($vminus))/0.02
let swing_mvppd = 1000*(vo - ($vlow))
let compress_pct = 100*(1 - (vo - ($vlow))/(0.4*gain_tap0))
print gain_tap0 swing_mvppd compress_pct
set gain0 = "$&gain_tap0"

* ------------------------------------------------------------------------------
* Full scale of tap 1 against tap 0
* ------------------------------------------------------------------------------
alter vb00 dc = 0
alter vb01 dc = 0
alter vb02 dc = 0
alter vb03 dc = 0
alter vb04 dc = 0
alter vb10 dc = $vhigh
alter vb11 dc = $vhigh
alter vb12 dc = $vhigh
alter vb13 dc = $vhigh
alter vb14 dc = $vhigh
alter vd1 dc = -0.01
op
let vo = v(outp) - v(outn)
set vminus = "$&vo"
alter vd1 dc = 0.01
op
let vo = v(outp) - v(outn)
alter vd1 dc = 0
let gain_tap1 = (vo - ($vminus))/0.02
let fs_ratio = gain_tap1/$gain0
print gain_tap1 fs_ratio
set gain1 = "$&gain_tap1"

* ------------------------------------------------------------------------------
* Weight of tap 1 over codes -31 to +31
* ------------------------------------------------------------------------------
* The weight is the output at +50 mV over 50 mV. The summer is balanced, so
* its output at zero input is zero at every code (out_offset_mv above).
* Old plots are destroyed to bound the memory.
alter vd1 dc = 0.05
alter vb15 dc = $vhigh
op
let weight = (v(outp) - v(outn))/0.05
set wlow = "$&weight"
alter vb15 dc = 0
op
let weight = (v(outp) - v(outn))/0.05
set whigh = "$&weight"
let lsb = ($whigh - $wlow)/62
set lsbv = "$&lsb"
set inlmax = 0
set dnlmax = 0
set previous = $wlow
set codev = -31
repeat 63
  let code = $codev
  let magnitude = abs(code)
  let bit4 = floor(magnitude/16)
  let rest = magnitude - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  let level0 = bit0*$vhigh
  let level1 = bit1*$vhigh
  let level2 = bit2*$vhigh
  let level3 = bit3*$vhigh
  let level4 = bit4*$vhigh
  let level5 = floor((31 - code)/32)*$vhigh
  alter vb10 dc = $&level0
  alter vb11 dc = $&level1
  alter vb12 dc = $&level2
  alter vb13 dc = $&level3
  alter vb14 dc = $&level4
  alter vb15 dc = $&level5
  op
  let weight = (v(outp) - v(outn))/0.05
  let inl = abs(weight - $wlow - ($codev + 31)*$lsbv)/$lsbv
  let dnl = abs((weight - $previous)/$lsbv - 1)
  if inl > $inlmax
    set inlmax = "$&inl"
  end
  if $codev > -31
    if dnl > $dnlmax
      set dnlmax = "$&dnl"
    end
  end
  set previous = "$&weight"
  echo code $codev weight $&weight
  destroy all
  let next = $codev + 1
  set codev = "$&next"
end
alter vd1 dc = 0
let inl_lsb = $inlmax
let dnl_lsb = $dnlmax
print inl_lsb dnl_lsb

* ------------------------------------------------------------------------------
* Frequency response, tap 0 at +31
* ------------------------------------------------------------------------------
alter vb10 dc = 0
alter vb11 dc = 0
alter vb12 dc = 0
alter vb13 dc = 0
alter vb14 dc = 0
alter vb15 dc = 0
alter vb00 dc = $vhigh
alter vb01 dc = $vhigh
alter vb02 dc = $vhigh
alter vb03 dc = $vhigh
alter vb04 dc = $vhigh
* After the transient start this .ac is not valid (it reads far below the
* DC slope, on the old 30 fF deck as well), so gain_1ghz and bw_ghz are not
* figures until the start is fixed.
ac dec 50 10meg 100g
let response = mag(v(outp) - v(outn))
let gain_1ghz = response[100]

* The reference is taken at 100 MHz, above the self-heating corner of the
* npn13G2 model, which lifts the gain by a few percent below about 30 MHz.
let reference = response[50]
let peak = reference
let target = reference/sqrt(2)
let bw = 0
let index = 51
while index < length(response)
  if response[index] > peak
    let peak = response[index]
  end
  if bw = 0
    if response[index] < target
      let below = response[index - 1] - target
      let above = target - response[index]
      let fraction = below/(below + above)
      let bw = real(frequency[index - 1]) + fraction*(real(frequency[index]) - real(frequency[index - 1]))
    end
  end
  let index = index + 1
end
let bw_ghz = bw/1e9
let peaking_db = 20*log10(peak/reference)
print gain_1ghz bw_ghz peaking_db

* ------------------------------------------------------------------------------
* Step response, 200 mV then 400 mV steps on tap 0
* ------------------------------------------------------------------------------
tran 1p 3n
let vod = v(outp) - v(outn)
meas tran start   find vod at=95p
meas tran up      find vod at=1.09n
meas tran upmax   max  vod from=100p to=1.1n
meas tran down    find vod at=2.09n
meas tran downmin min  vod from=1.1n to=2.1n
meas tran rest    find vod at=3n
let overshoot_up = (upmax - up)/(up - start)
let overshoot_down = (down - downmin)/(up - down)
let overshoot_pct = 100*max(overshoot_up, overshoot_down)
let settle_mv = 1000*abs(rest - start)
print overshoot_pct settle_mv

* ------------------------------------------------------------------------------
* Edges at 600 mVppd out, taps 0 and 1 at +31
* ------------------------------------------------------------------------------
* The edge levels are found at the operating point, so the output swings
* 600 mVppd at every corner. Differential rise and fall mirror each other in
* a balanced circuit, so the asymmetry is taken on the single-ended edges,
* where a slew-limited follower shows.
alter vb10 dc = $vhigh
alter vb11 dc = $vhigh
alter vb12 dc = $vhigh
alter vb13 dc = $vhigh
alter vb14 dc = $vhigh

* A first guess from the small-signal gains, then one secant step.
let guess = 0.3/($gain0 + $gain1)
set first = "$&guess"
alter vlevel dc = $first
op
let vo = v(outp) - v(outn)
set vfirst = "$&vo"
let guess = $first*0.3/$vfirst
set second = "$&guess"
alter vlevel dc = $second
op
let vo = v(outp) - v(outn)
alter vlevel dc = 0
let edge_high = $second + (0.3 - vo)*($second - $first)/(vo - $vfirst)
let edge_low = -edge_high
let edge_in_mvppd = 1000*(edge_high - edge_low)
print edge_in_mvppd

alter estep gain = 0
alter eedge gain = $&edge_high

tran 0.5p 2.2n
let vod = v(outp) - v(outn)
meas tran dlow  find vod at=195p
meas tran dhigh find vod at=1.19n
meas tran plow  find v(outp) at=195p
meas tran phigh find v(outp) at=1.19n
meas tran nhigh find v(outn) at=195p
meas tran nlow  find v(outn) at=1.19n
let dswing = dhigh - dlow
let pswing = phigh - plow
let nswing = nhigh - nlow
let d20 = dlow + 0.2*dswing
let d80 = dlow + 0.8*dswing
let p20 = plow + 0.2*pswing
let p80 = plow + 0.8*pswing
let n20 = nlow + 0.2*nswing
let n80 = nlow + 0.8*nswing

meas tran dr20 when vod=$&d20 rise=1 from=200p to=1.19n
meas tran dr80 when vod=$&d80 rise=1 from=200p to=1.19n
meas tran df80 when vod=$&d80 fall=1 from=1.19n to=2.19n
meas tran df20 when vod=$&d20 fall=1 from=1.19n to=2.19n
meas tran pr20 when v(outp)=$&p20 rise=1 from=200p to=1.19n
meas tran pr80 when v(outp)=$&p80 rise=1 from=200p to=1.19n
meas tran pf80 when v(outp)=$&p80 fall=1 from=1.19n to=2.19n
meas tran pf20 when v(outp)=$&p20 fall=1 from=1.19n to=2.19n
meas tran nf80 when v(outn)=$&n80 fall=1 from=200p to=1.19n
meas tran nf20 when v(outn)=$&n20 fall=1 from=200p to=1.19n
meas tran nr20 when v(outn)=$&n20 rise=1 from=1.19n to=2.19n
meas tran nr80 when v(outn)=$&n80 rise=1 from=1.19n to=2.19n

let edge_swing_mvppd = 1000*dswing
let rise_ps = 1e12*(dr80 - dr20)
let fall_ps = 1e12*(df20 - df80)
let outp_rise_ps = 1e12*(pr80 - pr20)
let outp_fall_ps = 1e12*(pf20 - pf80)
let outn_rise_ps = 1e12*(nr80 - nr20)
let outn_fall_ps = 1e12*(nf20 - nf80)
let asymmetry_p = abs(outp_fall_ps - outp_rise_ps)/min(outp_fall_ps, outp_rise_ps)
let asymmetry_n = abs(outn_fall_ps - outn_rise_ps)/min(outn_fall_ps, outn_rise_ps)
let edge_asymmetry_pct = 100*max(asymmetry_p, asymmetry_n)
print edge_swing_mvppd rise_ps fall_ps
print outp_rise_ps outp_fall_ps outn_rise_ps outn_fall_ps edge_asymmetry_pct
.endc
.end
