divider bench: three div2 from 10 GHz, reset release from two start states
* ==============================================================================
* divider.sp: divider chain start-up after the chip reset
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
.param release = 2n
.param flip    = 0

VCC     vcc   0     {vcc}
VDD     vdd   0     {vdd}
VSS     vss   0     0
IREF1   vdd   iref1   50u
IREF2   vdd   iref2   50u
IREF3   vdd   iref3   50u
ICAS    vcc   dcas    100u
XQCAS   dcas  dcas  0   0  npn13G2 Nx=1
VCAS    vcasc dcas    0.25

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
* 10 GHz at clock levels behind 50 ohm, rising through zero at 12.5 ps
VCKP    ckps  0     PULSE({vcc-0.275} {vcc-0.025} 0 25p 25p 25p 100p)
VCKN    ckns  0     PULSE({vcc-0.025} {vcc-0.275} 0 25p 25p 25p 100p)
RCKP    ckps  ckp   50
RCKN    ckns  ckn   50

VRST    rsts  0     PWL(0 {vdd} {release} {vdd} {release+100p} 0)
RRST    rsts  rst   1k

* ------------------------------------------------------------------------------
* Dividers, wired as in the tree
* ------------------------------------------------------------------------------
X1      ckp   ckn   rst d1p d1n d1bp d1bn iref1 vcasc vcc vdd vss div2
X2      d1p   d1n   rst d2p d2n d2bp d2bn iref2 vcasc vcc vdd vss div2
X3      d2bn  d2bp  rst d3p d3n d3bp d3bn iref3 vcasc vcc vdd vss div2

* Tree loads: 10 fF a side for each clock input of a demux12 or the window,
* the tree's wire loads, and 20 fF for the output clock pin
CD1P    d1p   0     35f
CD1N    d1n   0     35f
CD2P    d2bp  0     50f
CD2N    d2bn  0     50f
CD3P    d3p   0     90f
CD3N    d3n   0     90f
CD3BP   d3bp  0     10f
CD3BN   d3bn  0     10f

* With flip = 1 the second divider starts from the state opposite to its
* reset state. Without the reset that start moves the third divider's first
* edge by four UI against the first divider's.
.ic v(d1p)={vcc}      v(d1n)={vcc-0.19}  v(d1bp)={vcc-0.19} v(d1bn)={vcc}
+   v(d2p)={vcc-0.19*flip}   v(d2n)={vcc-0.19+0.19*flip}
+   v(d2bp)={vcc-0.19+0.19*flip} v(d2bn)={vcc-0.19*flip}
+   v(d3p)={vcc}      v(d3n)={vcc-0.19}  v(d3bp)={vcc-0.19} v(d3bn)={vcc}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Run a: reset state at the start, release at 2 ns
* ------------------------------------------------------------------------------
tran 1p 8n 0 2p
let q1 = v(d1p)-v(d1n)
let q2 = v(d2bp)-v(d2bn)
let q3 = v(d3p)-v(d3n)
let ui = 100e-12

* A failed measure keeps its old value, so each one is preset to -1.
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t1 when q1=0 fall=1 from=2e-9
meas tran t2 when q2=0 rise=1 from=2e-9
meas tran t3 when q3=0 rise=1 from=2e-9
let phase2_ui_a = (t2 - t1)/ui
let phase3_ui_a = (t3 - t1)/ui

* 1.25 GHz edges after the release, from sign changes between time points
let points = length(q3)
let lastpoint = points - 1
let nexttolast = points - 2
let above = q3 gt 0
let later = time gt 2.2e-9
let changes = abs(above[1,$&lastpoint] - above[0,$&nexttolast])*later[1,$&lastpoint]
let toggles_125_a = mean(changes)*(points-1)

let ta = -1
let tb = -1
meas tran ta when q3=0 rise=1 from=3e-9
meas tran tb when q3=0 rise=6 from=3e-9
let f_125_ghz = 5/(tb - ta)/1e9

* ------------------------------------------------------------------------------
* Run b: second divider flipped, release 37 ps later in the clock cycle
* ------------------------------------------------------------------------------
alterparam flip = 1
alterparam release = 2.037n
reset
tran 1p 8n 0 2p
let q1 = v(d1p)-v(d1n)
let q2 = v(d2bp)-v(d2bn)
let q3 = v(d3p)-v(d3n)
let ui = 100e-12
let start_d2_v = v(d2p)[0]-v(d2n)[0]

let t1 = -1
let t2 = -1
let t3 = -1
meas tran t1 when q1=0 fall=1 from=2e-9
meas tran t2 when q2=0 rise=1 from=2e-9
meas tran t3 when q3=0 rise=1 from=2e-9
let phase2_ui_b = (t2 - t1)/ui
let phase3_ui_b = (t3 - t1)/ui

let points = length(q3)
let lastpoint = points - 1
let nexttolast = points - 2
let above = q3 gt 0
let later = time gt 2.2e-9
let changes = abs(above[1,$&lastpoint] - above[0,$&nexttolast])*later[1,$&lastpoint]
let toggles_125_b = mean(changes)*(points-1)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Run a's figures stay in the plot tran1.
let phase2_ui_a = tran1.phase2_ui_a
let phase3_ui_a = tran1.phase3_ui_a
let f_125_ghz = tran1.f_125_ghz
let toggles_125 = tran1.toggles_125_a
if toggles_125_b lt toggles_125
  let toggles_125 = toggles_125_b
end
let same_phase = 0
if abs(phase2_ui_a - phase2_ui_b) lt 0.5
  if abs(phase3_ui_a - phase3_ui_b) lt 0.5
    let same_phase = 1
  end
end

print start_d2_v
print toggles_125
print f_125_ghz
print phase2_ui_a
print phase2_ui_b
print phase3_ui_a
print phase3_ui_b
print same_phase
.endc
.end
