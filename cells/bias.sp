* ==============================================================================
* bias.sp: reference currents and cascode bias voltage
* ==============================================================================

.subckt bias
+ iref0  iref1  iref2  iref3  iref4  iref5  iref6  iref7  iref8  iref9
+ iref10 iref11 iref12 iref13 iref14 iref15 iref16 iref17 iref18 iref19
+ iref20 iref21 iref22 iref23 iref24 iref25 iref26 iref27 iref28 iref29
+ iref30 iref31 iref32 iref33 iref34 iref35
+ irefs0 irefs1 irefs2 irefs3
+ vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Threshold-referenced core
* ------------------------------------------------------------------------------
* The core current is Vgs(XMTCORE1)/R(XRCORE). XMTCORE1 runs near its
* zero-temperature-coefficient point, and its process shift tracks the rppd
* corner in the opposite sense, so the current holds within a few percent.
* XMTCORE2 and the mirror at pgate close the loop instead of the usual source
* follower into a PMOS diode, which has no headroom at 1.14 V.

XMTCORE1 y     x     vss vss sg13_lv_nmos w=6u l=1u ng=1      ; 50 uA at Vgs 0.45 V, near ZTC
XRCORE   x     vss   vss     rppd         w=1u l=35u          ; 9.1 kohm sets 50 uA
XMTCORE2 pgate y     vss vss sg13_lv_nmos w=4u l=1u ng=1      ; holds y near 0.5 V
XMPCORE1 pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5  ; same unit as the outputs
XMPCORE2 x     pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5  ; feeds XRCORE
XMPCORE3 y     pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5  ; load of XMTCORE1
XCCORE   y     vss             cap_cmim     w=36u l=36u         ; 2 pF dominant pole, the loop oscillates without it

* Start-up
* The core has a zero-current state. While x is low, start pulls pgate down
* and turns the mirror on. Once x rises, XMNSTART1 drops start and XMNSTART2
* turns off.
XMPSTART  start vss   vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1  ; about 1 uA pull-up
XMNSTART1 start x     vss vss sg13_lv_nmos w=2u   l=0.5u ng=1
XMNSTART2 pgate start vss vss sg13_lv_nmos w=1u   l=1u   ng=1  ; a few uA, never shorts pgate

* ------------------------------------------------------------------------------
* Output mirror
* ------------------------------------------------------------------------------
* A separate diode carries the 6 pF of output gates, away from the core loop.

XMTMIRROR gate y    vss vss sg13_lv_nmos w=4u l=1u ng=1      ; copy of XMTCORE2
XMPGATE   gate gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5

* 50 uA outputs
XMPO0   iref0   gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO1   iref1   gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO2   iref2   gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO3   iref3   gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO4   iref4   gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO5   iref5   gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO6   iref6   gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO7   iref7   gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO8   iref8   gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO9   iref9   gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO10  iref10  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO11  iref11  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO12  iref12  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO13  iref13  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO14  iref14  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO15  iref15  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO16  iref16  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO17  iref17  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO18  iref18  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO19  iref19  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO20  iref20  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO21  iref21  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO22  iref22  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO23  iref23  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO24  iref24  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO25  iref25  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO26  iref26  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO27  iref27  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO28  iref28  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO29  iref29  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO30  iref30  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO31  iref31  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO32  iref32  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO33  iref33  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO34  iref34  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5
XMPO35  iref35  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=5

* 30 uA outputs for taps 1 to 4
XMPS0   irefs0  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=3
XMPS1   irefs1  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=3
XMPS2   irefs2  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=3
XMPS3   irefs3  gate  vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=3

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* A Vbe multiplier fed from vcc, because vcasc sits above vdd at the cold
* corner. It gives Vbe * (1 + RUPPER/RLOWER), about Vbe + 0.25 V.

XRFEED  vcc   vcasc vss     rppd      w=4u  l=14u  ; 0.93 kohm, 1.5 mA covers 0.5 mA of cascode base current
XQSHUNT vcasc base  vss vss npn13G2   Nx=2          ; 0.5 to 1.9 mA over load and corners
XRUPPER vcasc base  vss     rppd      w=1u  l=9.5u  ; 2.5 kohm
XRLOWER base  vss   vss     rppd      w=1u  l=33u   ; 8.5 kohm, 100 uA
XCCASC  vcasc vss           cap_cmim  w=20u l=20u   ; 0.6 pF against base-current steps

.ends bias
