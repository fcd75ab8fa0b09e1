* ==============================================================================
* cmos12.sp: static CMOS 1:2 demultiplexer stage with divider
* ==============================================================================

* ------------------------------------------------------------------------------
* Flip-flop, captures d on the rising edge of c
* ------------------------------------------------------------------------------
* Master and slave are clocked inverters, so an overlap of c and cb from a
* local inverter pair cannot carry a bit through both latches.
.subckt cmos12_dff d c cb q vdd vss
XMIN    di    d     vss   vss  sg13_lv_nmos w=0.4u l=0.13u
XMIP    di    d     vdd   vdd  sg13_lv_pmos w=0.8u l=0.13u

* master, transparent while c is low
XMMP1   mp    di    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
XMMP2   m     c     mp    vdd  sg13_lv_pmos w=1u   l=0.13u
XMMN2   m     cb    mn    vss  sg13_lv_nmos w=0.5u l=0.13u
XMMN1   mn    di    vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XMKIN   mk    m     vss   vss  sg13_lv_nmos w=0.3u l=0.13u
XMKIP   mk    m     vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMKP1   mkp   mk    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMKP2   m     cb    mkp   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMKN2   m     c     mkn   vss  sg13_lv_nmos w=0.3u l=0.13u
XMKN1   mkn   mk    vss   vss  sg13_lv_nmos w=0.3u l=0.13u

* slave, transparent while c is high
XMSP1   sp    m     vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
XMSP2   s     cb    sp    vdd  sg13_lv_pmos w=1u   l=0.13u
XMSN2   s     c     sn    vss  sg13_lv_nmos w=0.5u l=0.13u
XMSN1   sn    m     vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XMQN    q     s     vss   vss  sg13_lv_nmos w=0.8u l=0.13u      $ drives the next stage or the logic
XMQP    q     s     vdd   vdd  sg13_lv_pmos w=1.6u l=0.13u
XMSKP1  skp   q     vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMSKP2  s     c     skp   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMSKN2  s     cb    skn   vss  sg13_lv_nmos w=0.3u l=0.13u
XMSKN1  skn   q     vss   vss  sg13_lv_nmos w=0.3u l=0.13u
.ends cmos12_dff

* ------------------------------------------------------------------------------
* One stream
* ------------------------------------------------------------------------------
* a and b hold the two latest bits, sampled in the middle of each bit on the
* falling edge of ck. The rising edge of ckd loads both at once, the earlier
* bit into q0. ckd rises one divider and two buffers after a falling edge of
* ck, which places the load inside the 1-bit window in which a and b hold.
.subckt cmos12_slice d ck ckd q0 q1 vdd vss
XMFBN   fb    ck    vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XMFBP   fb    ck    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
XMFN    f     fb    vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XMFP    f     fb    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
XMHBN   hb    ckd   vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XMHBP   hb    ckd   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
XMHN    h     hb    vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XMHP    h     hb    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u

XFA     d     fb    f     a     vdd vss cmos12_dff
XFB     a     fb    f     b     vdd vss cmos12_dff
XFC     b     h     hb    q0    vdd vss cmos12_dff
XFD     a     h     hb    q1    vdd vss cmos12_dff

XCWFB   fb    vss              cparasitic   c=2f
XCWF    f     vss              cparasitic   c=2f
XCWHB   hb    vss              cparasitic   c=2f
XCWH    h     vss              cparasitic   c=2f
.ends cmos12_slice

* ------------------------------------------------------------------------------
* Stage: divider, output clock and the first stream
* ------------------------------------------------------------------------------
* Further streams of the same stage are cmos12_slice cells on ck and ckout,
* so that one divider sets the word boundary of every stream.
.subckt cmos12 d ck rst q0 q1 ckout vdd vss
XMCBN   cb    ck    vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XMCBP   cb    ck    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
XMCN    c     cb    vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XMCP    c     cb    vdd   vdd  sg13_lv_pmos w=1u   l=0.13u

* Divider, toggling on the rising edge of cb (falling edge of ck). While rst
* is high m is pulled low with its pull-up path cut, and the output NOR holds
* ckd low, so every node is static and the first falling edge of ck after the
* release takes ckd high, whatever the clock phase at the release.
XMMP0   mr    rst   vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u
XMMP1   mp    ckd   mr    vdd  sg13_lv_pmos w=1.5u l=0.13u
XMMP2   m     cb    mp    vdd  sg13_lv_pmos w=1.5u l=0.13u
XMMN2   m     c     mn    vss  sg13_lv_nmos w=0.5u l=0.13u
XMMN1   mn    ckd   vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XMMR    m     rst   vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XMKIN   mk    m     vss   vss  sg13_lv_nmos w=0.3u l=0.13u
XMKIP   mk    m     vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMKP1   mkp   mk    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMKP2   m     c     mkp   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMKN2   m     cb    mkn   vss  sg13_lv_nmos w=0.3u l=0.13u
XMKN1   mkn   mk    vss   vss  sg13_lv_nmos w=0.3u l=0.13u

XMSP1   sp    m     vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
XMSP2   s     c     sp    vdd  sg13_lv_pmos w=1u   l=0.13u
XMSN2   s     cb    sn    vss  sg13_lv_nmos w=0.5u l=0.13u
XMSN1   sn    m     vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XMQP1   qp    s     vdd   vdd  sg13_lv_pmos w=2u   l=0.13u      $ two in series, so twice the width
XMQP2   ckd   rst   qp    vdd  sg13_lv_pmos w=2u   l=0.13u
XMQN1   ckd   s     vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XMQN2   ckd   rst   vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XMSKP1  skp   ckd   vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMSKP2  s     cb    skp   vdd  sg13_lv_pmos w=0.3u l=0.13u
XMSKN2  s     c     skn   vss  sg13_lv_nmos w=0.3u l=0.13u
XMSKN1  skn   ckd   vss   vss  sg13_lv_nmos w=0.3u l=0.13u

* output clock
XMOBN   ob    ckd   vss   vss  sg13_lv_nmos w=1u   l=0.13u
XMOBP   ob    ckd   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u
XMON    ckout ob    vss   vss  sg13_lv_nmos w=5u   l=0.13u      $ 18 slices, the next divider and a spine
XMOP    ckout ob    vdd   vdd  sg13_lv_pmos w=10u  l=0.13u

XS      d     ck    ckout q0    q1    vdd vss cmos12_slice

XCWC    c     vss              cparasitic   c=2f
XCWCB   cb    vss              cparasitic   c=2f
XCWD    ckd   vss              cparasitic   c=2f
.ends cmos12
