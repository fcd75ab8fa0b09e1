* ==============================================================================
* cmltree.sp: dividers, 1:8 demultiplexer tree and error window
* ==============================================================================

.subckt cmltree dp dn ckp ckn rst
+ o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n
+ c125p c125n wp wn
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8
+ iref9 iref10 iref11 iref12 iref13 iref14 iref15 iref16 iref17
+ vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Bit order
* ------------------------------------------------------------------------------
* Eight consecutive serial bits leave together on o0 to o7, o0 the earliest.
* The outputs change 30 ps after c125 rises and are read at its falling edge.
* Counting clock rising edges from the one at which d1p first falls after the
* release of rst (edge 0), the bit the slicer samples at edge 8m + 3 + k
* leaves on ok. The window is high in the cycle before edge 8m + 4, so the
* error sample is the bit of o1. The error sample stays on o1 without the
* reset too, because the window and the tree decode the same divider states.
*
* iref11 to iref17 are spare. No divider output drives more than four clock
* inputs, so no ckbuf is placed.

* ------------------------------------------------------------------------------
* Dividers
* ------------------------------------------------------------------------------
* While rst is high every divider holds qp high and qbp low. The third divider
* takes its clock inverted, so its clock is high during reset like the second
* one's and both slaves are held in their hold phase.
xdiv1 ckp   ckn   rst d1p  d1n  d1bp d1bn iref0 vcasc vcc vdd vss div2
xdiv2 d1p   d1n   rst d2p  d2n  d2bp d2bn iref1 vcasc vcc vdd vss div2
xdiv3 d2bn  d2bp  rst c125p c125n d3bp d3bn iref2 vcasc vcc vdd vss div2

* ------------------------------------------------------------------------------
* Demultiplexer tree
* ------------------------------------------------------------------------------
* xdm1 takes the first divider's slave output inverted, whose edges fall half a
* UI before the master's. On the master it sampled the slicer output 1.7 ps
* after that output changed at typ, a race against the slicer's
* clock-to-output; on the inverted slave it samples the bit before, about half
* a UI into it, which is the bit the tree's order and the window assume.
xdm1  dp    dn    d1bn d1bp s0p  s0n  s1p  s1n  iref3  vcasc vcc vdd vss demux12
xdm2a s0p   s0n   d2bp d2bn s00p s00n s01p s01n iref4  vcasc vcc vdd vss demux12
xdm2b s1p   s1n   d2bp d2bn s10p s10n s11p s11n iref5  vcasc vcc vdd vss demux12
xdm3a s00p  s00n  c125p c125n o0p  o0n  o4p  o4n  iref6  vcasc vcc vdd vss demux12
xdm3b s01p  s01n  c125p c125n o2p  o2n  o6p  o6n  iref7  vcasc vcc vdd vss demux12
xdm3c s10p  s10n  c125p c125n o1p  o1n  o5p  o5n  iref8  vcasc vcc vdd vss demux12
xdm3d s11p  s11n  c125p c125n o3p  o3n  o7p  o7n  iref9  vcasc vcc vdd vss demux12

* ------------------------------------------------------------------------------
* Output clock and error window
* ------------------------------------------------------------------------------
xwin  d1p   d1n   d2bn d2bp d3bp d3bn wp   wn   iref10 vcasc vcc vdd vss window

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcwd1p d1p  vss cparasitic c=15f
xcwd1n d1n  vss cparasitic c=15f
xcwd1bp d1bp vss cparasitic c=10f
xcwd1bn d1bn vss cparasitic c=10f
xcwd2p d2bp vss cparasitic c=20f
xcwd2n d2bn vss cparasitic c=20f
xcwd3p c125p vss cparasitic c=30f
xcwd3n c125n vss cparasitic c=30f

.ends cmltree
