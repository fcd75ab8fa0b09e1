* ==============================================================================
* errslicer.sp: error slicer with threshold and strobe gate
* ==============================================================================

.subckt errslicer inp inn ckp ckn enp enn thp thn qp qn iref vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* Every tail mirrors a 25 uA unit (w=4u l=0.5u) and m sets the current. Tails
* whose drains sit near 0.75 V run about 15 % above their ratio, and the sizes
* below allow for it. The short unit keeps the drain capacitance of the AND and
* latch tails low, because their emitter nodes move with the clock.
XMTREF iref   iref   vss    vss    sg13_lv_nmos w=4u l=0.5u m=2   $ 50 uA reference diode
XCREF  iref   vss    cap_cmim w=10u  l=10u                        $ quiets the mirror gate

* Divider taps at 0.94 vcc (nb1) and 0.88 vcc (nb2, preamp cascode)
XRB1   vcc    nb1    vss    rppd   w=1u l=11.4u                   $ 3 kohm
XRB2   nb1    nb2    vss    rppd   w=1u l=11.4u                   $ 3 kohm
XRB3   nb2    vss    vss    rppd   w=1u l=171u                    $ 44 kohm, 50 uA string
XCB1   nb1    vcc    cap_cmim w=10u  l=10u                        $ holds the taps to vcc
XCB2   nb2    vcc    cap_cmim w=10u  l=10u

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------
* Split tails with 470 ohm between the emitters keep the pair linear to the
* largest threshold. The threshold is (I(thp) - I(thn)) times half of
* 2 re + 470 ohm, about 290 ohm. thrdac's own fixed sink on thp cancels its
* clear bits on thn, so the threshold is zero at code 0.
XQEP1  thn    inp    ep     vss    npn13G2 Nx=1                   $ 0.25 mA each
XQEP2  thn    inp    ep     vss    npn13G2 Nx=1
XQEN1  thp    inn    en     vss    npn13G2 Nx=1
XQEN2  thp    inn    en     vss    npn13G2 Nx=1
XRE    ep     en     vss    rppd   w=2u l=3.39u                   $ 470 ohm degeneration
XMTEP  ep     iref   vss    vss    sg13_lv_nmos w=4u l=0.5u m=18  $ 0.5 mA a side
XMTEN  en     iref   vss    vss    sg13_lv_nmos w=4u l=0.5u m=18

* Cascode at about vcc - 0.3 V, so the input pair never sees 1.8 V Vce (DR5).
* thp and thn are the cascode emitters, where thrdac pulls its currents.
XQCP   an     nb2    thn    vss    npn13G2 Nx=2                   $ up to 1.4 mA
XQCN   ap     nb2    thp    vss    npn13G2 Nx=2
XCWTP  thp    vss    cparasitic c=5f                              $ wire from thrdac
XCWTN  thn    vss    cparasitic c=5f

XRPP   vcc    ap     vss    rppd   w=2u l=1.67u                   $ 250 ohm
XRPN   vcc    an     vss    rppd   w=2u l=1.67u
XCWAP  ap     vss    cparasitic c=5f
XCWAN  an     vss    cparasitic c=5f

* Second stage behind followers. The degenerated stage's gain of 0.84 would
* let the master's memory of the previous UI reach the input. The followers
* keep the second stage's load off the 250 ohm loads, so both stages settle
* within the half UI before a strobe, and shift it to the data preamp's
* levels. Area mismatch here is referred to the input nearly in full, so each
* place holds four devices.
XQFAP1 vcc    ap     fap    vss    npn13G2 Nx=1
XQFAP2 vcc    ap     fap    vss    npn13G2 Nx=1
XQFAP3 vcc    ap     fap    vss    npn13G2 Nx=1
XQFAP4 vcc    ap     fap    vss    npn13G2 Nx=1
XQFAN1 vcc    an     fan    vss    npn13G2 Nx=1
XQFAN2 vcc    an     fan    vss    npn13G2 Nx=1
XQFAN3 vcc    an     fan    vss    npn13G2 Nx=1
XQFAN4 vcc    an     fan    vss    npn13G2 Nx=1
XRFAP  fap    vss    vss    rppd   w=1u l=11.2u                   $ 2.9 kohm, 0.5 mA
XRFAN  fan    vss    vss    rppd   w=1u l=11.2u
XCWFP  fap    vss    cparasitic c=5f
XCWFN  fan    vss    cparasitic c=5f

