boost testbench: two-tap equaliser boost from the pad to the TIA output
* ==============================================================================
* boost.sp: two-tap boost of the equaliser at the 140 ps code
* ==============================================================================
* Sparse 1.3 rather than KLU, under which the HBT operating point can fail
.option sparse
.option itl1=1000
.include lib/channel.sp
.include lib/cmltree.sp
.include lib/lane.sp

* Code 3 is the shortest code at or above 140 ps at slow, where the row is
* judged (140.2 ps on the apsec bench, and also the code nearest 140 ps).
.param code = 3

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VCC     vcc    0      {vcc}
VDD     vdd    0      {vdd}

XBIAS   iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 iref10 iref11
+       iref12 iref13 iref14 iref15 iref16 iref17 iref18 iref19 iref20 iref21 iref22
+       iref23 iref24 iref25 iref26 iref27 iref28 iref29 iref30 iref31 iref32 iref33
+       iref34 iref35 irefs0 irefs1 irefs2 irefs3 vcasc vcc vdd 0 bias

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------

* 50 ohm a side through 100 nF, common mode at rx_term's centre tap
VEMF    emf    0      dc 0 ac 1
ECM     cm     0      vcc 0 0.72
XTX     emf    padp   padn cm tx_out

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------

* delay code
VDLY0   dly0s  0      {vdd*(code-2*floor(code/2))}
VDLY1   dly1s  0      {vdd*(floor(code/2)-2*floor(code/4))}
VDLY2   dly2s  0      {vdd*floor(code/4)}
RDLY0   dly0s  dly0   1k
RDLY1   dly1s  dly1   1k
RDLY2   dly2s  dly2   1k

* tap 0 at +31
VW00    w00s   0      {vdd}
VW01    w01s   0      {vdd}
VW02    w02s   0      {vdd}
VW03    w03s   0      {vdd}
VW04    w04s   0      {vdd}
VS0     s0s    0      0
RW00    w00s   w00    1k
RW01    w01s   w01    1k
RW02    w02s   w02    1k
RW03    w03s   w03    1k
RW04    w04s   w04    1k
RS0     s0s    s0     1k

* tap 1 at -31, which subtracts the delayed copy
VW10    w10s   0      {vdd}
VW11    w11s   0      {vdd}
VW12    w12s   0      {vdd}
VW13    w13s   0      {vdd}
VW14    w14s   0      {vdd}
VS1     s1s    0      {vdd}
RW10    w10s   w10    1k
RW11    w11s   w11    1k
RW12    w12s   w12    1k
RW13    w13s   w13    1k
RW14    w14s   w14    1k
RS1     s1s    s1     1k

* taps 2 to 4 at 0
VTAPOFF toff   0      0
RW20    toff   w20    1k
RW21    toff   w21    1k
RW22    toff   w22    1k
RW23    toff   w23    1k
RW24    toff   w24    1k
RS2     toff   s2     1k
RW30    toff   w30    1k
RW31    toff   w31    1k
RW32    toff   w32    1k
RW33    toff   w33    1k
RW34    toff   w34    1k
RS3     toff   s3     1k
RW40    toff   w40    1k
RW41    toff   w41    1k
RW42    toff   w42    1k
RW43    toff   w43    1k
RW44    toff   w44    1k
RS4     toff   s4     1k

* error threshold at code 0
RT0     toff   t0     1k
RT1     toff   t1     1k
RT2     toff   t2     1k
RT3     toff   t3     1k
RT4     toff   t4     1k
RT5     toff   t5     1k

* ------------------------------------------------------------------------------
* Equaliser
* ------------------------------------------------------------------------------

XEQ     padp padn dly0 dly1 dly2 w00 w01 w02 w03 w04 s0 w10 w11 w12 w13 w14 s1
+       w20 w21 w22 w23 w24 s2 w30 w31 w32 w33 w34 s3 w40 w41 w42 w43 w44 s4
+       slp sln iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 iref10
+       iref11 irefs0 irefs1 irefs2 irefs3 vcasc vcc vdd 0 equaliser

* ------------------------------------------------------------------------------
* Load: data slicer and error slicer
* ------------------------------------------------------------------------------

* Both clocks rest at their high phase and the error strobe is off, as the
* TIA sees the slicer inputs in the lane between strobes.
XSLICER slp sln ckdp ckdn dqp dqn iref12 vcasc vcc vdd 0 slicer
XERR    slp sln ckdp ckdn wp wn thp thn errp errn iref13 vcasc vcc vdd 0 errslicer
XTHR    t0 t1 t2 t3 t4 t5 thp thn iref14 vcasc vcc vdd 0 thrdac
XCDQP   dqp    0      cparasitic c=20f
XCDQN   dqn    0      cparasitic c=20f

VCKDP   ckdps  vcc    -0.025
VCKDN   ckdns  vcc    -0.275
VWP     wps    vcc    -0.275
VWN     wns    vcc    -0.025
RCKDP   ckdps  ckdp   50
RCKDN   ckdns  ckdn   50
RWP     wps    wp     50
RWN     wns    wn     50

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let out_cm_v = (v(slp) + v(sln)) / 2
let out_offset_mv = 1000 * (v(slp) - v(sln))
let delay_code = (v(dly0) gt v(vdd) / 2) + 2 * (v(dly1) gt v(vdd) / 2) + 4 * (v(dly2) gt v(vdd) / 2)
print delay_code out_cm_v out_offset_mv

ac dec 200 1meg 20g
let pad = v(padp) - v(padn)
let e0 = v(xeq.e0p) - v(xeq.e0n)
let e1 = v(xeq.e1p) - v(xeq.e1n)
let out = v(slp) - v(sln)
wrdata boost.txt pad e0 e1 out
.endc

.end
