* ==============================================================================
* thrdac.sp: 6-bit current DAC for the error threshold
* ==============================================================================

.subckt thrdac t0 t1 t2 t3 t4 t5 thp thn iref vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* The unit is w=4u l=1u at 3.125 uA, at low density so that the sources keep
* their saturation under the output cascodes.
XMTREF iref   iref   vss    vss    sg13_lv_nmos w=4u l=1u m=16    $ 50 uA reference diode
XCREF  iref   vss    cap_cmim w=10u  l=10u                        $ quiets the mirror gate

* ------------------------------------------------------------------------------
* Fixed sink and keep-alive units
* ------------------------------------------------------------------------------
* The 63-unit sink on dp cancels the clear bits on dn, so code 0 gives zero
* threshold. It is the bits' own unit on this reference, and it sits behind an
* always-on switch of the bits' density, so its drain follows theirs over
* corners. One unit on each side keeps dp and dn biased at every code.
XMTF   sf     iref   vss    vss    sg13_lv_nmos w=4u l=1u m=63    $ 197 uA, cancels 63 clear units
XMSF   dp     vdd    sf     vss    sg13_lv_nmos w=8u l=0.13u      $ bit 5 switch scaled to 63 units
XMTKP  skp    iref   vss    vss    sg13_lv_nmos w=4u l=1u m=1     $ 3.125 uA keep-alive
XMSKP  dp     vdd    skp    vss    sg13_lv_nmos w=0.5u l=0.13u
XMTKN  skn    iref   vss    vss    sg13_lv_nmos w=4u l=1u m=1
XMSKN  dn     vdd    skn    vss    sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Binary-weighted sources
* ------------------------------------------------------------------------------
XMT0   s0     iref   vss    vss    sg13_lv_nmos w=4u l=1u m=1     $ 3.125 uA
XMT1   s1     iref   vss    vss    sg13_lv_nmos w=4u l=1u m=2
XMT2   s2     iref   vss    vss    sg13_lv_nmos w=4u l=1u m=4
XMT3   s3     iref   vss    vss    sg13_lv_nmos w=4u l=1u m=8
XMT4   s4     iref   vss    vss    sg13_lv_nmos w=4u l=1u m=16
XMT5   s5     iref   vss    vss    sg13_lv_nmos w=4u l=1u m=32    $ 100 uA

* ------------------------------------------------------------------------------
* Code inverters
* ------------------------------------------------------------------------------
XMIP0  b0     t0     vdd    vdd    sg13_lv_pmos w=1u l=0.13u
XMIN0  b0     t0     vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP1  b1     t1     vdd    vdd    sg13_lv_pmos w=1u l=0.13u
XMIN1  b1     t1     vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP2  b2     t2     vdd    vdd    sg13_lv_pmos w=1u l=0.13u
XMIN2  b2     t2     vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP3  b3     t3     vdd    vdd    sg13_lv_pmos w=1u l=0.13u
XMIN3  b3     t3     vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP4  b4     t4     vdd    vdd    sg13_lv_pmos w=1u l=0.13u
XMIN4  b4     t4     vss    vss    sg13_lv_nmos w=0.5u l=0.13u
XMIP5  b5     t5     vdd    vdd    sg13_lv_pmos w=1u l=0.13u
XMIN5  b5     t5     vss    vss    sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* A set bit steers its current to thp. Switches are sized for a drop of a few
* tens of mV, so the sources keep their headroom under the cascodes.
XMSP0  dp     t0     s0     vss    sg13_lv_nmos w=0.5u l=0.13u
XMSN0  dn     b0     s0     vss    sg13_lv_nmos w=0.5u l=0.13u
XMSP1  dp     t1     s1     vss    sg13_lv_nmos w=0.5u l=0.13u
XMSN1  dn     b1     s1     vss    sg13_lv_nmos w=0.5u l=0.13u
XMSP2  dp     t2     s2     vss    sg13_lv_nmos w=0.5u l=0.13u
XMSN2  dn     b2     s2     vss    sg13_lv_nmos w=0.5u l=0.13u
XMSP3  dp     t3     s3     vss    sg13_lv_nmos w=1u l=0.13u
XMSN3  dn     b3     s3     vss    sg13_lv_nmos w=1u l=0.13u
XMSP4  dp     t4     s4     vss    sg13_lv_nmos w=2u l=0.13u
XMSN4  dn     b4     s4     vss    sg13_lv_nmos w=2u l=0.13u
XMSP5  dp     t5     s5     vss    sg13_lv_nmos w=4u l=0.13u
XMSN5  dn     b5     s5     vss    sg13_lv_nmos w=4u l=0.13u

* ------------------------------------------------------------------------------
* Output cascodes
* ------------------------------------------------------------------------------
* thp and thn sit near 1.35 V at the error preamp, above the 1.32 V limit of
* the switches.
XQCP   thp    vcasc  dp     vss    npn13G2 Nx=1                   $ 200 uA to 400 uA
XQCN   thn    vcasc  dn     vss    npn13G2 Nx=1                   $ 3 uA to 200 uA
XCWP   thp    vss    cparasitic c=10f                             $ wire to errslicer
XCWN   thn    vss    cparasitic c=10f

.ends thrdac
