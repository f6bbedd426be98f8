matrix switch resistance and reference node time constant
* ----------------------------------------------------------------------
* matrix_ron.sp        Matrix switch resistance and reference tau
* ----------------------------------------------------------------------

* ---- Supplies and references -----------------------------------------
VAVDD  AVDD   0 {vdd}
VREFPS VREFPS 0 0.85
VREFNS VREFNS 0 0.35
VCMS   VCM    0 0.6
VSELH  SELH   0 {vdd}
VSELL  SELL   0 0

* ---- Switch under test -----------------------------------------------
* SEL2 connects REFP0 to TAP2 and REFN0 to TAP5. TAP2 is swept, REFP0 is
* held 1 mV below it, so the current in VSENSE gives the resistance. The
* other taps, and with them the PMOS wells, come from a ladder.
RSWP   SWVREFP VREFPS 1
RSWN   SWVREFN VREFNS 1
XSWLAD SWVREFP SWVREFN L0 L1 L2 L3 L4 L5 L6 L7 0 ladder
VTAP   TAPS 0 0.6
VSENSE RON  TAPS -1m
XSW    L0 L1 TAPS L3 L4 L5 L6 L7
+ SELL SELL SELH SELL SELL SELL SELL SELL SELL SELL SELL SELL
+ SELL SELL SELL SELL SELL SELL SELL SELL SELL SELL SELL SELL
+ SELH SELH SELL SELH SELH SELH SELH SELH SELH SELH SELH SELH
+ SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH SELH
+ RON SWREFN0 SWREFP1 SWREFN1 SWREFP2 SWREFN2 0 matrix

* ---- Reference nodes as in the quantizer, comparators in reset -------
RREFP  QVREFP VREFPS 1
RREFN  QVREFN VREFNS 1
RSEL2   QSEL2   SELH 1k
RSEL12  QSEL12  SELH 1k
RSEL22  QSEL22  SELH 1k
RSELB2  QSELB2  SELL 1k
RSELB12 QSELB12 SELL 1k
RSELB22 QSELB22 SELL 1k
XLAD   QVREFP QVREFN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 0 ladder
XMAT   Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ SELL SELL QSEL2 SELL SELL SELL SELL SELL SELL SELL SELL SELL
+ QSEL12 SELL SELL SELL SELL SELL SELL SELL SELL SELL QSEL22 SELL
+ SELH SELH QSELB2 SELH SELH SELH SELH SELH SELH SELH SELH SELH
+ QSELB12 SELH SELH SELH SELH SELH SELH SELH SELH SELH QSELB22 SELH
+ REFP0 REFN0 REFP1 REFN1 REFP2 REFN2 0 matrix
XCMP0  VCM VCM REFP0 REFN0 0 D0 AVDD 0 comparator
XCMP1  VCM VCM REFP1 REFN1 0 D1 AVDD 0 comparator
XCMP2  VCM VCM REFP2 REFN2 0 D2 AVDD 0 comparator

* ---- AC probes, one enabled at a time --------------------------------
ITAP0  0 Q0    dc 0 ac 0
ITAP1  0 Q1    dc 0 ac 0
ITAP2  0 Q2    dc 0 ac 0
ITAP3  0 Q3    dc 0 ac 0
ITAP4  0 Q4    dc 0 ac 0
ITAP5  0 Q5    dc 0 ac 0
ITAP6  0 Q6    dc 0 ac 0
ITAP7  0 Q7    dc 0 ac 0
IREFP0 0 REFP0 dc 0 ac 0
IREFN0 0 REFN0 dc 0 ac 0
IREFP1 0 REFP1 dc 0 ac 0
IREFN1 0 REFN1 dc 0 ac 0
IREFP2 0 REFP2 dc 0 ac 0
IREFN2 0 REFN2 dc 0 ac 0

.control
save VSENSE#branch Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 REFP0 REFN0 REFP1 REFN1 REFP2 REFN2

* Results live in the constants plot, so every analysis can reach them.
setplot const
let ron_max = 0
let ron_mid = 0
let tap_max = 0
let cap_max = 0

* ---- Switch resistance over the tap range ----------------------------
dc VTAP 0.45 0.75 0.005
let ron = 1m/abs(i(VSENSE))
let const.ron_max = vecmax(ron)
let const.ron_mid = ron[30]

* ---- Ladder tap resistance at 1 kHz ----------------------------------
foreach node 0 1 2 3 4 5 6 7
  alter ITAP$node acmag=1
  ac lin 1 1e3 1e3
  let r = real(v(Q$node))
  if r > tap_max
    let const.tap_max = r
  end
  alter ITAP$node acmag=0
end

* ---- Reference node capacitance at 10 MHz ----------------------------
* The imaginary part of the node admittance holds the comparator input
* and its kickback dummy in reset, the junctions and overlaps of the
* eight transmission gates on the node and the channel of the one that
* is on. Its product with the worst tap and switch resistance is tau.
foreach node REFP0 REFN0 REFP1 REFN1 REFP2 REFN2
  alter I$node acmag=1
  ac lin 1 10e6 10e6
  let c = imag(1/v($node))/(2*pi*10e6)
  if c > cap_max
    let const.cap_max = c
  end
  alter I$node acmag=0
end

* ---- Figures ---------------------------------------------------------
let tau_ns = (tap_max + ron_max)*cap_max*1e9
let tap_max_ohm = tap_max
let cap_ff = cap_max*1e15
echo "ron_max_ohm = $&ron_max"
echo "ron_mid_ohm = $&ron_mid"
echo "tap_max_ohm = $&tap_max_ohm"
echo "node_cap_ff = $&cap_ff"
echo "tau_ns = $&tau_ns"
.endc

.end
