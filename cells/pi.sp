* ==============================================================================
* pi.sp: 64-code CML phase interpolator
* ==============================================================================
.subckt pi ip in qp qn ckp ckn si sq a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11
+ a12 a13 a14 a15 iref vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* Loads of 38 ohm carry 4 mA each on average. XRC (25 ohm) carries the
* whole 8 mA and lowers both outputs by 0.2 V, to vcc - 0.35 V, so the clock
* buffer's pair takes them with no level shift and stays under 0.3 V of
* intrinsic Vbc. A larger XRC pushes the full pair's collector towards its
* base. The differential cap sets an output pole near 28 ps that turns the
* hard-switched pair currents into near-sine edges, to keep the interpolation
* linear. XCF is sized for INL rather than edge rate: at 12.75 um the clock
* buffer edges were 2 ps faster but the INL 0.3 to 0.45 ps larger.
XRC      vcc    vl     vss    rppd w=12u l=0.885u
XRLP     vl     ckp    vss    rppd w=8u l=0.9u
XRLN     vl     ckn    vss    rppd w=8u l=0.9u
XCF      ckp    ckn           cap_cmim w=15u l=15u
XCWP     ckp    vss           cparasitic c=15f
XCWN     ckn    vss           cparasitic c=15f

* Signed I and Q pairs carry up to 8 mA each (1 mA per emitter). Nx = 8
* halves the collector resistance, so a full pair at the clock's high level
* (vcc - 0.40 V) stays near 0.2 V intrinsic Vbc. The lower Vbe also holds
* the pair emitters above the unit switch bases at cold. An idle pair's
* emitter floats one weak Vbe below its clock peak.
XQIPP    ckn    ip     eip    vss    npn13G2 Nx=8
XQIPN    ckp    in     eip    vss    npn13G2 Nx=8
XQINP    ckp    ip     ein    vss    npn13G2 Nx=8
XQINN    ckn    in     ein    vss    npn13G2 Nx=8
XQQPP    ckn    qp     eqp    vss    npn13G2 Nx=8
XQQPN    ckp    qn     eqp    vss    npn13G2 Nx=8
XQQNP    ckp    qp     eqn    vss    npn13G2 Nx=8
XQQNN    ckn    qn     eqn    vss    npn13G2 Nx=8

* Keep-alive bleeds, about 20 uA on every branch. A branch with no unit would
* otherwise float, and the operating point would not converge. The four are
* equal, so the I+ and I- (Q+ and Q-) contributions cancel in every code.
XRKIP    eip    vss    vss    rppd w=0.5u l=140u
XRKIN    ein    vss    vss    rppd w=0.5u l=140u
XRKQP    eqp    vss    vss    rppd w=0.5u l=140u
XRKQN    eqn    vss    vss    rppd w=0.5u l=140u

* branch wiring across the sixteen units
XCWIP    eip    vss           cparasitic c=10f
XCWIN    ein    vss           cparasitic c=10f
XCWQP    eqp    vss           cparasitic c=10f
XCWQN    eqn    vss           cparasitic c=10f

* ------------------------------------------------------------------------------
* Bias and sign lines
* ------------------------------------------------------------------------------
* 50 uA diode, unit sources mirror it ten times with a 0.16 V Vdsat
XMD      iref   iref   vss    vss    sg13_lv_nmos w=10u l=0.5u ng=2
* holds iref while units switch
XCB      iref   vss           cap_cmim w=20u l=20u

* Sign buffers. The pin sees one small gate, and the 6u/12u stages drive the
* sixteen decode gates of each polarity.
XMSI1P   sin    si     vdd    vdd    sg13_lv_pmos w=4u   l=0.13u
XMSI1N   sin    si     vss    vss    sg13_lv_nmos w=2u   l=0.13u
XMSI2P   sid    sin    vdd    vdd    sg13_lv_pmos w=12u  l=0.13u
XMSI2N   sid    sin    vss    vss    sg13_lv_nmos w=6u   l=0.13u
XMSI3P   sib    sid    vdd    vdd    sg13_lv_pmos w=12u  l=0.13u
XMSI3N   sib    sid    vss    vss    sg13_lv_nmos w=6u   l=0.13u
XMSQ1P   sqn    sq     vdd    vdd    sg13_lv_pmos w=4u   l=0.13u
XMSQ1N   sqn    sq     vss    vss    sg13_lv_nmos w=2u   l=0.13u
XMSQ2P   sqd    sqn    vdd    vdd    sg13_lv_pmos w=12u  l=0.13u
XMSQ2N   sqd    sqn    vss    vss    sg13_lv_nmos w=6u   l=0.13u
XMSQ3P   sqb    sqd    vdd    vdd    sg13_lv_pmos w=12u  l=0.13u
XMSQ3N   sqb    sqd    vss    vss    sg13_lv_nmos w=6u   l=0.13u

