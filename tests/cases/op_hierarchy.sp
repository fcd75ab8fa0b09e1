op_hierarchy: cell names of devices in a nested netlist
* ==============================================================================
* op_hierarchy.sp: two-level hierarchy with both comment forms
* ==============================================================================
xlane in out vcc vdd 0 lane

.subckt lane in out vcc vdd vss
xap1 in mid
+ vcc vdd vss apsec
xdac0 mid out vcc vdd vss tapdac   $ trailing comment lane
.ends lane

.subckt apsec a b vcc vdd vss
XMT1 t1 g vss vss sg13_lv_nmos w=10u l=0.5u   ; tail
XM2  g  g vss vss sg13_lv_nmos w=1u l=0.5u
XQ1  vcc a e vss npn13G2 Nx=1
XQ2  vcc b e vss npn13G2 Nx=1
.ends apsec

.subckt tapdac a b vcc vdd vss
XM3 vdd g vdd vdd sg13_lv_pmos w=1u l=0.13u $ switch
.ends tapdac
