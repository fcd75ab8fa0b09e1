* ==============================================================================
* apsec.sp: first-order all-pass delay section
* ==============================================================================

.subckt apsec inp inn outp outn dly0 dly1 dly2 iref vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* 20 uA/um at l = 0.5 um, Vdsat near 0.23 V. iref biases the followers, the
* PTAT amplifier and its bleeds.
XMTREF  iref   iref   vss    vss   sg13_lv_nmos w=2.5u l=0.5u ng=1

* ------------------------------------------------------------------------------
* PTAT bias of gm1 and the summing pairs
* ------------------------------------------------------------------------------

* The amplifier holds pe1 and pe2 equal. Both npn13G2 then carry the same
* current and XRP carries the Vbe difference of an 8:1 emitter ratio, so the
* tails follow T/R and re tracks rppd. Without it the DC gain moves from 0.90
* at slow to 1.14 at cold, because re of both gm stages enters it.
XQP1    pc1    vcasc  pe1    vss   npn13G2 Nx=1
XQP2    pc2    vcasc  pe2r   vss   npn13G2 Nx=8
XRP     pe2r   pe2    vss    rppd     w=1u   l=4.6u
XMTP1   pe1    ptg    vss    vss   sg13_lv_nmos w=2u l=0.5u ng=1
XMTP2   pe2    ptg    vss    vss   sg13_lv_nmos w=2u l=0.5u ng=1

* 24 kohm collector loads hold Vce to 1.41 V at fast
XRPC1   vcc    pc1    vss    rppd     w=0.5u l=46u
XRPC2   vcc    pc2    vss    rppd     w=0.5u l=46u

* 10 uA bleeds from iref make the tails slightly more than PTAT, which the
* gain needs at 100 C. They also keep both emitters near 0.4 V with the tails
* off, inside the amplifier's input range at 1.14 V.
XMTZ1   pe1    iref   vss    vss   sg13_lv_nmos w=0.5u l=0.5u ng=1
XMTZ2   pe2    iref   vss    vss   sg13_lv_nmos w=0.5u l=0.5u ng=1

* PMOS-input amplifier on vdd with a 25 uA tail, because pe1 and pe2 sit near
* 0.35 V. Wide devices keep the tail saturated at 1.14 V.
XMTAB   pab    iref   vss    vss   sg13_lv_nmos w=1.25u l=0.5u ng=1
XMAD    pab    pab    vdd    vdd   sg13_lv_pmos w=16u l=1u   ng=4
XMTAT   pat    pab    vdd    vdd   sg13_lv_pmos w=16u l=1u   ng=4
XMAI1   pao    pe2    pat    vdd   sg13_lv_pmos w=40u l=0.5u ng=8
XMAI2   ptg    pe1    pat    vdd   sg13_lv_pmos w=40u l=0.5u ng=8
XMAL1   pao    pao    vss    vss   sg13_lv_nmos w=2u  l=1u   ng=1
XMAL2   ptg    pao    vss    vss   sg13_lv_nmos w=2u  l=1u   ng=1

* dominant pole of the loop, with the six tail gates
XCPTG   ptg    vss           cap_cmim w=10u l=10u

* cascode base at vcc - 0.3 V from a 110 uA divider, decoupled to vcc
XRCBU   vcc    cbase  vss    rppd     w=0.5u l=5.2u
XRCBL   cbase  vss    vss    rppd     w=0.5u l=39.1u
XCCB    cbase  vcc           cap_cmim w=20u  l=20u

* ------------------------------------------------------------------------------
* Input attenuator
* ------------------------------------------------------------------------------

* Halves the differential input for the direct path at an unchanged common
* mode (1 k, 2 k, 1 k, so 4 kohm differential load on the driver).
XRAP    inp    xp     vss    rppd  w=1u l=3.62u
XRAN    inn    xn     vss    rppd  w=1u l=3.62u
XRB     xp     xn     vss    rppd  w=1u l=7.51u

* ------------------------------------------------------------------------------
* gm1 into the switched RC low-pass
* ------------------------------------------------------------------------------

