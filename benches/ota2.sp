OTA2 loop gain in the second integrator
* ----------------------------------------------------------------------
* ota2.sp              OTA2 differential and CMFB loop gain
* ----------------------------------------------------------------------
.include $ROOT/spice/ota2.spice

* ---- Supplies and references -----------------------------------------
VAVDD1  AVDD1 0 {vdd}
VAVDD2  AVDD2 0 {vdd}
VAVDDQ  AVDDQ 0 {vdd}
VAVDDB  AVDDB 0 {vdd}
VDVDD   DVDD  0 {dvdd}
VAVSS   AVSS  0 0
VDVSS   DVSS  0 0
VREFP   REFPS 0 0.85
RREFP   REFPS VREFP 1
VREFN   REFNS 0 0.35
RREFN   REFNS VREFN 1
VVCM    VCMS  0 0.6
RVCM    VCMS  VCM 50

* ---- Bias -------------------------------------------------------------
XBIAS   IBOTA1 IBOTA2 AVDDB AVSS bias

* ---- Input ------------------------------------------------------------
* The input balances DAC code 2, so both integrators rest near mid-range.
* The resonator resistor closes the DC loop and takes up the remainder.
.param vin_side = 0.0837
VINP    INPS  0 {0.6 + vin_side}
RINP    INPS  VINP 50
VINN    INNS  0 {0.6 - vin_side}
RINN    INNS  VINN 50

* ---- Loop filter and DACs at code 2 -----------------------------------
XFILT   VINP VINN S1P S1N O1P O1N S2P S2N O2P O2N DVDD AVDDQ AVSS DVDD DVSS loop_filter
XDAC1   DVDD DVDD DVSS S1P S1N VREFP VREFN DVDD DVSS AVSS dac rw=2e-6   rl=230.5e-6
XDAC2   DVDD DVDD DVSS S2P S2N VREFP VREFN DVDD DVSS AVSS dac rw=0.5e-6 rl=147e-6

* ---- First integrator ------------------------------------------------
XOTA1   S1P S1N O1P O1N VCM IBOTA1 AVDD1 AVSS ota1

* ---- OTA2 with Tian probes at its outputs -----------------------------
* Driven in antiphase the probes open the differential loop. Driven in
* phase they open every common-mode loop, the CMFB included, because the
* sense network sits on the far side of the probes.
XAMP2   S2P S2N DRVP DRVN VCM CMC2 NB2 IBOTA2 AVDD2 AVSS ota2_amp
XCMFB2  O2P O2N VCM CMC2 NB2 AVDD2 AVSS ota2_cmfb
VTP     O2P  DRVP 0 ac 0
ITP     0    O2P  0 ac 0
VTN     O2N  DRVN 0 ac 0
ITN     0    O2N  0 ac 0

* ---- Quantizer at code 2, comparators evaluating -----------------------
* CLK is held high, the phase in which the comparator inputs load the
* OTA2 outputs most (about 170 fF a side for the three, against 37 fF
* in reset, at typ).
* The operating point leaves each latch balanced, not decided, but both
* drains of every input pair still sit within a few tens of mV of ground
* as after a decision, so each input carries its whole gate capacitance.
* drains.dat lets the post step check that state.
VCLK    CLKS  0 {vdd}
RCLK    CLKS  CLKC 50
XQUANT  O2P O2N CLKC VREFP VREFN
+ DVSS DVSS DVDD DVSS DVSS DVSS DVSS DVSS DVSS DVSS DVSS DVSS
+ DVDD DVSS DVSS DVSS DVSS DVSS DVSS DVSS DVSS DVSS DVDD DVSS
+ DVDD DVDD DVSS DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD
+ DVSS DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVDD DVSS DVDD
+ D0 D1 D2 AVDDQ AVSS quantizer

* ---- Estimated wire loads ---------------------------------------------
CWS1P   S1P AVSS 15f
CWS1N   S1N AVSS 15f
CWO1P   O1P AVSS 20f
CWO1N   O1N AVSS 20f
CWS2P   S2P AVSS 15f
CWS2N   S2N AVSS 15f
CWO2P   O2P AVSS 25f
CWO2N   O2N AVSS 25f

.control
op
let comparator = vector(3)
let left = vector(3)
let right = vector(3)
let left[0] = v(xquant.xcomp0.dl)
let right[0] = v(xquant.xcomp0.dr)
let left[1] = v(xquant.xcomp1.dl)
let right[1] = v(xquant.xcomp1.dr)
let left[2] = v(xquant.xcomp2.dl)
let right[2] = v(xquant.xcomp2.dr)
setscale comparator
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata drains.dat left right
let power_mw = -1000 * v(avdd2) * i(vavdd2)
let cm_error_mv = 1000 * ((v(o2p) + v(o2n))/2 - v(vcm))
echo "power_mw = $&power_mw"
echo "cm_error_mv = $&cm_error_mv"

* differential, voltage then current injection
alter vtp acmag=1
alter vtn acmag=1
alter vtn acphase=180
ac dec 25 1e3 20e9
let vd1 = (v(o2p) - v(o2n))/2
let id1 = (i(vtp) - i(vtn))/2
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=1
alter itn acphase=180
ac dec 25 1e3 20e9
let vd2 = (v(o2p) - v(o2n))/2
let id2 = (i(vtp) - i(vtn))/2
let tdm = -1/(1 - 1/(2*(ac1.id1*vd2 - ac1.vd1*id2) + ac1.vd1 + id2))
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dm_loop.dat real(tdm) imag(tdm)

* common mode, same probes in phase
alter itp acmag=0
alter itn acmag=0
alter itn acphase=0
alter vtp acmag=1
alter vtn acmag=1
alter vtn acphase=0
ac dec 25 1e3 20e9
let vc1 = (v(o2p) + v(o2n))/2
let ic1 = (i(vtp) + i(vtn))/2
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=1
ac dec 25 1e3 20e9
let vc2 = (v(o2p) + v(o2n))/2
let ic2 = (i(vtp) + i(vtn))/2
let tcm = -1/(1 - 1/(2*(ac3.ic1*vc2 - ac3.vc1*ic2) + ac3.vc1 + ic2))
wrdata cm_loop.dat real(tcm) imag(tcm)
.endc
.end
