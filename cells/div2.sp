* ==============================================================================
* div2.sp: CML divide-by-two with reset
* ==============================================================================

.subckt div2 ckp ckn rst qp qn qbp qbn iref vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMTREF  iref  iref  vss   vss  sg13_lv_nmos w=8u l=1u m=2       $ 50 uA reference, 25 uA a unit
XCREF   iref  vss              cap_cmim     w=10u l=10u         $ keeps clock kick off the gates

* ------------------------------------------------------------------------------
* Clock followers
* ------------------------------------------------------------------------------
XQFP    vcc   ckp   fp    vss  npn13G2      Nx=1                $ one Vbe down to the clock pairs
XQFN    vcc   ckn   fn    vss  npn13G2      Nx=1
XQDFP   fp    fp    sfp   vss  npn13G2      Nx=1                $ one Vbe more keeps the sink below 1 V
XQDFN   fn    fn    sfn   vss  npn13G2      Nx=1
XMTFP   sfp   iref  vss   vss  sg13_lv_nmos w=8u l=1u m=12      $ 0.3 mA, two clock pairs at 10 GHz
XMTFN   sfn   iref  vss   vss  sg13_lv_nmos w=8u l=1u m=12
XCWFP   fp    vss              cparasitic   c=5f
XCWFN   fn    vss              cparasitic   c=5f

* ------------------------------------------------------------------------------
* Master latch, transparent while ckp is high
* ------------------------------------------------------------------------------
XQMTP   qn    qbn   etm   vss  npn13G2      Nx=1                $ takes the inverted slave state
XQMTN   qp    qbp   etm   vss  npn13G2      Nx=1
XQMHP   qn    qp    ehm   vss  npn13G2      Nx=1
XQMHN   qp    qn    ehm   vss  npn13G2      Nx=1
XQMCT   etm   fp    tm    vss  npn13G2      Nx=1
XQMCH   ehm   fn    tm    vss  npn13G2      Nx=1
XMTM    tm    iref  vss   vss  sg13_lv_nmos w=8u l=1u m=22      $ 0.55 mA, near 0.65 mA at its Vds
XRMP    vcc   qp    vss        rppd         w=2u l=2u           $ 0.19 V per side at 0.65 mA
XRMN    vcc   qn    vss        rppd         w=2u l=2u
XCWMP   qp    vss              cparasitic   c=5f
XCWMN   qn    vss              cparasitic   c=5f

* ------------------------------------------------------------------------------
* Slave latch, transparent while ckp is low
* ------------------------------------------------------------------------------
XQSTP   qbn   qp    ets   vss  npn13G2      Nx=1
XQSTN   qbp   qn    ets   vss  npn13G2      Nx=1
XQSHP   qbn   qbp   ehs   vss  npn13G2      Nx=1
XQSHN   qbp   qbn   ehs   vss  npn13G2      Nx=1
XQSCT   ets   fn    cs    vss  npn13G2      Nx=1
XQSCH   ehs   fp    cs    vss  npn13G2      Nx=1
XMTS    ts    iref  vss   vss  sg13_lv_nmos w=8u l=1u m=22      $ 0.55 mA
XRSP    vcc   qbp   vss        rppd         w=2u l=2u
XRSN    vcc   qbn   vss        rppd         w=2u l=2u
XCWSP   qbp   vss              cparasitic   c=5f
XCWSN   qbn   vss              cparasitic   c=5f

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* While rst is high the NMOS pair on the slave tail steers the slave current
* through XQRC and XQRF into qbp, so the slave holds qbp low and the master
* follows with qp high. A pair is used instead of two switches and an
* inverter, because it never leaves the latch without current while rst
* crosses, and because a chain of dividers with CMOS inverters had no
* convergent operating point.
XMSRUN  cs    vref  ts    vss  sg13_lv_nmos w=40u l=0.13u       $ cascodes XMTS in normal operation
XMSRST  rc    rst   ts    vss  sg13_lv_nmos w=20u l=0.13u       $ in triode while rst is high
XRVT    vdd   vref  vss        rppd         w=0.5u l=34u        $ vref at 0.7 vdd, 20 uA
XRVB    vref  vss   vss        rppd         w=0.5u l=81u
XCVREF  vref  vss              cap_cmim     w=20u l=20u         $ 0.6 pF, ts steps would drag vref through Cgs
XMTB    cs    iref  vss   vss  sg13_lv_nmos w=8u l=1u m=1       $ 25 uA holds cs down while the pair is steered away

* Two devices in series keep each Vce below 1.6 V whether the branch conducts
* or not. The base of XQRC at 0.62 vcc places rc near the clock-pair emitters
* and holds XMSRUN off during reset. A lower rc makes ts step at release, and
* the step charges ts through the latch and drives it into saturation.
XQRF    qbp   vcc   rf    vss  npn13G2      Nx=1
XQRC    rf    vbr   rc    vss  npn13G2      Nx=1
XRBT    vcc   vbr   vss        rppd         w=0.5u l=36u        $ vbr at 0.62 vcc, 50 uA
XRBB    vbr   vss   vss        rppd         w=0.5u l=59u
XMTK    rc    iref  vss   vss  sg13_lv_nmos w=1u l=8u           $ 0.4 uA keeps rf and rc defined while the branch is off

.ends div2
