* ==============================================================================
* lane.sp: equaliser and receive lane, pad to CML outputs
* ==============================================================================
.subckt equaliser padp padn dly0 dly1 dly2
+ w00 w01 w02 w03 w04 s0
+ w10 w11 w12 w13 w14 s1
+ w20 w21 w22 w23 w24 s2
+ w30 w31 w32 w33 w34 s3
+ w40 w41 w42 w43 w44 s4
+ slp sln iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 iref10 iref11
+ irefs0 irefs1 irefs2 irefs3 vcasc vcc vdd vss

* termination and input buffer
xterm padp padn vterm vcc vdd vss rx_term
xinbuf padp padn e0p e0n iref0 vcasc vcc vdd vss inbuf

* delay line
xap1 e0p e0n e1p e1n dly0 dly1 dly2 iref1 vcasc vcc vdd vss apsec
xap2 e1p e1n e2p e2n dly0 dly1 dly2 iref2 vcasc vcc vdd vss apsec
xap3 e2p e2n e3p e3n dly0 dly1 dly2 iref3 vcasc vcc vdd vss apsec
xap4 e3p e3n e4p e4n dly0 dly1 dly2 iref4 vcasc vcc vdd vss apsec

* tap weights
xdac0 w00 w01 w02 w03 w04 s0 c0p c0n iref5 vcasc vcc vdd vss tapdac
xdac1 w10 w11 w12 w13 w14 s1 c1p c1n irefs0 vcasc vcc vdd vss tapdac
xdac2 w20 w21 w22 w23 w24 s2 c2p c2n irefs1 vcasc vcc vdd vss tapdac
xdac3 w30 w31 w32 w33 w34 s3 c3p c3n irefs2 vcasc vcc vdd vss tapdac
xdac4 w40 w41 w42 w43 w44 s4 c4p c4n irefs3 vcasc vcc vdd vss tapdac

* Estimated wires from the DACs to the drawn tap summer, whose own wires come
* from its extraction
xcw0p c0p vss cparasitic c=5f
xcw0n c0n vss cparasitic c=5f
xcw1p c1p vss cparasitic c=5f
xcw1n c1n vss cparasitic c=5f
xcw2p c2p vss cparasitic c=5f
xcw2n c2n vss cparasitic c=5f
xcw3p c3p vss cparasitic c=5f
xcw3n c3n vss cparasitic c=5f
xcw4p c4p vss cparasitic c=5f
xcw4n c4n vss cparasitic c=5f

* tap summer
xsum e0p e0n e1p e1n e2p e2n e3p e3n e4p e4n
+ c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n
+ slp sln iref10 iref6 iref7 iref8 iref9 iref11 vcasc vcc vdd vss tapsum
.ends equaliser

.subckt lane padp padn ckip ckin ckqp ckqn rst dly0 dly1 dly2
+ w00 w01 w02 w03 w04 s0
+ w10 w11 w12 w13 w14 s1
+ w20 w21 w22 w23 w24 s2
+ w30 w31 w32 w33 w34 s3
+ w40 w41 w42 w43 w44 s4
+ t0 t1 t2 t3 t4 t5 si sq
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n
+ errp errn c125p c125n vcc vdd vss

* bias
xbias iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 iref10 iref11 iref12 iref13 iref14 iref15 iref16 iref17 iref18 iref19 iref20 iref21 iref22 iref23 iref24 iref25 iref26 iref27 iref28 iref29 iref30 iref31 iref32 iref33 iref34 iref35
+ irefs0 irefs1 irefs2 irefs3 vcasc vcc vdd vss bias

* equaliser
xeq padp padn dly0 dly1 dly2
+ w00 w01 w02 w03 w04 s0
+ w10 w11 w12 w13 w14 s1
+ w20 w21 w22 w23 w24 s2
+ w30 w31 w32 w33 w34 s3
+ w40 w41 w42 w43 w44 s4
+ slp sln iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 iref10 iref11
+ irefs0 irefs1 irefs2 irefs3 vcasc vcc vdd vss equaliser

* slicers
xslicer slp sln ckdp ckdn dqp dqn iref12 vcasc vcc vdd vss slicer
xerr slp sln ckdp ckdn wp wn thp thn errp errn iref13 vcasc vcc vdd vss errslicer
xthr t0 t1 t2 t3 t4 t5 thp thn iref14 vcasc vcc vdd vss thrdac

* clocks
xpi ckip ckin ckqp ckqn pip pin si sq a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15
+ iref15 vcasc vcc vdd vss pi
xckd pip pin ckdp ckdn iref16 vcasc vcc vdd vss ckbuf
xckv pip pin ckvp ckvn iref17 vcasc vcc vdd vss ckbuf

* dividers and demultiplexer tree
xtree dqp dqn ckvp ckvn rst o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n
+ c125p c125n wp wn iref18 iref19 iref20 iref21 iref22 iref23 iref24 iref25 iref26 iref27 iref28 iref29 iref30 iref31 iref32 iref33 iref34 iref35
+ vcasc vcc vdd vss cmltree
.ends lane
