cmltree bench: 10 Gb/s PRBS7 through the dividers and 1:8 tree
* ==============================================================================
* cmltree.sp: PRBS7 through the CML divider and demultiplexer tree
* ==============================================================================
.include lib/cmltree.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
.param data_delay = 45p

VCC     vcc   0     {vcc}
VDD     vdd   0     {vdd}
VSS     vss   0     0
IREF0   vdd   iref0   50u
IREF1   vdd   iref1   50u
IREF2   vdd   iref2   50u
IREF3   vdd   iref3   50u
IREF4   vdd   iref4   50u
IREF5   vdd   iref5   50u
IREF6   vdd   iref6   50u
IREF7   vdd   iref7   50u
IREF8   vdd   iref8   50u
IREF9   vdd   iref9   50u
IREF10  vdd   iref10  50u
ICAS    vcc   dcas    100u
XQCAS   dcas  dcas  0   0  npn13G2 Nx=1
VCAS    vcasc dcas    0.25

* ------------------------------------------------------------------------------
* Clock, reset and data
* ------------------------------------------------------------------------------
* 10 GHz at clock levels behind 50 ohm, rising through zero at 12.5 ps
VCKP    ckps  0     PULSE({vcc-0.275} {vcc-0.025} 0 25p 25p 25p 100p)
VCKN    ckns  0     PULSE({vcc-0.025} {vcc-0.275} 0 25p 25p 25p 100p)
RCKP    ckps  ckp   50
RCKN    ckns  ckn   50

VRST    rsts  0     PWL(0 {vdd} 2n {vdd} 2.1n 0)
RRST    rsts  rst   1k

