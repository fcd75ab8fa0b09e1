* ==============================================================================
* fingers_garbled.sp: a finger with a parameter cut short
* ==============================================================================
.subckt pair out in tail vss
X1 out in tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.25u
X2 out in tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l
.ends pair