* ------------------------------------------------------------------------------
* Unit cells
* ------------------------------------------------------------------------------
* Every unit is a 0.5 mA source (XMT) and four npn13G2 switches, one per signed
* branch. A NOR decode drives exactly one switch base to vdd, so the switch
* emitters hold the source at vdd - Vbe (about 0.35 V) in every code and the
* unit current does not depend on the branch it feeds. A switch base draws
* about 1 uA, so the decode gates are small. They pull up through 2u PMOS and
* down through 0.3u NMOS, so that a unit's new switch tends to turn on before
* its old one lets go and the source is not left without a path.

* unit 0
XMT0     u0     iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA0P    ab0    a0     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA0N    ab0    a0     vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP0A   mip0   a0     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP0B   gip0   sid    mip0   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP0C   gip0   a0     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP0D   gip0   sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN0A   min0   a0     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN0B   gin0   sib    min0   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN0C   gin0   a0     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN0D   gin0   sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP0A   mqp0   ab0    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP0B   gqp0   sqd    mqp0   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP0C   gqp0   ab0    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP0D   gqp0   sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN0A   mqn0   ab0    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN0B   gqn0   sqb    mqn0   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN0C   gqn0   ab0    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN0D   gqn0   sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP0   eip    gip0   u0     vss    npn13G2 Nx=1
XQSIN0   ein    gin0   u0     vss    npn13G2 Nx=1
XQSQP0   eqp    gqp0   u0     vss    npn13G2 Nx=1
XQSQN0   eqn    gqn0   u0     vss    npn13G2 Nx=1

* unit 1
XMT1     u1     iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA1P    ab1    a1     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA1N    ab1    a1     vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP1A   mip1   a1     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP1B   gip1   sid    mip1   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP1C   gip1   a1     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP1D   gip1   sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN1A   min1   a1     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN1B   gin1   sib    min1   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN1C   gin1   a1     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN1D   gin1   sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP1A   mqp1   ab1    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP1B   gqp1   sqd    mqp1   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP1C   gqp1   ab1    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP1D   gqp1   sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN1A   mqn1   ab1    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN1B   gqn1   sqb    mqn1   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN1C   gqn1   ab1    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN1D   gqn1   sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP1   eip    gip1   u1     vss    npn13G2 Nx=1
XQSIN1   ein    gin1   u1     vss    npn13G2 Nx=1
XQSQP1   eqp    gqp1   u1     vss    npn13G2 Nx=1
XQSQN1   eqn    gqn1   u1     vss    npn13G2 Nx=1

* unit 2
XMT2     u2     iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA2P    ab2    a2     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA2N    ab2    a2     vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP2A   mip2   a2     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP2B   gip2   sid    mip2   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP2C   gip2   a2     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP2D   gip2   sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN2A   min2   a2     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN2B   gin2   sib    min2   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN2C   gin2   a2     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN2D   gin2   sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP2A   mqp2   ab2    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP2B   gqp2   sqd    mqp2   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP2C   gqp2   ab2    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP2D   gqp2   sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN2A   mqn2   ab2    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN2B   gqn2   sqb    mqn2   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN2C   gqn2   ab2    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN2D   gqn2   sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP2   eip    gip2   u2     vss    npn13G2 Nx=1
XQSIN2   ein    gin2   u2     vss    npn13G2 Nx=1
XQSQP2   eqp    gqp2   u2     vss    npn13G2 Nx=1
XQSQN2   eqn    gqn2   u2     vss    npn13G2 Nx=1

