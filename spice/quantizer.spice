* ----------------------------------------------------------------------
* quantizer.spice      Three comparators, matrix and ladder
* ----------------------------------------------------------------------
.subckt quantizer INP INN CLKC VREFP VREFN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11
+ SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11
+ SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 SELB19 SELB20 SELB21 SELB22 SELB23
+ D0 D1 D2 AVDD AVSS

XLADDER VREFP VREFN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 AVSS ladder

XMATRIX TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11
+ SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11
+ SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 SELB19 SELB20 SELB21 SELB22 SELB23
+ REFP0 REFN0 REFP1 REFN1 REFP2 REFN2 AVSS matrix

XCOMP0 INP INN REFP0 REFN0 CLKC D0 AVDD AVSS comparator
XCOMP1 INP INN REFP1 REFN1 CLKC D1 AVDD AVSS comparator
XCOMP2 INP INN REFP2 REFN2 CLKC D2 AVDD AVSS comparator

.ends quantizer