* 0.52 mA per side at typ, 930 ohm degeneration for 400 mVppd, gm1 * R1 near 1
XQ1P    c1p    inp    e1p    vss   npn13G2 Nx=2
XQ1N    c1n    inn    e1n    vss   npn13G2 Nx=2
XRE1    e1p    e1n    vss    rppd  w=1u l=3.34u
XMT1P   e1p    ptg    vss    vss   sg13_lv_nmos w=25u l=0.5u ng=5
XMT1N   e1n    ptg    vss    vss   sg13_lv_nmos w=25u l=0.5u ng=5

* cascode keeps Vce of the pair near 0.8 V
XQ2P    lpn    cbase  c1p    vss   npn13G2 Nx=1
XQ2N    lpp    cbase  c1n    vss   npn13G2 Nx=1

* 500 ohm drops 0.25 V, so the low-pass followers land at the input level
XR1P    vcc    lpp    vss    rppd       w=1u l=1.67u
XR1N    vcc    lpn    vss    rppd       w=1u l=1.67u
XCWLP   lpp    vss           cparasitic c=5f
XCWLN   lpn    vss           cparasitic c=5f

* ------------------------------------------------------------------------------
* Delay capacitor bank
* ------------------------------------------------------------------------------

* 30, 60 and 120 fF per side set tau from about 15 ps to 110 ps with R1
XC0P    lpp    b0p    cap_cmim w=4.47u l=4.47u
XC1P    lpp    b1p    cap_cmim w=6.32u l=6.32u
XC2P    lpp    b2p    cap_cmim w=8.94u l=8.94u
XC0N    lpn    b0n    cap_cmim w=4.47u l=4.47u
XC1N    lpn    b1n    cap_cmim w=6.32u l=6.32u
XC2N    lpn    b2n    cap_cmim w=8.94u l=8.94u

* Ron * C near 6 ps for every bit. Wider switches would lower the droop at
* 5 GHz but add off-state capacitance to the shortest code.
XMS0P   b0p    dly0   vss    vss   sg13_lv_nmos w=3.2u  l=0.13u ng=2
XMS1P   b1p    dly1   vss    vss   sg13_lv_nmos w=6.4u  l=0.13u ng=4
XMS2P   b2p    dly2   vss    vss   sg13_lv_nmos w=12.8u l=0.13u ng=8
XMS0N   b0n    dly0   vss    vss   sg13_lv_nmos w=3.2u  l=0.13u ng=2
XMS1N   b1n    dly1   vss    vss   sg13_lv_nmos w=6.4u  l=0.13u ng=4
XMS2N   b2n    dly2   vss    vss   sg13_lv_nmos w=12.8u l=0.13u ng=8

* Each bottom plate is held near vss by a weak diode-connected NMOS, which
* also works with vdd down. A resistor to vss small enough to hold the plate
* at power-up would load the low-pass node around 1 GHz when the bit is off.
XMLK0P  b0p    b0p    vss    vss   sg13_lv_nmos w=0.15u l=2u ng=1
XMLK1P  b1p    b1p    vss    vss   sg13_lv_nmos w=0.15u l=2u ng=1
XMLK2P  b2p    b2p    vss    vss   sg13_lv_nmos w=0.15u l=2u ng=1
XMLK0N  b0n    b0n    vss    vss   sg13_lv_nmos w=0.15u l=2u ng=1
XMLK1N  b1n    b1n    vss    vss   sg13_lv_nmos w=0.15u l=2u ng=1
XMLK2N  b2n    b2n    vss    vss   sg13_lv_nmos w=0.15u l=2u ng=1

XCWB0P  b0p    vss    cparasitic c=1f
XCWB1P  b1p    vss    cparasitic c=1.5f
XCWB2P  b2p    vss    cparasitic c=2f
XCWB0N  b0n    vss    cparasitic c=1f
XCWB1N  b1n    vss    cparasitic c=1.5f
XCWB2N  b2n    vss    cparasitic c=2f

* ------------------------------------------------------------------------------
* Low-pass followers
* ------------------------------------------------------------------------------