* unit 3
XMT3     u3     iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA3P    ab3    a3     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA3N    ab3    a3     vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP3A   mip3   a3     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP3B   gip3   sid    mip3   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP3C   gip3   a3     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP3D   gip3   sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN3A   min3   a3     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN3B   gin3   sib    min3   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN3C   gin3   a3     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN3D   gin3   sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP3A   mqp3   ab3    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP3B   gqp3   sqd    mqp3   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP3C   gqp3   ab3    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP3D   gqp3   sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN3A   mqn3   ab3    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN3B   gqn3   sqb    mqn3   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN3C   gqn3   ab3    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN3D   gqn3   sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP3   eip    gip3   u3     vss    npn13G2 Nx=1
XQSIN3   ein    gin3   u3     vss    npn13G2 Nx=1
XQSQP3   eqp    gqp3   u3     vss    npn13G2 Nx=1
XQSQN3   eqn    gqn3   u3     vss    npn13G2 Nx=1

* unit 4
XMT4     u4     iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA4P    ab4    a4     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA4N    ab4    a4     vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP4A   mip4   a4     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP4B   gip4   sid    mip4   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP4C   gip4   a4     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP4D   gip4   sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN4A   min4   a4     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN4B   gin4   sib    min4   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN4C   gin4   a4     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN4D   gin4   sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP4A   mqp4   ab4    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP4B   gqp4   sqd    mqp4   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP4C   gqp4   ab4    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP4D   gqp4   sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN4A   mqn4   ab4    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN4B   gqn4   sqb    mqn4   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN4C   gqn4   ab4    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN4D   gqn4   sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP4   eip    gip4   u4     vss    npn13G2 Nx=1
XQSIN4   ein    gin4   u4     vss    npn13G2 Nx=1
XQSQP4   eqp    gqp4   u4     vss    npn13G2 Nx=1
XQSQN4   eqn    gqn4   u4     vss    npn13G2 Nx=1

* unit 5
XMT5     u5     iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA5P    ab5    a5     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA5N    ab5    a5     vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP5A   mip5   a5     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP5B   gip5   sid    mip5   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP5C   gip5   a5     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP5D   gip5   sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN5A   min5   a5     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN5B   gin5   sib    min5   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN5C   gin5   a5     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN5D   gin5   sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP5A   mqp5   ab5    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP5B   gqp5   sqd    mqp5   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP5C   gqp5   ab5    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP5D   gqp5   sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN5A   mqn5   ab5    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN5B   gqn5   sqb    mqn5   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN5C   gqn5   ab5    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN5D   gqn5   sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP5   eip    gip5   u5     vss    npn13G2 Nx=1
XQSIN5   ein    gin5   u5     vss    npn13G2 Nx=1
XQSQP5   eqp    gqp5   u5     vss    npn13G2 Nx=1
XQSQN5   eqn    gqn5   u5     vss    npn13G2 Nx=1

* unit 6
XMT6     u6     iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA6P    ab6    a6     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA6N    ab6    a6     vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP6A   mip6   a6     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP6B   gip6   sid    mip6   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP6C   gip6   a6     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP6D   gip6   sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN6A   min6   a6     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN6B   gin6   sib    min6   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN6C   gin6   a6     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN6D   gin6   sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP6A   mqp6   ab6    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP6B   gqp6   sqd    mqp6   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP6C   gqp6   ab6    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP6D   gqp6   sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN6A   mqn6   ab6    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN6B   gqn6   sqb    mqn6   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN6C   gqn6   ab6    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN6D   gqn6   sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP6   eip    gip6   u6     vss    npn13G2 Nx=1
XQSIN6   ein    gin6   u6     vss    npn13G2 Nx=1
XQSQP6   eqp    gqp6   u6     vss    npn13G2 Nx=1
XQSQN6   eqn    gqn6   u6     vss    npn13G2 Nx=1

* unit 7
XMT7     u7     iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA7P    ab7    a7     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA7N    ab7    a7     vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP7A   mip7   a7     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP7B   gip7   sid    mip7   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP7C   gip7   a7     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP7D   gip7   sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN7A   min7   a7     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN7B   gin7   sib    min7   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN7C   gin7   a7     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN7D   gin7   sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP7A   mqp7   ab7    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP7B   gqp7   sqd    mqp7   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP7C   gqp7   ab7    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP7D   gqp7   sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN7A   mqn7   ab7    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN7B   gqn7   sqb    mqn7   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN7C   gqn7   ab7    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN7D   gqn7   sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP7   eip    gip7   u7     vss    npn13G2 Nx=1
XQSIN7   ein    gin7   u7     vss    npn13G2 Nx=1
XQSQP7   eqp    gqp7   u7     vss    npn13G2 Nx=1
XQSQN7   eqn    gqn7   u7     vss    npn13G2 Nx=1

