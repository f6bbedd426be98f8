CTDSM half-scale DC input, code mean and power
* ----------------------------------------------------------------------
* dc.sp                Half-scale DC bench of the whole modulator
* ----------------------------------------------------------------------
.include $ROOT/spice/ctdsm.spice
.include $ROOT/build/decoder/decoder.spice
* RST_N rises in the middle of a CLK low phase, 1.25 ns from either edge
.param supply_start = 0
.param trel = 201.25n
.include $ROOT/benches/modulator_fixture.spice

* +0.25 V differential, half of full scale
VINP    INPS  0 0.725
RINP    INPS  VINP 50
VINN    INNS  0 0.475
RINN    INNS  VINN 50

* The step is capped at 50 ps, a hundredth of the clock period. Longer
* steps let a Newton iteration run away through a deciding comparator
* into NaN, and the run then stops with a time step too small (design
* notes 3.11 and 3.20). Gear damps the ringing of the package inductance.
.options method=gear reltol=1e-3 itl4=100 rshunt=1e12 abstol=1e-10 klu
.save v(clk) v(rst_n) v(dout1) v(dout0) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.ibota1)
+ v(avdds) v(dvdds) v(xdut.avdd) v(xdut.dvdd) i(vavdd) i(vdvdd) i(vrefp) i(vrefn) i(vvcm)
.tran 0.5n 1.66u 0 50p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let int1p = v(xdut.o1p)
let int1n = v(xdut.o1n)
let int2p = v(xdut.o2p)
let int2n = v(xdut.o2n)
wrdata dc.dat clk rst_n dout1 dout0 int1p int1n int2p int2n

* bias settled before the window opens
meas tran vbias_rel find v(xdut.ibota1) at=0.2u
meas tran vbias_end find v(xdut.ibota1) at=1.65u
let bias_shift_mv = abs(vbias_rel - vbias_end) * 1000
echo "bias_shift_mv = $&bias_shift_mv"

* power over the code window, supplies and references
meas tran va avg v(avdds) from=0.36u to=1.64u
meas tran vd avg v(dvdds) from=0.36u to=1.64u
meas tran ia avg i(vavdd) from=0.36u to=1.64u
meas tran id avg i(vdvdd) from=0.36u to=1.64u
meas tran ip avg i(vrefp) from=0.36u to=1.64u
meas tran in avg i(vrefn) from=0.36u to=1.64u
meas tran ic avg i(vvcm)  from=0.36u to=1.64u
let power_mw = -1000 * (va * ia + vd * id + 0.85 * ip + 0.35 * in + 0.6 * ic)
echo "power_mw = $&power_mw"
.endc
.end
