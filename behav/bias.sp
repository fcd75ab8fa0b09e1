* ==============================================================================
* bias.sp: behavioural reference currents and vcasc
* ==============================================================================
.subckt bias iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 iref10 iref11 iref12 iref13 iref14 iref15 iref16 iref17 iref18 iref19 iref20 iref21 iref22 iref23 iref24 iref25 iref26 iref27 iref28 iref29 iref30 iref31 iref32 iref33 iref34 iref35 irefs0 irefs1 irefs2 irefs3
+ vcasc vcc vdd vss
i0 vdd iref0 50u
i1 vdd iref1 50u
i2 vdd iref2 50u
i3 vdd iref3 50u
i4 vdd iref4 50u
i5 vdd iref5 50u
i6 vdd iref6 50u
i7 vdd iref7 50u
i8 vdd iref8 50u
i9 vdd iref9 50u
i10 vdd iref10 50u
i11 vdd iref11 50u
i12 vdd iref12 50u
i13 vdd iref13 50u
i14 vdd iref14 50u
i15 vdd iref15 50u
i16 vdd iref16 50u
i17 vdd iref17 50u
i18 vdd iref18 50u
i19 vdd iref19 50u
i20 vdd iref20 50u
i21 vdd iref21 50u
i22 vdd iref22 50u
i23 vdd iref23 50u
i24 vdd iref24 50u
i25 vdd iref25 50u
i26 vdd iref26 50u
i27 vdd iref27 50u
i28 vdd iref28 50u
i29 vdd iref29 50u
i30 vdd iref30 50u
i31 vdd iref31 50u
i32 vdd iref32 50u
i33 vdd iref33 50u
i34 vdd iref34 50u
i35 vdd iref35 50u
is0 vdd irefs0 30u
is1 vdd irefs1 30u
is2 vdd irefs2 30u
is3 vdd irefs3 30u
bcasc vcasc vss v = 1.1
.ends bias
