* ==============================================================================
* tapcell.sp: behavioural Gilbert tap, weight from DAC currents
* ==============================================================================
* The ctl pins sit on 1 kohm to vcc, so their drops read the DAC currents.
* Full scale follows the iref current (50 uA tap 0, 30 uA taps 1 to 4).
.subckt tapcell inp inn ip in ctlp ctln iref vcasc vcc vdd vss
riref  iref  vss  10k
rcp    vcc   ctlp 1k
rcn    vcc   ctln 1k
bip    ip    vss  i = 1.25m*v(iref)/0.5 + 0.5*w(v(vcc)-v(ctlp), v(vcc)-v(ctln))*id(v(inp)-v(inn), v(iref))
bin    in    vss  i = 1.25m*v(iref)/0.5 - 0.5*w(v(vcc)-v(ctlp), v(vcc)-v(ctln))*id(v(inp)-v(inn), v(iref))
.func w(a, b) {(a-b)/(a+b+1e-3)}
.func id(vd, vr) {2.5m*(vr/0.5)*tanh(vd/0.4)}
.ends tapcell
