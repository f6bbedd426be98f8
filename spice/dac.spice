* ----------------------------------------------------------------------
* dac.spice            Three-unit switched-resistor feedback DAC
* ----------------------------------------------------------------------
* A high bit pulls current out of OUTP (far end of its P resistor at
* VREFN) and pushes it into OUTN, which is negative feedback around the
* non-inverting integrators. The switches sit at the reference side, so
* each sees a fixed 0.35 V or 0.85 V source. rw and rl set the unit
* resistor: DAC1 2 x 230.5 um (30 k), DAC2 0.5 x 147 um (76 k). The extra
* 0.5 um of DAC1 centres the unit with its switches on three input
* resistors over the corners.
*
* Each bit enters through a small receiver whose threshold sits near
* 0.45 DVDD, where the decoder flip-flop's output arrives about equally
* late per fF of wire whether it rises or falls. The rise-fall skew at
* the switches then hardly follows the routed load. Stage A is sized to
* take out the flip-flop's own skew, which does not depend on the wire
* but does move over the corners. A skew between rising and falling bits
* is intersymbol interference, which the loop does not shape.

.subckt dac B0 B1 B2 OUTP OUTN VREFP VREFN DVDD DVSS AVSS rw=2e-6 rl=230.5e-6

* ---- Reference decoupling beside the switches ------------------------
XCDP  VREFP AVSS cap_cmim w=36.5e-6 l=36.5e-6  $ 2 pF, holds VREFP through a switching edge behind the 1 ohm bench source
XCDN  VREFN AVSS cap_cmim w=36.5e-6 l=36.5e-6

* ---- Switch well bias ------------------------------------------------
* The PMOS switch wells follow the higher of VREFP and DVDD, so no source
* junction on VREFP conducts while DVDD is low or ramping.
XPW1  WELL DVDD  VREFP WELL sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XPW2  WELL VREFP DVDD  WELL sg13_lv_pmos w=1e-6 l=0.13e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XCW   WELL AVSS cap_cmim w=11.5e-6 l=11.5e-6  $ 0.2 pF, steadies the well against the switch drains

* ---- Unit 0 ------------------------------------------------------------
XN0R  B0R  B0   DVSS  DVSS sg13_lv_nmos w=2e-6    l=0.13e-6 as=0.68e-12  ad=0.68e-12  ps=4.68e-6 pd=4.68e-6  $ receiver, N twice P for the 0.45 DVDD threshold
XP0R  B0R  B0   DVDD  DVDD sg13_lv_pmos w=1.1e-6  l=0.13e-6 as=0.374e-12 ad=0.374e-12 ps=2.88e-6 pd=2.88e-6
XN0A  B0D  B0R  DVSS  DVSS sg13_lv_nmos w=2.74e-6 l=0.13e-6 as=0.932e-12 ad=0.932e-12 ps=6.16e-6 pd=6.16e-6  $ stage A, P near N delays a rising bit by the flip-flop's lead
XP0A  B0D  B0R  DVDD  DVDD sg13_lv_pmos w=2.94e-6 l=0.13e-6 as=1e-12    ad=1e-12    ps=6.56e-6 pd=6.56e-6
XN0B  B0B  B0D  DVSS  DVSS sg13_lv_nmos w=2e-6    l=0.13e-6 as=0.68e-12  ad=0.68e-12  ps=4.68e-6 pd=4.68e-6  $ stage B, P and N sides one gate apart
XP0B  B0B  B0D  DVDD  DVDD sg13_lv_pmos w=4e-6    l=0.13e-6 ng=2 as=0.88e-12 ad=0.68e-12 ps=6.16e-6 pd=4.68e-6
XS0NP SWP0 B0D  VREFN AVSS sg13_lv_nmos w=16e-6 l=0.13e-6 ng=8  as=1.76e-12 ad=1.76e-12 ps=15.04e-6 pd=15.04e-6   $ with its PMOS 80 to 190 ohm over the corners, 0.3 to 0.6 % of the unit
XS0PP SWP0 B0D  VREFP WELL sg13_lv_pmos w=32e-6 l=0.13e-6 ng=16 as=3.52e-12 ad=3.52e-12 ps=30.08e-6 pd=30.08e-6  $ PMOS mobility, matched to the NMOS
XS0NN SWN0 B0B  VREFN AVSS sg13_lv_nmos w=16e-6 l=0.13e-6 ng=8  as=1.76e-12 ad=1.76e-12 ps=15.04e-6 pd=15.04e-6
XS0PN SWN0 B0B  VREFP WELL sg13_lv_pmos w=32e-6 l=0.13e-6 ng=16 as=3.52e-12 ad=3.52e-12 ps=30.08e-6 pd=30.08e-6
XR0P  SWP0 OUTP AVSS rppd w={rw} l={rl}  $ separate instances, each its own mismatch draw
XR0N  SWN0 OUTN AVSS rppd w={rw} l={rl}

