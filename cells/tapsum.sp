* ==============================================================================
* tapsum.sp: five taps summed by the TIA
* ==============================================================================

.subckt tapsum d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n
+ c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n outp outn
+ iref0 iref1 iref2 iref3 iref4 ireft vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------
XTAP0  d0p d0n sump sumn c0p c0n iref0 vcasc vcc vdd vss tapcell
XTAP1  d1p d1n sump sumn c1p c1n iref1 vcasc vcc vdd vss tapcell
XTAP2  d2p d2n sump sumn c2p c2n iref2 vcasc vcc vdd vss tapcell
XTAP3  d3p d3n sump sumn c3p c3n iref3 vcasc vcc vdd vss tapcell
XTAP4  d4p d4n sump sumn c4p c4n iref4 vcasc vcc vdd vss tapcell

* ------------------------------------------------------------------------------
* Summing TIA
* ------------------------------------------------------------------------------
XTIA   sump sumn outp outn ireft vcasc vcc vdd vss tia

.ends tapsum
