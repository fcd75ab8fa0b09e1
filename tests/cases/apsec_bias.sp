apsec bias case: PTAT tails and DC gain at one corner, then a start from 0 V
* ==============================================================================
* apsec_bias.sp: PTAT loop of one all-pass section
* ==============================================================================
.include ../../cells/apsec.sp
.param code = 3

* ------------------------------------------------------------------------------
* Supplies, bias and source
* ------------------------------------------------------------------------------
VCC     vcc    0      dc {vcc} pwl(0 0 20n 0 30n {vcc})
VDD     vdd    0      dc {vdd} pwl(0 0 10n {vdd})
IREF    vdd    iref   50u
ICASC   vcc    vcasc  1m
RCASC   vcasc  ncasc  250
XQCASC  ncasc  ncasc  0      0    npn13G2 Nx=1

VDLY0   dly0   0      {vdd}
VDLY1   dly1   0      {vdd}
VDLY2   dly2   0      0

VSRCP   srcp   vcc    dc -0.25 ac 0.5
VSRCN   srcn   vcc    dc -0.25 ac -0.5
RSRCP   srcp   srcbp  250
RSRCN   srcn   srcbn  250
XQSRCP  vcc    srcbp  inp    0    npn13G2 Nx=1
XQSRCN  vcc    srcbn  inn    0    npn13G2 Nx=1
ISRCP   inp    0      0.8m
ISRCN   inn    0      0.8m

XDUT    inp inn outp outn dly0 dly1 dly2 iref vcasc vcc vdd 0 apsec
RLP     outp   0      2k
RLN     outn   0      2k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 0.5n 300n 0 1n uic
meas tran start_gate find v(xdut.ptg) at=300n
op
let op_gate = v(xdut.ptg)
let tail_ua = @n.xdut.xmt1p.nsg13_lv_nmos[ids] * 1e6
print op_gate tail_ua
ac lin 1 1meg 1meg
let gain_dc = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
print gain_dc
.endc
.end
