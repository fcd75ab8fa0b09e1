* ==============================================================================
* inbuf.sp: degenerated CML input buffer
* ==============================================================================

.subckt inbuf inp inn outp outn iref vcasc vcc vdd vss

* ------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------
* All NMOS use one 2u/0.5u unit with m, because this model does not scale
* current with width exactly. The diode runs four units at 12.5 uA each, so
* the tails sit at low Vdsat. The pair tail has fewer units than its ratio
* because its Vds is 0.8 V against 0.41 V at the diode.

XMTREF  iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=4    ; 50 uA reference
XMTPAIR tail iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=210  ; 3.1 mA
XMTEFP  efp  iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=120  ; 1.35 mA, the load adds 0.15 mA
XMTEFN  efn  iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=120

* ------------------------------------------------------------------------------
* Degenerated pair
* ------------------------------------------------------------------------------
* The emitter resistors go to a common tail rather than across the emitters.
* Their 0.1 V drop keeps the tail below 0.9 V at the fast corner, so the tail
* needs no cascode. A cascode at vcasc would forward-bias its own
* base-collector junction by about 0.4 V at the cold corner.

XQINP   colp inp emp vss npn13G2 Nx=1                   ; 1.5 mA, near peak fT
XQINN   coln inn emn vss npn13G2 Nx=1
XREP    emp  tail vss rppd w=4u l=0.7u                  ; 63 ohm, gain 1.1 and linear to 400 mVppd
XREN    emn  tail vss rppd w=4u l=0.7u 
XRLP    vcc  colp vss rppd w=4u l=1.75u                 ; 131 ohm, output common mode near 1.4 V
XRLN    vcc  coln vss rppd w=4u l=1.75u
XCWCOLP colp vss cparasitic c=10f                       ; route to the follower
XCWCOLN coln vss cparasitic c=10f

* ------------------------------------------------------------------------------
* Output followers
* ------------------------------------------------------------------------------
* The follower outputs reach 1.51 V at the fast corner, so their tails are
* cascoded at vcasc.

XQEFP   vcc  coln outp vss npn13G2 Nx=1                 ; 1.5 mA into 40 fF
XQEFN   vcc  colp outn vss npn13G2 Nx=1
XQCASP  outp vcasc efp vss npn13G2 Nx=2                 ; 0.75 mA per emitter, Vbe matches vcasc
XQCASN  outn vcasc efn vss npn13G2 Nx=2
XCWOUTP outp vss cparasitic c=15f                       ; route to the equaliser
XCWOUTN outn vss cparasitic c=15f

.ends inbuf
