* ==============================================================================
* tapdac.sp: 5-bit plus sign steering DAC for one tap
* ==============================================================================

.subckt tapdac w0 w1 w2 w3 w4 sgn ctlp ctln iref vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Reference and sign
* ------------------------------------------------------------------------------
* Units are 5 uA at l=4u. Long devices hold the 30 uA to 50 uA reference ratio
* within 2% against the drain voltage of the ctl nodes.
XMREF    iref      iref      vss       vss  sg13_lv_nmos  w=1u l=4u m=10       $ ten units, 50 uA
XMPS     sgnb      sgn       vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMNS     sgnb      sgn       vss       vss  sg13_lv_nmos  w=0.5u l=0.13u

* At full scale one output carries only the keep-alive, and its quad half's
* emitters sit one low-current Vbe under the quad bases. Eight units hold
* that node below 1.32 V from the off switches' gates at fast 100 C, where
* two units left it at 1.351 V. Both outputs carry them, so they cancel in
* the tap's output.
XMTKP    ctlp      iref      vss       vss  sg13_lv_nmos  w=1u l=4u m=8        $ 40 uA keep-alive, 24 uA on 30 uA
XMTKN    ctln      iref      vss       vss  sg13_lv_nmos  w=1u l=4u m=8

* ------------------------------------------------------------------------------
* Bit slices
* ------------------------------------------------------------------------------
* Each bit has two equal halves. A clear bit sends one half to each output and
* a set bit sends both to the output chosen by sgn. The sum never changes, and
* no sign switch is stacked under the ctl nodes, which sit at 0.7 V at cold.

* bit 0, 15 uA per half
XMT0A    src_a0    iref      vss       vss  sg13_lv_nmos  w=1u l=4u m=3
XMT0B    src_b0    iref      vss       vss  sg13_lv_nmos  w=1u l=4u m=3
XMS0AP   ctlp      keep_a0   src_a0    vss  sg13_lv_nmos  w=1u l=0.13u m=1     $ scaled with the source, triode
XMS0AN   ctln      move_a0   src_a0    vss  sg13_lv_nmos  w=1u l=0.13u m=1
XMS0BN   ctln      keep_b0   src_b0    vss  sg13_lv_nmos  w=1u l=0.13u m=1
XMS0BP   ctlp      move_b0   src_b0    vss  sg13_lv_nmos  w=1u l=0.13u m=1
XMP0A1   keep_a0   w0        vdd       vdd  sg13_lv_pmos  w=1u l=0.13u         $ minimum logic
XMP0A2   keep_a0   sgn       vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN0A1   keep_a0   w0        stack_a0  vss  sg13_lv_nmos  w=1u l=0.13u
XMN0A2   stack_a0  sgn       vss       vss  sg13_lv_nmos  w=1u l=0.13u
XMP0A3   move_a0   keep_a0   vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN0A3   move_a0   keep_a0   vss       vss  sg13_lv_nmos  w=0.5u l=0.13u
XMP0B1   keep_b0   w0        vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMP0B2   keep_b0   sgnb      vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN0B1   keep_b0   w0        stack_b0  vss  sg13_lv_nmos  w=1u l=0.13u
XMN0B2   stack_b0  sgnb      vss       vss  sg13_lv_nmos  w=1u l=0.13u
XMP0B3   move_b0   keep_b0   vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN0B3   move_b0   keep_b0   vss       vss  sg13_lv_nmos  w=0.5u l=0.13u

* bit 1, 30 uA per half
XMT1A    src_a1    iref      vss       vss  sg13_lv_nmos  w=1u l=4u m=6
XMT1B    src_b1    iref      vss       vss  sg13_lv_nmos  w=1u l=4u m=6
XMS1AP   ctlp      keep_a1   src_a1    vss  sg13_lv_nmos  w=1u l=0.13u m=2
XMS1AN   ctln      move_a1   src_a1    vss  sg13_lv_nmos  w=1u l=0.13u m=2
XMS1BN   ctln      keep_b1   src_b1    vss  sg13_lv_nmos  w=1u l=0.13u m=2
XMS1BP   ctlp      move_b1   src_b1    vss  sg13_lv_nmos  w=1u l=0.13u m=2
XMP1A1   keep_a1   w1        vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMP1A2   keep_a1   sgn       vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN1A1   keep_a1   w1        stack_a1  vss  sg13_lv_nmos  w=1u l=0.13u
XMN1A2   stack_a1  sgn       vss       vss  sg13_lv_nmos  w=1u l=0.13u
XMP1A3   move_a1   keep_a1   vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN1A3   move_a1   keep_a1   vss       vss  sg13_lv_nmos  w=0.5u l=0.13u
XMP1B1   keep_b1   w1        vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMP1B2   keep_b1   sgnb      vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN1B1   keep_b1   w1        stack_b1  vss  sg13_lv_nmos  w=1u l=0.13u
XMN1B2   stack_b1  sgnb      vss       vss  sg13_lv_nmos  w=1u l=0.13u
XMP1B3   move_b1   keep_b1   vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN1B3   move_b1   keep_b1   vss       vss  sg13_lv_nmos  w=0.5u l=0.13u

