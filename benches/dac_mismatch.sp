DAC unit errors against the mean of each DAC
* ----------------------------------------------------------------------
* dac_mismatch.sp      DAC1 and DAC2 unit errors from mismatch
* ----------------------------------------------------------------------

* ---- Supplies, references and bits -----------------------------------
VAVSS   AVSS  0 0
VDVSS   DVSS  0 0
VDVDD   DVDD  0 {dvdd}
VREFP   VREFP 0 0.85
VREFN   VREFN 0 0.35
VB0     B0    0 0
VB1     B1    0 0
VB2     B2    0 0

* ---- DACs with their summing nodes held at VCM ------------------------
* The sources are meters of the DC unit currents.
XDAC1   B0 B1 B2 S1P S1N VREFP VREFN DVDD DVSS AVSS dac rw=2e-6   rl=230.5e-6
XDAC2   B0 B1 B2 S2P S2N VREFP VREFN DVDD DVSS AVSS dac rw=0.5e-6 rl=147e-6
VM1P    S1P   0 0.6
VM1N    S1N   0 0.6
VM2P    S2P   0 0.6
VM2N    S2N   0 0.6

.control
* The code steps up one unit at a time, so each step is one unit's weight.
op
let high = v(dvdd)
set high = $&high
let d1 = i(vm1n) - i(vm1p)
let d2 = i(vm2n) - i(vm2p)
alter vb0 dc = $high
op
let d1 = i(vm1n) - i(vm1p)
let d2 = i(vm2n) - i(vm2p)
alter vb1 dc = $high
op
let d1 = i(vm1n) - i(vm1p)
let d2 = i(vm2n) - i(vm2p)
alter vb2 dc = $high
op
let d1 = i(vm1n) - i(vm1p)
let d2 = i(vm2n) - i(vm2p)

* ---- Unit errors in % of the mean unit --------------------------------
foreach dac 1 2
  let w0 = op2.d$dac - op1.d$dac
  let w1 = op3.d$dac - op2.d$dac
  let w2 = op4.d$dac - op3.d$dac
  let mean = (w0 + w1 + w2) / 3
  let e0 = (w0 / mean - 1) * 100
  let e1 = (w1 / mean - 1) * 100
  let e2 = (w2 / mean - 1) * 100
  echo "dac{$dac}_unit0_err_pct = $&e0"
  echo "dac{$dac}_unit1_err_pct = $&e1"
  echo "dac{$dac}_unit2_err_pct = $&e2"
end
.endc
.end
