DAC reference current through a DVDD ramp, and unit resistance against the input path
* ----------------------------------------------------------------------
* dac_static.sp        DAC supply order and unit resistance ratio
* ----------------------------------------------------------------------
.include $ROOT/spice/loop_filter.spice

* ---- Supplies and references -----------------------------------------
* The references are up from the start. DVDD stays at 0 for 0.2 us,
* ramps up in 1 us, holds, and ramps down again in 1 us.
VAVSS   AVSS  0 0
VDVSS   DVSS  0 0
VDVDD   DVDD  0 pwl(0 0 0.2u 0 1.2u {dvdd} 2u {dvdd} 3u 0 3.2u 0)
VREFP   REFPS 0 0.85
RREFP   REFPS VREFP 1
VREFN   REFNS 0 0.35
RREFN   REFNS VREFN 1
VVCM    VCM   0 0.6

* ---- Both DACs at the reset code, as in the modulator ----------------
* The bits follow DVDD, as the decoder's register outputs do in reset.
XDAC1   DVDD DVDD DVDD S1P S1N VREFP VREFN DVDD DVSS AVSS dac rw=2e-6   rl=230.5e-6
XDAC2   DVDD DVDD DVDD S2P S2N VREFP VREFN DVDD DVSS AVSS dac rw=0.5e-6 rl=147e-6
XC1P    S1P AVSS cap_cmim w=31.5e-6 l=31.5e-6
XC1N    S1N AVSS cap_cmim w=31.5e-6 l=31.5e-6
XC2P    S2P AVSS cap_cmim w=18.2e-6 l=18.2e-6
XC2N    S2N AVSS cap_cmim w=18.2e-6 l=18.2e-6
XH1P    S1P VCM AVSS rppd w=10e-6 l=2e-6
XH1N    S1N VCM AVSS rppd w=10e-6 l=2e-6
XH2P    S2P VCM AVSS rppd w=10e-6 l=2e-6
XH2N    S2N VCM AVSS rppd w=10e-6 l=2e-6

* ---- Resistance meters -----------------------------------------------
* Own references, so that the meters do not load VREFP and VREFN above.
* The sources on the summing nodes are meters of a DC resistance only.
VMREFP  MREFP 0 0.85
VMREFN  MREFN 0 0.35
XDACM   DVDD DVDD DVDD MOP MON MREFP MREFN DVDD DVSS AVSS dac rw=2e-6 rl=230.5e-6
VMOP    MOP  0 0.6
VMON    MON  0 0.6

* one bare unit resistor
XRU     MREFP MRU AVSS rppd w=2e-6 l=230.5e-6
VMRU    MRU  0 0.6

* input path of the first integrator at full scale, other nodes at VCM
* The reset gates see RST_N high and wells on DVDD, which this deck has
* in place of AVDD; both ends of each gate are held at VCM.
VINP    MINP 0 0.85
VINN    MINN 0 0.35
XFILT   MINP MINN MS1P MS1N MO1P MO1N MS2P MS2N MO2P MO2N DVDD DVDD AVSS DVDD DVSS loop_filter
VMS1P   MS1P 0 0.6
VMS1N   MS1N 0 0.6
VMO1P   MO1P 0 0.6
VMO1N   MO1N 0 0.6
VMS2P   MS2P 0 0.6
VMS2N   MS2N 0 0.6
VMO2P   MO2P 0 0.6
VMO2N   MO2N 0 0.6

.save i(vrefp) i(vdvdd) i(vmop) i(vmon) i(vmru) i(vms1p) i(vms1n)
.tran 1n 3.2u

.control
run

* ---- Supply order ----------------------------------------------------
let source_ua = -i(vrefp) * 1e6
let backfeed_ua = i(vdvdd) * 1e6
let vrefp_peak_ua = vecmax(source_ua)
let dvdd_backfeed_ua = vecmax(backfeed_ua)
echo "vrefp_peak_ua = $&vrefp_peak_ua"
echo "dvdd_backfeed_ua = $&dvdd_backfeed_ua"

* ---- Resistance with DVDD up ----------------------------------------
* A high bit puts the P resistor on VREFN through the NMOS switch and the
* N resistor on VREFP through the PMOS switch. The unit that sets the
* gain is the mean of both paths' conductance.
meas tran ip  find i(vmop)  at=1.8u
meas tran in  find i(vmon)  at=1.8u
meas tran iu  find i(vmru)  at=1.8u
meas tran isp find i(vms1p) at=1.8u
meas tran isn find i(vms1n) at=1.8u
let unit_ohm = 0.25 / iu
let unit_switch_ohm = 3 * 0.5 / (in - ip)
let input_ohm = 0.5 / (isp - isn)
let switch_ohm = unit_switch_ohm - unit_ohm
let gain_error_pct = (unit_switch_ohm / (3 * input_ohm) - 1) * 100
echo "unit_ohm = $&unit_ohm"
echo "switch_ohm = $&switch_ohm"
echo "input_ohm = $&input_ohm"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
