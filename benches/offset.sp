quantizer offset by bisection of each comparator threshold
* ----------------------------------------------------------------------
* offset.sp            Comparator offsets by threshold bisection
* ----------------------------------------------------------------------
.include $ROOT/spice/quantizer.spice

.param vin=0

* ---- Supply, references and clock ------------------------------------
* Each step starts from the operating point with CLK low and runs one
* evaluation. A supply ramp is left out because it kicks the reference
* nodes through the matrix gates and would need a second cycle.
VAVDD  AVDD   0 {vdd}
VREFPS VREFPS 0 0.85
VREFNS VREFNS 0 0.35
RREFP  VREFP  VREFPS 1
RREFN  VREFN  VREFNS 1
VCLKS  CLKS   0 PULSE(0 {vdd} 0.2n 50p 50p 2.45n 5n)
RCLK   CLKC   CLKS 50

* ---- Differential input, 50 ohm a side -------------------------------
VINPS  INPS   0 {0.6+vin/2}
VINNS  INNS   0 {0.6-vin/2}
RINP   INP    INPS 50
RINN   INN    INNS 50

* ---- Selects at the reset code, driven as the decoder drives them ----
* One buffer a line and one for its complement, each on three cells.
* Through plain resistors the gates follow the comparator kickback.
VSELH  SELH   0    {vdd}
XSEL   SELON  SELH AVDD 0 sg13g2_buf_4
XSELB  SELBON 0    AVDD 0 sg13g2_buf_4
XTIEL  SELL   AVDD 0      sg13g2_tielo
XTIEH  SELBH  AVDD 0      sg13g2_tiehi

* estimated wire loads, 10 fF a select pin as in the top level
CWON   SELON  0 30f
CWBON  SELBON 0 30f
CWL    SELL   0 210f
CWBH   SELBH  0 210f

* ---- Quantizer --------------------------------------------------------
XQ INP INN CLKC VREFP VREFN
+ SELL   SELL  SELON  SELL  SELL  SELL  SELL  SELL  SELL  SELL  SELL  SELL
+ SELON  SELL  SELL   SELL  SELL  SELL  SELL  SELL  SELL  SELL  SELON SELL
+ SELBH  SELBH SELBON SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBH
+ SELBON SELBH SELBH  SELBH SELBH SELBH SELBH SELBH SELBH SELBH SELBON SELBH
+ D0 D1 D2 AVDD 0 quantizer

* ---- Decoder inputs as load ------------------------------------------
XLN0 DB0 D0 0    0    sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLP0 DB0 D0 AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN1 DB1 D1 0    0    sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLP1 DB1 D1 AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN2 DB2 D2 0    0    sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLP2 DB2 D2 AVDD AVDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.options reltol=1e-4

.control
save xq.xcomp0.ol xq.xcomp0.or xq.xcomp1.ol xq.xcomp1.or xq.xcomp2.ol xq.xcomp2.or
+ xq.refp0 xq.refn0 xq.refp1 xq.refn1 xq.refp2 xq.refn2

* Results live in the constants plot, so that every run reaches them.
setplot const
let nominal = vector(3)
let nominal[0] = -93.75m
let nominal[1] = 31.25m
let nominal[2] = 156.25m
let offset = vector(3)
let low = 0
let high = 0
let step = 0

* ---- Bisection, one evaluation a step --------------------------------
* The decision is read from the latch nodes at 2.6 ns, 2.35 ns after the
* clock edge, where OR above OL means OUT will be set high. The ideal
* threshold is the reference pair at the operating point.
foreach k 0 1 2
  let const.low = nominal[$k] - 30m
  let const.high = nominal[$k] + 30m
  let const.step = 0
  while step < 10
    let middle = (low + high)/2
    alterparam vin = $&middle
    reset
    tran 50p 2.6n
    let last = length(time) - 1
    let decision = v(xq.xcomp{$k}.or)[last] - v(xq.xcomp{$k}.ol)[last]
    let ideal = v(xq.refp$k)[0] - v(xq.refn$k)[0]
    if decision > 0
      let const.high = middle
    else
      let const.low = middle
    end
    let const.offset[$k] = ((low + high)/2 - ideal)*1e3
    destroy all
    let const.step = step + 1
  end
end

* ---- Figures ---------------------------------------------------------
let offset_low = offset[0]
let offset_middle = offset[1]
let offset_high = offset[2]
echo "offset1_mv = $&offset_low"
echo "offset2_mv = $&offset_middle"
echo "offset3_mv = $&offset_high"
.endc

.end
