window bench: error window from the dividers, lane clock and reset
* ==============================================================================
* window.sp: window timing and device bias under the lane's divider drive
* ==============================================================================
.include lib/cmltree.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VCC     vcc   0     {vcc}
VDD     vdd   0     {vdd}
VSS     vss   0     0
IREF0   vdd   iref0   50u
IREF1   vdd   iref1   50u
IREF2   vdd   iref2   50u
IREF3   vdd   iref3   50u
IREF4   vdd   iref4   50u
IREF5   vdd   iref5   50u
IREF6   vdd   iref6   50u
IREF7   vdd   iref7   50u
IREF8   vdd   iref8   50u
IREF9   vdd   iref9   50u
IREF10  vdd   iref10  50u
ICAS    vcc   dcas    100u
XQCAS   dcas  dcas  0   0  npn13G2 Nx=1
VCAS    vcasc dcas    0.25

* ------------------------------------------------------------------------------
* Clock, reset and data
* ------------------------------------------------------------------------------
* The divider clock as the lane's ckbuf gives it, vcc to vcc - 0.27 V, resting
* at one phase until 1 ns. The reset and its release follow the lane.
VCKP    ckps  vcc   PULSE(-0.27 0 1n 20p 20p 30p 100p)
VCKN    ckns  vcc   PULSE(0 -0.27 1n 20p 20p 30p 100p)
RCKP    ckps  ckp   33
RCKN    ckns  ckn   33

VRST    rsts  0     PWL(0 {vdd} 2n {vdd} 2.1n 0)
RRST    rsts  rst   1k

* Data 3 UI high in 7, changing 45 ps after the clock, so the tree toggles
VDP     dp    vcc   PULSE(-0.19 0 1.045n 20p 20p 280p 700p)
VDN     dn    vcc   PULSE(0 -0.19 1.045n 20p 20p 280p 700p)

* ------------------------------------------------------------------------------
* Tree and loads
* ------------------------------------------------------------------------------
X1 dp dn ckp ckn rst o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n
+ c125p c125n wp wn iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 iref10
+ vdd vdd vdd vdd vdd vdd vdd vcasc vcc vdd vss cmltree

* The error slicer's gate latch input, a pair of Nx=2 bases and its wire
XQGP    gln   wp    eg    vss   npn13G2 Nx=2
XQGN    glp   wn    eg    vss   npn13G2 Nx=2
RGP     vcc   gln   350
RGN     vcc   glp   350
IG      eg    vss   0.5m
CWP     wp    vss   5f
CWN     wn    vss   5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* window_post.py reads window.txt: the 10 GHz clock, the window, the floating
* emitter nodes and the intrinsic junction voltages of every window device.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
+ @q.x1.xwin.xqfbp.qnpn13g2[vbe] @q.x1.xwin.xqfbp.qnpn13g2[vbc]
+ @q.x1.xwin.xqfbn.qnpn13g2[vbe] @q.x1.xwin.xqfbn.qnpn13g2[vbc]
+ @q.x1.xwin.xqdbp.qnpn13g2[vbe] @q.x1.xwin.xqdbp.qnpn13g2[vbc]
+ @q.x1.xwin.xqdbn.qnpn13g2[vbe] @q.x1.xwin.xqdbn.qnpn13g2[vbc]
+ @q.x1.xwin.xqxt1.qnpn13g2[vbe] @q.x1.xwin.xqxt1.qnpn13g2[vbc]
+ @q.x1.xwin.xqxt2.qnpn13g2[vbe] @q.x1.xwin.xqxt2.qnpn13g2[vbc]
+ @q.x1.xwin.xqxk.qnpn13g2[vbe]  @q.x1.xwin.xqxk.qnpn13g2[vbc]
+ @q.x1.xwin.xqxb1.qnpn13g2[vbe] @q.x1.xwin.xqxb1.qnpn13g2[vbc]
+ @q.x1.xwin.xqxb2.qnpn13g2[vbe] @q.x1.xwin.xqxb2.qnpn13g2[vbc]
+ @q.x1.xwin.xqfxp.qnpn13g2[vbe] @q.x1.xwin.xqfxp.qnpn13g2[vbc]
+ @q.x1.xwin.xqfxn.qnpn13g2[vbe] @q.x1.xwin.xqfxn.qnpn13g2[vbc]
+ @q.x1.xwin.xqdxp.qnpn13g2[vbe] @q.x1.xwin.xqdxp.qnpn13g2[vbc]
+ @q.x1.xwin.xqdxn.qnpn13g2[vbe] @q.x1.xwin.xqdxn.qnpn13g2[vbc]
+ @q.x1.xwin.xqwt1.qnpn13g2[vbe] @q.x1.xwin.xqwt1.qnpn13g2[vbc]
+ @q.x1.xwin.xqwt2.qnpn13g2[vbe] @q.x1.xwin.xqwt2.qnpn13g2[vbc]
+ @q.x1.xwin.xqwk.qnpn13g2[vbe]  @q.x1.xwin.xqwk.qnpn13g2[vbc]
+ @q.x1.xwin.xqwb1.qnpn13g2[vbe] @q.x1.xwin.xqwb1.qnpn13g2[vbc]
+ @q.x1.xwin.xqwb2.qnpn13g2[vbe] @q.x1.xwin.xqwb2.qnpn13g2[vbc]
tran 1p 12n 0 2p
let ck = v(ckp)-v(ckn)
let win = v(wp)-v(wn)
let ewk = v(x1.xwin.ewk)
let ewa = v(x1.xwin.ewa)
let exk = v(x1.xwin.exk)
let exc = v(x1.xwin.exc)
let tw = v(x1.xwin.tw)
let tx = v(x1.xwin.tx)
foreach dev xqfbp xqfbn xqdbp xqdbn xqxt1 xqxt2 xqxk xqxb1 xqxb2 xqfxp xqfxn xqdxp xqdxn xqwt1 xqwt2 xqwk xqwb1 xqwb2
  let {$dev}_vbe = @q.x1.xwin.{$dev}.qnpn13g2[vbe]
  let {$dev}_vbc = @q.x1.xwin.{$dev}.qnpn13g2[vbc]
end
wrdata window.txt ck win ewk ewa exk exc tw tx
+ xqfbp_vbe xqfbp_vbc xqfbn_vbe xqfbn_vbc xqdbp_vbe xqdbp_vbc xqdbn_vbe xqdbn_vbc
+ xqxt1_vbe xqxt1_vbc xqxt2_vbe xqxt2_vbc xqxk_vbe xqxk_vbc xqxb1_vbe xqxb1_vbc
+ xqxb2_vbe xqxb2_vbc xqfxp_vbe xqfxp_vbc xqfxn_vbe xqfxn_vbc xqdxp_vbe xqdxp_vbc
+ xqdxn_vbe xqdxn_vbc xqwt1_vbe xqwt1_vbc xqwt2_vbe xqwt2_vbc xqwk_vbe xqwk_vbc
+ xqwb1_vbe xqwb1_vbc xqwb2_vbe xqwb2_vbc
.endc

.end
