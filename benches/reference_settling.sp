quantizer reference settling after a select step
* ----------------------------------------------------------------------
* reference_settling.sp  Threshold settling of comparator 0 per code step
* ----------------------------------------------------------------------

* ---- Supplies and references -----------------------------------------
VAVDD  AVDD   0 PWL(0 0 1n {vdd})
VDVDD  DVDD   0 PWL(0 0 1n {dvdd})
VREFPS VREFPS 0 0.85
VREFNS VREFNS 0 0.35
RREFP  VREFP  VREFPS 1
RREFN  VREFN  VREFNS 1

* ---- Inputs at mid scale, comparators held in reset ------------------
* The decoder changes the selects as the comparators enter reset, and the
* threshold must settle before the next rising edge of CLKC.
VCM    VCMS   0 0.6
RINP   INP    VCMS 50
RINN   INN    VCMS 50
VCLKS  CLKS   0 0
XCLK   CLKC   CLKS DVDD 0 sg13g2_buf_4

* ---- Select lines as the decoder drives them -------------------------
* One buffer drives each live select of all three comparators, and one
* its complement. Code 0 steps to code 3 at 6 ns and back at 16 ns, the
* largest shift of the thresholds. The other selects sit on tie cells.
VLINE0  LINE0  0 PWL(0 0 1n {dvdd} 6n {dvdd} 6.05n 0 16n 0 16.05n {dvdd})
VLINE3  LINE3  0 PWL(0 0 6n 0 6.05n {dvdd} 16n {dvdd} 16.05n 0)
VLINEB0 LINEB0 0 PWL(0 0 6n 0 6.05n {dvdd} 16n {dvdd} 16.05n 0)
VLINEB3 LINEB3 0 PWL(0 0 1n {dvdd} 6n {dvdd} 6.05n 0 16n 0 16.05n {dvdd})
XLINE0  S0     LINE0  DVDD 0 sg13g2_buf_4
XLINE3  S3     LINE3  DVDD 0 sg13g2_buf_4
XLINEB0 SB0    LINEB0 DVDD 0 sg13g2_buf_4
XLINEB3 SB3    LINEB3 DVDD 0 sg13g2_buf_4
XLINE1  S1     0      DVDD 0 sg13g2_buf_4
XLINE2  S2     0      DVDD 0 sg13g2_buf_4
XLINEB1 SB1    DVDD   DVDD 0 sg13g2_buf_4
XLINEB2 SB2    DVDD   DVDD 0 sg13g2_buf_4
XTIEL   L  DVDD 0 sg13g2_tielo
XTIEH   H  DVDD 0 sg13g2_tiehi

* ---- Quantizer, comparator k on selects 10k to 10k + 3 ---------------
XQ INP INN CLKC VREFP VREFN
+ S0  S1  S2  S3  L   L   L   L   L   L   S0  S1
+ S2  S3  L   L   L   L   L   L   S0  S1  S2  S3
+ SB0 SB1 SB2 SB3 H   H   H   H   H   H   SB0 SB1
+ SB2 SB3 H   H   H   H   H   H   SB0 SB1 SB2 SB3
+ D0  D1  D2  AVDD 0 quantizer

* ---- Comparator outputs into gate loads ------------------------------
XLOAD0 DB0 D0 DVDD 0 sg13g2_inv_1
XLOAD1 DB1 D1 DVDD 0 sg13g2_inv_1
XLOAD2 DB2 D2 DVDD 0 sg13g2_inv_1

.control
save xq.refp0 xq.refn0
tran 5p 26n

* ---- Settling of each step to 2 mV -----------------------------------
* Each window ends at the next step, and its last 0.1 ns sets the final
* value. The step instant is the middle of the buffer input edge.
linearize xq.refp0 xq.refn0
let threshold = v(xq.refp0) - v(xq.refn0)
let band = 2m
let up_final = mean(threshold[3180,3199])
let down_final = mean(threshold[5180,5199])
let up_out = (time gt 6e-9) * (time lt 15.9e-9) * (abs(threshold - up_final) gt band)
let down_out = (time gt 16e-9) * (abs(threshold - down_final) gt band)
let settle_up_ns = (vecmax(time * up_out) - 6.025e-9) * 1e9
let settle_down_ns = (vecmax(time * down_out) - 16.025e-9) * 1e9
let settle_ns = settle_up_ns
if settle_down_ns > settle_ns
  let settle_ns = settle_down_ns
end
let step_mv = (up_final - down_final) * 1e3
echo "step_mv = $&step_mv"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_ns = $&settle_ns"
.endc

.end
