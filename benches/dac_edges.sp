DAC unit edge charge behind a decoder flip-flop at three wire loads
* ----------------------------------------------------------------------
* dac_edges.sp         DAC1 edge charge against DAC net wire load
* ----------------------------------------------------------------------
.include $ROOT/spice/clock_buffer.spice

* ---- Supplies, references, clock and reset ---------------------------
VAVSS   AVSS  0 0
VDVSS   DVSS  0 0
VDVDD   DVDD  0 {dvdd}
VREFP   REFPS 0 0.85
RREFP   REFPS VREFP 1
VREFN   REFNS 0 0.35
RREFN   REFNS VREFN 1
VVCM    VCM   0 0.6
VCLK    CLKS  0 pulse(0 {dvdd} 2.5n 50p 50p 2.45n 5n)
RCLK    CLKS  CLK 50
VRST    RSTS  0 pwl(0 0 3n 0 3.05n {dvdd})
RRST    RSTS  RST_N 50

* ---- Clock buffer ------------------------------------------------------
* three comparator clock inputs and wire, estimated
XCLK    CLK CLKC CLKB DVDD DVSS clock_buffer
CW_CLKC CLKC DVSS 90f
CW_CLKB CLKB DVSS 30f

* ---- Bit pattern -------------------------------------------------------
* Four periods high, four low, from the reset level. The bit changes at
* the rising clock edge, half a period ahead of the register edge.
VD      DS    0 pwl(0 {dvdd} 22.5n {dvdd} 22.55n 0 42.5n 0 42.55n {dvdd}
+                   62.5n {dvdd} 62.55n 0 82.5n 0 82.55n {dvdd})
RD      DS    D 50

* ---- Three decoder bits on 20, 40 and 80 fF of wire ------------------
* Each DAC net carries DAC1, DAC2 and one select line buffer, as in the
* decoder. Bits 1 and 2 of the DACs are held high.
XF20    Q20 DAC20 CLKB D RST_N DVDD DVSS sg13g2_dfrbp_1
XF40    Q40 DAC40 CLKB D RST_N DVDD DVSS sg13g2_dfrbp_1
XF80    Q80 DAC80 CLKB D RST_N DVDD DVSS sg13g2_dfrbp_1
CW20    DAC20 DVSS 20f
CW40    DAC40 DVSS 40f
CW80    DAC80 DVSS 80f
XBQ20   SQ20  Q20   DVDD DVSS sg13g2_buf_4
XBQ40   SQ40  Q40   DVDD DVSS sg13g2_buf_4
XBQ80   SQ80  Q80   DVDD DVSS sg13g2_buf_4
XBD20   SD20  DAC20 DVDD DVSS sg13g2_buf_4
XBD40   SD40  DAC40 DVDD DVSS sg13g2_buf_4
XBD80   SD80  DAC80 DVDD DVSS sg13g2_buf_4
CWQ20   SQ20  DVSS 40f
CWQ40   SQ40  DVSS 40f
CWQ80   SQ80  DVSS 40f
CWD20   SD20  DVSS 40f
CWD40   SD40  DVSS 40f
CWD80   SD80  DVSS 40f

XD1_20  DAC20 DVDD DVDD S1P20 S1N20 VREFP VREFN DVDD DVSS AVSS dac rw=2e-6   rl=230.5e-6
XD1_40  DAC40 DVDD DVDD S1P40 S1N40 VREFP VREFN DVDD DVSS AVSS dac rw=2e-6   rl=230.5e-6
XD1_80  DAC80 DVDD DVDD S1P80 S1N80 VREFP VREFN DVDD DVSS AVSS dac rw=2e-6   rl=230.5e-6
XD2_20  DAC20 DVDD DVDD S2P20 S2N20 VREFP VREFN DVDD DVSS AVSS dac rw=0.5e-6 rl=147e-6
XD2_40  DAC40 DVDD DVDD S2P40 S2N40 VREFP VREFN DVDD DVSS AVSS dac rw=0.5e-6 rl=147e-6
XD2_80  DAC80 DVDD DVDD S2P80 S2N80 VREFP VREFN DVDD DVSS AVSS dac rw=0.5e-6 rl=147e-6

