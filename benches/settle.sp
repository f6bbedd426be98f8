quantizer threshold settling behind the decoder
* ----------------------------------------------------------------------
* settle.sp            Threshold settling after each code step
* ----------------------------------------------------------------------
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/clock_buffer.spice
.include $ROOT/build/decoder/decoder.spice

* ---- Supplies, references, clock and reset ---------------------------
VAVDD  AVDD   0 PWL(0 0 1n {vdd})
VDVDD  DVDD   0 PWL(0 0 1n {dvdd})
VREFPS VREFPS 0 0.85
VREFNS VREFNS 0 0.35
RREFP  VREFP  VREFPS 1
RREFN  VREFN  VREFNS 1
VCLKS  CLKS   0 PULSE(0 {dvdd} 5n 50p 50p 2.45n 5n)
RCLK   CLK    CLKS 50
VRSTS  RSTS   0 PWL(0 0 6n 0 6.05n {dvdd})
RRST   RST_N  RSTS 50

* ---- Input, one level a cycle, 50 ohm a side -------------------------
* The level of cycle n is 125 mV (c(n) - 1.5) + 62.5 mV (c(n-1) - 1.5),
* the middle of code c(n) under the thresholds that code c(n-1) set. It
* changes at the falling clock edge, while the comparators reset. From
* the reset code 3 the codes run 3 0 3 1 3 2 0 2 1 0 1 2 3 2: 3 to 0
* and 0 to 3 first, then the two-code steps, then the one-code steps.
VINPS  INPS   0 PWL(0n 0.74062 7.5n 0.74062 7.55n 0.55312 12.5n 0.55312 12.55n 0.64687 17.5n 0.64687
+ 17.55n 0.61562 22.5n 0.61562 22.55n 0.67812 27.5n 0.67812 27.55n 0.67812 32.5n 0.67812
+ 32.55n 0.52187 37.5n 0.52187 37.55n 0.58437 42.5n 0.58437 42.55n 0.58437 47.5n 0.58437
+ 47.55n 0.49062 52.5n 0.49062 52.55n 0.52187 57.5n 0.52187 57.55n 0.61562 62.5n 0.61562
+ 62.55n 0.70937 67.5n 0.70937 67.55n 0.67812)
VINNS  INNS   0 PWL(0n 0.45937 7.5n 0.45937 7.55n 0.64687 12.5n 0.64687 12.55n 0.55312 17.5n 0.55312
+ 17.55n 0.58437 22.5n 0.58437 22.55n 0.52187 27.5n 0.52187 27.55n 0.52187 32.5n 0.52187
+ 32.55n 0.67812 37.5n 0.67812 37.55n 0.61562 42.5n 0.61562 42.55n 0.61562 47.5n 0.61562
+ 47.55n 0.70937 52.5n 0.70937 52.55n 0.67812 57.5n 0.67812 57.55n 0.58437 62.5n 0.58437
+ 62.55n 0.49062 67.5n 0.49062 67.55n 0.52187)
RINP   INP    INPS 50
RINN   INN    INNS 50

* ---- Clock buffer, quantizer and decoder -----------------------------
XCLK   CLK CLKC CLKB DVDD 0 clock_buffer
XQ     INP INN CLKC VREFP VREFN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11
+ SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11
+ SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 SELB19 SELB20 SELB21 SELB22 SELB23
+ D0 D1 D2 AVDD 0 quantizer
XDEC   CLKB RST_N D0 D1 D2
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11
+ SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11
+ SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 SELB19 SELB20 SELB21 SELB22 SELB23
+ DAC0 DAC1 DAC2 DOUT0 DOUT1 DVDD 0 decoder

* ---- Loads: DAC drivers and output pins ------------------------------
XLNA0  DACB0 DAC0  0    0    sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPA0  DACB0 DAC0  DVDD DVDD sg13_lv_pmos w=1.65u l=0.13u as=0.56p ad=0.56p ps=3.98u pd=3.98u
XLNA1  DACB1 DAC1  0    0    sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPA1  DACB1 DAC1  DVDD DVDD sg13_lv_pmos w=1.65u l=0.13u as=0.56p ad=0.56p ps=3.98u pd=3.98u
XLNA2  DACB2 DAC2  0    0    sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPA2  DACB2 DAC2  DVDD DVDD sg13_lv_pmos w=1.65u l=0.13u as=0.56p ad=0.56p ps=3.98u pd=3.98u
XLNO0  DOUTB0 DOUT0 0    0    sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPO0  DOUTB0 DOUT0 DVDD DVDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLNO1  DOUTB1 DOUT1 0    0    sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPO1  DOUTB1 DOUT1 DVDD DVDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- Estimated select wire loads, as in the top level ---------------
CW_SEL0   SEL0   0 10f
CW_SEL1   SEL1   0 10f
CW_SEL2   SEL2   0 10f
CW_SEL3   SEL3   0 10f
CW_SEL4   SEL4   0 10f
CW_SEL5   SEL5   0 10f
CW_SEL6   SEL6   0 10f
CW_SEL7   SEL7   0 10f
CW_SEL8   SEL8   0 10f
CW_SEL9   SEL9   0 10f
CW_SEL10  SEL10  0 10f
CW_SEL11  SEL11  0 10f
CW_SEL12  SEL12  0 10f
CW_SEL13  SEL13  0 10f
CW_SEL14  SEL14  0 10f
CW_SEL15  SEL15  0 10f
CW_SEL16  SEL16  0 10f
CW_SEL17  SEL17  0 10f
CW_SEL18  SEL18  0 10f
CW_SEL19  SEL19  0 10f
CW_SEL20  SEL20  0 10f
CW_SEL21  SEL21  0 10f
CW_SEL22  SEL22  0 10f
CW_SEL23  SEL23  0 10f
CW_SELB0  SELB0  0 10f
CW_SELB1  SELB1  0 10f
CW_SELB2  SELB2  0 10f
CW_SELB3  SELB3  0 10f
CW_SELB4  SELB4  0 10f
CW_SELB5  SELB5  0 10f
CW_SELB6  SELB6  0 10f
CW_SELB7  SELB7  0 10f
CW_SELB8  SELB8  0 10f
CW_SELB9  SELB9  0 10f
CW_SELB10 SELB10 0 10f
CW_SELB11 SELB11 0 10f
CW_SELB12 SELB12 0 10f
CW_SELB13 SELB13 0 10f
CW_SELB14 SELB14 0 10f
CW_SELB15 SELB15 0 10f
CW_SELB16 SELB16 0 10f
CW_SELB17 SELB17 0 10f
CW_SELB18 SELB18 0 10f
CW_SELB19 SELB19 0 10f
CW_SELB20 SELB20 0 10f
CW_SELB21 SELB21 0 10f
CW_SELB22 SELB22 0 10f
CW_SELB23 SELB23 0 10f

.options reltol=1e-4

.control
save CLKB CLKC xq.refp0 xq.refn0 xq.refp1 xq.refn1 xq.refp2 xq.refn2
tran 10p 76n

* ---- Waveforms for the settling measurement --------------------------
linearize CLKB CLKC xq.refp0 xq.refn0 xq.refp1 xq.refn1 xq.refp2 xq.refn2
let clk = v(CLKB)
let clkc = v(CLKC)
let th0 = v(xq.refp0) - v(xq.refn0)
let th1 = v(xq.refp1) - v(xq.refn1)
let th2 = v(xq.refp2) - v(xq.refn2)
set wr_singlescale
set wr_vecnames
wrdata settle.dat clk clkc th0 th1 th2
.endc

.end
