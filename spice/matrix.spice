* ----------------------------------------------------------------------
* matrix.spice         Reference switching matrix, 3 x 8
* ----------------------------------------------------------------------

* ---- One select pair and two gates -----------------------------------
.subckt matrix_cell SEL SELB TAPP TAPN REFP REFN WELL AVSS
XMPN   REFP SEL  TAPP AVSS sg13_lv_nmos w=4u   l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; L of 0.35u cuts VT by 0.1 to 0.17 V at ss_m20C_1v08
XMPP   REFP SELB TAPP WELL sg13_lv_pmos w=7u   l=0.35u ng=2 as=2.38p ad=1.33p ps=15.4u pd=7.76u  ; 4:7 keeps Ron flat over the taps, size sets tau
XMNN   REFN SEL  TAPN AVSS sg13_lv_nmos w=4u   l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMNP   REFN SELB TAPN WELL sg13_lv_pmos w=7u   l=0.35u ng=2 as=2.38p ad=1.33p ps=15.4u pd=7.76u
.ends matrix_cell

* ---- Crossbar --------------------------------------------------------
* The PMOS wells sit on TAP7, the highest tap, not on AVDD. The gates
* then see almost no body bias, which lowers Ron at ss_m20C_1v08 by
* about 30%, and no junction is forward biased in steady state. The
* wells must be drawn apart from AVDD wells and tied to TAP7.
.subckt matrix TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11
+ SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11
+ SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 SELB19 SELB20 SELB21 SELB22 SELB23
+ REFP0 REFN0 REFP1 REFN1 REFP2 REFN2 AVSS

* ---- Comparator 0 ----------------------------------------------------
XC0  SEL0  SELB0  TAP0 TAP7 REFP0 REFN0 TAP7 AVSS matrix_cell
XC1  SEL1  SELB1  TAP1 TAP6 REFP0 REFN0 TAP7 AVSS matrix_cell
XC2  SEL2  SELB2  TAP2 TAP5 REFP0 REFN0 TAP7 AVSS matrix_cell
XC3  SEL3  SELB3  TAP3 TAP4 REFP0 REFN0 TAP7 AVSS matrix_cell
XC4  SEL4  SELB4  TAP4 TAP3 REFP0 REFN0 TAP7 AVSS matrix_cell
XC5  SEL5  SELB5  TAP5 TAP2 REFP0 REFN0 TAP7 AVSS matrix_cell
XC6  SEL6  SELB6  TAP6 TAP1 REFP0 REFN0 TAP7 AVSS matrix_cell
XC7  SEL7  SELB7  TAP7 TAP0 REFP0 REFN0 TAP7 AVSS matrix_cell

* ---- Comparator 1 ----------------------------------------------------
XC8  SEL8  SELB8  TAP0 TAP7 REFP1 REFN1 TAP7 AVSS matrix_cell
XC9  SEL9  SELB9  TAP1 TAP6 REFP1 REFN1 TAP7 AVSS matrix_cell
XC10 SEL10 SELB10 TAP2 TAP5 REFP1 REFN1 TAP7 AVSS matrix_cell
XC11 SEL11 SELB11 TAP3 TAP4 REFP1 REFN1 TAP7 AVSS matrix_cell
XC12 SEL12 SELB12 TAP4 TAP3 REFP1 REFN1 TAP7 AVSS matrix_cell
XC13 SEL13 SELB13 TAP5 TAP2 REFP1 REFN1 TAP7 AVSS matrix_cell
XC14 SEL14 SELB14 TAP6 TAP1 REFP1 REFN1 TAP7 AVSS matrix_cell
XC15 SEL15 SELB15 TAP7 TAP0 REFP1 REFN1 TAP7 AVSS matrix_cell

* ---- Comparator 2 ----------------------------------------------------
XC16 SEL16 SELB16 TAP0 TAP7 REFP2 REFN2 TAP7 AVSS matrix_cell
XC17 SEL17 SELB17 TAP1 TAP6 REFP2 REFN2 TAP7 AVSS matrix_cell
XC18 SEL18 SELB18 TAP2 TAP5 REFP2 REFN2 TAP7 AVSS matrix_cell
XC19 SEL19 SELB19 TAP3 TAP4 REFP2 REFN2 TAP7 AVSS matrix_cell
XC20 SEL20 SELB20 TAP4 TAP3 REFP2 REFN2 TAP7 AVSS matrix_cell
XC21 SEL21 SELB21 TAP5 TAP2 REFP2 REFN2 TAP7 AVSS matrix_cell
XC22 SEL22 SELB22 TAP6 TAP1 REFP2 REFN2 TAP7 AVSS matrix_cell
XC23 SEL23 SELB23 TAP7 TAP0 REFP2 REFN2 TAP7 AVSS matrix_cell

.ends matrix
