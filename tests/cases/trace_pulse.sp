trace_pulse: trace pulse response and S21
* ==============================================================================
* trace_pulse.sp: 3 cm trace between 50 ohm ports
* ==============================================================================
.include lib/channel.sp

* 1 V differential pulse, 41.7 ps ramps (25 ps from 20 to 80%)
Vsourcep  sourcep  0  PULSE(0  0.5 100p 41.6667p 41.6667p 58.3333p 100n) ac  0.5
Vsourcen  sourcen  0  PULSE(0 -0.5 100p 41.6667p 41.6667p 58.3333p 100n) ac -0.5
Rportp    sourcep  inp   50
Rportn    sourcen  inn   50
Xtrace    inp inn  outp outn  trace3cm
Rloadp    outp     0     50
Rloadn    outn     0     50

.control
set num_threads=1
ac lin 2001 0 100G
let s21 = 2 * (v(outp) - v(outn))
wrdata s21.txt s21
tran 0.25p 2n 0 0.25p
let pulse = v(outp) - v(outn)
linearize pulse
wrdata pulse.txt pulse
.endc
.end
