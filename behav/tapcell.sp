* ==============================================================================
* tapcell.sp: behavioural Gilbert tap, weight from DAC currents
* ==============================================================================
* The ctl pins sit on 1 kohm to vcc, so their drops read the DAC currents.
* Full scale follows the DAC's current sum (50 uA reference for tap 0,
* 30 uA for taps 1 to 4).
.subckt tapcell inp inn ip in ctlp ctln iref vcasc vcc vdd vss
riref  iref  vss  10k
rcp    vcc   ctlp 1k
rcn    vcc   ctln 1k
bip    ip    vss  i = 1.25m + 0.5*w(v(vcc)-v(ctlp), v(vcc)-v(ctln))*s(v(vcc)-v(ctlp), v(vcc)-v(ctln))*id(v(inp)-v(inn), v(iref))
bin    in    vss  i = 1.25m - 0.5*w(v(vcc)-v(ctlp), v(vcc)-v(ctln))*s(v(vcc)-v(ctlp), v(vcc)-v(ctln))*id(v(inp)-v(inn), v(iref))
.func w(a, b) {(a-b)/(a+b+1e-3)}
.func s(a, b) {(a+b)/0.5}
.func id(vd, vr) {2.5m*tanh(vd/0.4)}
.ends tapcell