* The data stands for the slicer output, which changes data_delay after the
* clock edge that samples it. Bit n is sampled at 512.5 ps + n UI. The pattern
* is PRBS7 from viotap.prbs.prbs7(230), written by viotap.prbs.write_pwl with
* amplitude 2, a 25 ps edge and its first bit centred on 512.5 ps, and held at
* the first bit's level before it. Its first rising edge starts bit 6.
VBITS bits 0 PWL(
+ 0 -1 5.33333333333e-10 -1 1.09166666667e-09 -1
+ 1.13333333333e-09 1 1.19166666667e-09 1 1.23333333333e-09 -1 1.69166666667e-09 -1
+ 1.73333333333e-09 1 1.89166666667e-09 1 1.93333333333e-09 -1 2.29166666667e-09 -1
+ 2.33333333333e-09 1 2.39166666667e-09 1 2.43333333333e-09 -1 2.49166666667e-09 -1
+ 2.53333333333e-09 1 2.59166666667e-09 1 2.63333333333e-09 -1 2.89166666667e-09 -1
+ 2.93333333333e-09 1 3.29166666667e-09 1 3.33333333333e-09 -1 3.49166666667e-09 -1
+ 3.53333333333e-09 1 3.59166666667e-09 1 3.63333333333e-09 -1 3.89166666667e-09 -1
+ 3.93333333333e-09 1 3.99166666667e-09 1 4.03333333333e-09 -1 4.09166666667e-09 -1
+ 4.13333333333e-09 1 4.29166666667e-09 1 4.33333333333e-09 -1 4.49166666667e-09 -1
+ 4.53333333333e-09 1 4.79166666667e-09 1 4.83333333333e-09 -1 4.89166666667e-09 -1
+ 4.93333333333e-09 1 4.99166666667e-09 1 5.03333333333e-09 -1 5.09166666667e-09 -1
+ 5.13333333333e-09 1 5.19166666667e-09 1 5.23333333333e-09 -1 5.39166666667e-09 -1
+ 5.43333333333e-09 1 5.89166666667e-09 1 5.93333333333e-09 -1 5.99166666667e-09 -1
+ 6.03333333333e-09 1 6.09166666667e-09 1 6.13333333333e-09 -1 6.49166666667e-09 -1
+ 6.53333333333e-09 1 6.79166666667e-09 1 6.83333333333e-09 -1 7.09166666667e-09 -1
+ 7.13333333333e-09 1 7.19166666667e-09 1 7.23333333333e-09 -1 7.39166666667e-09 -1
+ 7.43333333333e-09 1 7.49166666667e-09 1 7.53333333333e-09 -1 7.69166666667e-09 -1
+ 7.73333333333e-09 1 7.89166666667e-09 1 7.93333333333e-09 -1 7.99166666667e-09 -1
+ 8.03333333333e-09 1 8.19166666667e-09 1 8.23333333333e-09 -1 8.29166666667e-09 -1
+ 8.33333333333e-09 1 8.39166666667e-09 1 8.43333333333e-09 -1 8.49166666667e-09 -1
+ 8.53333333333e-09 1 8.69166666667e-09 1 8.73333333333e-09 -1 8.79166666667e-09 -1
+ 8.83333333333e-09 1 9.19166666667e-09 1 9.23333333333e-09 -1 9.29166666667e-09 -1
+ 9.33333333333e-09 1 9.49166666667e-09 1 9.53333333333e-09 -1 9.79166666667e-09 -1
+ 9.83333333333e-09 1 9.99166666667e-09 1 1.00333333333e-08 -1 1.00916666667e-08 -1
+ 1.01333333333e-08 1 1.01916666667e-08 1 1.02333333333e-08 -1 1.03916666667e-08 -1
+ 1.04333333333e-08 1 1.04916666667e-08 1 1.05333333333e-08 -1 1.05916666667e-08 -1
+ 1.06333333333e-08 1 1.08916666667e-08 1 1.09333333333e-08 -1 1.09916666667e-08 -1
+ 1.10333333333e-08 1 1.12916666667e-08 1 1.13333333333e-08 -1 1.14916666667e-08 -1
+ 1.15333333333e-08 1 1.16916666667e-08 1 1.17333333333e-08 -1 1.18916666667e-08 -1
+ 1.19333333333e-08 1 1.19916666667e-08 1 1.20333333333e-08 -1 1.20916666667e-08 -1
+ 1.21333333333e-08 1 1.21916666667e-08 1 1.22333333333e-08 -1 1.22916666667e-08 -1
+ 1.23333333333e-08 1 1.23916666667e-08 1 1.24333333333e-08 -1 1.24916666667e-08 -1
+ 1.25333333333e-08 1 1.31916666667e-08 1 1.32333333333e-08 -1 1.37916666667e-08 -1
+ 1.38333333333e-08 1 1.38916666667e-08 1 1.39333333333e-08 -1 1.43916666667e-08 -1
+ 1.44333333333e-08 1 1.45916666667e-08 1 1.46333333333e-08 -1 1.49916666667e-08 -1
+ 1.50333333333e-08 1 1.50916666667e-08 1 1.51333333333e-08 -1 1.51916666667e-08 -1
+ 1.52333333333e-08 1 1.52916666667e-08 1 1.53333333333e-08 -1 1.55916666667e-08 -1
+ 1.56333333333e-08 1 1.59916666667e-08 1 1.60333333333e-08 -1 1.61916666667e-08 -1
+ 1.62333333333e-08 1 1.62916666667e-08 1 1.63333333333e-08 -1 1.65916666667e-08 -1
+ 1.66333333333e-08 1 1.66916666667e-08 1 1.67333333333e-08 -1 1.67916666667e-08 -1
+ 1.68333333333e-08 1 1.69916666667e-08 1 1.70333333333e-08 -1 1.71916666667e-08 -1
+ 1.72333333333e-08 1 1.74916666667e-08 1 1.75333333333e-08 -1 1.75916666667e-08 -1
+ 1.76333333333e-08 1 1.76916666667e-08 1 1.77333333333e-08 -1 1.77916666667e-08 -1
+ 1.78333333333e-08 1 1.78916666667e-08 1 1.79333333333e-08 -1 1.80916666667e-08 -1
+ 1.81333333333e-08 1 1.85916666667e-08 1 1.86333333333e-08 -1 1.86916666667e-08 -1
+ 1.87333333333e-08 1 1.87916666667e-08 1 1.88333333333e-08 -1 1.91916666667e-08 -1
+ 1.92333333333e-08 1 1.94916666667e-08 1 1.95333333333e-08 -1 1.97916666667e-08 -1
+ 1.98333333333e-08 1 1.98916666667e-08 1 1.99333333333e-08 -1 2.00916666667e-08 -1
+ 2.01333333333e-08 1 2.01916666667e-08 1 2.02333333333e-08 -1 2.03916666667e-08 -1
+ 2.04333333333e-08 1 2.05916666667e-08 1 2.06333333333e-08 -1 2.06916666667e-08 -1
+ 2.07333333333e-08 1 2.08916666667e-08 1 2.09333333333e-08 -1 2.09916666667e-08 -1
+ 2.10333333333e-08 1 2.10916666667e-08 1 2.11333333333e-08 -1 2.11916666667e-08 -1
+ 2.12333333333e-08 1 2.13916666667e-08 1 2.14333333333e-08 -1 2.14916666667e-08 -1
+ 2.15333333333e-08 1 2.18916666667e-08 1 2.19333333333e-08 -1 2.19916666667e-08 -1
+ 2.20333333333e-08 1 2.21916666667e-08 1 2.22333333333e-08 -1 2.24916666667e-08 -1
+ 2.25333333333e-08 1 2.26916666667e-08 1 2.27333333333e-08 -1 2.27916666667e-08 -1
+ 2.28333333333e-08 1 2.28916666667e-08 1 2.29333333333e-08 -1 2.30916666667e-08 -1
+ 2.31333333333e-08 1 2.31916666667e-08 1 2.32333333333e-08 -1 2.32916666667e-08 -1
+ 2.33333333333e-08 1
+ ) td={data_delay}
BDP     dps   0     V={vcc-0.15}+0.125*v(bits)
BDN     dns   0     V={vcc-0.15}-0.125*v(bits)
RDP     dps   dp    50
RDN     dns   dn    50

