* ==============================================================================
* ckbuf.sp: CML clock buffer for the 10 GHz loads
* ==============================================================================
.subckt ckbuf inp inn outp outn iref vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Switching pair and loads
* ------------------------------------------------------------------------------
* 66 ohm loads turn the 4 mA tail into about 270 mV per side, which restores
* the clock level after the interpolator's filtered output. The inputs sit
* 0.2 V lower than the outputs (the interpolator's common load).
XRLP     vcc    outp   vss    rppd w=4u l=0.75u
XRLN     vcc    outn   vss    rppd w=4u l=0.75u
XCWP     outp   vss           cparasitic c=10f
XCWN     outn   vss           cparasitic c=10f

* 4 mA pair, 1 mA per emitter when fully switched. Nx = 4 halves the
* collector resistance, which with the 0.2 V lower inputs keeps the on
* device under 0.25 V intrinsic Vbc, running, at every corner.
XQ1      outn   inp    tail   vss    npn13G2 Nx=4
XQ2      outp   inn    tail   vss    npn13G2 Nx=4

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
* The tail node sits near 1.35 V (1.2 V at cold), above what the NMOS may
* see, so an npn13G2 cascode at vcasc is placed under the pair. Nx=8 keeps
* it near 0.5 mA per emitter, where vcasc leaves the NMOS about 0.25 V.
XQC      tail   vcasc  mid    vss    npn13G2 Nx=8

* 50 uA diode, tail mirrors it 80 times with a 0.16 V Vdsat
XMD      iref   iref   vss    vss    sg13_lv_nmos w=10u l=0.5u ng=2
XMT      mid    iref   vss    vss    sg13_lv_nmos w=800u l=0.5u ng=160
* holds iref against tail coupling
XCB      iref   vss           cap_cmim w=10u l=10u

.ends ckbuf
