* ==============================================================================
* demux12.sp: CML 1:2 demultiplexer
* ==============================================================================

.subckt demux12 dp dn ckp ckn q0p q0n q1p q1n iref vcasc vcc vdd vss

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
XMTFP   sfp   iref  vss   vss  sg13_lv_nmos w=8u l=1u m=10      $ 0.25 mA, five clock pairs
XMTFN   sfn   iref  vss   vss  sg13_lv_nmos w=8u l=1u m=10
XCWFP   fp    vss              cparasitic   c=8f
XCWFN   fn    vss              cparasitic   c=8f

* ------------------------------------------------------------------------------
* Even path, sampled on the falling clock
* ------------------------------------------------------------------------------
* Latch 1, transparent while ckp is high
XQ1TP   a1n   dp    e1t   vss  npn13G2      Nx=1
XQ1TN   a1p   dn    e1t   vss  npn13G2      Nx=1
XQ1HP   a1n   a1p   e1h   vss  npn13G2      Nx=1
XQ1HN   a1p   a1n   e1h   vss  npn13G2      Nx=1
XQ1CT   e1t   fp    t1    vss  npn13G2      Nx=1
XQ1CH   e1h   fn    t1    vss  npn13G2      Nx=1
XMT1    t1    iref  vss   vss  sg13_lv_nmos w=8u l=1u m=16      $ 0.4 mA, 10 Gb/s in
XR1P    vcc   a1p   vss        rppd         w=2u l=2.9u         $ 0.19 V per side at 0.46 mA
XR1N    vcc   a1n   vss        rppd         w=2u l=2.9u

* Latch 2, transparent while ckp is low
XQ2TP   a2n   a1p   e2t   vss  npn13G2      Nx=1
XQ2TN   a2p   a1n   e2t   vss  npn13G2      Nx=1
XQ2HP   a2n   a2p   e2h   vss  npn13G2      Nx=1
XQ2HN   a2p   a2n   e2h   vss  npn13G2      Nx=1
XQ2CT   e2t   fn    t2    vss  npn13G2      Nx=1
XQ2CH   e2h   fp    t2    vss  npn13G2      Nx=1
XMT2    t2    iref  vss   vss  sg13_lv_nmos w=8u l=1u m=16      $ 0.4 mA
XR2P    vcc   a2p   vss        rppd         w=2u l=2.9u
XR2N    vcc   a2n   vss        rppd         w=2u l=2.9u

* Latch 3, transparent while ckp is high
XQ3TP   q0n   a2p   e3t   vss  npn13G2      Nx=1
XQ3TN   q0p   a2n   e3t   vss  npn13G2      Nx=1
XQ3HP   q0n   q0p   e3h   vss  npn13G2      Nx=1
XQ3HN   q0p   q0n   e3h   vss  npn13G2      Nx=1
XQ3CT   e3t   fp    t3    vss  npn13G2      Nx=1
XQ3CH   e3h   fn    t3    vss  npn13G2      Nx=1
XMT3    t3    iref  vss   vss  sg13_lv_nmos w=8u l=1u m=16      $ 0.4 mA, drives two latches
XR3P    vcc   q0p   vss        rppd         w=2u l=2.9u
XR3N    vcc   q0n   vss        rppd         w=2u l=2.9u

* ------------------------------------------------------------------------------
* Odd path, sampled on the rising clock
* ------------------------------------------------------------------------------
* Latch 4, transparent while ckp is low
XQ4TP   b1n   dp    e4t   vss  npn13G2      Nx=1
XQ4TN   b1p   dn    e4t   vss  npn13G2      Nx=1
XQ4HP   b1n   b1p   e4h   vss  npn13G2      Nx=1
XQ4HN   b1p   b1n   e4h   vss  npn13G2      Nx=1
XQ4CT   e4t   fn    t4    vss  npn13G2      Nx=1
XQ4CH   e4h   fp    t4    vss  npn13G2      Nx=1
XMT4    t4    iref  vss   vss  sg13_lv_nmos w=8u l=1u m=16      $ 0.4 mA, 10 Gb/s in
XR4P    vcc   b1p   vss        rppd         w=2u l=2.9u
XR4N    vcc   b1n   vss        rppd         w=2u l=2.9u

* Latch 5, transparent while ckp is high
XQ5TP   q1n   b1p   e5t   vss  npn13G2      Nx=1
XQ5TN   q1p   b1n   e5t   vss  npn13G2      Nx=1
XQ5HP   q1n   q1p   e5h   vss  npn13G2      Nx=1
XQ5HN   q1p   q1n   e5h   vss  npn13G2      Nx=1
XQ5CT   e5t   fp    t5    vss  npn13G2      Nx=1
XQ5CH   e5h   fn    t5    vss  npn13G2      Nx=1
XMT5    t5    iref  vss   vss  sg13_lv_nmos w=8u l=1u m=16      $ 0.4 mA, drives two latches
XR5P    vcc   q1p   vss        rppd         w=2u l=2.9u
XR5N    vcc   q1n   vss        rppd         w=2u l=2.9u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XCWA1P  a1p   vss              cparasitic   c=3f
XCWA1N  a1n   vss              cparasitic   c=3f
XCWA2P  a2p   vss              cparasitic   c=3f
XCWA2N  a2n   vss              cparasitic   c=3f
XCWB1P  b1p   vss              cparasitic   c=3f
XCWB1N  b1n   vss              cparasitic   c=3f
XCWQ0P  q0p   vss              cparasitic   c=5f
XCWQ0N  q0n   vss              cparasitic   c=5f
XCWQ1P  q1p   vss              cparasitic   c=5f
XCWQ1N  q1n   vss              cparasitic   c=5f

.ends demux12
