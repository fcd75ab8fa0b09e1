bias testbench: reference outputs, vcasc and start-up
* ==============================================================================
* bias.sp: bias block testbench
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The operating point takes the DC value of vdd, the transient its 1 us ramp.

VVCC vcc 0 {vcc}
VVDD vdd 0 DC {vdd} PWL(0 0 1u {vdd})
VVSS vss 0 0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
XBIAS
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9
+ iref10 iref11 iref12 iref13 iref14 iref15 iref16 iref17 iref18 iref19
+ iref20 iref21 iref22 iref23 iref24 iref25 iref26 iref27 iref28 iref29
+ iref30 iref31 iref32 iref33 iref34 iref35 irefs0 irefs1 irefs2 irefs3
+ vcasc vcc vdd vss bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Every output drives a diode-connected NMOS behind a 0 V source that reads its
* current. Three load sizes span the 0.45 to 0.7 V a block may present.

VIREF0    iref0   diref0   0
VIREF1    iref1   diref1   0
VIREF2    iref2   diref2   0
VIREF3    iref3   diref3   0
VIREF4    iref4   diref4   0
VIREF5    iref5   diref5   0
VIREF6    iref6   diref6   0
VIREF7    iref7   diref7   0
VIREF8    iref8   diref8   0
VIREF9    iref9   diref9   0
VIREF10   iref10  diref10  0
VIREF11   iref11  diref11  0
VIREF12   iref12  diref12  0
VIREF13   iref13  diref13  0
VIREF14   iref14  diref14  0
VIREF15   iref15  diref15  0
VIREF16   iref16  diref16  0
VIREF17   iref17  diref17  0
VIREF18   iref18  diref18  0
VIREF19   iref19  diref19  0
VIREF20   iref20  diref20  0
VIREF21   iref21  diref21  0
VIREF22   iref22  diref22  0
VIREF23   iref23  diref23  0
VIREF24   iref24  diref24  0
VIREF25   iref25  diref25  0
VIREF26   iref26  diref26  0
VIREF27   iref27  diref27  0
VIREF28   iref28  diref28  0
VIREF29   iref29  diref29  0
VIREF30   iref30  diref30  0
VIREF31   iref31  diref31  0
VIREF32   iref32  diref32  0
VIREF33   iref33  diref33  0
VIREF34   iref34  diref34  0
VIREF35   iref35  diref35  0
VIREFS0   irefs0  direfs0  0
VIREFS1   irefs1  direfs1  0
VIREFS2   irefs2  direfs2  0
VIREFS3   irefs3  direfs3  0