* ------------------------------------------------------------------------------
* Tree and loads
* ------------------------------------------------------------------------------
* Spare reference inputs are tied to vdd, as the bias block's idle outputs are.
X1 dp dn ckp ckn rst o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n
+ c125p c125n wp wn iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 iref10
+ vdd vdd vdd vdd vdd vdd vdd vcasc vcc vdd vss cmltree

* CML-to-CMOS inputs and the strobe gate, 20 fF a side
CO0P    o0p   0     20f
CO0N    o0n   0     20f
CO1P    o1p   0     20f
CO1N    o1n   0     20f
CO2P    o2p   0     20f
CO2N    o2n   0     20f
CO3P    o3p   0     20f
CO3N    o3n   0     20f
CO4P    o4p   0     20f
CO4N    o4n   0     20f
CO5P    o5p   0     20f
CO5N    o5n   0     20f
CO6P    o6p   0     20f
CO6N    o6n   0     20f
CO7P    o7p   0     20f
CO7N    o7n   0     20f
CC125P  c125p 0     20f
CC125N  c125n 0     20f
CWP     wp    0     20f
CWN     wn    0     20f

.control
set num_threads=1
tran 1p 21n 0 2p

let c125 = v(c125p)-v(c125n)
let win  = v(wp)-v(wn)
let ck   = v(ckp)-v(ckn)
let din  = v(dp)-v(dn)
let o0   = v(o0p)-v(o0n)
let o1   = v(o1p)-v(o1n)
let o2   = v(o2p)-v(o2n)
let o3   = v(o3p)-v(o3n)
let o4   = v(o4p)-v(o4n)
let o5   = v(o5p)-v(o5n)
let o6   = v(o6p)-v(o6n)
let o7   = v(o7p)-v(o7n)
let ui   = 100e-12