* bit 2, 60 uA per half
XMT2A    src_a2    iref      vss       vss  sg13_lv_nmos  w=1u l=4u m=12
XMT2B    src_b2    iref      vss       vss  sg13_lv_nmos  w=1u l=4u m=12
XMS2AP   ctlp      keep_a2   src_a2    vss  sg13_lv_nmos  w=1u l=0.13u m=4
XMS2AN   ctln      move_a2   src_a2    vss  sg13_lv_nmos  w=1u l=0.13u m=4
XMS2BN   ctln      keep_b2   src_b2    vss  sg13_lv_nmos  w=1u l=0.13u m=4
XMS2BP   ctlp      move_b2   src_b2    vss  sg13_lv_nmos  w=1u l=0.13u m=4
XMP2A1   keep_a2   w2        vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMP2A2   keep_a2   sgn       vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN2A1   keep_a2   w2        stack_a2  vss  sg13_lv_nmos  w=1u l=0.13u
XMN2A2   stack_a2  sgn       vss       vss  sg13_lv_nmos  w=1u l=0.13u
XMP2A3   move_a2   keep_a2   vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN2A3   move_a2   keep_a2   vss       vss  sg13_lv_nmos  w=0.5u l=0.13u
XMP2B1   keep_b2   w2        vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMP2B2   keep_b2   sgnb      vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN2B1   keep_b2   w2        stack_b2  vss  sg13_lv_nmos  w=1u l=0.13u
XMN2B2   stack_b2  sgnb      vss       vss  sg13_lv_nmos  w=1u l=0.13u
XMP2B3   move_b2   keep_b2   vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN2B3   move_b2   keep_b2   vss       vss  sg13_lv_nmos  w=0.5u l=0.13u

* bit 3, 120 uA per half
XMT3A    src_a3    iref      vss       vss  sg13_lv_nmos  w=1u l=4u m=24
XMT3B    src_b3    iref      vss       vss  sg13_lv_nmos  w=1u l=4u m=24
XMS3AP   ctlp      keep_a3   src_a3    vss  sg13_lv_nmos  w=1u l=0.13u m=8
XMS3AN   ctln      move_a3   src_a3    vss  sg13_lv_nmos  w=1u l=0.13u m=8
XMS3BN   ctln      keep_b3   src_b3    vss  sg13_lv_nmos  w=1u l=0.13u m=8
XMS3BP   ctlp      move_b3   src_b3    vss  sg13_lv_nmos  w=1u l=0.13u m=8
XMP3A1   keep_a3   w3        vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMP3A2   keep_a3   sgn       vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN3A1   keep_a3   w3        stack_a3  vss  sg13_lv_nmos  w=1u l=0.13u
XMN3A2   stack_a3  sgn       vss       vss  sg13_lv_nmos  w=1u l=0.13u
XMP3A3   move_a3   keep_a3   vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN3A3   move_a3   keep_a3   vss       vss  sg13_lv_nmos  w=0.5u l=0.13u
XMP3B1   keep_b3   w3        vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMP3B2   keep_b3   sgnb      vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN3B1   keep_b3   w3        stack_b3  vss  sg13_lv_nmos  w=1u l=0.13u
XMN3B2   stack_b3  sgnb      vss       vss  sg13_lv_nmos  w=1u l=0.13u
XMP3B3   move_b3   keep_b3   vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN3B3   move_b3   keep_b3   vss       vss  sg13_lv_nmos  w=0.5u l=0.13u

* bit 4, 240 uA per half
XMT4A    src_a4    iref      vss       vss  sg13_lv_nmos  w=1u l=4u m=48
XMT4B    src_b4    iref      vss       vss  sg13_lv_nmos  w=1u l=4u m=48
XMS4AP   ctlp      keep_a4   src_a4    vss  sg13_lv_nmos  w=1u l=0.13u m=16
XMS4AN   ctln      move_a4   src_a4    vss  sg13_lv_nmos  w=1u l=0.13u m=16
XMS4BN   ctln      keep_b4   src_b4    vss  sg13_lv_nmos  w=1u l=0.13u m=16
XMS4BP   ctlp      move_b4   src_b4    vss  sg13_lv_nmos  w=1u l=0.13u m=16
XMP4A1   keep_a4   w4        vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMP4A2   keep_a4   sgn       vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN4A1   keep_a4   w4        stack_a4  vss  sg13_lv_nmos  w=1u l=0.13u
XMN4A2   stack_a4  sgn       vss       vss  sg13_lv_nmos  w=1u l=0.13u
XMP4A3   move_a4   keep_a4   vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN4A3   move_a4   keep_a4   vss       vss  sg13_lv_nmos  w=0.5u l=0.13u
XMP4B1   keep_b4   w4        vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMP4B2   keep_b4   sgnb      vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN4B1   keep_b4   w4        stack_b4  vss  sg13_lv_nmos  w=1u l=0.13u
XMN4B2   stack_b4  sgnb      vss       vss  sg13_lv_nmos  w=1u l=0.13u
XMP4B3   move_b4   keep_b4   vdd       vdd  sg13_lv_pmos  w=1u l=0.13u
XMN4B3   move_b4   keep_b4   vss       vss  sg13_lv_nmos  w=0.5u l=0.13u

.ends tapdac
