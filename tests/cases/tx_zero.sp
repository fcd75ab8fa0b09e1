tx_zero: bench source at the operating point and first bits
* ==============================================================================
* tx_zero.sp: tx_out into a 50 ohm per side termination
* ==============================================================================
.include lib/channel.sp
.include emf.pwl

Xsource   emf   padp  padn  0  tx_out
Rtermp    padp  vterm       50
Rtermn    padn  vterm       50
Vterm     vterm 0           1.8

.control
set num_threads=1
tran 1p 3n 0 1p
let pad = v(padp) - v(padn)
linearize pad
wrdata pad.txt pad
.endc
.end