XMDIREF0   diref0   diref0   vss vss sg13_lv_nmos w=4u l=0.5u  ng=1
XMDIREF1   diref1   diref1   vss vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMDIREF2   diref2   diref2   vss vss sg13_lv_nmos w=1u l=0.5u  ng=1
XMDIREF3   diref3   diref3   vss vss sg13_lv_nmos w=4u l=0.5u  ng=1
XMDIREF4   diref4   diref4   vss vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMDIREF5   diref5   diref5   vss vss sg13_lv_nmos w=1u l=0.5u  ng=1
XMDIREF6   diref6   diref6   vss vss sg13_lv_nmos w=4u l=0.5u  ng=1
XMDIREF7   diref7   diref7   vss vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMDIREF8   diref8   diref8   vss vss sg13_lv_nmos w=1u l=0.5u  ng=1
XMDIREF9   diref9   diref9   vss vss sg13_lv_nmos w=4u l=0.5u  ng=1
XMDIREF10  diref10  diref10  vss vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMDIREF11  diref11  diref11  vss vss sg13_lv_nmos w=1u l=0.5u  ng=1
XMDIREF12  diref12  diref12  vss vss sg13_lv_nmos w=4u l=0.5u  ng=1
XMDIREF13  diref13  diref13  vss vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMDIREF14  diref14  diref14  vss vss sg13_lv_nmos w=1u l=0.5u  ng=1
XMDIREF15  diref15  diref15  vss vss sg13_lv_nmos w=4u l=0.5u  ng=1
XMDIREF16  diref16  diref16  vss vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMDIREF17  diref17  diref17  vss vss sg13_lv_nmos w=1u l=0.5u  ng=1
XMDIREF18  diref18  diref18  vss vss sg13_lv_nmos w=4u l=0.5u  ng=1
XMDIREF19  diref19  diref19  vss vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMDIREF20  diref20  diref20  vss vss sg13_lv_nmos w=1u l=0.5u  ng=1
XMDIREF21  diref21  diref21  vss vss sg13_lv_nmos w=4u l=0.5u  ng=1
XMDIREF22  diref22  diref22  vss vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMDIREF23  diref23  diref23  vss vss sg13_lv_nmos w=1u l=0.5u  ng=1
XMDIREF24  diref24  diref24  vss vss sg13_lv_nmos w=4u l=0.5u  ng=1
XMDIREF25  diref25  diref25  vss vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMDIREF26  diref26  diref26  vss vss sg13_lv_nmos w=1u l=0.5u  ng=1
XMDIREF27  diref27  diref27  vss vss sg13_lv_nmos w=4u l=0.5u  ng=1
XMDIREF28  diref28  diref28  vss vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMDIREF29  diref29  diref29  vss vss sg13_lv_nmos w=1u l=0.5u  ng=1
XMDIREF30  diref30  diref30  vss vss sg13_lv_nmos w=4u l=0.5u  ng=1
XMDIREF31  diref31  diref31  vss vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMDIREF32  diref32  diref32  vss vss sg13_lv_nmos w=1u l=0.5u  ng=1
XMDIREF33  diref33  diref33  vss vss sg13_lv_nmos w=4u l=0.5u  ng=1
XMDIREF34  diref34  diref34  vss vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMDIREF35  diref35  diref35  vss vss sg13_lv_nmos w=1u l=0.5u  ng=1
XMDIREFS0  direfs0  direfs0  vss vss sg13_lv_nmos w=4u l=0.5u  ng=1
XMDIREFS1  direfs1  direfs1  vss vss sg13_lv_nmos w=2u l=0.5u  ng=1
XMDIREFS2  direfs2  direfs2  vss vss sg13_lv_nmos w=1u l=0.5u  ng=1
XMDIREFS3  direfs3  direfs3  vss vss sg13_lv_nmos w=4u l=0.5u  ng=1

* Cascode base current of 40 cascodes, stepped after the ramp
ICASC vcasc vss PWL(0 0 4u 0 4.1u 0.5m)
XCWCASC vcasc vss cparasitic c=200f

