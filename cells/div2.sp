* ==============================================================================
* div2.sp: CML divide-by-two with reset
* ==============================================================================

.subckt div2 ckp ckn rst qp qn qbp qbn iref vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMTREF  iref  iref  vss   vss  sg13_lv_nmos w=8u l=1u m=2      $ 50 uA reference, 25 uA a unit
XCREF   iref  vss              cap_cmim     w=10u l=10u       $ keeps clock kick off the gates

* ------------------------------------------------------------------------------
* Clock followers
* ------------------------------------------------------------------------------
XQFP    vcc   ckp   fp    vss  npn13G2      Nx=1              $ one Vbe down to the clock pairs
XQFN    vcc   ckn   fn    vss  npn13G2      Nx=1
XQDFP   fp    fp    sfp   vss  npn13G2      Nx=1              $ one Vbe more keeps the sink below 1 V
XQDFN   fn    fn    sfn   vss  npn13G2      Nx=1
XMTFP   sfp   iref  vss   vss  sg13_lv_nmos w=8u l=1u m=12   $ 0.3 mA, two clock pairs at 10 GHz
XMTFN   sfn   iref  vss   vss  sg13_lv_nmos w=8u l=1u m=12
XCWFP   fp    vss              cparasitic   c=5f
XCWFN   fn    vss              cparasitic   c=5f

* ------------------------------------------------------------------------------
* Master latch, transparent while ckp is high
* ------------------------------------------------------------------------------
XQMTP   qn    qbn   etm   vss  npn13G2      Nx=1              $ takes the inverted slave state
XQMTN   qp    qbp   etm   vss  npn13G2      Nx=1
XQMHP   qn    qp    ehm   vss  npn13G2      Nx=1
XQMHN   qp    qn    ehm   vss  npn13G2      Nx=1
XQMCT   etm   fp    tm    vss  npn13G2      Nx=1
XQMCH   ehm   fn    tm    vss  npn13G2      Nx=1
XMTM    tm    iref  vss   vss  sg13_lv_nmos w=8u l=1u m=22   $ 0.55 mA, near 0.65 mA at its Vds
XRMP    vcc   qp    vss        rppd         w=2u l=2u         $ 0.19 V per side at 0.65 mA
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
XMTS    ts    iref  vss   vss  sg13_lv_nmos w=8u l=1u m=22   $ 0.55 mA
XRSP    vcc   qbp   vss        rppd         w=2u l=2u  
XRSN    vcc   qbn   vss        rppd         w=2u l=2u  
XCWSP   qbp   vss              cparasitic   c=5f
XCWSN   qbn   vss              cparasitic   c=5f

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* While rst is high the slave current is steered away from its clock pair and
* pulled through qbp alone, so the slave holds qbp low and the master follows
* with qp high. The switches XMSRUN and XMSRST are in triode and are not
* current sources.
XMPI1   rstb  rst   vdd   vdd  sg13_lv_pmos w=16u l=0.13u     $ each stage drives a 40 um switch gate
XMNI1   rstb  rst   vss   vss  sg13_lv_nmos w=8u l=0.13u
XMPI2   rstd  rstb  vdd   vdd  sg13_lv_pmos w=16u l=0.13u
XMNI2   rstd  rstb  vss   vss  sg13_lv_nmos w=8u l=0.13u
XMSRUN  cs    rstb  ts    vss  sg13_lv_nmos w=40u l=0.13u     $ 0.1 V at 0.65 mA with the source lifted
XMSRST  rc    rstd  ts    vss  sg13_lv_nmos w=40u l=0.13u
XMTB    cs    iref  vss   vss  sg13_lv_nmos w=8u l=1u m=1    $ 25 uA holds cs down while the switch is open

* Two devices in series keep each Vce below 1.6 V from qbp down to the switch,
* whether the branch conducts or not. The base of XQRC sits at 0.58 vcc, so rc
* is close to the clock-pair emitters and ts moves little at release. A larger
* step charges the tail node through the latch and drives it into saturation.
XQRF    qbp   vcc   rf    vss  npn13G2      Nx=1
XQRC    rf    vbr   rc    vss  npn13G2      Nx=1
XRBT    vcc   vbr   vss        rppd         w=0.5u l=40u      $ 21 kohm, 50 uA divider
XRBB    vbr   vss   vss        rppd         w=0.5u l=56u      $ 29 kohm

.ends div2
