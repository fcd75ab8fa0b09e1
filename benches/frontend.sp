frontend testbench: rx_term and inbuf from the source to the equaliser load
* ==============================================================================
* frontend.sp: termination and input buffer testbench
* ==============================================================================

.param emf_step = 0.1

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The bias block supplies iref and vcasc so that both track the corner. Its
* unused outputs share one diode load per kind. VMEASCC and VMEASDD read the supply
* currents of rx_term and inbuf alone.

VVCC    vcc   0    {vcc}
VVDD    vdd   0    {vdd}
VVSS    vss   0    0
VMEASCC vcc   vccf 0
VMEASDD vdd   vddf 0
VMEASIR iref_in iref 0

XBIAS
+ iref_in spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare spare
+ spares spares spares spares vcasc vcc vdd vss bias
XMSPARE  spare  spare  vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=70
XMSPARES spares spares vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=8

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* A Thevenin source of 50 ohm per side, AC coupled by 100 nF. The transient
* source holds zero differential EMF at t = 0, so the coupling capacitors
* charge to the common mode only.

VEMFP emfp 0 DC 0 AC 0.5  PWL(0 0 1n 0 1.025n {emf_step} 2n {emf_step} 2.025n {-emf_step} 3n {-emf_step} 3.025n {emf_step} 3.1n {emf_step} 3.125n {-emf_step} 3.3n {-emf_step} 3.325n {emf_step} 4n {emf_step})
VEMFN emfn 0 DC 0 AC -0.5 PWL(0 0 1n 0 1.025n {-emf_step} 2n {-emf_step} 2.025n {emf_step} 3n {emf_step} 3.025n {-emf_step} 3.1n {-emf_step} 3.125n {emf_step} 3.3n {emf_step} 3.325n {-emf_step} 4n {-emf_step})
VTONEP tonep emfp SIN(0 0 500e6)
VTONEN tonen emfn SIN(0 0 500e6)
RSRCP  tonep srcp 50
RSRCN  tonen srcn 50
CACP  srcp padp 100n
CACN  srcn padn 100n

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XTERM padp padn vterm vccf vddf vss rx_term
XBUF  padp padn outp outn iref vcasc vccf vddf vss inbuf

* ------------------------------------------------------------------------------
* Equaliser load
* ------------------------------------------------------------------------------
* The first all-pass section and the data pair of tap cell 0, as 40 fF and
* 0.15 mA of base current per side.

CLOADP outp vss 40f
CLOADN outn vss 40f
ILOADP outp vss 0.15m
ILOADN outn vss 0.15m

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let out_cm_v = (v(outp) + v(outn)) / 2
let vterm_v  = v(vterm)
let ivcc_ma  = 1e3 * i(VMEASCC)
let ivdd_ma  = 1e3 * (i(VMEASDD) + i(VMEASIR))
echo "out_cm_v = $&out_cm_v"
echo "vterm_v = $&vterm_v"
echo "ivcc_ma = $&ivcc_ma"
echo "ivdd_ma = $&ivdd_ma"
show all > op_show.txt

* ------------------------------------------------------------------------------
* Gain, bandwidth and return loss
* ------------------------------------------------------------------------------
* Gain is taken from the pads to the outputs. Sdd11 comes from the pad
* voltage and the differential current through the source resistors.

ac dec 40 1e6 100e9
let gain = (v(outp) - v(outn)) / (v(padp) - v(padn))
let gain_mag = mag(gain)
meas ac gain_1mhz find gain_mag at=1e6
let gain_db = 20 * log10(gain_1mhz)
let bw_level = gain_1mhz / sqrt(2)
set bw_level = $&bw_level
meas ac bw_hz when gain_mag=$bw_level fall=1
let bw_ghz = bw_hz / 1e9
meas ac gain_1g find gain_mag at=1e9
meas ac gain_5g find gain_mag at=5e9
meas ac gain_10g find gain_mag at=10e9
meas ac gain_peak max gain_mag
let idiff = ((v(tonep) - v(srcp)) - (v(tonen) - v(srcn))) / 100
let zdiff = (v(padp) - v(padn)) / idiff
let gamma = mag((zdiff - 100) / (zdiff + 100))
meas ac gamma_5g find gamma at=5e9
meas ac gamma_10g find gamma at=10e9
let rl_5g_db  = -20 * log10(gamma_5g)
let rl_10g_db = -20 * log10(gamma_10g)
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"
echo "rl_5g_db = $&rl_5g_db"
echo "rl_10g_db = $&rl_10g_db"

* ------------------------------------------------------------------------------
* Step response
* ------------------------------------------------------------------------------
* 200 mVppd at the pads, with a 1 UI pulse at 3.1 ns and a 2 UI pulse at 3.3 ns.

tran 1p 4n
let vpad = v(padp) - v(padn)
let vout = v(outp) - v(outn)
meas tran pad_high avg vpad from=1.6n to=2n
meas tran out_high avg vout from=1.6n to=2n
meas tran out_low  avg vout from=2.6n to=3n
meas tran out_pulse_max max vout from=3.1n to=3.3n
let step_gain = (out_high - out_low) / (2 * pad_high)
let pulse_ratio = (out_pulse_max - out_low) / (out_high - out_low)
echo "step_gain = $&step_gain"
echo "pulse_ratio = $&pulse_ratio"

* ------------------------------------------------------------------------------
* Compression
* ------------------------------------------------------------------------------
* The fundamental at 500 MHz is taken over four whole periods, once at
* 20 mVppd and once at 400 mVppd on the pads (EMF twice that).

alter @VEMFP[pwl] = [ 0 0 1n 0 ]
alter @VEMFN[pwl] = [ 0 0 1n 0 ]
* small tone
alter @VTONEP[sin] = [ 0 0.01 500e6 ]
alter @VTONEN[sin] = [ 0 -0.01 500e6 ]
tran 2p 10n 0 2p
linearize v(padp) v(padn) v(outp) v(outn)
let window = time ge 2n
let phase  = 2 * pi * 500e6 * time
let vpad = v(padp) - v(padn)
let vout = v(outp) - v(outn)
let pad_fund = 2 * sqrt((mean(vpad * cos(phase) * window))^2 + (mean(vpad * sin(phase) * window))^2) / mean(window)
let out_fund = 2 * sqrt((mean(vout * cos(phase) * window))^2 + (mean(vout * sin(phase) * window))^2) / mean(window)
let ratio = out_fund / pad_fund
let pad_ppd = 2 * pad_fund
set ratio_small = $&ratio

* large tone
alter @VTONEP[sin] = [ 0 0.2 500e6 ]
alter @VTONEN[sin] = [ 0 -0.2 500e6 ]
tran 2p 10n 0 2p
linearize v(padp) v(padn) v(outp) v(outn)
let window = time ge 2n
let phase  = 2 * pi * 500e6 * time
let vpad = v(padp) - v(padn)
let vout = v(outp) - v(outn)
let pad_fund = 2 * sqrt((mean(vpad * cos(phase) * window))^2 + (mean(vpad * sin(phase) * window))^2) / mean(window)
let out_fund = 2 * sqrt((mean(vout * cos(phase) * window))^2 + (mean(vout * sin(phase) * window))^2) / mean(window)
let ratio = out_fund / pad_fund
let pad_ppd = 2 * pad_fund
set ratio_large = $&ratio
set pad_large = $&pad_ppd
let compression_db = 20 * log10($ratio_small / $ratio_large)
echo "large_pad_vppd = $pad_large"
echo "compression_db = $&compression_db"
.endc
.end
