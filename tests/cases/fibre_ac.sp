fibre_ac: fibre losses and long fibre response
* ==============================================================================
* fibre_ac.sp: AC response of both fibres
* ==============================================================================
.include lib/channel.sp
.include lib/fibres.sp

Vin     in     0  dc 0 ac 1
Xshort  in     short  fibre_short
Xlong   in     long   fibre_long

.control
set num_threads=1
ac lin 200 100Meg 20G
wrdata short.txt v(short)
wrdata mode.txt v(xlong.mode)
wrdata long.txt v(long)
.endc
.end
