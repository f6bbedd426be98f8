* ----------------------------------------------------------------------
* bias.spice           Constant-gm bias with start-up
* ----------------------------------------------------------------------
.subckt bias IBOTA1 IBOTA2 AVDD AVSS

* ---- Beta multiplier ---------------------------------------------------
* moderate inversion at about 4 uA a square, low VN for headroom at 1.08 V and -20 C
XMN1 VN   VN   AVSS AVSS sg13_lv_nmos w=10u l=2u       as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
* four times MN1, one device so that the ratio has one mismatch draw
XMN2 VP   VN   RS   AVSS sg13_lv_nmos w=40u l=2u ng=4  as=10.6p ad=7.6p  ps=62.12u pd=41.52u
* long PMOS mirror, Vsg about 0.6 V leaves room for MN2 and RS
XMP1 VN   VP   AVDD AVDD sg13_lv_pmos w=20u l=2u ng=2  as=6.8p  ad=3.8p  ps=41.36u pd=20.76u
XMP2 VP   VP   AVDD AVDD sg13_lv_pmos w=20u l=2u ng=2  as=6.8p  ad=3.8p  ps=41.36u pd=20.76u
* sets 20 uA at typical
XRS  RS   AVSS AVSS rppd w=2e-6 l=37.8e-6

* ---- Outputs -----------------------------------------------------------
* 1:1 copies of MN1, each sinks the OTA's diode current
XMO1 IBOTA1 VN AVSS AVSS sg13_lv_nmos w=10u l=2u       as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMO2 IBOTA2 VN AVSS AVSS sg13_lv_nmos w=10u l=2u       as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

* ---- Start-up ----------------------------------------------------------
* weak pull-up, 1 to 3 uA over the corners
XMS1 ST   AVSS AVDD AVDD sg13_lv_pmos w=0.5u l=10u     as=0.17p ad=0.17p ps=1.68u  pd=1.68u
* holds ST low once VN has risen
XMS2 ST   VN   AVSS AVSS sg13_lv_nmos w=2u l=1u        as=0.68p ad=0.68p ps=4.68u  pd=4.68u
* draws current from VP into VN while ST is high
XMS3 VP   ST   VN   AVSS sg13_lv_nmos w=1u l=1u        as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends bias
