* ----------------------------------------------------------------------
* ctdsm.spice          Modulator top level
* ----------------------------------------------------------------------

.subckt ctdsm VINP VINN VREFP VREFN VCM CLK RST_N DOUT1 DOUT0 AVDD AVSS DVDD DVSS

* bias and loop filter
XBIAS  IBOTA1 IBOTA2 AVDD AVSS                          bias
XFILT  VINP VINN S1P S1N O1P O1N S2P S2N O2P O2N RST_N AVDD AVSS DVDD DVSS loop_filter
XOTA1  S1P S1N O1P O1N VCM IBOTA1 AVDD AVSS             ota1
XOTA2  S2P S2N O2P O2N VCM IBOTA2 AVDD AVSS             ota2

* feedback DACs
XDAC1  DAC0 DAC1 DAC2 S1P S1N VREFP VREFN DVDD DVSS AVSS dac rw=2e-6   rl=230.5e-6
XDAC2  DAC0 DAC1 DAC2 S2P S2N VREFP VREFN DVDD DVSS AVSS dac rw=0.5e-6 rl=147e-6

* quantizer, clock and decoder
XQUANT O2P O2N CLKC VREFP VREFN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 SELB19 SELB20 SELB21 SELB22 SELB23
+ COMP0 COMP1 COMP2 AVDD AVSS quantizer
XCLK   CLK CLKC CLKB DVDD DVSS clock_buffer
XDEC   CLKB RST_N COMP0 COMP1 COMP2
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 SELB19 SELB20 SELB21 SELB22 SELB23
+ DAC0 DAC1 DAC2 DOUT0 DOUT1 DVDD DVSS decoder

* supply decoupling
* Half of each decoupling sits behind about 11 ohm, near the 10 ohm
* characteristic impedance of the bond wires against 40 pF, so the
* package resonance near 400 MHz, the second clock harmonic, is damped.
XCAV1  AVDD  AVSS cap_cmim w=115e-6 l=115e-6              $ 20 pF, comparator and OTA current pulses
XCAV2  AVDDD AVSS cap_cmim w=115e-6 l=115e-6              $ 20 pF, damped half
XRAV   AVDD  AVDDD AVSS rppd w=80e-6 l=3.1e-6             $ 11 ohm at typ
XCDV1  DVDD  DVSS cap_cmim w=115e-6 l=115e-6              $ 20 pF, about 2 pC a clock cycle for decoder and DAC drivers
XCDV2  DVDDD DVSS cap_cmim w=115e-6 l=115e-6              $ 20 pF, damped half
XRDV   DVDD  DVDDD DVSS rppd w=80e-6 l=3.1e-6             $ 11 ohm at typ

* estimated wire loads
CW_S1P   S1P   AVSS 15f
CW_S1N   S1N   AVSS 15f
CW_O1P   O1P   AVSS 20f
CW_O1N   O1N   AVSS 20f
CW_S2P   S2P   AVSS 15f
CW_S2N   S2N   AVSS 15f
CW_O2P   O2P   AVSS 25f
CW_O2N   O2N   AVSS 25f
CW_CLKC  CLKC  DVSS 30f
CW_CLKB  CLKB  DVSS 30f
CW_DAC0  DAC0  DVSS 40f
CW_DAC1  DAC1  DVSS 40f
CW_DAC2  DAC2  DVSS 40f
CW_COMP0 COMP0 DVSS 10f
CW_COMP1 COMP1 DVSS 10f
CW_COMP2 COMP2 DVSS 10f
CW_SEL0   SEL0   DVSS 10f
CW_SEL1   SEL1   DVSS 10f
CW_SEL2   SEL2   DVSS 10f
CW_SEL3   SEL3   DVSS 10f
CW_SEL4   SEL4   DVSS 10f
CW_SEL5   SEL5   DVSS 10f
CW_SEL6   SEL6   DVSS 10f
CW_SEL7   SEL7   DVSS 10f
CW_SEL8   SEL8   DVSS 10f
CW_SEL9   SEL9   DVSS 10f
CW_SEL10  SEL10  DVSS 10f
CW_SEL11  SEL11  DVSS 10f
CW_SEL12  SEL12  DVSS 10f
CW_SEL13  SEL13  DVSS 10f
CW_SEL14  SEL14  DVSS 10f
CW_SEL15  SEL15  DVSS 10f
CW_SEL16  SEL16  DVSS 10f
CW_SEL17  SEL17  DVSS 10f
CW_SEL18  SEL18  DVSS 10f
CW_SEL19  SEL19  DVSS 10f
CW_SEL20  SEL20  DVSS 10f
CW_SEL21  SEL21  DVSS 10f
CW_SEL22  SEL22  DVSS 10f
CW_SEL23  SEL23  DVSS 10f
CW_SELB0  SELB0  DVSS 10f
CW_SELB1  SELB1  DVSS 10f
CW_SELB2  SELB2  DVSS 10f
CW_SELB3  SELB3  DVSS 10f
CW_SELB4  SELB4  DVSS 10f
CW_SELB5  SELB5  DVSS 10f
CW_SELB6  SELB6  DVSS 10f
CW_SELB7  SELB7  DVSS 10f
CW_SELB8  SELB8  DVSS 10f
CW_SELB9  SELB9  DVSS 10f
CW_SELB10 SELB10 DVSS 10f
CW_SELB11 SELB11 DVSS 10f
CW_SELB12 SELB12 DVSS 10f
CW_SELB13 SELB13 DVSS 10f
CW_SELB14 SELB14 DVSS 10f
CW_SELB15 SELB15 DVSS 10f
CW_SELB16 SELB16 DVSS 10f
CW_SELB17 SELB17 DVSS 10f
CW_SELB18 SELB18 DVSS 10f
CW_SELB19 SELB19 DVSS 10f
CW_SELB20 SELB20 DVSS 10f
CW_SELB21 SELB21 DVSS 10f
CW_SELB22 SELB22 DVSS 10f
CW_SELB23 SELB23 DVSS 10f

.ends ctdsm
