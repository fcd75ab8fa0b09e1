apsec testbench: group delay and gain of one all-pass section over 8 codes
* ==============================================================================
* apsec.sp: all-pass section delay and gain testbench
* ==============================================================================

.param code = 0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* The section under test has its own vcc source so its current can be read alone.
VCCDUT  vccdut 0      {vcc}
VCC     vcc    0      {vcc}
VDD     vdd    0      {vdd}

IREFDUT vdd    irefdut  50u
IREFLD  vdd    irefld   50u

* vcasc is one Vbe plus 0.25 V, so it follows Vbe over the corners
ICASC   vcc    vcasc    1m
RCASC   vcasc  ncasc    250
XQCASC  ncasc  ncasc    0      0    npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Delay code
* ------------------------------------------------------------------------------

VDLY0   dlys0  0      {vdd*(code-2*floor(code/2))}
VDLY1   dlys1  0      {vdd*(floor(code/2)-2*floor(code/4))}
VDLY2   dlys2  0      {vdd*floor(code/4)}
RDLY0   dlys0  dly0   1k
RDLY1   dlys1  dly1   1k
RDLY2   dlys2  dly2   1k

* ------------------------------------------------------------------------------
* Equaliser-level source
* ------------------------------------------------------------------------------

* A 250 ohm collector load and an npn13G2 follower at 0.8 mA, as at the
* inbuf output.
VSRCP   srcp   vcc    dc -0.25 ac 0.5
VSRCN   srcn   vcc    dc -0.25 ac -0.5
RSRCP   srcp   srcbp  250
RSRCN   srcn   srcbn  250
XQSRCP  vcc    srcbp  inp    0    npn13G2 Nx=1
XQSRCN  vcc    srcbn  inn    0    npn13G2 Nx=1
ISRCP   inp    0      0.8m
ISRCN   inn    0      0.8m
CSRCP   inp    0      10f
CSRCN   inn    0      10f

* ------------------------------------------------------------------------------
* Section under test
* ------------------------------------------------------------------------------

XDUT    inp inn outp outn dly0 dly1 dly2 irefdut vcasc vccdut vdd 0  apsec

* ------------------------------------------------------------------------------
* Load: next section and a tap data pair
* ------------------------------------------------------------------------------

XNEXT   outp outn nxp nxn dly0 dly1 dly2 irefld vcasc vcc vdd 0  apsec
CNXP    nxp    0      40f
CNXN    nxn    0      40f

* tap data pair, 1 mA tail with 200 ohm degeneration
XQTAPP  vcc    outp   etapp  0    npn13G2 Nx=1
XQTAPN  vcc    outn   etapn  0    npn13G2 Nx=1
RTAP    etapp  etapn  200
ITAPP   etapp  0      0.5m
ITAPN   etapn  0      0.5m
CWIREP  outp   0      10f
CWIREN  outn   0      10f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let ivcc_ma = -i(vccdut) * 1000
let out_cm_v = (v(outp) + v(outn)) / 2
print ivcc_ma out_cm_v

foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  ac dec 400 1meg 20g
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata apsec_code{$code}.txt h
end
.endc

.end
