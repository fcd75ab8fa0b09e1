* ==============================================================================
* apsec.sp: first-order all-pass delay section
* ==============================================================================

.subckt apsec inp inn outp outn dly0 dly1 dly2 iref vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* reference diode, 50 uA per 5 um at l = 1 um
XMTREF  iref   iref   vss    vss  sg13_lv_nmos w=5u  l=1u ng=1

* cascode base at vcc - 0.3 V, 100 uA through 3 kohm with the cascode base currents
XRCB    vcc    cbase  vss    rppd  w=0.5u l=5.2u
XCCB    cbase  vcc    cap_cmim w=20u l=20u
XQCB    cbase  vcasc  ncb    vss   npn13G2 Nx=1
XMTCB   ncb    iref   vss    vss   sg13_lv_nmos w=10u l=1u ng=2

* ------------------------------------------------------------------------------
* gm1 into the switched RC low-pass
* ------------------------------------------------------------------------------

* 0.5 mA per side, 900 ohm degeneration for 400 mVppd in, gm1 * R1 near 1
XQ1P    c1p    inp    e1p    vss   npn13G2 Nx=1
XQ1N    c1n    inn    e1n    vss   npn13G2 Nx=1
XRE1    e1p    e1n    vss    rppd  w=1u l=3.23u
XMT1P   e1p    iref   vss    vss   sg13_lv_nmos w=50u l=1u ng=10
XMT1N   e1n    iref   vss    vss   sg13_lv_nmos w=50u l=1u ng=10

* cascode keeps Vce of the pair below 1 V
XQ2P    lpn    cbase  c1p    vss   npn13G2 Nx=1
XQ2N    lpp    cbase  c1n    vss   npn13G2 Nx=1

* 500 ohm loads drop 0.25 V, so the follower below lands at the input level
XR1P    vcc    lpp    vss    rppd  w=1u l=1.67u
XR1N    vcc    lpn    vss    rppd  w=1u l=1.67u
XCWLP   lpp    vss    cparasitic c=5f
XCWLN   lpn    vss    cparasitic c=5f

* ------------------------------------------------------------------------------
* Delay capacitor bank
* ------------------------------------------------------------------------------

* Binary cap_cmim bank on each low-pass node, switched at the bottom plate.
* Each bottom plate has a 100 kohm rppd to vss so it cannot float up at power-up.
XC0P    lpp    b0p    cap_cmim w=5u l=5u
XC1P    lpp    b1p    cap_cmim w=7.07u l=7.07u
XC2P    lpp    b2p    cap_cmim w=10u l=10u
XC0N    lpn    b0n    cap_cmim w=5u l=5u
XC1N    lpn    b1n    cap_cmim w=7.07u l=7.07u
XC2N    lpn    b2n    cap_cmim w=10u l=10u

* switch width scales with the capacitor so Ron * C stays near 5 ps
XMS0P   b0p    dly0   vss    vss   sg13_lv_nmos w=4u  l=0.13u ng=1
XMS1P   b1p    dly1   vss    vss   sg13_lv_nmos w=8u  l=0.13u ng=2
XMS2P   b2p    dly2   vss    vss   sg13_lv_nmos w=16u l=0.13u ng=4
XMS0N   b0n    dly0   vss    vss   sg13_lv_nmos w=4u  l=0.13u ng=1
XMS1N   b1n    dly1   vss    vss   sg13_lv_nmos w=8u  l=0.13u ng=2
XMS2N   b2n    dly2   vss    vss   sg13_lv_nmos w=16u l=0.13u ng=4

XRL0P   b0p    vss    vss    rppd  w=0.5u l=196u
XRL1P   b1p    vss    vss    rppd  w=0.5u l=196u
XRL2P   b2p    vss    vss    rppd  w=0.5u l=196u
XRL0N   b0n    vss    vss    rppd  w=0.5u l=196u
XRL1N   b1n    vss    vss    rppd  w=0.5u l=196u
XRL2N   b2n    vss    vss    rppd  w=0.5u l=196u

* ------------------------------------------------------------------------------
* Low-pass followers
* ------------------------------------------------------------------------------

* 0.5 mA each, tail cascoded because the emitter sits near 1.4 V
XQ3P    vcc    lpp    fp     vss   npn13G2 Nx=1
XQ3N    vcc    lpn    fn     vss   npn13G2 Nx=1
XQ4P    fp     vcasc  t3p    vss   npn13G2 Nx=1
XQ4N    fn     vcasc  t3n    vss   npn13G2 Nx=1
XMT3P   t3p    iref   vss    vss   sg13_lv_nmos w=50u l=1u ng=10
XMT3N   t3n    iref   vss    vss   sg13_lv_nmos w=50u l=1u ng=10

* ------------------------------------------------------------------------------
* Direct path attenuator
* ------------------------------------------------------------------------------

* Halves the differential input at an unchanged common mode. The summing
* pairs then see the same swing at DC and at high frequency.
XRAP    inp    xp     vss    rppd  w=2u l=1.67u
XRAN    inn    xn     vss    rppd  w=2u l=1.67u
XRB     xp     xn     vss    rppd  w=1u l=1.67u

* ------------------------------------------------------------------------------
* Summing pairs gm2 and gm3
* ------------------------------------------------------------------------------

* Each pair subtracts the direct input from one low-pass side, 1 mA split
* tails, 146 ohm degeneration for gm * R2 near 2.
XQAL    sn     fp     eal    vss   npn13G2 Nx=1
XQAX    sp     xp     eax    vss   npn13G2 Nx=1
XREA    eal    eax    vss    rppd  w=2u l=0.86u
XMTAL   eal    iref   vss    vss   sg13_lv_nmos w=50u l=1u ng=10
XMTAX   eax    iref   vss    vss   sg13_lv_nmos w=50u l=1u ng=10

XQBL    sp     fn     ebl    vss   npn13G2 Nx=1
XQBX    sn     xn     ebx    vss   npn13G2 Nx=1
XREB    ebl    ebx    vss    rppd  w=2u l=0.86u
XMTBL   ebl    iref   vss    vss   sg13_lv_nmos w=50u l=1u ng=10
XMTBX   ebx    iref   vss    vss   sg13_lv_nmos w=50u l=1u ng=10

* 1 mA cascodes, base at vcc - 0.3 V
XQCP    ocp    cbase  sp     vss   npn13G2 Nx=1
XQCN    ocn    cbase  sn     vss   npn13G2 Nx=1

* 250 ohm loads drop 0.25 V
XR2P    vcc    ocp    vss    rppd  w=2u l=1.67u
XR2N    vcc    ocn    vss    rppd  w=2u l=1.67u
XCWOP   ocp    vss    cparasitic c=5f
XCWON   ocn    vss    cparasitic c=5f

* ------------------------------------------------------------------------------
* Output followers
* ------------------------------------------------------------------------------

* 0.8 mA each for the next section and a tap pair
XQOP    vcc    ocp    outp   vss   npn13G2 Nx=1
XQON    vcc    ocn    outn   vss   npn13G2 Nx=1
XQOCP   outp   vcasc  top    vss   npn13G2 Nx=1
XQOCN   outn   vcasc  ton    vss   npn13G2 Nx=1
XMTOP   top    iref   vss    vss   sg13_lv_nmos w=80u l=1u ng=16
XMTON   ton    iref   vss    vss   sg13_lv_nmos w=80u l=1u ng=16
XCWOUTP outp   vss    cparasitic c=10f
XCWOUTN outn   vss    cparasitic c=10f

.ends apsec
