* ==============================================================================
* errslicer.sp: error slicer with threshold and strobe gate
* ==============================================================================

.subckt errslicer inp inn ckp ckn enp enn thp thn qp qn iref vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* Every tail mirrors a 25 uA unit (w=8u l=1u) and m sets the current. The long
* channel holds the ratio within a few percent over the spread of tail drains.
XMTREF iref   iref   vss    vss    sg13_lv_nmos w=8u l=1u m=2   $ 50 uA reference diode
XCREF  iref   vss    cap_cmim w=10u l=10u                        $ quiets the mirror gate

* Divider taps at 0.94 vcc (AND cascode) and 0.88 vcc (preamp cascode)
XRB1   vcc    nb1    vss    rppd   w=1u l=11.4u                 $ 3 kohm
XRB2   nb1    nb2    vss    rppd   w=1u l=11.4u                 $ 3 kohm
XRB3   nb2    vss    vss    rppd   w=1u l=171u                  $ 44 kohm, 50 uA string
XCB1   nb1    vcc    cap_cmim w=10u l=10u                        $ holds the taps to vcc
XCB2   nb2    vcc    cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------
* Split tails with 470 ohm between the emitters keep the pair linear to the
* largest threshold. The threshold is (I(thp) + 63 Iu - I(thn)) times about
* 630 ohm, so the fixed 63 Iu sink on thp brings code 0 to zero threshold.
XQEP1  thn    inp    ep     vss    npn13G2 Nx=1                 $ 0.25 mA each
XQEP2  thn    inp    ep     vss    npn13G2 Nx=1
XQEN1  thp    inn    en     vss    npn13G2 Nx=1
XQEN2  thp    inn    en     vss    npn13G2 Nx=1
XRE    ep     en     vss    rppd   w=2u l=3.39u                 $ 470 ohm degeneration
XMTEP  ep     iref   vss    vss    sg13_lv_nmos w=8u l=1u m=20  $ 0.5 mA a side
XMTEN  en     iref   vss    vss    sg13_lv_nmos w=8u l=1u m=20

* Fixed 63 Iu (197 uA) that cancels thn at code 0
XQF    thp    vcasc  sf     vss    npn13G2 Nx=1                 $ thp sits near 1.35 V
XMTF   sf     iref   vss    vss    sg13_lv_nmos w=1u l=1u m=63  $ 63 units of 3.125 uA

* Cascode at about vcc - 0.3 V, so the input pair never sees 1.8 V Vce (DR5).
* thp and thn are the cascode emitters, where thrdac pulls its currents.
XQCP   pren   nb2    thn    vss    npn13G2 Nx=2                 $ up to 1.4 mA
XQCN   prep   nb2    thp    vss    npn13G2 Nx=2
XCWTP  thp    vss    cparasitic c=5f                            $ wire from thrdac
XCWTN  thn    vss    cparasitic c=5f

XRPC   vcc    pc     vss    rppd   w=10u l=1.13u                $ 36 ohm, lowers latch Vbc
XRPP   pc     prep   vss    rppd   w=2u l=1.67u                 $ 250 ohm
XRPN   pc     pren   vss    rppd   w=2u l=1.67u
XCWPP  prep   vss    cparasitic c=5f
XCWPN  pren   vss    cparasitic c=5f

* ------------------------------------------------------------------------------
* Clock followers
* ------------------------------------------------------------------------------
* Resistor sinks, because a follower output near 1.6 V would need a cascoded
* NMOS with little room left under vcasc.
XQFCP  vcc    ckp    ckfp   vss    npn13G2 Nx=1
XQFCN  vcc    ckn    ckfn   vss    npn13G2 Nx=1
XRFCP  ckfp   vss    vss    rppd   w=1u l=24.6u                 $ 6.4 kohm, 0.25 mA
XRFCN  ckfn   vss    vss    rppd   w=1u l=24.6u
XCWCP  ckfp   vss    cparasitic c=5f
XCWCN  ckfn   vss    cparasitic c=5f

* ------------------------------------------------------------------------------
* Clock gate
* ------------------------------------------------------------------------------
* The same latch and AND as in slicer, so that both slicers sample at one
* phase. A window edge that lands while the clock is high waits in the gate
* latch for the next low half, so a strobe is never cut or doubled (DR2).
* Latches and the AND swing 180 mV a side and use two-emitter devices, because
* the collector resistance adds to the swing in the inner forward Vbc.