* unit 8
XMT8     u8     iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA8P    ab8    a8     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA8N    ab8    a8     vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP8A   mip8   a8     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP8B   gip8   sid    mip8   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP8C   gip8   a8     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP8D   gip8   sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN8A   min8   a8     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN8B   gin8   sib    min8   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN8C   gin8   a8     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN8D   gin8   sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP8A   mqp8   ab8    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP8B   gqp8   sqd    mqp8   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP8C   gqp8   ab8    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP8D   gqp8   sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN8A   mqn8   ab8    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN8B   gqn8   sqb    mqn8   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN8C   gqn8   ab8    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN8D   gqn8   sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP8   eip    gip8   u8     vss    npn13G2 Nx=1
XQSIN8   ein    gin8   u8     vss    npn13G2 Nx=1
XQSQP8   eqp    gqp8   u8     vss    npn13G2 Nx=1
XQSQN8   eqn    gqn8   u8     vss    npn13G2 Nx=1

* unit 9
XMT9     u9     iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA9P    ab9    a9     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA9N    ab9    a9     vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP9A   mip9   a9     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP9B   gip9   sid    mip9   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP9C   gip9   a9     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP9D   gip9   sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN9A   min9   a9     vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN9B   gin9   sib    min9   vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN9C   gin9   a9     vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN9D   gin9   sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP9A   mqp9   ab9    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP9B   gqp9   sqd    mqp9   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP9C   gqp9   ab9    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP9D   gqp9   sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN9A   mqn9   ab9    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN9B   gqn9   sqb    mqn9   vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN9C   gqn9   ab9    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN9D   gqn9   sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP9   eip    gip9   u9     vss    npn13G2 Nx=1
XQSIN9   ein    gin9   u9     vss    npn13G2 Nx=1
XQSQP9   eqp    gqp9   u9     vss    npn13G2 Nx=1
XQSQN9   eqn    gqn9   u9     vss    npn13G2 Nx=1

* unit 10
XMT10    u10    iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA10P   ab10   a10    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA10N   ab10   a10    vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP10A  mip10  a10    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP10B  gip10  sid    mip10  vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP10C  gip10  a10    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP10D  gip10  sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN10A  min10  a10    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN10B  gin10  sib    min10  vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN10C  gin10  a10    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN10D  gin10  sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP10A  mqp10  ab10   vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP10B  gqp10  sqd    mqp10  vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP10C  gqp10  ab10   vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP10D  gqp10  sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN10A  mqn10  ab10   vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN10B  gqn10  sqb    mqn10  vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN10C  gqn10  ab10   vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN10D  gqn10  sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP10  eip    gip10  u10    vss    npn13G2 Nx=1
XQSIN10  ein    gin10  u10    vss    npn13G2 Nx=1
XQSQP10  eqp    gqp10  u10    vss    npn13G2 Nx=1
XQSQN10  eqn    gqn10  u10    vss    npn13G2 Nx=1

* unit 11
XMT11    u11    iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA11P   ab11   a11    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA11N   ab11   a11    vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP11A  mip11  a11    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP11B  gip11  sid    mip11  vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP11C  gip11  a11    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP11D  gip11  sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN11A  min11  a11    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN11B  gin11  sib    min11  vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN11C  gin11  a11    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN11D  gin11  sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP11A  mqp11  ab11   vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP11B  gqp11  sqd    mqp11  vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP11C  gqp11  ab11   vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP11D  gqp11  sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN11A  mqn11  ab11   vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN11B  gqn11  sqb    mqn11  vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN11C  gqn11  ab11   vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN11D  gqn11  sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP11  eip    gip11  u11    vss    npn13G2 Nx=1
XQSIN11  ein    gin11  u11    vss    npn13G2 Nx=1
XQSQP11  eqp    gqp11  u11    vss    npn13G2 Nx=1
XQSQN11  eqn    gqn11  u11    vss    npn13G2 Nx=1

