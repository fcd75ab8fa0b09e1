* ==============================================================================
* window.sp: three-phase AND for the error strobe window
* ==============================================================================

.subckt window ap an bp bn cp cn wp wn iref vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMTREF  iref  iref  vss   vss  sg13_lv_nmos w=8u l=1u m=2       $ 50 uA reference, 25 uA a unit
XCREF   iref  vss              cap_cmim     w=10u l=10u

* ------------------------------------------------------------------------------
* First gate, x = b and c
* ------------------------------------------------------------------------------
XQFBP   vcc   bp    fbp   vss  npn13G2      Nx=1                $ one Vbe down to the lower pair
XQFBN   vcc   bn    fbn   vss  npn13G2      Nx=1
XQDBP   fbp   fbp   sbp   vss  npn13G2      Nx=1                $ one Vbe more keeps the sink below 1 V
XQDBN   fbn   fbn   sbn   vss  npn13G2      Nx=1
XMTFBP  sbp   iref  vss   vss  sg13_lv_nmos w=8u l=1u m=6       $ 0.15 mA, slow input
XMTFBN  sbn   iref  vss   vss  sg13_lv_nmos w=8u l=1u m=6

XQXT1   xn    cp    exc   vss  npn13G2      Nx=1
XQXT2   xp    cn    exc   vss  npn13G2      Nx=1
XQXK    xp    vcc   exk   vss  npn13G2      Nx=1                $ keeps XQXB2 below 1.6 V Vce
XQXB1   exc   fbp   tx    vss  npn13G2      Nx=1
XQXB2   exk   fbn   tx    vss  npn13G2      Nx=1
XMTX    tx    iref  vss   vss  sg13_lv_nmos w=8u l=1u m=12      $ 0.3 mA
XRXP    vcc   xp    vss        rppd         w=2u l=3.9u         $ 0.19 V per side at 0.35 mA
XRXN    vcc   xn    vss        rppd         w=2u l=3.9u

* ------------------------------------------------------------------------------
* Second gate, w = a and x
* ------------------------------------------------------------------------------
* a switches the upper pair, so the window edges follow a with one stage of
* delay. b and c settle while a is low.
XQFXP   vcc   xp    fxp   vss  npn13G2      Nx=1
XQFXN   vcc   xn    fxn   vss  npn13G2      Nx=1
XQDXP   fxp   fxp   sxp   vss  npn13G2      Nx=1
XQDXN   fxn   fxn   sxn   vss  npn13G2      Nx=1
XMTFXP  sxp   iref  vss   vss  sg13_lv_nmos w=8u l=1u m=6       $ 0.15 mA
XMTFXN  sxn   iref  vss   vss  sg13_lv_nmos w=8u l=1u m=6

XQWT1   wn    ap    ewa   vss  npn13G2      Nx=1
XQWT2   wp    an    ewa   vss  npn13G2      Nx=1
XQWK    wp    vcc   ewk   vss  npn13G2      Nx=1                $ keeps XQWB2 below 1.6 V Vce
XQWB1   ewa   fxp   tw    vss  npn13G2      Nx=1
XQWB2   ewk   fxn   tw    vss  npn13G2      Nx=1
XMTW    tw    iref  vss   vss  sg13_lv_nmos w=8u l=1u m=16      $ 0.4 mA, drives the strobe gate
XRWP    vcc   wp    vss        rppd         w=2u l=2.9u         $ 0.19 V per side at 0.46 mA
XRWN    vcc   wn    vss        rppd         w=2u l=2.9u
XCWWP   wp    vss              cparasitic   c=10f
XCWWN   wn    vss              cparasitic   c=10f

.ends window
