* ----------------------------------------------------------------------
* clock_buffer.spice   Clock inverter chain for comparators and decoder
* ----------------------------------------------------------------------
.subckt clock_buffer CLK CLKC CLKB DVDD DVSS

* ---- Input stage -------------------------------------------------------
* drives both branches, about 40 fF
XMP1 A    CLK  DVDD DVDD sg13_lv_pmos w=4u   l=0.13u      as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMN1 A    CLK  DVSS DVSS sg13_lv_nmos w=2.5u l=0.13u      as=0.85p ad=0.85p ps=5.68u  pd=5.68u

* ---- Comparator clock, in phase ---------------------------------------
* three StrongARM tails and wire, about 60 fF
XMP2 CLKC A    DVDD DVDD sg13_lv_pmos w=12u  l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMN2 CLKC A    DVSS DVSS sg13_lv_nmos w=6u   l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* ---- Decoder clock, inverted ------------------------------------------
* predriver, fanout of about four
XMP3 B    A    DVDD DVDD sg13_lv_pmos w=3u   l=0.13u      as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMN3 B    A    DVSS DVSS sg13_lv_nmos w=1.75u l=0.13u     as=0.6p  ad=0.6p  ps=4.18u  pd=4.18u
* five flip-flop clock pins and 30 fF of wire, about 45 fF
XMP4 CLKB B    DVDD DVDD sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN4 CLKB B    DVSS DVSS sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.86p ps=10.36u pd=5.26u

.ends clock_buffer
