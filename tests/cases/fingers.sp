* ==============================================================================
* fingers.sp: fingers of one pair, with a known merge
* ==============================================================================
.subckt pair out in tail vss
X1 out in tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.25u
X2 tail in out vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.25u
X3 out in tail vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.25u
X4 tail in out vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.25u
X5 out in tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=10u l=0.25u
X6 out in tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.25u
X7 out in tail tail sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.25u
X8 tail in out vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.25u
X9 out in tail vss npn13g2 nx=1
X10 tail in out vss npn13g2 nx=1
Cw1 out vss 1.2e-15
Cw2 out vss 1.2e-15
Rfloat0 net_1 0 1e15
.ends pair
