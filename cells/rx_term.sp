* ==============================================================================
* rx_term.sp: input pads, ESD and 100 ohm termination
* ==============================================================================

.subckt rx_term padp padn vterm vcc vdd vss

* ------------------------------------------------------------------------------
* Pads and ESD
* ------------------------------------------------------------------------------
* The kit bondpad model is empty, so the pad metal is an explicit load. With
* the two ESD diodes (about 46 fF at 1.8 V) each pad carries about 200 fF.

XCWPADP padp vss cparasitic c=150f               ; pad metal and route
XCWPADN padn vss cparasitic c=150f
XDVCCP  vcc  padp vss diodevdd_2kv
XDVSSP  vcc  padp vss diodevss_2kv
XDVCCN  vcc  padn vss diodevdd_2kv
XDVSSN  vcc  padn vss diodevss_2kv

* ------------------------------------------------------------------------------
* Termination
* ------------------------------------------------------------------------------

XRTERMP padp vterm vss rppd w=10u l=1.7u         ; 50 ohm, wide for current and matching
XRTERMN padn vterm vss rppd w=10u l=1.7u

* ------------------------------------------------------------------------------
* Centre-tap bias
* ------------------------------------------------------------------------------
* A plain divider sets vterm at 0.72 vcc (vcc - 0.7 V at 2.5 V). An npn13G2
* follower from vcc cannot reach vcc - 0.7 V, since its base would sit above
* vcc. The inputs are AC coupled and draw only base current here, so the
* divider resistance is harmless and the capacitor holds the common mode.

XRTOP   vcc   vterm vss rppd     w=1u  l=5.2u    ; 1.4 kohm, 0.5 mA
XRBOT   vterm vss   vss rppd     w=1u  l=13.7u   ; 3.6 kohm
XCTERM  vterm vss       cap_cmim w=36u l=36u     ; 2 pF common-mode return

.ends rx_term
