fibre_pulse: one-UI pulse through the long fibre
* ==============================================================================
* fibre_pulse.sp: long fibre pulse response
* ==============================================================================
.include lib/channel.sp
.include lib/fibres.sp

* 1 ps ramps, 100 ps between 50% points
Vin     in     0  PULSE(0 1 200p 1p 1p 99p 10n)
Xlong   in     long   fibre_long

.control
set num_threads=1
tran 0.1p 2n 0 0.2p
linearize v(long)
wrdata pulse.txt v(long)
.endc
.end
