CMOS demultiplexer bench: nine CML streams to 36 outputs at 312.5 Mb/s
* ==============================================================================
* demux_cmos.sp: PRBS7 through converters and both cmos12 stages
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The output loads stand for the logic and sit on their own vddl, so that
* VDD and VCC carry only the demultiplexer.
.param ui      = 800p
.param ramp    = {25p/0.6}
.param first   = 250p
.param phase   = 0
.param release = {first + 200p + phase*ui}

VCC     vcc   0     {vcc}
VDD     vdd   0     {vdd}
VDDL    vddl  0     {vdd}
VSS     vss   0     0

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
* c125 at CML levels behind 50 ohm, rising through zero at first + n ui
VCKP    sckp  0     PULSE({vcc-0.275} {vcc-0.025} {first-ramp/2} {ramp} {ramp} {ui/2-ramp} {ui})
VCKN    sckn  0     PULSE({vcc-0.025} {vcc-0.275} {first-ramp/2} {ramp} {ramp} {ui/2-ramp} {ui})
RCKP    sckp  cp    50
RCKN    sckn  cn    50

* The chip reset falls 0.2 ns after a c125 rising edge, clear of the falling
* edges that clock the first divider. Each step of phase moves the release by
* one cycle, so the four runs start the two dividers in all four states.
VRST    srst  0     PWL(0 {vdd} {release} {vdd} {release+100p} 0)
RRST    srst  rst   1k

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------
* Lanes 0 to 7 are the CML tree outputs o0 to o7, lane 8 the error stream,
* each 250 mV a side about vcc - 0.15 V behind 50 ohm. The PWL block is
* written by demux_cmos_stim.py --write.
* begin stimulus
VBITS0 bits0 0 PWL(
+ 0 -1 2.65917e-09 -1 2.70083e-09 1 3.45917e-09 1 3.50083e-09 -1 4.25917e-09 -1
+ 4.30083e-09 1 5.05917e-09 1 5.10083e-09 -1 7.45917e-09 -1 7.50083e-09 1 1.06592e-08 1
+ 1.07008e-08 -1 1.22592e-08 -1 1.23008e-08 1 1.30592e-08 1 1.31008e-08 -1 1.54592e-08 -1
+ 1.55008e-08 1 1.62592e-08 1 1.63008e-08 -1 1.70592e-08 -1 1.71008e-08 1 1.86592e-08 1
+ 1.87008e-08 -1 2.02592e-08 -1 2.03008e-08 1 2.26592e-08 1 2.27008e-08 -1 2.34592e-08 -1
+ 2.35008e-08 1
+ )
VBITS1 bits1 0 PWL(
+ 0 -1 2.65917e-09 -1 2.70083e-09 1 3.45917e-09 1 3.50083e-09 -1 4.25917e-09 -1
+ 4.30083e-09 1 5.85917e-09 1 5.90083e-09 -1 7.45917e-09 -1 7.50083e-09 1 9.85917e-09 1
+ 9.90083e-09 -1 1.06592e-08 -1 1.07008e-08 1 1.14592e-08 1 1.15008e-08 -1 1.22592e-08 -1
+ 1.23008e-08 1 1.30592e-08 1 1.31008e-08 -1 1.46592e-08 -1 1.47008e-08 1 1.86592e-08 1
+ 1.87008e-08 -1 1.94592e-08 -1 1.95008e-08 1 2.02592e-08 1 2.03008e-08 -1 2.34592e-08 -1
+ 2.35008e-08 1
+ )
VBITS2 bits2 0 PWL(
+ 0 -1 1.85917e-09 -1 1.90083e-09 1 5.85917e-09 1 5.90083e-09 -1 6.65917e-09 -1
+ 6.70083e-09 1 7.45917e-09 1 7.50083e-09 -1 1.06592e-08 -1 1.07008e-08 1 1.30592e-08 1
+ 1.31008e-08 -1 1.54592e-08 -1 1.55008e-08 1 1.62592e-08 1 1.63008e-08 -1 1.78592e-08 -1
+ 1.79008e-08 1 1.86592e-08 1 1.87008e-08 -1 2.02592e-08 -1 2.03008e-08 1 2.18592e-08 1
+ 2.19008e-08 -1 2.26592e-08 -1 2.27008e-08 1
+ )
VBITS3 bits3 0 PWL(
+ 0 -1 2.65917e-09 -1 2.70083e-09 1 3.45917e-09 1 3.50083e-09 -1 5.05917e-09 -1
+ 5.10083e-09 1 5.85917e-09 1 5.90083e-09 -1 7.45917e-09 -1 7.50083e-09 1 9.05917e-09 1
+ 9.10083e-09 -1 9.85917e-09 -1 9.90083e-09 1 1.14592e-08 1 1.15008e-08 -1 1.22592e-08 -1
+ 1.23008e-08 1 1.30592e-08 1 1.31008e-08 -1 1.38592e-08 -1 1.39008e-08 1 1.54592e-08 1
+ 1.55008e-08 -1 1.62592e-08 -1 1.63008e-08 1 1.94592e-08 1 1.95008e-08 -1 2.02592e-08 -1
+ 2.03008e-08 1 2.18592e-08 1 2.19008e-08 -1
+ )
VBITS4 bits4 0 PWL(
+ 0 -1 1.05917e-09 -1 1.10083e-09 1 2.65917e-09 1 2.70083e-09 -1 3.45917e-09 -1
+ 3.50083e-09 1 6.65917e-09 1 6.70083e-09 -1 7.45917e-09 -1 7.50083e-09 1 9.05917e-09 1
+ 9.10083e-09 -1 1.14592e-08 -1 1.15008e-08 1 1.30592e-08 1 1.31008e-08 -1 1.38592e-08 -1
+ 1.39008e-08 1 1.46592e-08 1 1.47008e-08 -1 1.62592e-08 -1 1.63008e-08 1 1.70592e-08 1
+ 1.71008e-08 -1 1.78592e-08 -1 1.79008e-08 1 2.02592e-08 1 2.03008e-08 -1 2.10592e-08 -1
+ 2.11008e-08 1 2.34592e-08 1 2.35008e-08 -1
+ )
VBITS5 bits5 0 PWL(
+ 0 -1 1.05917e-09 -1 1.10083e-09 1 1.85917e-09 1 1.90083e-09 -1 3.45917e-09 -1
+ 3.50083e-09 1 4.25917e-09 1 4.30083e-09 -1 5.05917e-09 -1 5.10083e-09 1 7.45917e-09 1
+ 7.50083e-09 -1 8.25917e-09 -1 8.30083e-09 1 1.06592e-08 1 1.07008e-08 -1 1.22592e-08 -1
+ 1.23008e-08 1 1.38592e-08 1 1.39008e-08 -1 1.54592e-08 -1 1.55008e-08 1 1.62592e-08 1
+ 1.63008e-08 -1 1.70592e-08 -1 1.71008e-08 1 1.78592e-08 1 1.79008e-08 -1 1.86592e-08 -1
+ 1.87008e-08 1 1.94592e-08 1 1.95008e-08 -1 2.02592e-08 -1 2.03008e-08 1
+ )
VBITS6 bits6 0 PWL(
+ 0 1 1.05917e-09 1 1.10083e-09 -1 2.65917e-09 -1 2.70083e-09 1 3.45917e-09 1
+ 3.50083e-09 -1 4.25917e-09 -1 4.30083e-09 1 5.05917e-09 1 5.10083e-09 -1 5.85917e-09 -1
+ 5.90083e-09 1 6.65917e-09 1 6.70083e-09 -1 7.45917e-09 -1 7.50083e-09 1 1.30592e-08 1
+ 1.31008e-08 -1 1.78592e-08 -1 1.79008e-08 1 1.86592e-08 1 1.87008e-08 -1 2.26592e-08 -1
+ 2.27008e-08 1
+ )
VBITS7 bits7 0 PWL(
+ 0 -1 5.05917e-09 -1 5.10083e-09 1 5.85917e-09 1 5.90083e-09 -1 9.85917e-09 -1
+ 9.90083e-09 1 1.14592e-08 1 1.15008e-08 -1 1.46592e-08 -1 1.47008e-08 1 1.54592e-08 1
+ 1.55008e-08 -1 1.62592e-08 -1 1.63008e-08 1 1.70592e-08 1 1.71008e-08 -1 1.94592e-08 -1
+ 1.95008e-08 1 2.26592e-08 1 2.27008e-08 -1
+ )
VBITS8 bits8 0 PWL(
+ 0 1 1.05917e-09 1 1.10083e-09 -1 1.85917e-09 -1 1.90083e-09 1 5.05917e-09 1
+ 5.10083e-09 -1 5.85917e-09 -1 5.90083e-09 1 7.45917e-09 1 7.50083e-09 -1 9.85917e-09 -1
+ 9.90083e-09 1 1.14592e-08 1 1.15008e-08 -1 1.22592e-08 -1 1.23008e-08 1 1.30592e-08 1
+ 1.31008e-08 -1 1.46592e-08 -1 1.47008e-08 1 1.54592e-08 1 1.55008e-08 -1 1.62592e-08 -1
+ 1.63008e-08 1 1.86592e-08 1 1.87008e-08 -1 1.94592e-08 -1 1.95008e-08 1 2.18592e-08 1
+ 2.19008e-08 -1 2.34592e-08 -1 2.35008e-08 1
+ )
* end stimulus

