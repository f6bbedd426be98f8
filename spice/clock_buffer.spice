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
* predriver, fanout of three
XMP3 B    A    DVDD DVDD sg13_lv_pmos w=6u   l=0.13u      as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN3 B    A    DVSS DVSS sg13_lv_nmos w=3.5u l=0.13u      as=1.19p ad=1.19p ps=7.68u  pd=7.68u
* 27 flip-flop clock pins and wire, about 100 fF
XMP4 CLKB B    DVDD DVDD sg13_lv_pmos w=18u  l=0.13u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u
XMN4 CLKB B    DVSS DVSS sg13_lv_nmos w=10u  l=0.13u ng=4 as=2.65p ad=1.9p  ps=17.12u pd=11.52u

.ends clock_buffer
