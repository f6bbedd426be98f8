* ----------------------------------------------------------------------
* loop_filter.spice    Integrator resistors and capacitors
* ----------------------------------------------------------------------
* The OTAs sit between S1x/O1x and S2x/O2x. Polarities make both
* integrators non-inverting differentially: O1P-O1N follows VINP-VINN.
*
* While RST_N is low a transmission gate shorts each integrating
* capacitor, so each OTA rests in unity feedback at VCM whatever the
* input and the reset code 3 of the DACs, and after any length of reset
* the loop starts near rest instead of from two railed integrators.
* Its current, input plus DAC at most 50 uA a side, flows in the gate.

.subckt loop_filter VINP VINN S1P S1N O1P O1N S2P S2N O2P O2N RST_N AVDD AVSS DVDD DVSS

* input resistors
XRINP  VINP S1P AVSS rppd w=2e-6   l=77e-6     $ 10.0 k, sets full scale with DAC1 (3 x 30 k)
XRINN  VINN S1N AVSS rppd w=2e-6   l=77e-6

* first integrating capacitors
XC1P   O1N  S1P      cap_cmim w=31.5e-6 l=31.5e-6  $ 1.49 pF, Rin*C1 = 3 Ts, INT1 swing about +-0.2 V per side
XC1N   O1P  S1N      cap_cmim w=31.5e-6 l=31.5e-6

* second integrator input
XR12P  O1P  S2P AVSS rppd w=1e-6   l=76e-6     $ 19.8 k, R12*C2 = 1.98 Ts for k1 = 0.45/Ts^2
XR12N  O1N  S2N AVSS rppd w=1e-6   l=76e-6

* second integrating capacitors
XC2P   O2N  S2P      cap_cmim w=18.2e-6 l=18.2e-6  $ 0.50 pF, with the 76 k DAC2 units k2 = 1.05/Ts
XC2N   O2P  S2N      cap_cmim w=18.2e-6 l=18.2e-6

* resonator, INT2 back to INT1 with inverted sign
XRGP   O2N  S1P AVSS rppd w=0.5e-6 l=821e-6    $ 422 k, g = 0.004/Ts^2 puts the NTF zeros near 1.7 MHz
XRGN   O2P  S1N AVSS rppd w=0.5e-6 l=821e-6

* ---- Reset of both integrators ---------------------------------------
* Both ends of a gate sit at VCM, where NMOS and PMOS are weakest at
* slow, -20 C and 1.08 V: 7.3 k small-signal there, 0.6 k at 1.32 V
* (one gate alone at its DC operating point). At the 12.5 uA of a
* half-scale input that leaves under 0.1 V a side, inside the running
* swing of either integrator. Off, a gate leaks under 1 nA at fast and
* 85 C. Drains on the summing nodes, the smaller junction. The PMOS
* wells sit on AVDD, away from the logic supply.
XRR1   RST   RST_N DVSS  DVSS  sg13_lv_nmos w=1u  l=0.13u      as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ receiver, one small gate on the pin
XRR2   RST   RST_N DVDD  DVDD  sg13_lv_pmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XRB1   RSTB  RST   DVSS  DVSS  sg13_lv_nmos w=1u  l=0.13u      as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ complement for the PMOS gates; small, as the gates switch once a reset and their edges do not matter
XRB2   RSTB  RST   DVDD  DVDD  sg13_lv_pmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XT1PN  S1P   RST   O1N   AVSS  sg13_lv_nmos w=8u  l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   $ across C1P, 8u for the 7.3 k above, PMOS twice as wide for its lower mobility
XT1PP  S1P   RSTB  O1N   AVDD  sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XT1NN  S1N   RST   O1P   AVSS  sg13_lv_nmos w=8u  l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   $ across C1N
XT1NP  S1N   RSTB  O1P   AVDD  sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XT2PN  S2P   RST   O2N   AVSS  sg13_lv_nmos w=8u  l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   $ across C2P, same gate: DAC2 and INT1 feed about 15 uA
XT2PP  S2P   RSTB  O2N   AVDD  sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XT2NN  S2N   RST   O2P   AVSS  sg13_lv_nmos w=8u  l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   $ across C2N
XT2NP  S2N   RSTB  O2P   AVDD  sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

.ends loop_filter
