* ==============================================================================
* tia.sp: shunt-feedback summing TIA for the five taps
* ==============================================================================

.subckt tia ip in outp outn iref vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
XMREF  iref  iref  vss   vss  sg13_lv_nmos w=10u l=0.25u ng=2        $ 50 uA reference
XMT1   t1    iref  vss   vss  sg13_lv_nmos w=10u l=0.25u ng=2 m=144  $ 6 mA gain pair
XMT2   t2    iref  vss   vss  sg13_lv_nmos w=10u l=0.25u ng=2 m=28   $ 1.2 mA follower, slews both slicer inputs
XMT3   t3    iref  vss   vss  sg13_lv_nmos w=10u l=0.25u ng=2 m=28
XMT4   t4    iref  vss   vss  sg13_lv_nmos w=10u l=0.25u ng=2 m=2    $ 90 uA negative resistance

* Cascodes, every tail node here sits above 1 V
XQC1   e1    vcasc t1    vss  npn13G2 Nx=8                         $ 0.75 mA per emitter, tail Vds near 0.2 V
XQC2   outp  vcasc t2    vss  npn13G2 Nx=2
XQC3   outn  vcasc t3    vss  npn13G2 Nx=2
XQC4   e4    vcasc t4    vss  npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Summing nodes
* ------------------------------------------------------------------------------
XRLP   vcc   ip    vss   rppd w=1u l=1.09u                         $ 350 ohm, 0.5 V drop at the tap current
XRLN   vcc   in    vss   rppd w=1u l=1.09u

* The cross-coupled pair sits on the summing nodes, where the swing is a few
* tens of mV, so it stays linear. It cancels about 60% of the load
* conductance. More raises the cold-corner gain and moves towards a latch.
XQ5    ip    in    e4    vss  npn13G2 Nx=1
XQ6    in    ip    e4    vss  npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Gain pair and feedback
* ------------------------------------------------------------------------------
XQ1    cp    ip    e1    vss  npn13G2 Nx=8                         $ 3 mA per side, low re for gm
XQ2    cn    in    e1    vss  npn13G2 Nx=8
XRCP   vcc   cp    vss   rppd w=4u l=1.21u                         $ 95 ohm, 0.31 V drop sets the output level
XRCN   vcc   cn    vss   rppd w=4u l=1.21u
XRFP   cp    ip    vss   rppd w=1u l=2.26u                         $ 650 ohm transimpedance
XRFN   cn    in    vss   rppd w=1u l=2.26u

* Crossed capacitors equal to Cbc of the gain pair cancel its Miller load on
* the summing nodes.
XCNP   ip    cn    cap_cmim w=2.25u l=2.25u                        $ 7.6 fF
XCNN   in    cp    cap_cmim w=2.25u l=2.25u

* ------------------------------------------------------------------------------
* Output followers
* ------------------------------------------------------------------------------
XQ3    vcc   cp    outp  vss  npn13G2 Nx=8                         $ low Vbe lifts the output towards 1.4 V
XQ4    vcc   cn    outn  vss  npn13G2 Nx=8

.ends tia
