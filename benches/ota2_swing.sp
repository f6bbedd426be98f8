OTA2 gain against output swing
* ----------------------------------------------------------------------
* ota2_swing.sp        OTA2 DC gain over the output range
* ----------------------------------------------------------------------

* ---- Supplies and references -----------------------------------------
VAVDD   AVDD  0 {vdd}
VAVDDB  AVDDB 0 {vdd}
VAVSS   AVSS  0 0
VVCM    VCMS  0 0.6
RVCM    VCMS  VCM 50

* ---- Bias, second output unused --------------------------------------
XBIAS   IBIAS SPARE AVDDB AVSS bias
RSPARE  AVDDB SPARE 10k

* ---- Differential drive, 50 ohm per side ------------------------------
* The floating current source moves both inputs in antiphase about VCM.
IX      INP   INN 0
RSP     VCMS  INP 50
RSN     VCMS  INN 50

* ---- Inverting amplifier, gain 10 -------------------------------------
* The 20 k feedback resistors load each output far more than the 422 k
* resonator resistor does in the modulator, so the gain here is a lower bound.
XRIP    INP   SN   AVSS rppd w=2e-6 l=15.2e-6
XRIN    INN   SP   AVSS rppd w=2e-6 l=15.2e-6
XRFP    OUTP  SN   AVSS rppd w=1e-6 l=76e-6
XRFN    OUTN  SP   AVSS rppd w=1e-6 l=76e-6
XOTA    SP SN OUTP OUTN VCM IBIAS AVDD AVSS ota2

.control
dc ix -1.6m 1.6m 4u
let vod = v(outp) - v(outn)
let vid = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
option numdgt=7
setscale vod
wrdata swing.dat vid
.endc
.end