* ------------------------------------------------------------------------------
* Input timing
* ------------------------------------------------------------------------------
meas tran tedge when din=0 rise=1
let tfirst = tedge - 6*ui

* ------------------------------------------------------------------------------
* Words at the falling 1.25 GHz edges after 4 ns
* ------------------------------------------------------------------------------
* A failed measure keeps its old value, so each one is preset to -1.
let wordmax = 24
let bitindex = vector(8*wordmax)
let wordindex = vector(wordmax)
let rx = 0*bitindex
let tword = 0*wordindex
let words = 0
while words lt wordmax
  let te = -1
  meas tran te when c125=0 fall=$&words+1 from=4e-9
  if te lt 0
    break
  end
  if te gt 20.8e-9
    break
  end
  let lane = 0
  foreach out o0 o1 o2 o3 o4 o5 o6 o7
    let level = -1
    meas tran level find $out at=$&te
    let rx = rx + (level gt 0)*(bitindex eq 8*words+lane)
    let lane = lane + 1
  end
  let tword = tword + te*(wordindex eq words)
  let words = words + 1
end
let bits_checked = 8*words
let last = bits_checked - 1
let got = rx[0,$&last]

* ------------------------------------------------------------------------------
* Alignment and errors
* ------------------------------------------------------------------------------
* o0 to o7 carry consecutive bits of the pattern, so one offset fits all.
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0
let errors = bits_checked
let offset = -1
let start = 0
while start lt 127
  let stop = start + last
  let expected = sent[$&start,$&stop]
  let count = mean(abs(got - expected))*bits_checked
  if count lt errors
    let errors = count
    let offset = start
  end
  let start = start + 1
end

* ------------------------------------------------------------------------------
* Latency, from a bit's start at dp/dn to its start at the output
* ------------------------------------------------------------------------------
let tw0 = tword[0]
let period = floor((tw0 - tfirst - offset*ui)/(127*ui))
let first = offset + 127*period
let latency_ns = -1
let word = 1
while word lt words
  let now = rx[8*word]
  let before = rx[8*word-8]
  if now ne before
    let tw = tword[word]
    let tfrom = tw - 0.6e-9
    let tout = -1
    meas tran tout when o0=0 cross=1 from=$&tfrom
    if tout gt 0
      let latency_ns = (tout - tfirst - (first + 8*word)*ui)*1e9
    end
    break
  end
  let word = word + 1
end

* ------------------------------------------------------------------------------
* Error window
* ------------------------------------------------------------------------------
* The strobe follows at the first clock rising edge after the window rises,
* which samples bit n at 512.5 ps + n UI.
let trise = -1
let tfall = -1
let tafter = -1
meas tran trise when win=0 rise=1 from=4e-9
meas tran tfall when win=0 fall=1 from=$&trise
meas tran tafter when ck=0 rise=1 from=$&trise
let tbefore = tafter - ui
let window_width_ps = (tfall - trise)*1e12
let window_delay_ps = (trise - tbefore)*1e12
let strobed = floor((tafter - 512.5e-12)/ui + 0.5)
let apart = strobed - first
let window_lane = apart - 8*floor(apart/8)
let tlast = tword[words-1]
let windows = 0
let tnext = trise
while tnext lt tlast
  let windows = windows + 1
  let tfrom = tnext + 0.05e-9
  let tnext = 1
  meas tran tnext when win=0 rise=1 from=$&tfrom
end
let frames = floor((tlast - trise)/(8*ui)) + 1

* ------------------------------------------------------------------------------
* Supply currents
* ------------------------------------------------------------------------------
meas tran ivcc avg i(vcc) from=4e-9 to=20e-9
meas tran ivdd avg i(vdd) from=4e-9 to=20e-9
let vcc_ma = -ivcc*1e3
let vdd_ma = -ivdd*1e3

print errors
print bits_checked
print latency_ns
print window_lane
print windows
print frames
print window_width_ps
print window_delay_ps
print vcc_ma
print vdd_ma
.endc
.end
