* ==============================================================================
* tapcell.sp: Gilbert tap of the FIR equaliser
* ==============================================================================

.subckt tapcell inp inn ip in ctlp ctln iref vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Data tail mirror
* ------------------------------------------------------------------------------
XMREF  iref  iref  vss   vss  sg13_lv_nmos w=5u  l=0.25u ng=1     $ 50 uA reference
XMT1   ed1   iref  vss   vss  sg13_lv_nmos w=30u l=0.25u ng=6     $ 0.3 mA, Vdsat 0.15 V against 0.33 V at cold
XMT2   ed2   iref  vss   vss  sg13_lv_nmos w=30u l=0.25u ng=6

* ------------------------------------------------------------------------------
* Degenerated data pair
* ------------------------------------------------------------------------------
XQD1   d1    inp   ed1   vss  npn13G2 Nx=1                         $ 0.3 mA, peak 0.5 mA
XQD2   d2    inn   ed2   vss  npn13G2 Nx=1
XRE    ed1   ed2   vss   rppd w=1u l=3.27u                         $ 910 ohm, dI/I near 0.6 at 400 mVppd

* Diode loads
XQL1   vcc   vcc   d1    vss  npn13G2 Nx=2                         $ low series drop at 0.3 mA
XQL2   vcc   vcc   d2    vss  npn13G2 Nx=2

* ------------------------------------------------------------------------------
* Quad steered by the DAC currents
* ------------------------------------------------------------------------------
* The DAC currents are the tails of the two quad halves and the data currents
* feed the diodes, the reverse of the usual gain cell. With the diodes on the
* DAC side the data collectors would sit at vcc - 2 Vbe, about 0.5 V below
* the data bases.
XQA1   in    d1    ctlp  vss  npn13G2 Nx=4                         $ Nx=4 keeps re x I small against 2 VT
XQA2   ip    d2    ctlp  vss  npn13G2 Nx=4
XQB1   ip    d1    ctln  vss  npn13G2 Nx=4
XQB2   in    d2    ctln  vss  npn13G2 Nx=4

.ends tapcell
