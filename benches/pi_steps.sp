viotap pi quadrant step bench
* ==============================================================================
* pi_steps.sp: output edges across the quadrant steps
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vvcc     vcc    0      {vcc}
Vvdd     vdd    0      {vdd}
Irefpi   vdd    irefpi 50u
Irefck   vdd    irefck 50u

* vcasc as one Vbe plus 0.25 V, tracking the junctions
Ivcasc   vcc    vcasc  0.5m
XRVC     vcasc  vcbase 0      rppd w=1u l=1.65u
XQVC     vcbase vcbase 0      0      npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Quadrature clocks
* ------------------------------------------------------------------------------
* 10 GHz trapezoids with 25 ps edges, 250 mV per side around vcc - 0.525 V,
* each behind 50 ohm. Q lags I by 25 ps. The swing ramps up over the first
* 100 ps so that the operating point has every pair balanced. Started from one
* clock phase instead, self-heating leaves a Vbe offset that decays over many
* nanoseconds and skews alternate output edges by about 1.5 ps.
Viwave   iwave  0      PULSE(-1 1 0   25p 25p 25p 100p)
Vqwave   qwave  0      PULSE(-1 1 25p 25p 25p 25p 100p)
Bip      ipx    0      V = {vcc - 0.525} + 0.125 * v(iwave) * min(time / 100p, 1)
Bin      inx    0      V = {vcc - 0.525} - 0.125 * v(iwave) * min(time / 100p, 1)
Bqp      qpx    0      V = {vcc - 0.525} + 0.125 * v(qwave) * min(time / 100p, 1)
Bqn      qnx    0      V = {vcc - 0.525} - 0.125 * v(qwave) * min(time / 100p, 1)
Rip      ipx    ip     50
Rin      inx    in     50
Rqp      qpx    qp     50
Rqn      qnx    qn     50

* ------------------------------------------------------------------------------
* Code lines
* ------------------------------------------------------------------------------
* Written by "python3 benches/pi_post.py pwl" from the code table. Each step
* has a 600 ps setup at the old code, then the unit line moves and the sign
* line follows or leads it by 50 ps. Steps are 1.6 ns apart.
Vsi      six    0      PWL(0p 0  550p 0  575p {vdd}  1600p {vdd}
+        1625p 0  2250p 0  2275p {vdd}  3750p {vdd}  3775p 0  4800p 0
+        4825p {vdd}  5450p {vdd}  5475p 0  6400p 0  6425p {vdd}  13350p {vdd}
+        13375p 0  14400p 0  14425p {vdd}  15050p {vdd}  15075p 0  16550p 0
+        16575p {vdd}  17600p {vdd}  17625p 0  18250p 0  18275p {vdd}  19200p {vdd}
+        19225p 0)
Vsq      sqx    0      PWL(0p 0  6950p 0  6975p {vdd}  8000p {vdd}
+        8025p 0  8650p 0  8675p {vdd}  10150p {vdd}  10175p 0  11200p 0
+        11225p {vdd}  11850p {vdd}  11875p 0  12800p 0  12825p {vdd}  19750p {vdd}
+        19775p 0  20800p 0  20825p {vdd}  21450p {vdd}  21475p 0  22950p 0
+        22975p {vdd}  24000p {vdd}  24025p 0  24650p 0  24675p {vdd})
Va0      a0x    0      PWL(0p {vdd}  6400p {vdd}  6425p 0  12800p 0
+        12825p {vdd}  19200p {vdd}  19225p 0)
Va1      a1x    0      PWL(0p {vdd}  6400p {vdd}  6425p 0  12800p 0
+        12825p {vdd}  19200p {vdd}  19225p 0)
Va2      a2x    0      PWL(0p {vdd}  6400p {vdd}  6425p 0  12800p 0
+        12825p {vdd}  19200p {vdd}  19225p 0)
Va3      a3x    0      PWL(0p {vdd}  6400p {vdd}  6425p 0  12800p 0
+        12825p {vdd}  19200p {vdd}  19225p 0)
Va4      a4x    0      PWL(0p {vdd}  6400p {vdd}  6425p 0  12800p 0
+        12825p {vdd}  19200p {vdd}  19225p 0)
Va5      a5x    0      PWL(0p {vdd}  6400p {vdd}  6425p 0  12800p 0
+        12825p {vdd}  19200p {vdd}  19225p 0)
Va6      a6x    0      PWL(0p {vdd}  6400p {vdd}  6425p 0  12800p 0
+        12825p {vdd}  19200p {vdd}  19225p 0)
Va7      a7x    0      PWL(0p {vdd}  6400p {vdd}  6425p 0  12800p 0
+        12825p {vdd}  19200p {vdd}  19225p 0)
Va8      a8x    0      PWL(0p {vdd}  6400p {vdd}  6425p 0  12800p 0
+        12825p {vdd}  19200p {vdd}  19225p 0)
Va9      a9x    0      PWL(0p {vdd}  6400p {vdd}  6425p 0  12800p 0
+        12825p {vdd}  19200p {vdd}  19225p 0)
Va10     a10x   0      PWL(0p {vdd}  6400p {vdd}  6425p 0  12800p 0
+        12825p {vdd}  19200p {vdd}  19225p 0)
Va11     a11x   0      PWL(0p {vdd}  6400p {vdd}  6425p 0  12800p 0
+        12825p {vdd}  19200p {vdd}  19225p 0)
Va12     a12x   0      PWL(0p {vdd}  6400p {vdd}  6425p 0  12800p 0
+        12825p {vdd}  19200p {vdd}  19225p 0)
Va13     a13x   0      PWL(0p {vdd}  6400p {vdd}  6425p 0  12800p 0
+        12825p {vdd}  19200p {vdd}  19225p 0)
Va14     a14x   0      PWL(0p {vdd}  6400p {vdd}  6425p 0  12800p 0
+        12825p {vdd}  19200p {vdd}  19225p 0)
Va15     a15x   0      PWL(0p 0  600p 0  625p {vdd}  1600p {vdd}
+        1625p 0  2200p 0  2225p {vdd}  3800p {vdd}  3825p 0  4800p 0
+        4825p {vdd}  5400p {vdd}  5425p 0  6400p 0  6425p {vdd}  7000p {vdd}
+        7025p 0  8000p 0  8025p {vdd}  8600p {vdd}  8625p 0  10200p 0
+        10225p {vdd}  11200p {vdd}  11225p 0  11800p 0  11825p {vdd}  12800p {vdd}
+        12825p 0  13400p 0  13425p {vdd}  14400p {vdd}  14425p 0  15000p 0
+        15025p {vdd}  16600p {vdd}  16625p 0  17600p 0  17625p {vdd}  18200p {vdd}
+        18225p 0  19200p 0  19225p {vdd}  19800p {vdd}  19825p 0  20800p 0
+        20825p {vdd}  21400p {vdd}  21425p 0  23000p 0  23025p {vdd}  24000p {vdd}
+        24025p 0  24600p 0  24625p {vdd})
Rsi      six    si     1k
Rsq      sqx    sq     1k
Ra0      a0x    a0     1k
Ra1      a1x    a1     1k
Ra2      a2x    a2     1k
Ra3      a3x    a3     1k
Ra4      a4x    a4     1k
Ra5      a5x    a5     1k
Ra6      a6x    a6     1k
Ra7      a7x    a7     1k
Ra8      a8x    a8     1k
Ra9      a9x    a9     1k
Ra10     a10x   a10    1k
Ra11     a11x   a11    1k
Ra12     a12x   a12    1k
Ra13     a13x   a13    1k
Ra14     a14x   a14    1k
Ra15     a15x   a15    1k