* 0.5 mA each. The tail cascode is Nx = 4 for a low Vbe, which leaves
* more Vds for the NMOS below it.
XQ3P    vcc    lpp    fp     vss   npn13G2 Nx=1
XQ3N    vcc    lpn    fn     vss   npn13G2 Nx=1
XQ4P    fp     vcasc  t3p    vss   npn13G2 Nx=4
XQ4N    fn     vcasc  t3n    vss   npn13G2 Nx=4
XMT3P   t3p    iref   vss    vss   sg13_lv_nmos w=25u l=0.5u ng=5
XMT3N   t3n    iref   vss    vss   sg13_lv_nmos w=25u l=0.5u ng=5

* The tail capacitance of gm1 bypasses its degeneration and lifts the
* low-pass above 10 GHz. This 5 ps pole (300 ohm, 16 fF) cancels that zero.
XRFP    fp     fcp    vss    rppd     w=1u l=0.9u
XRFN    fn     fcn    vss    rppd     w=1u l=0.9u
XCFP    fcp    vss           cap_cmim w=3.25u l=3.25u
XCFN    fcn    vss           cap_cmim w=3.25u l=3.25u

* ------------------------------------------------------------------------------
* Summing pairs gm2 and gm3
* ------------------------------------------------------------------------------

* Each pair compares one low-pass side with the halved input, so both see
* the same swing at DC and at high frequency. 1 mA split tails at typ, 310 ohm
* degeneration for gm * R2 near 2.
XQAL    sn     fcp    eal    vss   npn13G2 Nx=2
XQAX    sp     xp     eax    vss   npn13G2 Nx=2
XREA    eal    eax    vss    rppd  w=4u l=4.55u
XMTAL   eal    ptg    vss    vss   sg13_lv_nmos w=25u l=0.5u ng=5
XMTAX   eax    ptg    vss    vss   sg13_lv_nmos w=25u l=0.5u ng=5

XQBL    sp     fcn    ebl    vss   npn13G2 Nx=2
XQBX    sn     xn     ebx    vss   npn13G2 Nx=2
XREB    ebl    ebx    vss    rppd  w=4u l=4.55u
XMTBL   ebl    ptg    vss    vss   sg13_lv_nmos w=25u l=0.5u ng=5
XMTBX   ebx    ptg    vss    vss   sg13_lv_nmos w=25u l=0.5u ng=5

* The 2.26 kohm bleeds feed half of the pair current past the loads. R2 can
* then be 500 ohm at a 0.25 V drop, so degeneration sets most of the gain.
XRBLP   vcc    sp     vss    rppd  w=0.5u l=4.17u
XRBLN   vcc    sn     vss    rppd  w=0.5u l=4.17u

* 0.5 mA cascodes, base at vcc - 0.3 V
XQCP    ocp    cbase  sp     vss   npn13G2 Nx=1
XQCN    ocn    cbase  sn     vss   npn13G2 Nx=1

XR2P    vcc    ocp    vss    rppd       w=1u l=1.67u
XR2N    vcc    ocn    vss    rppd       w=1u l=1.67u
XCWOP   ocp    vss           cparasitic c=5f
XCWON   ocn    vss           cparasitic c=5f

* ------------------------------------------------------------------------------
* Output followers
* ------------------------------------------------------------------------------

* 0.7 mA each for the next section and a tap pair, Nx = 2 for a low RE
XQOP    vcc    ocp    outp   vss   npn13G2 Nx=2
XQON    vcc    ocn    outn   vss   npn13G2 Nx=2
XQOCP   outp   vcasc  top    vss   npn13G2 Nx=4
XQOCN   outn   vcasc  ton    vss   npn13G2 Nx=4
XMTOP   top    iref   vss    vss   sg13_lv_nmos w=35u l=0.5u ng=7
XMTON   ton    iref   vss    vss   sg13_lv_nmos w=35u l=0.5u ng=7
XCWOUTP outp   vss           cparasitic c=10f
XCWOUTN outn   vss           cparasitic c=10f

.ends apsec