BS0P    s0p   0     V={vcc-0.15}+0.125*v(bits0)
BS0N    s0n   0     V={vcc-0.15}-0.125*v(bits0)
RS0P    s0p   i0p   50
RS0N    s0n   i0n   50
BS1P    s1p   0     V={vcc-0.15}+0.125*v(bits1)
BS1N    s1n   0     V={vcc-0.15}-0.125*v(bits1)
RS1P    s1p   i1p   50
RS1N    s1n   i1n   50
BS2P    s2p   0     V={vcc-0.15}+0.125*v(bits2)
BS2N    s2n   0     V={vcc-0.15}-0.125*v(bits2)
RS2P    s2p   i2p   50
RS2N    s2n   i2n   50
BS3P    s3p   0     V={vcc-0.15}+0.125*v(bits3)
BS3N    s3n   0     V={vcc-0.15}-0.125*v(bits3)
RS3P    s3p   i3p   50
RS3N    s3n   i3n   50
BS4P    s4p   0     V={vcc-0.15}+0.125*v(bits4)
BS4N    s4n   0     V={vcc-0.15}-0.125*v(bits4)
RS4P    s4p   i4p   50
RS4N    s4n   i4n   50
BS5P    s5p   0     V={vcc-0.15}+0.125*v(bits5)
BS5N    s5n   0     V={vcc-0.15}-0.125*v(bits5)
RS5P    s5p   i5p   50
RS5N    s5n   i5n   50
BS6P    s6p   0     V={vcc-0.15}+0.125*v(bits6)
BS6N    s6n   0     V={vcc-0.15}-0.125*v(bits6)
RS6P    s6p   i6p   50
RS6N    s6n   i6n   50
BS7P    s7p   0     V={vcc-0.15}+0.125*v(bits7)
BS7N    s7n   0     V={vcc-0.15}-0.125*v(bits7)
RS7P    s7p   i7p   50
RS7N    s7n   i7n   50
BS8P    s8p   0     V={vcc-0.15}+0.125*v(bits8)
BS8N    s8n   0     V={vcc-0.15}-0.125*v(bits8)
RS8P    s8p   i8p   50
RS8N    s8n   i8n   50

