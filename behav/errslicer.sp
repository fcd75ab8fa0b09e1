* ==============================================================================
* errslicer.sp: behavioural error slicer with gated strobe and threshold
* ==============================================================================
* The threshold pins sit on 1 kohm to vcc; the DAC's current difference times
* 1 kohm is the threshold subtracted from the input.
.subckt errslicer inp inn ckp ckn enp enn thp thn qp qn iref vcasc vcc vdd vss
riref  iref  vss  10k
rthp   vcc   thp  1k
rthn   vcc   thn  1k
bdp    dp    vss  v = 1.4 + 0.5*(v(inp)-v(inn) - (v(thn)-v(thp)))
bdn    dn    vss  v = 1.4 - 0.5*(v(inp)-v(inn) - (v(thn)-v(thp)))
xgate  enp enn ckn ckp gp gn vcc vss bh_latch
bgck   gck   vss  v = 0.5*(1+tanh((v(ckp)-v(ckn))/0.03))*0.5*(1+tanh((v(gp)-v(gn))/0.03)) - 0.5
xm     dp  dn  vss gck mp mn vcc vss bh_latch
xs     mp  mn  gck vss qp qn vcc vss bh_latch
.ends errslicer
