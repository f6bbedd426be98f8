* ----------------------------------------------------------------------
* ladder.spice         Reference ladder, 32 rppd units
* ----------------------------------------------------------------------
.subckt ladder VREFP VREFN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 AVSS

* ---- String, VREFN upwards -------------------------------------------
XR0  N1    VREFN AVSS rppd w=12e-6 l=2e-6  ; 49 ohm unit keeps the middle taps under 400 ohm
XR1  N2    N1    AVSS rppd w=12e-6 l=2e-6
XR2  N3    N2    AVSS rppd w=12e-6 l=2e-6
XR3  N4    N3    AVSS rppd w=12e-6 l=2e-6
XR4  N5    N4    AVSS rppd w=12e-6 l=2e-6
XR5  N6    N5    AVSS rppd w=12e-6 l=2e-6
XR6  N7    N6    AVSS rppd w=12e-6 l=2e-6
XR7  N8    N7    AVSS rppd w=12e-6 l=2e-6
XR8  TAP0  N8    AVSS rppd w=12e-6 l=2e-6
XR9  N10   TAP0  AVSS rppd w=12e-6 l=2e-6
XR10 TAP1  N10   AVSS rppd w=12e-6 l=2e-6
XR11 N12   TAP1  AVSS rppd w=12e-6 l=2e-6
XR12 TAP2  N12   AVSS rppd w=12e-6 l=2e-6
XR13 N14   TAP2  AVSS rppd w=12e-6 l=2e-6
XR14 TAP3  N14   AVSS rppd w=12e-6 l=2e-6
XR15 N16   TAP3  AVSS rppd w=12e-6 l=2e-6
XR16 TAP4  N16   AVSS rppd w=12e-6 l=2e-6
XR17 N18   TAP4  AVSS rppd w=12e-6 l=2e-6
XR18 TAP5  N18   AVSS rppd w=12e-6 l=2e-6
XR19 N20   TAP5  AVSS rppd w=12e-6 l=2e-6
XR20 TAP6  N20   AVSS rppd w=12e-6 l=2e-6
XR21 N22   TAP6  AVSS rppd w=12e-6 l=2e-6
XR22 TAP7  N22   AVSS rppd w=12e-6 l=2e-6
XR23 N24   TAP7  AVSS rppd w=12e-6 l=2e-6
XR24 N25   N24   AVSS rppd w=12e-6 l=2e-6
XR25 N26   N25   AVSS rppd w=12e-6 l=2e-6
XR26 N27   N26   AVSS rppd w=12e-6 l=2e-6
XR27 N28   N27   AVSS rppd w=12e-6 l=2e-6
XR28 N29   N28   AVSS rppd w=12e-6 l=2e-6
XR29 N30   N29   AVSS rppd w=12e-6 l=2e-6
XR30 N31   N30   AVSS rppd w=12e-6 l=2e-6
XR31 VREFP N31   AVSS rppd w=12e-6 l=2e-6

* ---- End dummies -----------------------------------------------------
* The drawn string ends in one dummy unit on each side, shorted to its
* end node, so they are kept here for LVS.
XRDUMN VREFN VREFN AVSS rppd w=12e-6 l=2e-6
XRDUMP VREFP VREFP AVSS rppd w=12e-6 l=2e-6

.ends ladder
