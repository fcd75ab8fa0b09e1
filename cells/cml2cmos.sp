* ==============================================================================
* cml2cmos.sp: CML to 1.2 V CMOS converter
* ==============================================================================

.subckt cml2cmos inp inn out vcc vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The reference is (vdd - Vgs) over an rppd, so the drop across XRLP is a
* ratio of two rppd times (vdd - Vgs). It falls with vdd as the follower
* level falls with vcc, and the pair's input stays between 0.8 and 1.0 V.
XRB     vdd   nb    vss        rppd         w=0.5u l=27u        $ 14 kohm, 42 uA
XMB     nb    nb    vss   vss  sg13_lv_nmos w=2u   l=1u

* ------------------------------------------------------------------------------
* Level shift
* ------------------------------------------------------------------------------
XQFP    vcc   inp   ep    vss  npn13G2      Nx=1                $ Vce is Vbe + 0.15 V
XQFN    vcc   inn   en    vss  npn13G2      Nx=1
XRLP    ep    sp    vss        rppd         w=0.5u l=15u        $ 7.8 kohm, 0.7 V down at 90 uA
XRLN    en    sn    vss        rppd         w=0.5u l=15u
XCLP    ep    sp               cap_cmim     w=6u   l=6u         $ carries the edges past XRLP
XCLN    en    sn               cap_cmim     w=6u   l=6u
XMSP    sp    nb    vss   vss  sg13_lv_nmos w=2u   l=1u   m=2
XMSN    sn    nb    vss   vss  sg13_lv_nmos w=2u   l=1u   m=2

* ------------------------------------------------------------------------------
* Differential to single-ended
* ------------------------------------------------------------------------------
XMN1    x     sp    tn    vss  sg13_lv_nmos w=2u   l=0.13u
XMN2    a     sn    tn    vss  sg13_lv_nmos w=2u   l=0.13u
XMT     tn    nb    vss   vss  sg13_lv_nmos w=2u   l=1u   m=2   $ 90 uA
XMP1    x     x     vdd   vdd  sg13_lv_pmos w=2u   l=0.13u
XMP2    a     x     vdd   vdd  sg13_lv_pmos w=2u   l=0.13u

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
* a swings 0.3 V to vdd, so the first threshold is raised to its centre to
* keep rising and falling delays within about 50 ps of each other.
XMN3    ab    a     vss   vss  sg13_lv_nmos w=0.7u l=0.13u
XMP3    ab    a     vdd   vdd  sg13_lv_pmos w=2.2u l=0.13u
XMN4    out   ab    vss   vss  sg13_lv_nmos w=3u   l=0.13u      $ sized for the c125 spine of nine lanes
XMP4    out   ab    vdd   vdd  sg13_lv_pmos w=6u   l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XCWSP   sp    vss              cparasitic   c=2f
XCWSN   sn    vss              cparasitic   c=2f
XCWA    a     vss              cparasitic   c=1f
XCWAB   ab    vss              cparasitic   c=2f

.ends cml2cmos