* Gate latch, transparent while the clock is low
XQGT1  gln    enp    etg    vss    npn13G2 Nx=2
XQGT2  glp    enn    etg    vss    npn13G2 Nx=2
XQGH1  gln    glp    ehg    vss    npn13G2 Nx=2
XQGH2  glp    gln    ehg    vss    npn13G2 Nx=2
XQGC1  etg    ckfn   tg     vss    npn13G2 Nx=2
XQGC2  ehg    ckfp   tg     vss    npn13G2 Nx=2
XMTG   tg     iref   vss    vss    sg13_lv_nmos w=8u l=1u m=20  $ 0.5 mA
XRGP   vcc    glp    vss    rppd   w=2u l=2.53u                 $ 360 ohm
XRGN   vcc    gln    vss    rppd   w=2u l=2.53u

* AND, clock on the lower pair
XQAT1  gkn    glp    xa     vss    npn13G2 Nx=2
XQAT2  gkp    gln    xa     vss    npn13G2 Nx=2
XQAK   gkp    nb1    xk     vss    npn13G2 Nx=2                 $ else 1.6 V Vce on XQAB2
XQAB1  xa     ckfp   ta     vss    npn13G2 Nx=2
XQAB2  xk     ckfn   ta     vss    npn13G2 Nx=2
XMTA   ta     iref   vss    vss    sg13_lv_nmos w=8u l=1u m=32  $ 0.8 mA
XRAP   vcc    gkp    vss    rppd   w=2u l=1.48u                 $ 225 ohm
XRAN   vcc    gkn    vss    rppd   w=2u l=1.48u

* Gated clock followers
XQFGP  vcc    gkp    gfp    vss    npn13G2 Nx=1
XQFGN  vcc    gkn    gfn    vss    npn13G2 Nx=1
XRFGP  gfp    vss    vss    rppd   w=1u l=20.4u                 $ 5.3 kohm, 0.3 mA for four clock pairs
XRFGN  gfn    vss    vss    rppd   w=1u l=20.4u
XCWGP  gfp    vss    cparasitic c=5f
XCWGN  gfn    vss    cparasitic c=5f

* ------------------------------------------------------------------------------
* Master latch, samples on the rising gated clock
* ------------------------------------------------------------------------------
XQMT1  mln    prep   etm    vss    npn13G2 Nx=1
XQMT2  mlp    pren   etm    vss    npn13G2 Nx=1
XQMH1  mln    mlp    ehm    vss    npn13G2 Nx=2
XQMH2  mlp    mln    ehm    vss    npn13G2 Nx=2
XQMC1  etm    gfn    tm     vss    npn13G2 Nx=2
XQMC2  ehm    gfp    tm     vss    npn13G2 Nx=2
XMTM   tm     iref   vss    vss    sg13_lv_nmos w=8u l=1u m=48  $ 1.2 mA
XRMP   vcc    mlp    vss    rppd   w=2u l=0.9u                  $ 150 ohm
XRMN   vcc    mln    vss    rppd   w=2u l=0.9u

* ------------------------------------------------------------------------------
* Slave latch
* ------------------------------------------------------------------------------
XQST1  qn     mlp    ets    vss    npn13G2 Nx=2
XQST2  qp     mln    ets    vss    npn13G2 Nx=2
XQSH1  qn     qp     ehs    vss    npn13G2 Nx=2
XQSH2  qp     qn     ehs    vss    npn13G2 Nx=2
XQSC1  ets    gfp    ts     vss    npn13G2 Nx=2
XQSC2  ehs    gfn    ts     vss    npn13G2 Nx=2
XMTS   ts     iref   vss    vss    sg13_lv_nmos w=8u l=1u m=40  $ 1 mA
XRSP   vcc    qp     vss    rppd   w=2u l=1.13u                 $ 180 ohm
XRSN   vcc    qn     vss    rppd   w=2u l=1.13u
XCWQP  qp     vss    cparasitic c=5f
XCWQN  qn     vss    cparasitic c=5f

.ends errslicer
