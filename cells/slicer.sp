* ==============================================================================
* slicer.sp: full-rate CML data slicer
* ==============================================================================

.subckt slicer inp inn ckp ckn qp qn iref vcasc vcc vdd vss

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
* The offset is set by emitter-area mismatch, which averages only over separate
* devices, so each side is sixteen single-emitter devices.
XQIP1  ca     inp    et     vss    npn13G2 Nx=1                   $ 0.15 mA each
XQIP2  ca     inp    et     vss    npn13G2 Nx=1
XQIP3  ca     inp    et     vss    npn13G2 Nx=1
XQIP4  ca     inp    et     vss    npn13G2 Nx=1
XQIP5  ca     inp    et     vss    npn13G2 Nx=1
XQIP6  ca     inp    et     vss    npn13G2 Nx=1
XQIP7  ca     inp    et     vss    npn13G2 Nx=1
XQIP8  ca     inp    et     vss    npn13G2 Nx=1
XQIP9  ca     inp    et     vss    npn13G2 Nx=1
XQIP10 ca     inp    et     vss    npn13G2 Nx=1
XQIP11 ca     inp    et     vss    npn13G2 Nx=1
XQIP12 ca     inp    et     vss    npn13G2 Nx=1
XQIP13 ca     inp    et     vss    npn13G2 Nx=1
XQIP14 ca     inp    et     vss    npn13G2 Nx=1
XQIP15 ca     inp    et     vss    npn13G2 Nx=1
XQIP16 ca     inp    et     vss    npn13G2 Nx=1
XQIN1  cb     inn    et     vss    npn13G2 Nx=1
XQIN2  cb     inn    et     vss    npn13G2 Nx=1
XQIN3  cb     inn    et     vss    npn13G2 Nx=1
XQIN4  cb     inn    et     vss    npn13G2 Nx=1
XQIN5  cb     inn    et     vss    npn13G2 Nx=1
XQIN6  cb     inn    et     vss    npn13G2 Nx=1
XQIN7  cb     inn    et     vss    npn13G2 Nx=1
XQIN8  cb     inn    et     vss    npn13G2 Nx=1
XQIN9  cb     inn    et     vss    npn13G2 Nx=1
XQIN10 cb     inn    et     vss    npn13G2 Nx=1
XQIN11 cb     inn    et     vss    npn13G2 Nx=1
XQIN12 cb     inn    et     vss    npn13G2 Nx=1
XQIN13 cb     inn    et     vss    npn13G2 Nx=1
XQIN14 cb     inn    et     vss    npn13G2 Nx=1
XQIN15 cb     inn    et     vss    npn13G2 Nx=1
XQIN16 cb     inn    et     vss    npn13G2 Nx=1
XMTP   et     iref   vss    vss    sg13_lv_nmos w=4u l=0.5u m=84  $ 2.4 mA tail

* Cascode at about vcc - 0.3 V, so the input pair never sees 1.8 V Vce (DR5)
XQCP   pren   nb2    ca     vss    npn13G2 Nx=2                   $ 2.4 mA when switched
XQCN   prep   nb2    cb     vss    npn13G2 Nx=2

XRPC   vcc    pc     vss    rppd   w=10u l=0.7u                   $ 25 ohm, lowers latch Vbc
XRPP   pc     prep   vss    rppd   w=4u l=2.06u                   $ 150 ohm, 360 mV swing
XRPN   pc     pren   vss    rppd   w=4u l=2.06u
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
* Clock gate, enable tied on
* ------------------------------------------------------------------------------
* The same gate latch and AND as in errslicer, so that both slicers sample at
* one phase. Latches and the AND swing 180 mV a side and the larger ones use
* two-emitter devices, because the collector resistance adds to the swing in
* the inner forward Vbc.

* Gate latch, transparent while the clock is low
XQGT1  gln    nb1    etg    vss    npn13G2 Nx=2                   $ enable held on by 150 mV
XQGT2  glp    nb2    etg    vss    npn13G2 Nx=2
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
XMTS   ts     iref   vss    vss    sg13_lv_nmos w=4u l=0.5u m=32  $ 0.92 mA, drives a demux12 input
XRSP   vcc    qp     vss    rppd   w=2u l=1.25u                   $ 196 ohm
XRSN   vcc    qn     vss    rppd   w=2u l=1.25u
XCWQP  qp     vss    cparasitic c=5f
XCWQN  qn     vss    cparasitic c=5f

.ends slicer