.control
set num_threads=1
option noinit

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let iref_all = vector(36)
let iref_all[0] = i(viref0)
let iref_all[1] = i(viref1)
let iref_all[2] = i(viref2)
let iref_all[3] = i(viref3)
let iref_all[4] = i(viref4)
let iref_all[5] = i(viref5)
let iref_all[6] = i(viref6)
let iref_all[7] = i(viref7)
let iref_all[8] = i(viref8)
let iref_all[9] = i(viref9)
let iref_all[10] = i(viref10)
let iref_all[11] = i(viref11)
let iref_all[12] = i(viref12)
let iref_all[13] = i(viref13)
let iref_all[14] = i(viref14)
let iref_all[15] = i(viref15)
let iref_all[16] = i(viref16)
let iref_all[17] = i(viref17)
let iref_all[18] = i(viref18)
let iref_all[19] = i(viref19)
let iref_all[20] = i(viref20)
let iref_all[21] = i(viref21)
let iref_all[22] = i(viref22)
let iref_all[23] = i(viref23)
let iref_all[24] = i(viref24)
let iref_all[25] = i(viref25)
let iref_all[26] = i(viref26)
let iref_all[27] = i(viref27)
let iref_all[28] = i(viref28)
let iref_all[29] = i(viref29)
let iref_all[30] = i(viref30)
let iref_all[31] = i(viref31)
let iref_all[32] = i(viref32)
let iref_all[33] = i(viref33)
let iref_all[34] = i(viref34)
let iref_all[35] = i(viref35)
let vload_all = vector(36)
let vload_all[0] = v(diref0)
let vload_all[1] = v(diref1)
let vload_all[2] = v(diref2)
let vload_all[3] = v(diref3)
let vload_all[4] = v(diref4)
let vload_all[5] = v(diref5)
let vload_all[6] = v(diref6)
let vload_all[7] = v(diref7)
let vload_all[8] = v(diref8)
let vload_all[9] = v(diref9)
let vload_all[10] = v(diref10)
let vload_all[11] = v(diref11)
let vload_all[12] = v(diref12)
let vload_all[13] = v(diref13)
let vload_all[14] = v(diref14)
let vload_all[15] = v(diref15)
let vload_all[16] = v(diref16)
let vload_all[17] = v(diref17)
let vload_all[18] = v(diref18)
let vload_all[19] = v(diref19)
let vload_all[20] = v(diref20)
let vload_all[21] = v(diref21)
let vload_all[22] = v(diref22)
let vload_all[23] = v(diref23)
let vload_all[24] = v(diref24)
let vload_all[25] = v(diref25)
let vload_all[26] = v(diref26)
let vload_all[27] = v(diref27)
let vload_all[28] = v(diref28)
let vload_all[29] = v(diref29)
let vload_all[30] = v(diref30)
let vload_all[31] = v(diref31)
let vload_all[32] = v(diref32)
let vload_all[33] = v(diref33)
let vload_all[34] = v(diref34)
let vload_all[35] = v(diref35)
let irefs_all = vector(4)
let irefs_all[0] = i(virefs0)
let irefs_all[1] = i(virefs1)
let irefs_all[2] = i(virefs2)
let irefs_all[3] = i(virefs3)
let iref_min_ua  = 1e6 * vecmin(iref_all)
let iref_max_ua  = 1e6 * vecmax(iref_all)
let iref_mean_ua = 1e6 * mean(iref_all)
let iref_spread_pct = 100 * (vecmax(iref_all) - vecmin(iref_all)) / mean(iref_all)
let irefs_mean_ua = 1e6 * mean(irefs_all)
let vload_min_v = vecmin(vload_all)
let vload_max_v = vecmax(vload_all)
let vcasc_v = v(vcasc)
let ivdd_ma = -1e3 * i(VVDD)
let ivcc_ma = -1e3 * i(VVCC)
let overhead_ma = ivdd_ma - 1e-3 * (36 * iref_mean_ua + 4 * irefs_mean_ua)
echo "iref_min_ua = $&iref_min_ua"
echo "iref_max_ua = $&iref_max_ua"
echo "iref_mean_ua = $&iref_mean_ua"
echo "iref_spread_pct = $&iref_spread_pct"
echo "irefs_mean_ua = $&irefs_mean_ua"
echo "vload_min_v = $&vload_min_v"
echo "vload_max_v = $&vload_max_v"
echo "vcasc_v = $&vcasc_v"
echo "ivdd_ma = $&ivdd_ma"
echo "ivdd_overhead_ma = $&overhead_ma"
echo "ivcc_ma = $&ivcc_ma"
set iref_mean = $&iref_mean_ua
show all > op_show.txt

* ------------------------------------------------------------------------------
* Start-up and cascode load step
* ------------------------------------------------------------------------------
* The reference must reach 90% of its operating value by 3 us, 2 us after
* vdd settles, with no help from an initial condition.

tran 5n 6u uic
meas tran iref0_3us_a find i(viref0) at=3u
let startup_level = 0.9e-6 * $iref_mean
set startup_level = $&startup_level
meas tran startup_time_s when i(viref0)=$startup_level rise=1
meas tran irefs3_3us_a find i(virefs3) at=3u
meas tran vcasc_loaded_v find v(vcasc) at=6u
meas tran vcasc_unloaded_v find v(vcasc) at=3.9u
let startup_ratio = iref0_3us_a / ($iref_mean * 1e-6)
let startup_ok = startup_ratio gt 0.9
let startup_iref_ua = iref0_3us_a * 1e6
let vcasc_droop_mv = 1e3 * (vcasc_unloaded_v - vcasc_loaded_v)
echo "startup_iref_ua = $&startup_iref_ua"
let startup_time_us = startup_time_s * 1e6
echo "startup_time_us = $&startup_time_us"
echo "startup_ok = $&startup_ok"
echo "vcasc_loaded_v = $&vcasc_loaded_v"
echo "vcasc_droop_mv = $&vcasc_droop_mv"
.endc
.end