* ---- Unit 1 ------------------------------------------------------------
XN1R  B1R  B1   DVSS  DVSS sg13_lv_nmos w=2e-6    l=0.13e-6 as=0.68e-12  ad=0.68e-12  ps=4.68e-6 pd=4.68e-6
XP1R  B1R  B1   DVDD  DVDD sg13_lv_pmos w=1.1e-6  l=0.13e-6 as=0.374e-12 ad=0.374e-12 ps=2.88e-6 pd=2.88e-6
XN1A  B1D  B1R  DVSS  DVSS sg13_lv_nmos w=2.74e-6 l=0.13e-6 as=0.932e-12 ad=0.932e-12 ps=6.16e-6 pd=6.16e-6
XP1A  B1D  B1R  DVDD  DVDD sg13_lv_pmos w=2.94e-6 l=0.13e-6 as=1e-12    ad=1e-12    ps=6.56e-6 pd=6.56e-6
XN1B  B1B  B1D  DVSS  DVSS sg13_lv_nmos w=2e-6    l=0.13e-6 as=0.68e-12  ad=0.68e-12  ps=4.68e-6 pd=4.68e-6
XP1B  B1B  B1D  DVDD  DVDD sg13_lv_pmos w=4e-6    l=0.13e-6 ng=2 as=0.88e-12 ad=0.68e-12 ps=6.16e-6 pd=4.68e-6
XS1NP SWP1 B1D  VREFN AVSS sg13_lv_nmos w=16e-6 l=0.13e-6 ng=8  as=1.76e-12 ad=1.76e-12 ps=15.04e-6 pd=15.04e-6
XS1PP SWP1 B1D  VREFP WELL sg13_lv_pmos w=32e-6 l=0.13e-6 ng=16 as=3.52e-12 ad=3.52e-12 ps=30.08e-6 pd=30.08e-6
XS1NN SWN1 B1B  VREFN AVSS sg13_lv_nmos w=16e-6 l=0.13e-6 ng=8  as=1.76e-12 ad=1.76e-12 ps=15.04e-6 pd=15.04e-6
XS1PN SWN1 B1B  VREFP WELL sg13_lv_pmos w=32e-6 l=0.13e-6 ng=16 as=3.52e-12 ad=3.52e-12 ps=30.08e-6 pd=30.08e-6
XR1P  SWP1 OUTP AVSS rppd w={rw} l={rl}
XR1N  SWN1 OUTN AVSS rppd w={rw} l={rl}

* ---- Unit 2 ------------------------------------------------------------
XN2R  B2R  B2   DVSS  DVSS sg13_lv_nmos w=2e-6    l=0.13e-6 as=0.68e-12  ad=0.68e-12  ps=4.68e-6 pd=4.68e-6
XP2R  B2R  B2   DVDD  DVDD sg13_lv_pmos w=1.1e-6  l=0.13e-6 as=0.374e-12 ad=0.374e-12 ps=2.88e-6 pd=2.88e-6
XN2A  B2D  B2R  DVSS  DVSS sg13_lv_nmos w=2.74e-6 l=0.13e-6 as=0.932e-12 ad=0.932e-12 ps=6.16e-6 pd=6.16e-6
XP2A  B2D  B2R  DVDD  DVDD sg13_lv_pmos w=2.94e-6 l=0.13e-6 as=1e-12    ad=1e-12    ps=6.56e-6 pd=6.56e-6
XN2B  B2B  B2D  DVSS  DVSS sg13_lv_nmos w=2e-6    l=0.13e-6 as=0.68e-12  ad=0.68e-12  ps=4.68e-6 pd=4.68e-6
XP2B  B2B  B2D  DVDD  DVDD sg13_lv_pmos w=4e-6    l=0.13e-6 ng=2 as=0.88e-12 ad=0.68e-12 ps=6.16e-6 pd=4.68e-6
XS2NP SWP2 B2D  VREFN AVSS sg13_lv_nmos w=16e-6 l=0.13e-6 ng=8  as=1.76e-12 ad=1.76e-12 ps=15.04e-6 pd=15.04e-6
XS2PP SWP2 B2D  VREFP WELL sg13_lv_pmos w=32e-6 l=0.13e-6 ng=16 as=3.52e-12 ad=3.52e-12 ps=30.08e-6 pd=30.08e-6
XS2NN SWN2 B2B  VREFN AVSS sg13_lv_nmos w=16e-6 l=0.13e-6 ng=8  as=1.76e-12 ad=1.76e-12 ps=15.04e-6 pd=15.04e-6
XS2PN SWN2 B2B  VREFP WELL sg13_lv_pmos w=32e-6 l=0.13e-6 ng=16 as=3.52e-12 ad=3.52e-12 ps=30.08e-6 pd=30.08e-6
XR2P  SWP2 OUTP AVSS rppd w={rw} l={rl}
XR2N  SWN2 OUTN AVSS rppd w={rw} l={rl}

.ends dac