* unit 12
XMT12    u12    iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA12P   ab12   a12    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA12N   ab12   a12    vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP12A  mip12  a12    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP12B  gip12  sid    mip12  vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP12C  gip12  a12    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP12D  gip12  sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN12A  min12  a12    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN12B  gin12  sib    min12  vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN12C  gin12  a12    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN12D  gin12  sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP12A  mqp12  ab12   vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP12B  gqp12  sqd    mqp12  vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP12C  gqp12  ab12   vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP12D  gqp12  sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN12A  mqn12  ab12   vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN12B  gqn12  sqb    mqn12  vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN12C  gqn12  ab12   vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN12D  gqn12  sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP12  eip    gip12  u12    vss    npn13G2 Nx=1
XQSIN12  ein    gin12  u12    vss    npn13G2 Nx=1
XQSQP12  eqp    gqp12  u12    vss    npn13G2 Nx=1
XQSQN12  eqn    gqn12  u12    vss    npn13G2 Nx=1

* unit 13
XMT13    u13    iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA13P   ab13   a13    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA13N   ab13   a13    vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP13A  mip13  a13    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP13B  gip13  sid    mip13  vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP13C  gip13  a13    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP13D  gip13  sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN13A  min13  a13    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN13B  gin13  sib    min13  vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN13C  gin13  a13    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN13D  gin13  sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP13A  mqp13  ab13   vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP13B  gqp13  sqd    mqp13  vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP13C  gqp13  ab13   vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP13D  gqp13  sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN13A  mqn13  ab13   vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN13B  gqn13  sqb    mqn13  vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN13C  gqn13  ab13   vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN13D  gqn13  sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP13  eip    gip13  u13    vss    npn13G2 Nx=1
XQSIN13  ein    gin13  u13    vss    npn13G2 Nx=1
XQSQP13  eqp    gqp13  u13    vss    npn13G2 Nx=1
XQSQN13  eqn    gqn13  u13    vss    npn13G2 Nx=1

* unit 14
XMT14    u14    iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA14P   ab14   a14    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA14N   ab14   a14    vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP14A  mip14  a14    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP14B  gip14  sid    mip14  vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP14C  gip14  a14    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP14D  gip14  sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN14A  min14  a14    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN14B  gin14  sib    min14  vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN14C  gin14  a14    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN14D  gin14  sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP14A  mqp14  ab14   vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP14B  gqp14  sqd    mqp14  vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP14C  gqp14  ab14   vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP14D  gqp14  sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN14A  mqn14  ab14   vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN14B  gqn14  sqb    mqn14  vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN14C  gqn14  ab14   vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN14D  gqn14  sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP14  eip    gip14  u14    vss    npn13G2 Nx=1
XQSIN14  ein    gin14  u14    vss    npn13G2 Nx=1
XQSQP14  eqp    gqp14  u14    vss    npn13G2 Nx=1
XQSQN14  eqn    gqn14  u14    vss    npn13G2 Nx=1

* unit 15
XMT15    u15    iref   vss    vss    sg13_lv_nmos w=100u l=0.5u ng=20
XMA15P   ab15   a15    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMA15N   ab15   a15    vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP15A  mip15  a15    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP15B  gip15  sid    mip15  vdd    sg13_lv_pmos w=2u   l=0.13u
XMIP15C  gip15  a15    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIP15D  gip15  sid    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN15A  min15  a15    vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN15B  gin15  sib    min15  vdd    sg13_lv_pmos w=2u   l=0.13u
XMIN15C  gin15  a15    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMIN15D  gin15  sib    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP15A  mqp15  ab15   vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP15B  gqp15  sqd    mqp15  vdd    sg13_lv_pmos w=2u   l=0.13u
XMQP15C  gqp15  ab15   vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQP15D  gqp15  sqd    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN15A  mqn15  ab15   vdd    vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN15B  gqn15  sqb    mqn15  vdd    sg13_lv_pmos w=2u   l=0.13u
XMQN15C  gqn15  ab15   vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XMQN15D  gqn15  sqb    vss    vss    sg13_lv_nmos w=0.3u l=0.13u
XQSIP15  eip    gip15  u15    vss    npn13G2 Nx=1
XQSIN15  ein    gin15  u15    vss    npn13G2 Nx=1
XQSQP15  eqp    gqp15  u15    vss    npn13G2 Nx=1
XQSQN15  eqn    gqn15  u15    vss    npn13G2 Nx=1

.ends pi
