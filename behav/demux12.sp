* ==============================================================================
* demux12.sp: behavioural 1:2 demultiplexer of five latches
* ==============================================================================
.subckt demux12 dp dn ckp ckn q0p q0n q1p q1n iref vcasc vcc vdd vss
riref  iref  vss  10k
xa1    dp  dn  ckp ckn a1p a1n vcc vss bh_latch
xa2    a1p a1n ckn ckp a2p a2n vcc vss bh_latch
xa3    a2p a2n ckp ckn q0p q0n vcc vss bh_latch
xb1    dp  dn  ckn ckp b1p b1n vcc vss bh_latch
xb2    b1p b1n ckp ckn q1p q1n vcc vss bh_latch
.ends demux12