* ---- Summing nodes ------------------------------------------------------
* Each node is held near VCM by the size of its integrating capacitor and
* a 50 ohm path to the VCM source, whose current is the delivered charge.
XC1P20  S1P20 AVSS cap_cmim w=31.5e-6 l=31.5e-6
XC1N20  S1N20 AVSS cap_cmim w=31.5e-6 l=31.5e-6
XC1P40  S1P40 AVSS cap_cmim w=31.5e-6 l=31.5e-6
XC1N40  S1N40 AVSS cap_cmim w=31.5e-6 l=31.5e-6
XC1P80  S1P80 AVSS cap_cmim w=31.5e-6 l=31.5e-6
XC1N80  S1N80 AVSS cap_cmim w=31.5e-6 l=31.5e-6
XH1P20  S1P20 H1P20 AVSS rppd w=10e-6 l=2e-6
XH1N20  S1N20 H1N20 AVSS rppd w=10e-6 l=2e-6
XH1P40  S1P40 H1P40 AVSS rppd w=10e-6 l=2e-6
XH1N40  S1N40 H1N40 AVSS rppd w=10e-6 l=2e-6
XH1P80  S1P80 H1P80 AVSS rppd w=10e-6 l=2e-6
XH1N80  S1N80 H1N80 AVSS rppd w=10e-6 l=2e-6
VS1P20  H1P20 VCM 0
VS1N20  H1N20 VCM 0
VS1P40  H1P40 VCM 0
VS1N40  H1N40 VCM 0
VS1P80  H1P80 VCM 0
VS1N80  H1N80 VCM 0

XC2P20  S2P20 AVSS cap_cmim w=18.2e-6 l=18.2e-6
XC2N20  S2N20 AVSS cap_cmim w=18.2e-6 l=18.2e-6
XC2P40  S2P40 AVSS cap_cmim w=18.2e-6 l=18.2e-6
XC2N40  S2N40 AVSS cap_cmim w=18.2e-6 l=18.2e-6
XC2P80  S2P80 AVSS cap_cmim w=18.2e-6 l=18.2e-6
XC2N80  S2N80 AVSS cap_cmim w=18.2e-6 l=18.2e-6
XH2P20  S2P20 VCM AVSS rppd w=10e-6 l=2e-6
XH2N20  S2N20 VCM AVSS rppd w=10e-6 l=2e-6
XH2P40  S2P40 VCM AVSS rppd w=10e-6 l=2e-6
XH2N40  S2N40 VCM AVSS rppd w=10e-6 l=2e-6
XH2P80  S2P80 VCM AVSS rppd w=10e-6 l=2e-6
XH2N80  S2N80 VCM AVSS rppd w=10e-6 l=2e-6

* The charge differences are a thousandth of a period's charge, so the
* tolerance is ten times tighter and the step at most 5 ps.
.options reltol=1e-4
.save v(clk) i(vs1p20) i(vs1n20) i(vs1p40) i(vs1n40) i(vs1p80) i(vs1n80)
+ v(xd1_20.swp0) v(xd1_20.swn0) v(xd1_40.swp0) v(xd1_40.swn0) v(xd1_80.swp0) v(xd1_80.swn0)
.tran 5p 101n 0 5p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
let clk = v(clk)
let ip20 = i(vs1p20)
let in20 = i(vs1n20)
let swp20 = v(xd1_20.swp0)
let swn20 = v(xd1_20.swn0)
let ip40 = i(vs1p40)
let in40 = i(vs1n40)
let swp40 = v(xd1_40.swp0)
let swn40 = v(xd1_40.swn0)
let ip80 = i(vs1p80)
let in80 = i(vs1n80)
let swp80 = v(xd1_80.swp0)
let swn80 = v(xd1_80.swn0)
wrdata edges.dat clk ip20 in20 swp20 swn20 ip40 in40 swp40 swn40 ip80 in80 swp80 swn80
.endc
.end