XQBP1  cbp    fan    eb     vss    npn13G2 Nx=1                   $ 0.15 mA each
XQBP2  cbp    fan    eb     vss    npn13G2 Nx=1
XQBP3  cbp    fan    eb     vss    npn13G2 Nx=1
XQBP4  cbp    fan    eb     vss    npn13G2 Nx=1
XQBN1  cbn    fap    eb     vss    npn13G2 Nx=1
XQBN2  cbn    fap    eb     vss    npn13G2 Nx=1
XQBN3  cbn    fap    eb     vss    npn13G2 Nx=1
XQBN4  cbn    fap    eb     vss    npn13G2 Nx=1
XMTB   eb     iref   vss    vss    sg13_lv_nmos w=4u l=0.5u m=44  $ 1.2 mA

* Cascode at 0.94 vcc. At 0.88 vcc the pair's forward Vbc would reach 0.3 V
* when the first stage is fully switched.
XQBCP  prep   nb1    cbp    vss    npn13G2 Nx=2
XQBCN  pren   nb1    cbn    vss    npn13G2 Nx=2

XRBC   vcc    pb     vss    rppd   w=10u l=1.67u                  $ 50 ohm, lowers latch Vbc
XRBP   pb     prep   vss    rppd   w=4u l=2.06u                   $ 150 ohm
XRBN   pb     pren   vss    rppd   w=4u l=2.06u
XCWPP  prep   vss    cparasitic c=5f
XCWPN  pren   vss    cparasitic c=5f

* ------------------------------------------------------------------------------
* Clock followers
* ------------------------------------------------------------------------------
* Followers sink into resistors, because an output near 1.6 V would need a
* cascoded NMOS with little room left under vcasc.
XQFCP  vcc    ckp    ckfp   vss    npn13G2 Nx=1
XQFCN  vcc    ckn    ckfn   vss    npn13G2 Nx=1
XRFCP  ckfp   vss    vss    rppd   w=1u l=28.9u                   $ 7.5 kohm, 0.2 mA
XRFCN  ckfn   vss    vss    rppd   w=1u l=28.9u
XCWCP  ckfp   vss    cparasitic c=5f
XCWCN  ckfn   vss    cparasitic c=5f

* ------------------------------------------------------------------------------
* Clock gate
* ------------------------------------------------------------------------------
* The same gate latch and AND as in slicer, so that both slicers sample at one
* phase. A window edge that lands while the clock is high waits in the gate
* latch for the next low half, so a strobe is never cut or doubled (DR2).
* Latches and the AND swing 180 mV a side and the larger ones use two-emitter
* devices, because the collector resistance adds to the swing in the inner
* forward Vbc.

* Gate latch, transparent while the clock is low
XQGT1  gln    enp    etg    vss    npn13G2 Nx=2
XQGT2  glp    enn    etg    vss    npn13G2 Nx=2
XQGH1  gln    glp    ehg    vss    npn13G2 Nx=2
XQGH2  glp    gln    ehg    vss    npn13G2 Nx=2
XQGC1  etg    ckfn   tg     vss    npn13G2 Nx=2
XQGC2  ehg    ckfp   tg     vss    npn13G2 Nx=2
XMTG   tg     iref   vss    vss    sg13_lv_nmos w=4u l=0.5u m=18  $ 0.5 mA, holds against clock kicks
XRGP   vcc    glp    vss    rppd   w=2u l=2.45u                   $ 350 ohm
XRGN   vcc    gln    vss    rppd   w=2u l=2.45u

* Latched enable followers
XQFEP  vcc    glp    elp    vss    npn13G2 Nx=1
XQFEN  vcc    gln    eln    vss    npn13G2 Nx=1
XRFEP  elp    vss    vss    rppd   w=1u l=40.2u                   $ 10.4 kohm, 0.15 mA
XRFEN  eln    vss    vss    rppd   w=1u l=40.2u

