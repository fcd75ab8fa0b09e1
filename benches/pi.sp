viotap pi bench
* ==============================================================================
* pi.sp: interpolator phase over the 64 codes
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
Vsi      six    0      0
Vsq      sqx    0      0
Rsi      six    si     1k
Rsq      sqx    sq     1k
Va0      a0x    0      0
Va1      a1x    0      0
Va2      a2x    0      0
Va3      a3x    0      0
Va4      a4x    0      0
Va5      a5x    0      0
Va6      a6x    0      0
Va7      a7x    0      0
Va8      a8x    0      0
Va9      a9x    0      0
Va10     a10x   0      0
Va11     a11x   0      0
Va12     a12x   0      0
Va13     a13x   0      0
Va14     a14x   0      0
Va15     a15x   0      0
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
* Code sweep
* ------------------------------------------------------------------------------
* One transient a code, each from its own operating point. Crossings are taken
* in the third clock period, where the output has settled to within 0.1 ps.
* Steps of at most 2 ps move no crossing by more than 0.05 ps against 1 ps
* steps at typ, in 30% less time (doc/notes/cpu.rst).
.control
set num_threads=1
op
let high = v(vdd)
setplot const
let high = op1.high
destroy all
echo "code si sq abits tref tout tpi" > pi_phases.txt

* Intrinsic Vbc of every npn13G2 of the two cells, read as the largest value
* at the time points of each code's transient. A device whose vector is
* missing keeps -99, which pi_post.py rejects.
set pairs = ( xpi.xqipp xpi.xqipn xpi.xqinp xpi.xqinn xpi.xqqpp xpi.xqqpn xpi.xqqnp xpi.xqqnn )
set units = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set buffer = ( xck.xq1 xck.xq2 xck.xqc )
save ipx inx clkp clkn ckp ckn
foreach device $pairs $buffer
  save @q.{$device}.qnpn13g2[vbc]
end
foreach branch ip in qp qn
  foreach unit $units
    save @q.xpi.xqs{$branch}{$unit}.qnpn13g2[vbc]
  end
end
echo "code device vbc" > pi_vbc.txt

* the code table of code_lines() in pi_post.py, which checks every row
let code = 0
while code lt 64
  let quadrant = floor(code / 16)
  let step = code - 16 * quadrant
  let sign_i = (quadrant eq 1) + (quadrant eq 2)
  let sign_q = (quadrant ge 2)
  let even = (quadrant eq 0) + (quadrant eq 2)
  let level = sign_i * high
  alter vsi dc = $&level
  let level = sign_q * high
  alter vsq dc = $&level

  let abits = 0
  let i = 0
  while i lt 16
    let bit = even * (i lt step) + (1 - even) * (i ge step)
    let level = bit * high
    alter va$&i dc = $&level
    let abits = abits + bit * 2^i
    let i = i + 1
  end

  tran 0.5p 320p 0 2p
  let vdi = v(ipx) - v(inx)
  let vdo = v(clkp) - v(clkn)
  let vdp = v(ckp) - v(ckn)
  let tref = -1
  let tout = -1
  let tpi = -1
  meas tran tref when vdi=0 rise=1 from=200p
  meas tran tout when vdo=0 rise=1 from=200p
  meas tran tpi when vdp=0 rise=1 from=200p
  echo $&code $&sign_i $&sign_q $&abits $&tref $&tout $&tpi >> pi_phases.txt
  foreach device $pairs $buffer
    let vbc = -99
    let vbc = vecmax(@q.{$device}.qnpn13g2[vbc])
    echo $&code $device $&vbc >> pi_vbc.txt
  end
  foreach branch ip in qp qn
    foreach unit $units
      let vbc = -99
      let vbc = vecmax(@q.xpi.xqs{$branch}{$unit}.qnpn13g2[vbc])
      echo $&code xpi.xqs{$branch}{$unit} $&vbc >> pi_vbc.txt
    end
  end
  destroy all
  let code = code + 1
end
.endc
.end
