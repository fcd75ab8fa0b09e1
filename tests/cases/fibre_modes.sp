fibre_modes: one-UI pulse through a fibre of three modes
* ==============================================================================
* fibre_modes.sp: three-mode fibre pulse response
* ==============================================================================
* lib/modes.sp is written by the test from fibre_three.json.
.include lib/channel.sp
.include lib/modes.sp

* 1 ps ramps, 100 ps between 50% points
Vin     in     0  PULSE(0 1 200p 1p 1p 99p 10n)
Xthree  in     three  fibre_three

.control
set num_threads=1
tran 0.1p 2n 0 0.2p
linearize v(three)
wrdata pulse.txt v(three)
.endc
.end