* ------------------------------------------------------------------------------
* Converters
* ------------------------------------------------------------------------------
XCKC    cp    cn    ck1   vcc vdd vss cml2cmos
XC0     i0p   i0n   d0    vcc vdd vss cml2cmos
XC1     i1p   i1n   d1    vcc vdd vss cml2cmos
XC2     i2p   i2n   d2    vcc vdd vss cml2cmos
XC3     i3p   i3n   d3    vcc vdd vss cml2cmos
XC4     i4p   i4n   d4    vcc vdd vss cml2cmos
XC5     i5p   i5n   d5    vcc vdd vss cml2cmos
XC6     i6p   i6n   d6    vcc vdd vss cml2cmos
XC7     i7p   i7n   d7    vcc vdd vss cml2cmos
XC8     i8p   i8n   d8    vcc vdd vss cml2cmos

* ------------------------------------------------------------------------------
* First stage, 1.25 Gb/s to 625 Mb/s
* ------------------------------------------------------------------------------
* x1 holds the divider, and the other lanes hang on its ckout (ck2).
X1      d0    ck1   rst   a00   a01   ck2   vdd vss cmos12
X1S1    d1    ck1   ck2   a10   a11   vdd vss cmos12_slice
X1S2    d2    ck1   ck2   a20   a21   vdd vss cmos12_slice
X1S3    d3    ck1   ck2   a30   a31   vdd vss cmos12_slice
X1S4    d4    ck1   ck2   a40   a41   vdd vss cmos12_slice
X1S5    d5    ck1   ck2   a50   a51   vdd vss cmos12_slice
X1S6    d6    ck1   ck2   a60   a61   vdd vss cmos12_slice
X1S7    d7    ck1   ck2   a70   a71   vdd vss cmos12_slice
X1S8    d8    ck1   ck2   a80   a81   vdd vss cmos12_slice