* AND with the clock on the upper pair. A disabled AND carries its current past
* the clock pair, and the enable only moves while the clock is low, when both
* paths pull gkp.
XQAT1  gkn    ckp    xa     vss    npn13G2 Nx=2
XQAT2  gkp    ckn    xa     vss    npn13G2 Nx=2
XQAK   gkp    nb1    xk     vss    npn13G2 Nx=2                   $ else 1.6 V Vce on XQAB2
XQAB1  xa     elp    ta     vss    npn13G2 Nx=2
XQAB2  xk     eln    ta     vss    npn13G2 Nx=2
XMTA   ta     iref   vss    vss    sg13_lv_nmos w=4u l=0.5u m=28  $ 0.8 mA
XRAP   vcc    gkp    vss    rppd   w=2u l=1.48u                   $ 225 ohm
XRAN   vcc    gkn    vss    rppd   w=2u l=1.48u

* Gated clock followers
XQFGP  vcc    gkp    gfp    vss    npn13G2 Nx=1
XQFGN  vcc    gkn    gfn    vss    npn13G2 Nx=1
XRFGP  gfp    vss    vss    rppd   w=1u l=17.1u                   $ 4.5 kohm, 0.35 mA, slews four clock pairs
XRFGN  gfn    vss    vss    rppd   w=1u l=17.1u
XCWGP  gfp    vss    cparasitic c=5f
XCWGN  gfn    vss    cparasitic c=5f

* ------------------------------------------------------------------------------
* Master latch, samples on the rising gated clock
* ------------------------------------------------------------------------------
* Two single-emitter devices in each place average the latch's area mismatch.
XQMT1A mln    prep   etm    vss    npn13G2 Nx=1
XQMT1B mln    prep   etm    vss    npn13G2 Nx=1
XQMT2A mlp    pren   etm    vss    npn13G2 Nx=1
XQMT2B mlp    pren   etm    vss    npn13G2 Nx=1
XQMH1A mln    mlp    ehm    vss    npn13G2 Nx=1
XQMH1B mln    mlp    ehm    vss    npn13G2 Nx=1
XQMH2A mlp    mln    ehm    vss    npn13G2 Nx=1
XQMH2B mlp    mln    ehm    vss    npn13G2 Nx=1
XQMC1  etm    gfn    tm     vss    npn13G2 Nx=2
XQMC2  ehm    gfp    tm     vss    npn13G2 Nx=2
XMTM   tm     iref   vss    vss    sg13_lv_nmos w=4u l=0.5u m=36  $ 1.05 mA
XRMP   vcc    mlp    vss    rppd   w=2u l=1.07u                   $ 173 ohm
XRMN   vcc    mln    vss    rppd   w=2u l=1.07u

* ------------------------------------------------------------------------------
* Slave latch
* ------------------------------------------------------------------------------
XQST1  qn     mlp    ets    vss    npn13G2 Nx=2
XQST2  qp     mln    ets    vss    npn13G2 Nx=2
XQSH1  qn     qp     ehs    vss    npn13G2 Nx=2
XQSH2  qp     qn     ehs    vss    npn13G2 Nx=2
* Off devices from each output to the opposite track base, so the track
* pair's collector-base charge reaches the master in common mode. Without
* them the slave pulls the transparent master toward its last decision as
* the track pair switches (third design review, R5.3).
XQNP   qp     mlp    mlp    vss    npn13G2 Nx=2                   $ as XQST1
XQNN   qn     mln    mln    vss    npn13G2 Nx=2                   $ as XQST2
XQSC1  ets    gfp    ts     vss    npn13G2 Nx=2
XQSC2  ehs    gfn    ts     vss    npn13G2 Nx=2
XMTS   ts     iref   vss    vss    sg13_lv_nmos w=4u l=0.5u m=24  $ 0.7 mA, holds for 8 UI
XRSP   vcc    qp     vss    rppd   w=2u l=1.25u                   $ 196 ohm
XRSN   vcc    qn     vss    rppd   w=2u l=1.25u
XCWQP  qp     vss    cparasitic c=5f
XCWQN  qn     vss    cparasitic c=5f

.ends errslicer
