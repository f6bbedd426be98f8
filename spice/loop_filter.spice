* ----------------------------------------------------------------------
* loop_filter.spice    Integrator resistors and capacitors
* ----------------------------------------------------------------------
* The OTAs sit between S1x/O1x and S2x/O2x. Polarities make both
* integrators non-inverting differentially: O1P-O1N follows VINP-VINN.

.subckt loop_filter VINP VINN S1P S1N O1P O1N S2P S2N O2P O2N AVSS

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

.ends loop_filter