* ------------------------------------------------------------------------------
* Second stage, 625 Mb/s to 312.5 Mb/s
* ------------------------------------------------------------------------------
* Output rK_S is lane K of c125 cycle S in the word, cycle 0 the earliest.
X2      a00   ck2   rst   r0_0  r0_2  ck3   vdd vss cmos12
X2S01   a01   ck2   ck3   r0_1  r0_3  vdd vss cmos12_slice
X2S10   a10   ck2   ck3   r1_0  r1_2  vdd vss cmos12_slice
X2S11   a11   ck2   ck3   r1_1  r1_3  vdd vss cmos12_slice
X2S20   a20   ck2   ck3   r2_0  r2_2  vdd vss cmos12_slice
X2S21   a21   ck2   ck3   r2_1  r2_3  vdd vss cmos12_slice
X2S30   a30   ck2   ck3   r3_0  r3_2  vdd vss cmos12_slice
X2S31   a31   ck2   ck3   r3_1  r3_3  vdd vss cmos12_slice
X2S40   a40   ck2   ck3   r4_0  r4_2  vdd vss cmos12_slice
X2S41   a41   ck2   ck3   r4_1  r4_3  vdd vss cmos12_slice
X2S50   a50   ck2   ck3   r5_0  r5_2  vdd vss cmos12_slice
X2S51   a51   ck2   ck3   r5_1  r5_3  vdd vss cmos12_slice
X2S60   a60   ck2   ck3   r6_0  r6_2  vdd vss cmos12_slice
X2S61   a61   ck2   ck3   r6_1  r6_3  vdd vss cmos12_slice
X2S70   a70   ck2   ck3   r7_0  r7_2  vdd vss cmos12_slice
X2S71   a71   ck2   ck3   r7_1  r7_3  vdd vss cmos12_slice
X2S80   a80   ck2   ck3   r8_0  r8_2  vdd vss cmos12_slice
X2S81   a81   ck2   ck3   r8_1  r8_3  vdd vss cmos12_slice

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* converter inputs
XCWI0P  i0p   vss   cparasitic c=10f
XCWI0N  i0n   vss   cparasitic c=10f
XCWI1P  i1p   vss   cparasitic c=10f
XCWI1N  i1n   vss   cparasitic c=10f
XCWI2P  i2p   vss   cparasitic c=10f
XCWI2N  i2n   vss   cparasitic c=10f
XCWI3P  i3p   vss   cparasitic c=10f
XCWI3N  i3n   vss   cparasitic c=10f
XCWI4P  i4p   vss   cparasitic c=10f
XCWI4N  i4n   vss   cparasitic c=10f
XCWI5P  i5p   vss   cparasitic c=10f
XCWI5N  i5n   vss   cparasitic c=10f
XCWI6P  i6p   vss   cparasitic c=10f
XCWI6N  i6n   vss   cparasitic c=10f
XCWI7P  i7p   vss   cparasitic c=10f
XCWI7N  i7n   vss   cparasitic c=10f
XCWI8P  i8p   vss   cparasitic c=10f
XCWI8N  i8n   vss   cparasitic c=10f
XCWCP   cp    vss   cparasitic c=10f
XCWCN   cn    vss   cparasitic c=10f
* converter outputs
XCWD0   d0    vss   cparasitic c=5f
XCWD1   d1    vss   cparasitic c=5f
XCWD2   d2    vss   cparasitic c=5f
XCWD3   d3    vss   cparasitic c=5f
XCWD4   d4    vss   cparasitic c=5f
XCWD5   d5    vss   cparasitic c=5f
XCWD6   d6    vss   cparasitic c=5f
XCWD7   d7    vss   cparasitic c=5f
XCWD8   d8    vss   cparasitic c=5f
* first stage outputs
XCWA00  a00   vss   cparasitic c=5f
XCWA01  a01   vss   cparasitic c=5f
XCWA10  a10   vss   cparasitic c=5f
XCWA11  a11   vss   cparasitic c=5f
XCWA20  a20   vss   cparasitic c=5f
XCWA21  a21   vss   cparasitic c=5f
XCWA30  a30   vss   cparasitic c=5f
XCWA31  a31   vss   cparasitic c=5f
XCWA40  a40   vss   cparasitic c=5f
XCWA41  a41   vss   cparasitic c=5f
XCWA50  a50   vss   cparasitic c=5f
XCWA51  a51   vss   cparasitic c=5f
XCWA60  a60   vss   cparasitic c=5f
XCWA61  a61   vss   cparasitic c=5f
XCWA70  a70   vss   cparasitic c=5f
XCWA71  a71   vss   cparasitic c=5f
XCWA80  a80   vss   cparasitic c=5f
XCWA81  a81   vss   cparasitic c=5f
* clock spines across nine and eighteen lanes
XCWCK1  ck1   vss   cparasitic c=30f
XCWCK2  ck2   vss   cparasitic c=60f
XCWCK3  ck3   vss   cparasitic c=60f

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
* Each output sees a wire to the logic and one gate.
XCWLR00  r0_0  vss   cparasitic c=10f
XMLNR00  lr0_0  r0_0  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR00  lr0_0  r0_0  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR01  r0_1  vss   cparasitic c=10f
XMLNR01  lr0_1  r0_1  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR01  lr0_1  r0_1  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR02  r0_2  vss   cparasitic c=10f
XMLNR02  lr0_2  r0_2  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR02  lr0_2  r0_2  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR03  r0_3  vss   cparasitic c=10f
XMLNR03  lr0_3  r0_3  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR03  lr0_3  r0_3  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR10  r1_0  vss   cparasitic c=10f
XMLNR10  lr1_0  r1_0  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR10  lr1_0  r1_0  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR11  r1_1  vss   cparasitic c=10f
XMLNR11  lr1_1  r1_1  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR11  lr1_1  r1_1  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR12  r1_2  vss   cparasitic c=10f
XMLNR12  lr1_2  r1_2  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR12  lr1_2  r1_2  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR13  r1_3  vss   cparasitic c=10f
XMLNR13  lr1_3  r1_3  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR13  lr1_3  r1_3  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR20  r2_0  vss   cparasitic c=10f
XMLNR20  lr2_0  r2_0  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR20  lr2_0  r2_0  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR21  r2_1  vss   cparasitic c=10f
XMLNR21  lr2_1  r2_1  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR21  lr2_1  r2_1  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR22  r2_2  vss   cparasitic c=10f
XMLNR22  lr2_2  r2_2  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR22  lr2_2  r2_2  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR23  r2_3  vss   cparasitic c=10f
XMLNR23  lr2_3  r2_3  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR23  lr2_3  r2_3  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR30  r3_0  vss   cparasitic c=10f
XMLNR30  lr3_0  r3_0  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR30  lr3_0  r3_0  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR31  r3_1  vss   cparasitic c=10f
XMLNR31  lr3_1  r3_1  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR31  lr3_1  r3_1  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR32  r3_2  vss   cparasitic c=10f
XMLNR32  lr3_2  r3_2  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR32  lr3_2  r3_2  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR33  r3_3  vss   cparasitic c=10f
XMLNR33  lr3_3  r3_3  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR33  lr3_3  r3_3  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR40  r4_0  vss   cparasitic c=10f
XMLNR40  lr4_0  r4_0  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR40  lr4_0  r4_0  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR41  r4_1  vss   cparasitic c=10f
XMLNR41  lr4_1  r4_1  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR41  lr4_1  r4_1  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR42  r4_2  vss   cparasitic c=10f
XMLNR42  lr4_2  r4_2  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR42  lr4_2  r4_2  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR43  r4_3  vss   cparasitic c=10f
XMLNR43  lr4_3  r4_3  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR43  lr4_3  r4_3  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR50  r5_0  vss   cparasitic c=10f
XMLNR50  lr5_0  r5_0  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR50  lr5_0  r5_0  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR51  r5_1  vss   cparasitic c=10f
XMLNR51  lr5_1  r5_1  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR51  lr5_1  r5_1  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR52  r5_2  vss   cparasitic c=10f
XMLNR52  lr5_2  r5_2  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR52  lr5_2  r5_2  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR53  r5_3  vss   cparasitic c=10f
XMLNR53  lr5_3  r5_3  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR53  lr5_3  r5_3  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR60  r6_0  vss   cparasitic c=10f
XMLNR60  lr6_0  r6_0  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR60  lr6_0  r6_0  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR61  r6_1  vss   cparasitic c=10f
XMLNR61  lr6_1  r6_1  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR61  lr6_1  r6_1  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR62  r6_2  vss   cparasitic c=10f
XMLNR62  lr6_2  r6_2  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR62  lr6_2  r6_2  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR63  r6_3  vss   cparasitic c=10f
XMLNR63  lr6_3  r6_3  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR63  lr6_3  r6_3  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR70  r7_0  vss   cparasitic c=10f
XMLNR70  lr7_0  r7_0  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR70  lr7_0  r7_0  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR71  r7_1  vss   cparasitic c=10f
XMLNR71  lr7_1  r7_1  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR71  lr7_1  r7_1  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR72  r7_2  vss   cparasitic c=10f
XMLNR72  lr7_2  r7_2  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR72  lr7_2  r7_2  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR73  r7_3  vss   cparasitic c=10f
XMLNR73  lr7_3  r7_3  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR73  lr7_3  r7_3  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR80  r8_0  vss   cparasitic c=10f
XMLNR80  lr8_0  r8_0  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR80  lr8_0  r8_0  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR81  r8_1  vss   cparasitic c=10f
XMLNR81  lr8_1  r8_1  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR81  lr8_1  r8_1  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR82  r8_2  vss   cparasitic c=10f
XMLNR82  lr8_2  r8_2  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR82  lr8_2  r8_2  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XCWLR83  r8_3  vss   cparasitic c=10f
XMLNR83  lr8_3  r8_3  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPR83  lr8_3  r8_3  vddl vddl sg13_lv_pmos w=1u   l=0.13u
XMLNCK3  lck3   ck3   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMLPCK3  lck3   ck3   vddl vddl sg13_lv_pmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
* One transient a divider phase, each ending 12 ns after the release, which
* holds the first word and two checked words at every corner.
* demux_cmos_post.py reads the four files.
* KLU took 13% less CPU than Sparse here, with the same crossings.
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach phase 0 1 2 3
  alterparam phase = $phase
  reset
  let stop = 0.45e-9 + $phase*0.8e-9 + 12e-9
  tran 2p $&stop 0 25p
  let cin = v(cp)-v(cn)
  let din0 = v(i0p)-v(i0n)
  let din1 = v(i1p)-v(i1n)
  let din2 = v(i2p)-v(i2n)
  let din3 = v(i3p)-v(i3n)
  let din4 = v(i4p)-v(i4n)
  let din5 = v(i5p)-v(i5n)
  let din6 = v(i6p)-v(i6n)
  let din7 = v(i7p)-v(i7n)
  let din8 = v(i8p)-v(i8n)
  let ivdd = -i(vdd)
  let ivcc = -i(vcc)
  let supply = v(vdd)
  let vccsupply = v(vcc)
  let ck = v(ck3)
  wrdata demux_cmos_{$phase}.txt cin din0 din1 din2 din3 din4 din5 din6 din7 din8 ck
+ v(r0_0) v(r0_1) v(r0_2) v(r0_3)
+ v(r1_0) v(r1_1) v(r1_2) v(r1_3)
+ v(r2_0) v(r2_1) v(r2_2) v(r2_3)
+ v(r3_0) v(r3_1) v(r3_2) v(r3_3)
+ v(r4_0) v(r4_1) v(r4_2) v(r4_3)
+ v(r5_0) v(r5_1) v(r5_2) v(r5_3)
+ v(r6_0) v(r6_1) v(r6_2) v(r6_3)
+ v(r7_0) v(r7_1) v(r7_2) v(r7_3)
+ v(r8_0) v(r8_1) v(r8_2) v(r8_3)
+ ivdd ivcc supply vccsupply
end
.endc

.end