* ------------------------------------------------------------------------------
* Interpolator, clock buffer and slicer-like load
* ------------------------------------------------------------------------------
XPI      ip in qp qn ckp ckn si sq a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13
+        a14 a15 irefpi vcasc vcc vdd 0 pi
XCK      ckp ckn clkp clkn irefck vcasc vcc vdd 0 ckbuf

* clock pair of the data slicer's latch, 2 mA
XQLP     lp     clkp   ltail  0      npn13G2 Nx=1
XQLN     ln     clkn   ltail  0      npn13G2 Nx=1
Iltail   ltail  0      2m
XRLP     vcc    lp     0      rppd w=4u l=1.6u
XRLN     vcc    ln     0      rppd w=4u l=1.6u
* error slicer clock input and wiring
XCLP     clkp   0             cparasitic c=40f
XCLN     clkn   0             cparasitic c=40f

* ------------------------------------------------------------------------------
* Quadrant steps
* ------------------------------------------------------------------------------
* Every rising output crossing goes to pi_edges.txt as a clock period and a
* phase in ps, which keeps its resolution over the 26 ns run. pi_post.py
* (steps) counts them in a 1 ns window around each step.
.control
set num_threads=1
tran 0.5p 26.2n 0 1p
let vdo = v(clkp) - v(clkn)

* rising crossings counted first, so that no measure runs past the last one
let last = length(vdo) - 1
let before = last - 1
let below = vdo lt 0
let rising = (below[0,$&before] - below[1,$&last]) gt 0
let count = mean(rising) * length(rising)

echo "edge period phase" > pi_edges.txt
let edge = 1
while edge le count
  meas tran tedge when vdo=0 rise=$&edge
  let period = floor(tedge / 100p)
  let phase = (tedge - period * 100p) * 1e12
  echo $&edge $&period $&phase >> pi_edges.txt
  let edge = edge + 1
end
.endc
.end
