* ----------------------------------------------------------------------
* dac.spice            Three-unit switched-resistor feedback DAC
* ----------------------------------------------------------------------
* A high bit pulls current out of OUTP (far end of its P resistor at
* VREFN) and pushes it into OUTN, which is negative feedback around the
* non-inverting integrators. The switches sit at the reference side, so
* each sees a fixed 0.35 V or 0.85 V source. rw and rl set the unit
* resistor: DAC1 2 x 230 um (30 k), DAC2 0.5 x 147 um (76 k).

.subckt dac B0 B1 B2 OUTP OUTN VREFP VREFN DVDD DVSS AVSS rw=2e-6 rl=230e-6

* reference decoupling beside the switches
XCDP  VREFP AVSS cap_cmim w=36.5e-6 l=36.5e-6  $ 2 pF, holds VREFP through a switching edge behind the 1 ohm bench source
XCDN  VREFN AVSS cap_cmim w=36.5e-6 l=36.5e-6

* unit 0
* The first inverter's PMOS is narrower than the usual 2:1, to cancel the
* slower rise of the decoder's flip-flop output. Unequal charge for a
* rising and a falling bit is intersymbol interference, which the loop
* does not shape.
XN0A  B0B B0  DVSS  DVSS sg13_lv_nmos w=1e-6  l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6  $ drives 24 um of switch gate
XP0A  B0B B0  DVDD  DVDD sg13_lv_pmos w=1.65e-6 l=0.13e-6 as=0.56e-12 ad=0.56e-12 ps=3.98e-6 pd=3.98e-6  $ rising and falling bit within 0.07 fC at every corner
XN0B  B0D B0B DVSS  DVSS sg13_lv_nmos w=1e-6  l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6  $ second stage, P and N sides one gate apart
XP0B  B0D B0B DVDD  DVDD sg13_lv_pmos w=2e-6  l=0.13e-6 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XS0NP SWP0 B0D VREFN AVSS sg13_lv_nmos w=8e-6  l=0.13e-6 ng=4 as=0.88e-12 ad=0.88e-12 ps=7.52e-6 pd=7.52e-6   $ about 150 ohm at Vgs 0.73 V, 0.5 % of the 30 k unit
XS0PP SWP0 B0D VREFP DVDD sg13_lv_pmos w=16e-6 l=0.13e-6 ng=8 as=1.76e-12 ad=1.76e-12 ps=15.04e-6 pd=15.04e-6 $ PMOS mobility, matched to the NMOS
XS0NN SWN0 B0B VREFN AVSS sg13_lv_nmos w=8e-6  l=0.13e-6 ng=4 as=0.88e-12 ad=0.88e-12 ps=7.52e-6 pd=7.52e-6
XS0PN SWN0 B0B VREFP DVDD sg13_lv_pmos w=16e-6 l=0.13e-6 ng=8 as=1.76e-12 ad=1.76e-12 ps=15.04e-6 pd=15.04e-6
XR0P  SWP0 OUTP AVSS rppd w={rw} l={rl}  $ separate instances, each its own mismatch draw
XR0N  SWN0 OUTN AVSS rppd w={rw} l={rl}

* unit 1
XN1A  B1B B1  DVSS  DVSS sg13_lv_nmos w=1e-6  l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XP1A  B1B B1  DVDD  DVDD sg13_lv_pmos w=1.65e-6 l=0.13e-6 as=0.56e-12 ad=0.56e-12 ps=3.98e-6 pd=3.98e-6
XN1B  B1D B1B DVSS  DVSS sg13_lv_nmos w=1e-6  l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XP1B  B1D B1B DVDD  DVDD sg13_lv_pmos w=2e-6  l=0.13e-6 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XS1NP SWP1 B1D VREFN AVSS sg13_lv_nmos w=8e-6  l=0.13e-6 ng=4 as=0.88e-12 ad=0.88e-12 ps=7.52e-6 pd=7.52e-6
XS1PP SWP1 B1D VREFP DVDD sg13_lv_pmos w=16e-6 l=0.13e-6 ng=8 as=1.76e-12 ad=1.76e-12 ps=15.04e-6 pd=15.04e-6
XS1NN SWN1 B1B VREFN AVSS sg13_lv_nmos w=8e-6  l=0.13e-6 ng=4 as=0.88e-12 ad=0.88e-12 ps=7.52e-6 pd=7.52e-6
XS1PN SWN1 B1B VREFP DVDD sg13_lv_pmos w=16e-6 l=0.13e-6 ng=8 as=1.76e-12 ad=1.76e-12 ps=15.04e-6 pd=15.04e-6
XR1P  SWP1 OUTP AVSS rppd w={rw} l={rl}
XR1N  SWN1 OUTN AVSS rppd w={rw} l={rl}

* unit 2
XN2A  B2B B2  DVSS  DVSS sg13_lv_nmos w=1e-6  l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XP2A  B2B B2  DVDD  DVDD sg13_lv_pmos w=1.65e-6 l=0.13e-6 as=0.56e-12 ad=0.56e-12 ps=3.98e-6 pd=3.98e-6
XN2B  B2D B2B DVSS  DVSS sg13_lv_nmos w=1e-6  l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XP2B  B2D B2B DVDD  DVDD sg13_lv_pmos w=2e-6  l=0.13e-6 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
XS2NP SWP2 B2D VREFN AVSS sg13_lv_nmos w=8e-6  l=0.13e-6 ng=4 as=0.88e-12 ad=0.88e-12 ps=7.52e-6 pd=7.52e-6
XS2PP SWP2 B2D VREFP DVDD sg13_lv_pmos w=16e-6 l=0.13e-6 ng=8 as=1.76e-12 ad=1.76e-12 ps=15.04e-6 pd=15.04e-6
XS2NN SWN2 B2B VREFN AVSS sg13_lv_nmos w=8e-6  l=0.13e-6 ng=4 as=0.88e-12 ad=0.88e-12 ps=7.52e-6 pd=7.52e-6
XS2PN SWN2 B2B VREFP DVDD sg13_lv_pmos w=16e-6 l=0.13e-6 ng=8 as=1.76e-12 ad=1.76e-12 ps=15.04e-6 pd=15.04e-6
XR2P  SWP2 OUTP AVSS rppd w={rw} l={rl}
XR2N  SWN2 OUTN AVSS rppd w={rw} l={rl}

.ends dac
