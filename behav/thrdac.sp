* ==============================================================================
* thrdac.sp: behavioural 6-bit threshold DAC
* ==============================================================================
* 2 uA a step on thp, 126 uA full scale, 126 mV with the 1 kohm view loads.
.subckt thrdac t0 t1 t2 t3 t4 t5 thp thn iref vcasc vcc vdd vss
riref  iref  vss  10k
bp     thp   vss  i = 2u*(b(v(t0)) + 2*b(v(t1)) + 4*b(v(t2)) + 8*b(v(t3)) + 16*b(v(t4)) + 32*b(v(t5)))
bn     thn   vss  i = 1u
.func b(x) {u(x - 0.6)}
.ends thrdac
