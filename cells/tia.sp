* ==============================================================================
* tia.sp: shunt-feedback summing TIA of the tap currents
* ==============================================================================

.subckt tia ip in outp outn iref vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
XMREF  iref  iref  vss   vss  sg13_lv_nmos w=5u l=0.25u ng=1
XMT1   t1    iref  vss   vss  sg13_lv_nmos w=5u l=0.25u ng=1 m=120  $ 5 mA gain pair tail
XMT2   t2    iref  vss   vss  sg13_lv_nmos w=5u l=0.25u ng=1 m=20   $ 1 mA follower
XMT3   t3    iref  vss   vss  sg13_lv_nmos w=5u l=0.25u ng=1 m=20
XMT4   t4    iref  vss   vss  sg13_lv_nmos w=5u l=0.25u ng=1 m=2    $ 80 uA negative resistance

* Cascodes, every tail node sits above 1 V
XQC1   e1    vcasc t1    vss  npn13G2 Nx=4
XQC2   outp  vcasc t2    vss  npn13G2 Nx=1
XQC3   outn  vcasc t3    vss  npn13G2 Nx=1
XQC4   e4    vcasc t4    vss  npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Summing nodes
* ------------------------------------------------------------------------------
XRLP   vcc   ip    vss   rppd w=1u l=1.09u                        $ 350 ohm, carries the tap quiescent current at 0.5 V
XRLN   vcc   in    vss   rppd w=1u l=1.09u

* Negative resistance
XQ5    ip    in    e4    vss  npn13G2 Nx=1
XQ6    in    ip    e4    vss  npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Gain pair and feedback
* ------------------------------------------------------------------------------
XQ1    cp    ip    e1    vss  npn13G2 Nx=6                         $ 2.5 mA per side, 0.3 mA per emitter for gm
XQ2    cn    in    e1    vss  npn13G2 Nx=6
XRCP   vcc   cp    vss   rppd w=4u l=1.44u                        $ 110 ohm
XRCN   vcc   cn    vss   rppd w=4u l=1.44u
XRFP   cp    ip    vss   rppd w=1u l=2.41u                        $ 690 ohm transimpedance
XRFN   cn    in    vss   rppd w=1u l=2.41u

* ------------------------------------------------------------------------------
* Output followers
* ------------------------------------------------------------------------------
XQ3    vcc   cp    outp  vss  npn13G2 Nx=4
XQ4    vcc   cn    outn  vss  npn13G2 Nx=4

.ends tia
